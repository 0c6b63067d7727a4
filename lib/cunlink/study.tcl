# Link co-design study over corners

namespace eval cunlink::study {
    variable loads {0 0.5e-3 1e-3 2e-3 2.5e-3 3e-3 4e-3 5e-3 6e-3}
    variable burst_loads {0.5e-3 2e-3}
    variable thresholds {0.95 1.0 1.05}
    variable restart 8e-9
    variable ldo_input 1.8
    variable full_load 5e-3
    variable width 8
}

# Return the deck of a bench with parameters after its title
proc cunlink::study::deck {spec bench corner cells params} {
    set lines [split $bench \n]
    set head {}
    dict for {name value} $params {
        lappend head ".param $name=$value"
    }
    set deck [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    return [cunlink::bench::standalone $deck $corner [dict get $spec vdd] $cells]
}

# Fit VRECT = V_oc - R_out I over loaded points
proc cunlink::study::fit {points} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {current voltage} $points {
        incr n
        set sx [expr {$sx + $current}]
        set sy [expr {$sy + $voltage}]
        set sxx [expr {$sxx + $current*$current}]
        set sxy [expr {$sxy + $current*$voltage}]
    }
    set det [expr {$n*$sxx - $sx*$sx}]
    if {$n < 2 || $det == 0.0} {
        return -code error -errorcode {CUNLINK STUDY} "a line needs two loads or more"
    }
    set slope [expr {($n*$sxy - $sx*$sy)/$det}]
    set offset [expr {($sy - $slope*$sx)/$n}]
    return [list $offset [expr {-$slope}]]
}

# Return the largest load whose peak VRECT reaches a threshold
proc cunlink::study::bursting_load {rows threshold} {
    set found 0.0
    set previous {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row current peak
        if {$peak >= $threshold} {
            set found $current
        } elseif {$previous ne "" && [lindex $previous 1] >= $threshold} {
            lassign $previous low high
            set found [expr {$low + ($current - $low)*($high - $threshold)/($high - $peak)}]
        }
        set previous $row
    }
    return $found
}

proc cunlink::cmd_study {spec build options} {
    variable study::loads
    set cells {}
    foreach name {power_osc rectifier reservoir} {
        set path [file join $build netlists $name.spice]
        if {![file readable $path]} {
            fail "$path is missing, so run cunlink size first"
        }
        lappend cells $path
    }
    set benches [dict create]
    foreach name {link idle burst} {
        set path [file join $build benches $name.sp]
        if {![file readable $path]} {
            fail "$path is missing, so run cunlink size first"
        }
        set handle [open $path]
        dict set benches $name [read $handle]
        close $handle
    }
    set runs [file join $build runs study]
    set jobs {}
    foreach corner [dict get $spec corners] {
        foreach load $study::loads {
            lappend jobs [list "link $corner $load" [study::deck $spec [dict get $benches link] $corner $cells [dict create iload $load]] \
                [file join $runs link_${corner}_$load]]
        }
        lappend jobs [list "idle $corner" [study::deck $spec [dict get $benches idle] $corner $cells {}] [file join $runs idle_$corner]]
        foreach load $study::burst_loads {
            foreach scale $study::thresholds {
                lappend jobs [list "burst $corner $load $scale" \
                    [study::deck $spec [dict get $benches burst] $corner $cells [dict create iload $load vth $scale]] \
                    [file join $runs burst_${corner}_${load}_$scale]]
            }
        }
    }
    puts "cunlink: study: [llength $jobs] ngspice runs, $study::width at a time"
    set outputs [ngspice::run_many $jobs $study::width]
    set results [dict create]
    dict for {name output} $outputs {
        switch -- [lindex $name 0] {
            link {set names {vrect_v vrect_min_v vrect_max_v ripple_mvpp efficiency_pct fosc_mhz hv_max_v drift_mv_per_us}}
            idle {set names {idle_ua hv_max_v}}
            burst {set names {vrect_min_v vrect_max_v en_edges hv_max_v}}
        }
        dict set results $name [ngspice::figures $output $names]
    }
    write_file [file join $runs results.tcl] $results\n
    set report [dict get $options --report]
    if {$report eq ""} {
        set report [file join $build link_study.md]
    }
    write_file $report [study::markdown $spec $build [dict get $options spec] $results]
    puts "cunlink: wrote $report"
}

# Write the study report
proc cunlink::study::markdown {spec build specfile results} {
    variable loads
    variable burst_loads
    variable thresholds
    variable restart
    variable ldo_input
    variable full_load
    set vh $cunlink::link::vh
    set vl $cunlink::link::vl
    set spread $cunlink::link::threshold_spread
    set floor $cunlink::link::vrect_floor
    set creservoir [dict get [cunlink::rect::reservoir $spec] capacitance]
    set corners [dict get $spec corners]
    set fmt {apply {{value {digits 3}} {format "%.${digits}f" $value}}}

    set lines [list "# Link co-design study" "" \
        "The link is the power oscillator, the transformer model, the rectifier and the [format %.0f [expr {$creservoir*1e12}]] pF reservoir, as sized by `cunlink size` (build/supply_tile/sizing.md gives every value and the co-design steps). Every figure below comes from one run of `make link-study`, which runs `cunlink study $specfile` on the schematic netlists that `cunlink size` wrote, with the kit's models at each corner and no extraction. Generated by lib/cunlink/study.tcl." "" \
        "The window closes when three things hold at every corner: VRECT at 5 mA stays below V_H even with the thresholds 5% low, so no burst occurs at full load; the lowest VRECT at 5 mA, ripple included, stays at or above $floor V; and at every load that bursts, V_L minus the restart delay times the slope ([expr {$restart*1e9}] ns × I / C_R) stays at or above $ldo_input V, also with V_L 5% low." ""]

    # fit and window per corner
    lappend lines "## Window" "" \
        "| Corner | V_oc (V) | R_out (Ω) | VRECT at 5 mA, mean (V) | lowest (V) | highest (V) | largest bursting load, V_H (mA) | V_H - 5% (mA) | lowest VRECT in bursts, V_L (V) | V_L - 5% (V) | Window |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    set verdicts {}
    foreach corner $corners {
        set points {}
        set peaks {}
        foreach load $loads {
            set row [dict get $results "link $corner $load"]
            if {$load > 0} {
                lappend points $load [dict get $row vrect_v]
            }
            lappend peaks [list $load [dict get $row vrect_max_v]]
        }
        lassign [fit $points] voc rout
        set full [dict get $results "link $corner $full_load"]
        set nominal [bursting_load $peaks $vh]
        set low [bursting_load $peaks [expr {$vh*(1.0 - $spread)}]]
        set dip [expr {$vl - $restart*$nominal/$creservoir}]
        set diplow [expr {$vl*(1.0 - $spread) - $restart*$low/$creservoir}]
        set closes [expr {[dict get $full vrect_max_v] < $vh*(1.0 - $spread) && [dict get $full vrect_min_v] >= $floor \
            && $dip >= $ldo_input && $diplow >= $ldo_input}]
        dict set verdicts $corner $closes
        lappend lines [format "| %s | %s | %.0f | %s | %s | %s | %.2f | %.2f | %s | %s | %s |" $corner [{*}$fmt $voc] $rout \
            [{*}$fmt [dict get $full vrect_v]] [{*}$fmt [dict get $full vrect_min_v]] [{*}$fmt [dict get $full vrect_max_v]] \
            [expr {$nominal*1e3}] [expr {$low*1e3}] \
            [expr {$nominal > 0 ? [{*}$fmt $dip] : "no burst"}] [expr {$low > 0 ? [{*}$fmt $diplow] : "no burst"}] \
            [expr {$closes ? "closes" : "open"}]]
    }
    lappend lines "" "V_oc and R_out are a straight-line fit of the mean VRECT over the loads from 0.5 to 6 mA. A bursting load is one whose highest VRECT (ripple included) reaches the threshold, found by interpolation between the simulated loads. The lowest VRECT in bursts assumes the [expr {$restart*1e9}] ns restart delay of the budget."

    # VRECT against load
    set header "| Corner |"
    set rule "|---|"
    foreach load $loads {
        append header " [format %g [expr {$load*1e3}]] mA |"
        append rule "---|"
    }
    lappend lines "" "## VRECT against load" "" "Mean VRECT (V) with the link running continuously, no controller." "" $header $rule
    foreach corner $corners {
        set line "| $corner |"
        foreach load $loads {
            append line " [{*}$fmt [dict get $results "link $corner $load" vrect_v]] |"
        }
        lappend lines $line
    }

    # efficiency and ripple
    lappend lines "" "## Efficiency, ripple and frequency at 5 mA" "" \
        "The hold-up bound is the ripple that the reservoir alone allows when the load is carried for half a period, 5 mA / (2 f_osc C_R)." "" \
        "| Corner | f_osc (MHz) | VDD to VRECT | Ripple (mVpp) | Hold-up bound (mVpp) | hv_max_v over all loads (V) |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        set full [dict get $results "link $corner $full_load"]
        set bound [expr {5e-3/(2.0*[dict get $full fosc_mhz]*1e6*$creservoir)*1e3}]
        set hv 0.0
        foreach load $loads {
            set hv [expr {max($hv, [dict get $results "link $corner $load" hv_max_v])}]
        }
        lappend lines [format "| %s | %.0f | %.1f%% | %.0f | %.0f | %.3f |" $corner [dict get $full fosc_mhz] \
            [dict get $full efficiency_pct] [dict get $full ripple_mvpp] $bound $hv]
    }

    # stop and restart
    lappend lines "" "## Stop and restart" "" \
        "The idle bench starts the link at V_L, raises VRECT to V_H with an ideal source, stops the oscillator and reads the current that the undriven bridge draws from VRECT 400 ns later (budget 10 µA). The burst bench runs the link into the reservoir under an ideal hysteresis comparator (stop above V_H, restart below V_L, 1 ns of enable delay) for 1 µs, with both thresholds scaled by the factor given." "" \
        "| Corner | Idle current (µA) | hv_max_v, idle bench (V) |" "|---|---|---|"
    foreach corner $corners {
        set idle [dict get $results "idle $corner"]
        lappend lines [format "| %s | %.3f | %.3f |" $corner [dict get $idle idle_ua] [dict get $idle hv_max_v]]
    }
    lappend lines "" "| Corner | Load (mA) | Thresholds | Enable edges | Lowest VRECT (V) | Highest VRECT (V) | hv_max_v (V) |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach load $burst_loads {
            foreach scale $thresholds {
                set row [dict get $results "burst $corner $load $scale"]
                lappend lines [format "| %s | %g | %s | %.0f | %.3f | %.3f | %.3f |" $corner [expr {$load*1e3}] \
                    [expr {$scale == 1.0 ? "nominal" : [format "%+.0f%%" [expr {($scale - 1.0)*100}]]}] \
                    [dict get $row en_edges] [dict get $row vrect_min_v] [dict get $row vrect_max_v] [dict get $row hv_max_v]]
            }
        }
    }

    # answer
    set open {}
    dict for {corner closes} $verdicts {
        if {!$closes} {
            lappend open $corner
        }
    }
    lappend lines "" "## Answer" ""
    if {![llength $open]} {
        lappend lines "The window closes at every corner in this run."
    } else {
        lappend lines "The window does not close at [join $open {, }] in this run. The rows above give the figure that misses."
    }

    # findings outside the window
    set unstopped {}
    set overstressed {}
    set worst_restart 0.0
    set ripple_over {}
    foreach corner $corners {
        if {[dict get $results "link $corner 0" vrect_max_v] < $vh} {
            lappend unstopped $corner
        }
        set restart [dict get $results "idle $corner" hv_max_v]
        foreach load $burst_loads {
            foreach scale $thresholds {
                set restart [expr {max($restart, [dict get $results "burst $corner $load $scale" hv_max_v])}]
            }
        }
        set worst_restart [expr {max($worst_restart, $restart)}]
        if {$restart > 3.6} {
            lappend overstressed [format "%s (%.2f V)" $corner $restart]
        }
        set full [dict get $results "link $corner $full_load"]
        if {[dict get $full ripple_mvpp] > 5e-3/(2.0*[dict get $full fosc_mhz]*1e6*$creservoir)*1e3} {
            lappend ripple_over $corner
        }
    }
    lappend lines "" "## Other findings" ""
    if {[llength $unstopped]} {
        lappend lines "At no load VRECT stays below V_H at [join $unstopped {, }], so the link would run without a stop at light load there and the quiescent stretch row cannot be met. Bursting at no load needs V_oc above V_H at every corner, while the window needs VRECT at 5 mA below 0.95 V_H; with the fitted V_oc and R_out above, both hold only for a link with more output resistance or less spread of V_oc over the corners. The study recommends that the next sizing step raise R_out (a smaller bridge or secondary capacitor) and move V_H down toward the smallest V_oc, and check both conditions together." ""
    }
    if {[llength $overstressed]} {
        lappend lines [format "In the first cycles after a start, a PMOS gate of the rectifier rises above VRECT and the largest terminal voltage reaches %.2f V, above 3.6 V at %s." $worst_restart [join $overstressed {, }]] ""
    }
    set below 0.0
    set above 0.0
    set above_corners {}
    foreach corner $corners {
        foreach load $loads {
            set row [dict get $results "link $corner $load"]
            if {[dict get $row vrect_max_v] < $vh} {
                set below [expr {max($below, [dict get $row hv_max_v])}]
            } elseif {[dict get $row hv_max_v] > 3.6} {
                set above [expr {max($above, [dict get $row hv_max_v])}]
                lappend above_corners "$corner at [format %g [expr {$load*1e3}]] mA"
            }
        }
    }
    lappend lines [format "In steady operation the largest terminal voltage stays at or below %.2f V at every load whose VRECT stays below V_H." $below]
    if {[llength $above_corners]} {
        lset lines end "[lindex $lines end] [format "Without a controller, VRECT rises above V_H at the lightest loads and the largest terminal voltage then reaches %.2f V (%s), a state that the window comparator ends by stopping the link." $above [join [lsort -unique $above_corners] {, }]]"
    }
    lappend lines ""
    if {[llength $ripple_over]} {
        lappend lines "The ripple at 5 mA lies above the hold-up bound at [join $ripple_over {, }]. The LDO then needs more than the 26 dB of rejection at 2 f_osc that the budget gives." ""
    }
    lappend lines "## What was tried" "" \
        "The co-design steps in build/supply_tile/sizing.md raise the oscillator from the size that its switch-resistance rule gives until the weakest slow corner holds 1.9 V at 5 mA. Before this sizing was fixed, exploratory runs of the link bench at tt, ss_hot and ff_cold (5 mA, the same procedures with the clamp width and gate coupling changed by hand, not part of `make link-study`) compared clamp PMOS of 2.5, 5, 10 and 20% of the rectifier PMOS width and coupling of 0.125, 0.19 and 0.375 pF per unit. The narrow clamps let the gates rise 0.5 V above VRECT in steady operation and reach 3.7 to 4.1 V across the gate and drain, the widest clamp raised VRECT at 5 mA to 2.74 V at ff_cold, and the smaller coupling capacitors let the secondary swing to 3.8 V differential at ff_cold. The sizing keeps a 10% clamp and 0.375 pF per unit. None of these removed the overshoot after a start, which comes from the charge that the coupling capacitor holds from the idle state."
    return [join $lines \n]\n
}
