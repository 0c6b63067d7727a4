# Link co-design study over corners

namespace eval cunlink::study {
    variable loads {0 0.5e-3 1e-3 2e-3 2.5e-3 3e-3 4e-3 5e-3 6e-3}
    variable burst_loads {0.5e-3 2e-3}
    variable thresholds {0.97 1.0 1.03}
    variable restart 8e-9
    variable ldo_input 1.8
    variable full_load 5e-3
    variable width 8

    # targets of the revised window, until the tool chooses its own
    variable revised {vhigh 2.35 vlow 2.05}

    # rectifiers tried for the stop charge, rebuilt from their sizing options
    variable attempts {
        before {unit_coupling 0.375e-12 clamp_form drain clamp_share 0.1 reset_width 0}
        1 {unit_coupling 0.375e-12 clamp_form drain clamp_share 0.1 reset_width 120}
        2 {unit_coupling 0.125e-12 clamp_form drain clamp_share 0.1 reset_width 120}
        3 {}
    }
}

# Return the deck of a bench with parameters after its title
proc cunlink::study::deck {spec bench corner cells params} {
    set deck [cunlink::bench::with_params $bench $params]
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
    variable study::burst_loads
    variable study::thresholds
    variable study::revised
    variable study::attempts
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
    file delete -force $runs

    # link, idle and burst benches at every corner
    set jobs {}
    foreach corner [dict get $spec corners] {
        foreach load $loads {
            lappend jobs [list "link $corner $load" [study::deck $spec [dict get $benches link] $corner $cells [dict create iload $load]] \
                [file join $runs link_${corner}_$load]]
        }
        lappend jobs [list "idle $corner" [study::deck $spec [dict get $benches idle] $corner $cells {}] [file join $runs idle_$corner]]
        lappend jobs [list "idle_revised $corner" [study::deck $spec [dict get $benches idle] $corner $cells $revised] \
            [file join $runs idle_revised_$corner]]
        foreach load $burst_loads {
            foreach scale $thresholds {
                lappend jobs [list "burst $corner $load $scale" \
                    [study::deck $spec [dict get $benches burst] $corner $cells [dict create iload $load vth $scale]] \
                    [file join $runs burst_${corner}_${load}_$scale]]
                lappend jobs [list "burst_revised $corner $load $scale" \
                    [study::deck $spec [dict get $benches burst] $corner $cells [dict merge $revised [dict create iload $load vth $scale]]] \
                    [file join $runs burst_revised_${corner}_${load}_$scale]]
            }
        }
    }

    # earlier rectifiers, idle at every corner and the link at both ends
    set unit [osc::unit_devices $spec [file join $runs devices]]
    dict for {attempt choice} $attempts {
        set rect [rect::size $spec $unit [dict get [study::multiplicity $build] multiplicity] $osc::target_fosc $choice]
        set path [file join $runs attempt_$attempt rectifier.spice]
        write_file $path [netlist::subckt $rect]
        set variant [lreplace $cells 1 1 $path]
        foreach corner [dict get $spec corners] {
            lappend jobs [list "attempt $attempt idle $corner" [study::deck $spec [dict get $benches idle] $corner $variant {}] \
                [file join $runs attempt_$attempt idle_$corner]]
            lappend jobs [list "attempt $attempt idle_revised $corner" [study::deck $spec [dict get $benches idle] $corner $variant $revised] \
                [file join $runs attempt_$attempt idle_revised_$corner]]
        }
        foreach corner {ss_hot ff_cold} {
            lappend jobs [list "attempt $attempt link $corner" [study::deck $spec [dict get $benches link] $corner $variant {iload 5m}] \
                [file join $runs attempt_$attempt link_$corner]]
        }
    }
    puts "cunlink: study: [llength $jobs] ngspice runs, $study::width at a time"
    set outputs [ngspice::run_many $jobs $study::width]
    set results [dict create]
    dict for {name output} $outputs {
        set kind [lindex $name 0]
        if {$kind eq "attempt"} {
            set kind [lindex $name 2]
        }
        switch -glob -- $kind {
            link {set names {vrect_v vrect_min_v vrect_max_v ripple_mvpp efficiency_pct fosc_mhz hv_max_v drift_mv_per_us}}
            idle* {set names {stop_charge_pc idle_ua hv_max_v restart_hv_max_v}}
            burst* {set names {vrect_min_v vrect_max_v en_edges hv_max_v}}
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

# Read the bridge multiplicity that cunlink size chose
proc cunlink::study::multiplicity {build} {
    set path [file join $build sizing.tcl]
    set handle [open $path]
    set sizing [read $handle]
    close $handle
    if {![dict exists $sizing rectifier multiplicity]} {
        cunlink::fail "$path holds no rectifier multiplicity, so run cunlink size again"
    }
    return [dict get $sizing rectifier]
}
# Write the study report
proc cunlink::study::markdown {spec build specfile results} {
    variable loads
    variable burst_loads
    variable thresholds
    variable restart
    variable ldo_input
    variable full_load
    variable revised
    variable attempts
    set vh $cunlink::link::vh
    set vl $cunlink::link::vl
    set spread $cunlink::link::threshold_spread
    set ceiling [expr {$cunlink::link::ceiling_share*$vh}]
    set floor $cunlink::link::vrect_floor
    set creservoir [dict get [cunlink::rect::reservoir $spec] capacitance]
    set limit [expr {[cunlink::link::stop_charge_limit $creservoir]*1e12}]
    set limit_revised [expr {[cunlink::link::stop_charge_limit $creservoir [dict get $revised vhigh] [dict get $revised vlow]]*1e12}]
    set corners [dict get $spec corners]
    set fmt {apply {{value {digits 3}} {format "%.${digits}f" $value}}}
    set scale_name {apply {{scale} {expr {$scale == 1.0 ? "nominal" : [format "%+.0f%%" [expr {($scale - 1.0)*100}]]}}}}

    set lines [list "# Link co-design study" "" \
        "The link is the power oscillator, the transformer model, the rectifier and the [format %.0f [expr {$creservoir*1e12}]] pF reservoir, as sized by `cunlink size` (build/supply_tile/sizing.md gives every value and the co-design steps). Every figure below comes from one run of `make link-study`, which runs `cunlink study $specfile` on the schematic netlists that `cunlink size` wrote, with the kit's models at each corner and no extraction. Generated by lib/cunlink/study.tcl." "" \
        "The window in force is V_H = $vh V and V_L = $vl V, with comparator thresholds within ±[format %.0f [expr {$spread*100}]]%. It closes when three things hold at every corner: VRECT at 5 mA stays below [format %.2f $cunlink::link::ceiling_share] V_H, so no burst occurs at full load; the lowest VRECT at 5 mA, ripple included, stays at or above $floor V; and at every load that bursts, V_L minus the restart delay times the slope ([expr {$restart*1e9}] ns × I / C_R) stays at or above $ldo_input V, also with V_L [format %.0f [expr {$spread*100}]]% low. The revised plan moves the window to about V_H = [dict get $revised vhigh] V and V_L = [dict get $revised vlow] V with a drive code above the load threshold; the stop and burst sections also give the figures at those two thresholds." ""]

    # fit and window per corner
    set low_scale [expr {1.0 - $spread}]
    lappend lines "## Window" "" \
        "| Corner | V_oc (V) | R_out (Ω) | VRECT at 5 mA, mean (V) | lowest (V) | highest (V) | largest bursting load, V_H (mA) | V_H - [format %.0f [expr {$spread*100}]]% (mA) | lowest VRECT in bursts, V_L (V) | V_L - [format %.0f [expr {$spread*100}]]% (V) | Window |" \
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
        set low [bursting_load $peaks [expr {$vh*$low_scale}]]
        set dip [expr {$vl - $restart*$nominal/$creservoir}]
        set diplow [expr {$vl*$low_scale - $restart*$low/$creservoir}]
        set closes [expr {[dict get $full vrect_max_v] < $ceiling && [dict get $full vrect_min_v] >= $floor \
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
        "The idle bench starts the link from idle at V_L, raises VRECT to V_H with an ideal source, drops EN (STOP is its inverse) and holds VRECT at V_H. The stop charge is what the link draws from VRECT from the enable's fall to 150 ns later, against a quarter of the worst-case window charge, 0.9 C_R (0.97 V_H - 1.03 V_L): [format %.2f $limit] pC for the window in force and [format %.2f $limit_revised] pC for the revised one. The restart figure is the largest hv MOS terminal voltage in the first 20 ns from idle, the whole-run figure also covers the stop, and the idle current is read 400 ns after the stop." "" \
        "| Corner | Stop charge, V_H = $vh V (pC) | Stop charge, V_H = [dict get $revised vhigh] V (pC) | Restart hv_max_v (V) | Whole-run hv_max_v (V) | Whole-run, V_H = [dict get $revised vhigh] V (V) | Idle current (µA) |" "|---|---|---|---|---|---|---|"
    set stop_worst 0.0
    set stop_revised_worst 0.0
    set restart_worst 0.0
    set stop_over {}
    foreach corner $corners {
        set idle [dict get $results "idle $corner"]
        set other [dict get $results "idle_revised $corner"]
        set stop_worst [expr {max($stop_worst, [dict get $idle stop_charge_pc])}]
        set stop_revised_worst [expr {max($stop_revised_worst, [dict get $other stop_charge_pc])}]
        set restart_worst [expr {max($restart_worst, [dict get $idle restart_hv_max_v], [dict get $other restart_hv_max_v])}]
        if {[dict get $other stop_charge_pc] > $limit_revised} {
            lappend stop_over [format "%s (%.2f pC)" $corner [dict get $other stop_charge_pc]]
        }
        lappend lines [format "| %s | %.2f | %.2f | %.3f | %.3f | %.3f | %.3f |" $corner [dict get $idle stop_charge_pc] \
            [dict get $other stop_charge_pc] [expr {max([dict get $idle restart_hv_max_v], [dict get $other restart_hv_max_v])}] \
            [dict get $idle hv_max_v] [dict get $other hv_max_v] [dict get $idle idle_ua]]
    }

    # bursts
    lappend lines "" "## Bursts" "" \
        "The burst bench runs the link into the reservoir under an ideal window comparator for 1 µs: EN falls once VRECT passes V_H and rises once it falls below V_L, through 1 ns of delay, and STOP is the inverse of EN. Both thresholds are scaled by the factor given. An enable edge counts only when EN passes from below 10% to above 90% of VDD, or back, after the first 300 ns, and VRECT is read over the same time. No edges means that the link did not stop, or stopped once and did not restart, in that time." ""
    foreach {title key high low} [list "Window in force, V_H = $vh V and V_L = $vl V" burst $vh $vl \
            "Revised window, V_H = [dict get $revised vhigh] V and V_L = [dict get $revised vlow] V" burst_revised [dict get $revised vhigh] [dict get $revised vlow]] {
        lappend lines "### $title" "" "| Corner | Load (mA) | Thresholds | Enable edges | Lowest VRECT (V) | Highest VRECT (V) | hv_max_v (V) |" "|---|---|---|---|---|---|---|"
        foreach corner $corners {
            foreach load $burst_loads {
                foreach scale $thresholds {
                    set row [dict get $results "$key $corner $load $scale"]
                    lappend lines [format "| %s | %g | %s | %.0f | %.3f | %.3f | %.3f |" $corner [expr {$load*1e3}] [{*}$scale_name $scale] \
                        [dict get $row en_edges] [dict get $row vrect_min_v] [dict get $row vrect_max_v] [dict get $row hv_max_v]]
                }
            }
        }
        lappend lines ""
    }

    # rectifier attempts
    lappend lines "## Rectifier attempts for the stop charge" "" \
        "Each rectifier below is rebuilt by the study from its sizing options with the same oscillator and reservoir, and run through the idle bench at every corner and the link bench at 5 mA at ss_hot and ff_cold. The largest stop charge is over the five corners." "" \
        "| Rectifier | Coupling | Clamp | Gate reset | Largest stop charge, V_H = $vh V (pC) | Largest, V_H = [dict get $revised vhigh] V (pC) | Largest restart hv_max_v (V) | ss_hot: lowest VRECT, efficiency | ff_cold: highest VRECT, efficiency, hv_max_v |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {attempt choice} $attempts {
        set stop 0.0
        set other 0.0
        set start 0.0
        foreach corner $corners {
            set stop [expr {max($stop, [dict get $results "attempt $attempt idle $corner" stop_charge_pc])}]
            set other [expr {max($other, [dict get $results "attempt $attempt idle_revised $corner" stop_charge_pc])}]
            set start [expr {max($start, [dict get $results "attempt $attempt idle $corner" restart_hv_max_v])}]
        }
        set sizing [dict merge [dict create unit_coupling $cunlink::rect::unit_coupling clamp_form $cunlink::rect::clamp_form \
            clamp_share $cunlink::rect::clamp_share reset_width $cunlink::rect::reset_width] $choice]
        set slow [dict get $results "attempt $attempt link ss_hot"]
        set fast [dict get $results "attempt $attempt link ff_cold"]
        set name [expr {$attempt eq "before" ? "before this study" : ($choice eq "" ? "attempt $attempt (sized now)" : "attempt $attempt")}]
        lappend lines [format "| %s | %.2f pF per unit | %s, %.0f%% of the PMOS | %s | %.1f | %.1f | %.3f | %.3f V, %.1f%% | %.3f V, %.1f%%, %.3f V |" \
            $name [expr {[dict get $sizing unit_coupling]*1e12}] \
            [expr {[dict get $sizing clamp_form] eq "diode" ? "gate at VRECT" : "gate on own drain"}] [expr {[dict get $sizing clamp_share]*100}] \
            [expr {[dict get $sizing reset_width] > 0 ? "[format %.0f [dict get $sizing reset_width]] um PMOS on EN" : "none"}] \
            $stop $other $start [dict get $slow vrect_min_v] [dict get $slow efficiency_pct] \
            [dict get $fast vrect_max_v] [dict get $fast efficiency_pct] [dict get $fast hv_max_v]]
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
        lappend lines "The window in force closes at every corner in this run."
    } else {
        lappend lines "The window in force does not close at [join $open {, }] in this run. The rows above give the figure that misses."
    }
    lappend lines "" [format "The largest stop charge is %.2f pC against %.2f pC for the window in force, and %.2f pC against %.2f pC at the revised thresholds%s. The largest hv MOS terminal voltage in the first 20 ns from idle is %.3f V." \
        $stop_worst $limit $stop_revised_worst $limit_revised \
        [expr {[llength $stop_over] ? ", where [join $stop_over {, }] miss" : ""}] $restart_worst]

    # findings outside the window
    set unstopped {}
    foreach corner $corners {
        if {[dict get $results "link $corner 0" vrect_max_v] < $vh*(1.0 + $spread)} {
            lappend unstopped $corner
        }
    }
    lappend lines "" "## Other findings" ""
    if {[llength $unstopped]} {
        lappend lines "At no load VRECT stays below V_H with the thresholds [format %.0f [expr {$spread*100}]]% high at [join $unstopped {, }], so the link would run without a stop at light load there. At the revised thresholds the link bursts at every corner at 0.5 mA (section Bursts)." ""
    }
    set over {}
    foreach corner $corners {
        foreach key {burst burst_revised} {
            foreach load $burst_loads {
                foreach scale $thresholds {
                    set row [dict get $results "$key $corner $load $scale"]
                    if {[dict get $row hv_max_v] > 3.6} {
                        lappend over [format "%s at %g mA, %s, %s (%.3f V, VRECT up to %.2f V)" $corner [expr {$load*1e3}] \
                            [expr {$key eq "burst" ? "window in force" : "revised window"}] [{*}$scale_name $scale] \
                            [dict get $row hv_max_v] [dict get $row vrect_max_v]]
                    }
                }
            }
        }
    }
    if {[llength $over]} {
        lappend lines "In bursts the largest terminal voltage passes 3.6 V at [join $over {; }]." ""
    } else {
        lappend lines "In bursts the largest terminal voltage stays at or below 3.6 V in every run above." ""
    }
    set stop_over_run {}
    foreach corner $corners {
        foreach key {idle idle_revised} {
            set row [dict get $results "$key $corner"]
            if {[dict get $row hv_max_v] > 3.6 && [dict get $row restart_hv_max_v] <= 3.6} {
                lappend stop_over_run [format "%s%s (%.3f V)" $corner [expr {$key eq "idle" ? "" : " at the revised V_H"}] [dict get $row hv_max_v]]
            }
        }
    }
    if {[llength $stop_over_run]} {
        lappend lines "The idle bench passes 3.6 V after the first 20 ns at [join $stop_over_run {, }], while the link runs near V_H or rings down after the stop (the whole-run column above)." ""
    }
    set ripple_over {}
    foreach corner $corners {
        set full [dict get $results "link $corner $full_load"]
        if {[dict get $full ripple_mvpp] > 5e-3/(2.0*[dict get $full fosc_mhz]*1e6*$creservoir)*1e3} {
            lappend ripple_over $corner
        }
    }
    if {[llength $ripple_over]} {
        lappend lines "The ripple at 5 mA lies above the hold-up bound at [join $ripple_over {, }]." ""
    }
    return [join $lines \n]\n
}
