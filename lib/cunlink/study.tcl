# Link co-design study over corners

namespace eval cunlink::study {
    variable thresholds {0.97 1.03}
    variable full_load 5e-3
    variable width 8
    variable start_voltage 1.0
    variable drift_limit 50
    variable columns {vrect_v vrect_min_v vrect_max_v efficiency_pct fosc_mhz hv_max_v drift_mv_per_us}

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

# Size the cells as cunlink size does and write their netlists for the study
proc cunlink::study::cells {spec build runs} {
    set design [cunlink::link::codesign $spec $build]
    set paths {}
    set texts [dict create]
    foreach key {osc rect reservoir} {
        set cell [dict get $design $key]
        set name [dict get $cell cell]
        set text [cunlink::netlist::subckt $cell]
        set path [file join $runs cells $name.spice]
        cunlink::write_file $path $text
        lappend paths $path
        dict set texts $name $text
    }
    return [dict create design $design paths $paths netlists $texts]
}

# Run the link bench at every code, corner and load, or reuse a grid run on the same netlists
proc cunlink::study::grid {spec runs paths netlists bench code_max} {
    variable width
    variable start_voltage
    set cache [file join $runs grid.tcl]
    if {[file readable $cache]} {
        set handle [open $cache]
        set kept [read $handle]
        close $handle
        if {[dict get $kept netlists] eq $netlists} {
            puts "cunlink: study: reusing the link runs of $cache"
            return $kept
        }
    }
    set jobs {}
    foreach corner [dict get $spec corners] {
        for {set code 1} {$code <= $code_max} {incr code} {
            foreach load $cunlink::window::loads {
                lappend jobs [list "$corner $code $load" \
                    [deck $spec $bench $corner $paths [dict create iload $load code $code vstart $start_voltage]] \
                    [file join $runs grid ${corner}_${code}_$load]]
            }
        }
    }
    puts "cunlink: study: [llength $jobs] link runs, $width at a time"
    set outputs [cunlink::ngspice::run_many $jobs $width failures]
    set figures [dict create]
    set names {vrect_v vrect_min_v vrect_max_v ripple_mvpp efficiency_pct fosc_mhz hv_max_v drift_mv_per_us}
    dict for {name output} $outputs {
        if {[catch {cunlink::ngspice::figures $output $names} found]} {
            dict set failures $name $found
        } else {
            dict set figures $name $found
        }
    }
    set kept [dict create netlists $netlists figures $figures failures $failures]
    cunlink::write_file $cache $kept\n
    return $kept
}

proc cunlink::cmd_study {spec build options} {
    set runs [file join $build runs study]
    file mkdir $runs
    set sized [study::cells $spec $build $runs]
    set design [dict get $sized design]
    set osc [dict get $design osc]
    set rect [dict get $design rect]
    set code_max [expr {(1 << [dict get $osc code_bits]) - 1}]
    set bench [link::bench $spec $osc $rect [dict get $design voc] [dict get $design rout]]
    set grid [study::grid $spec $runs [dict get $sized paths] [dict get $sized netlists] $bench $code_max]
    puts "cunlink: study: [dict size [dict get $grid figures]] link runs read, [dict size [dict get $grid failures]] failed"
    study::finish $spec $build $options $sized $grid
}

# Read the recorded study and check that it was made on these netlists
proc cunlink::study::recorded {path netlists} {
    if {![file readable $path]} {
        cunlink::fail "the link study record $path can't be read, so run make link-study"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}] || ![dict exists $text netlists] || ![dict exists $text columns] || ![dict exists $text rows]} {
        cunlink::fail "$path is not a link study record (it needs netlists, columns and rows)"
    }
    dict for {name netlist} $netlists {
        if {![dict exists $text netlists $name] || [dict get $text netlists $name] ne $netlist} {
            cunlink::fail "$path was made on another $name netlist than this sizing writes, so run make link-study"
        }
    }
    set columns [dict get $text columns]
    set figures [dict create]
    foreach row [dict get $text rows] {
        if {[llength $row] != [llength $columns] + 3} {
            cunlink::fail "$path holds a garbled row: $row"
        }
        lassign $row corner code load
        set values [dict create]
        foreach name $columns value [lrange $row 3 end] {
            if {![string is double -strict $value]} {
                cunlink::fail "$path holds an unreadable $name '$value' at $corner, code $code, $load A"
            }
            dict set values $name $value
        }
        dict set values ripple_mvpp [expr {([dict get $values vrect_max_v] - [dict get $values vrect_min_v])*1e3}]
        dict set figures "$corner $code $load" $values
    }
    dict set text figures $figures
    return $text
}

# Write the study record that cunlink size reads
proc cunlink::study::record {path netlists grid window results} {
    variable columns
    set rows {}
    foreach key [lsort -dictionary [dict keys [dict get $grid figures]]] {
        set values [dict get $grid figures $key]
        set row $key
        foreach name $columns {
            lappend row [format %.6g [dict get $values $name]]
        }
        lappend rows $row
    }
    set lines [list "# Link study record, written by cunlink study (lib/cunlink/study.tcl) and read by cunlink size" \
        [list netlists [dict get $grid netlists]] \
        [list columns $columns]]
    lappend lines "rows \{"
    foreach row $rows {
        lappend lines "    [list $row]"
    }
    lappend lines "\}"
    lappend lines [list failures [dict get $grid failures]]
    lappend lines [list window [dict filter $window key vhigh vtrim vlow release assert code_min code_max overshoot]]
    lappend lines [list results $results]
    cunlink::write_file $path [join $lines \n]\n
}

# Return the burst runs of a window at every corner, load and threshold scale
proc cunlink::study::burst_jobs {spec osc rect window capacitance paths folder} {
    variable thresholds
    set bench [cunlink::link::burst_bench $spec $osc $rect $window $capacitance]
    set jobs {}
    foreach corner [dict get $spec corners] {
        foreach load [cunlink::link::burst_loads $window] {
            foreach scale $thresholds {
                lappend jobs [list "burst $corner $load $scale" \
                    [deck $spec $bench $corner $paths [dict create iload $load vth $scale]] \
                    [file join $folder burst_${corner}_${load}_$scale]]
            }
        }
    }
    return $jobs
}

# Return the highest VRECT of a set of burst runs less the upper threshold 3% high
#
# The peak after a stop is highest with both thresholds 3% high, so the
# overshoot is counted from 1.03 V_H whatever the scale of the run that gave it.
proc cunlink::study::overshoot {outputs vhigh} {
    set peak -Inf
    dict for {name output} $outputs {
        set peak [expr {max($peak, [dict get [cunlink::ngspice::figures $output vrect_max_v] vrect_max_v])}]
    }
    return [expr {$peak - (1.0 + $cunlink::link::threshold_spread)*$vhigh}]
}

# Run the benches at the chosen window and write the record and the report
proc cunlink::study::finish {spec build options sized grid} {
    variable width
    variable thresholds
    variable attempts
    set runs [file join $build runs study]
    set design [dict get $sized design]
    set osc [dict get $design osc]
    set rect [dict get $design rect]
    set capacitance [dict get $design reservoir capacitance]
    set corners [dict get $spec corners]
    set code_max [expr {(1 << [dict get $osc code_bits]) - 1}]
    set figures [dict get $grid figures]
    dict for {name values} $figures {
        dict set figures $name ripple_mvpp [expr {([dict get $values vrect_max_v] - [dict get $values vrect_min_v])*1e3}]
    }
    dict set grid figures $figures

    # choose the window, run its bursts, and choose again with the overshoot after a stop
    set whole [cunlink::window::whole_codes $figures $corners $code_max]
    set paths [dict get $sized paths]
    set overshoot 0.0
    foreach pass {1 2} {
        set choice [cunlink::window::choose $figures $corners $capacitance $code_max $whole $overshoot]
        set window [dict get $choice chosen window]
        dict set window whole $whole
        dict set window overshoot $overshoot
        dict set window dwell [cunlink::window::dwell $figures $corners $capacitance $window]
        puts [format "cunlink: study: pass %d, window V_H %.2f V, V_T %.2f V, V_L %.2f V, release %.2f mA, codes %d to %d" \
            $pass [dict get $window vhigh] [dict get $window vtrim] [dict get $window vlow] [expr {[dict get $window release]*1e3}] \
            [dict get $window code_min] $code_max]
        if {$pass == 2} {
            break
        }
        set bursts [burst_jobs $spec $osc $rect $window $capacitance $paths [file join $runs first]]
        puts "cunlink: study: [llength $bursts] burst runs at the first window, $width at a time"
        set found [cunlink::ngspice::run_many $bursts $width failed]
        if {[dict size $failed]} {
            cunlink::fail "burst runs at the first window failed: [join [dict keys $failed] {, }]"
        }
        set overshoot [overshoot $found [dict get $window vhigh]]
        puts [format "cunlink: study: largest overshoot after a stop %.0f mV" [expr {$overshoot*1e3}]]
    }

    # benches at the window
    set benches [dict create \
        idle [cunlink::link::idle_bench $spec $osc $rect $window] \
        trim [cunlink::link::trim_bench $spec $osc $rect $window] \
        osc [cunlink::bench::osc $spec $osc] \
        link [cunlink::link::bench $spec $osc $rect [dict get $design voc] [dict get $design rout]]]
    set jobs [burst_jobs $spec $osc $rect $window $capacitance $paths [file join $runs window]]
    foreach corner $corners {
        lappend jobs [list "idle $corner" [deck $spec [dict get $benches idle] $corner $paths {}] [file join $runs window idle_$corner]]
        foreach load $cunlink::link::trim_loads {
            lappend jobs [list "trim $corner $load" [deck $spec [dict get $benches trim] $corner $paths [dict create iload $load]] \
                [file join $runs window trim_${corner}_$load]]
        }
        foreach code [list [dict get $window code_min] $code_max] {
            lappend jobs [list "start $corner $code" [deck $spec [dict get $benches osc] $corner [lrange $paths 0 0] [dict create code $code]] \
                [file join $runs window start_${corner}_$code]]
        }
    }

    # earlier rectifiers at the window
    set unit [cunlink::osc::unit_devices $spec [file join $runs devices]]
    dict for {attempt sizing} $attempts {
        set variant [cunlink::rect::size $spec $unit [dict get $rect multiplicity] $cunlink::osc::target_fosc $sizing]
        set path [file join $runs attempt_$attempt rectifier.spice]
        cunlink::write_file $path [cunlink::netlist::subckt $variant]
        set cells [lreplace $paths 1 1 $path]
        foreach corner $corners {
            lappend jobs [list "attempt $attempt idle $corner" [deck $spec [dict get $benches idle] $corner $cells {}] \
                [file join $runs attempt_$attempt idle_$corner]]
        }
        foreach corner {ss_hot ff_cold} {
            lappend jobs [list "attempt $attempt link $corner" [deck $spec [dict get $benches link] $corner $cells {iload 5m}] \
                [file join $runs attempt_$attempt link_$corner]]
        }
    }
    puts "cunlink: study: [llength $jobs] runs at the window, $width at a time"
    set outputs [cunlink::ngspice::run_many $jobs $width failures]
    set results [dict create]
    dict for {name output} $outputs {
        set kind [lindex $name 0]
        if {$kind eq "attempt"} {
            set kind [lindex $name 2]
        }
        switch -- $kind {
            burst {set names {vrect_min_v vrect_max_v en_edges hv_max_v}}
            idle {set names {stop_charge_pc idle_ua hv_max_v restart_hv_max_v}}
            trim {set names {settled_code search_runs vrect_v vrect_min_v vrect_max_v vfilter_min_v vfilter_max_v ripple_mvpp efficiency_pct fosc_mhz hv_max_v}}
            start {set names {start_ns fosc_mhz hv_max_v}}
            link {set names {vrect_v vrect_min_v vrect_max_v efficiency_pct hv_max_v}}
        }
        if {[catch {cunlink::ngspice::figures $output $names} found]} {
            dict set failures $name $found
        } else {
            dict set results $name $found
        }
    }
    dict for {name message} $failures {
        puts "cunlink: study: $name failed: $message"
    }
    dict set results failed $failures

    record [dict get $options --study] [dict get $sized netlists] $grid $window $results
    puts "cunlink: wrote [dict get $options --study]"
    set report [dict get $options --report]
    if {$report eq ""} {
        set report [file join $build link_study.md]
    }
    set specfile [file join [file tail [file dirname [dict get $options spec]]] [file tail [dict get $options spec]]]
    cunlink::write_file $report [markdown $spec $specfile $design $grid $choice $window $results]
    puts "cunlink: wrote $report"
}

# Return a figure of a window run, or a dash where the run failed
proc cunlink::study::value {results name key {digits 3}} {
    if {![dict exists $results $name $key]} {
        return "failed"
    }
    return [format "%.${digits}f" [dict get $results $name $key]]
}

# Write the study report
proc cunlink::study::markdown {spec specfile design grid choice window results} {
    variable thresholds
    variable attempts
    variable full_load
    set corners [dict get $spec corners]
    set figures [dict get $grid figures]
    set capacitance [dict get $design reservoir capacitance]
    set code_max [dict get $window code_max]
    set vout [dict get $spec vout]
    dict with window {}
    set limit [expr {[cunlink::link::stop_charge_limit $capacitance $vhigh $vlow]*1e12}]
    set checks [dict get $choice chosen checks]
    set names {i "(i) full drive, no load, above 1.03 V_H + 50 mV" ii "(ii) trim window holds filtered ripple and two steps, steps at most 50 mV" \
        iii "(iii) a code settles inside the window at every continuous-mode load" iv "(iv) restart dip at the largest burst-mode load" \
        v "(v) settled VRECT at 5 mA at the fast corners near 2.1 V" order "V_L < V_T < V_H"}

    set lines [list "# Link study" "" \
        "The link is the power oscillator with its six-bit drive code, the transformer model, the rectifier and the [format %.0f [expr {$capacitance*1e12}]] pF reservoir, as sized by `cunlink size`. Every figure below comes from one run of `make link-study`, which runs `cunlink study $specfile` on the schematic netlists of that sizing with the kit's models at each corner and no extraction. The same run writes doc/link_study.tcl, from which `cunlink size` chooses the window again and writes it to sizing.md and the sign-off rows. Generated by lib/cunlink/study.tcl." "" \
        "The link bench runs at every code from 1 to $code_max, at every corner and at [join [lmap load $cunlink::window::loads {format %g [expr {$load*1e3}]}] {, }] mA, with VRECT started at $cunlink::study::start_voltage V so that it settles from below. Thresholds are taken at 3% low and high, and the load threshold at 30% low and high." ""]

    # window
    lappend lines "## Window" "" "| Quantity | Value |" "|---|---|" \
        [format "| V_H | %.2f V |" $vhigh] [format "| V_T | %.2f V |" $vtrim] [format "| V_L | %.2f V |" $vlow] \
        [format "| LIGHT asserted below | %.2f mA |" [expr {$assert*1e3}]] [format "| LIGHT released above | %.2f mA |" [expr {$release*1e3}]] \
        [format "| Comparator input filter on V_L and V_T | %.1f ns |" [expr {$cunlink::window::filter*1e9}]] \
        "| Code set | $code_min to $code_max |" [format "| Code dwell | %.0f ns |" [expr {$dwell*1e9}]] \
        [format "| Stop-charge limit | %.2f pC |" $limit] \
        [format "| Overshoot after a stop, first burst runs | %.0f mV |" [expr {$overshoot*1e3}]] "" \
        "| Condition | Margin (mV) | Figures |" "|---|---|---|"
    dict for {key check} $checks {
        lassign $check margin words
        lappend lines [format "| %s | %+.0f | %s |" [dict get $names $key] [expr {$margin*1e3}] $words]
    }
    lappend lines "" "The tool tries each load release in turn and keeps the window that misses fewest conditions, by the least. Each candidate below was derived in the same way. V_H is the lower of the bound of (i) and the value whose 1.03 V_H plus the overshoot that the first burst runs measured, plus 40 mV, stays at 2.7 V, because the overshoot grows as V_H falls. V_L comes from the restart dip of (iv). V_T is scanned upward from 50 mV above V_L, and the lowest value that misses fewest conditions is kept. The lowest code is the highest one that still meets (iii) at that V_T." "" \
        "| Release (mA) | V_H (V) | V_T (V) | V_L (V) | Code set | Conditions missed |" "|---|---|---|---|---|---|"
    foreach tried [dict get $choice tried] {
        set missed {}
        dict for {key check} [dict get $tried checks] {
            if {[lindex $check 0] < 0} {
                lappend missed [format "%s by %.0f mV" [lindex [dict get $names $key] 0] [expr {-[lindex $check 0]*1e3}]]
            }
        }
        set candidate [dict get $tried window]
        lappend lines [format "| %.2f | %.2f | %.2f | %.2f | %d to %d | %s |" [expr {[dict get $candidate release]*1e3}] \
            [dict get $candidate vhigh] [dict get $candidate vtrim] [dict get $candidate vlow] [dict get $candidate code_min] $code_max \
            [expr {[llength $missed] ? [join $missed {, }] : "none"}]]
    }

    # settled code
    lappend lines "" "## Continuous mode at the settled code" "" \
        "The trim bench finds the highest code of the set whose VRECT, seen through the comparator filter, stays below V_T, by a search over fixed codes, and then runs the link at that code. The expected efficiency to VOUT is the efficiency to VRECT times $vout V over VRECT, less the LDO's own current at [format %.0f [expr {$cunlink::window::ldo_share*100}]]% of the load, against the [format %.0f $cunlink::window::efficiency_row]% row and the [format %.1f $cunlink::window::efficiency_margin]% that would give it 20% of margin." "" \
        "| Corner | Load (mA) | Code | VRECT (V) | Filtered low (V) | Filtered high (V) | Ripple (mVpp) | f_osc (MHz) | VDD to VRECT | Expected to VOUT | hv_max_v (V) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach load $cunlink::link::trim_loads {
            set name "trim $corner $load"
            if {![dict exists $results $name]} {
                lappend lines [format "| %s | %g | failed | | | | | | | | |" $corner [expr {$load*1e3}]]
                continue
            }
            set run [dict get $results $name]
            set expected [cunlink::window::to_vout [dict get $run efficiency_pct] [dict get $run vrect_v] $vout]
            lappend lines [format "| %s | %g | %d | %.3f | %.3f | %.3f | %.0f | %.0f | %.1f%% | %.1f%% | %.3f |" $corner [expr {$load*1e3}] \
                [expr {int([dict get $run settled_code])}] [dict get $run vrect_v] [dict get $run vfilter_min_v] [dict get $run vfilter_max_v] \
                [dict get $run ripple_mvpp] [dict get $run fosc_mhz] [dict get $run efficiency_pct] $expected [dict get $run hv_max_v]]
        }
    }

    # bursts
    lappend lines "" "## Bursts at full drive" "" \
        [format "The burst bench runs the link at full drive under an ideal window comparator with V_H and V_L scaled by the factor given. EN falls %.0f ns after VRECT passes V_H and rises %.0f ns after it falls below V_L, and the oscillator adds its own start, so the link current returns about 8 ns after the crossing. The lightest load is the LDO's own %.0f uA, and the run holds two whole cycles there. An enable edge counts only as a full swing after the first %.0f ns." \
            [expr {$cunlink::link::stop_delay*1e9}] [expr {$cunlink::link::restart_delay*1e9}] [expr {$cunlink::link::ldo_current*1e6}] [expr {$cunlink::link::burst_settle*1e9}]] "" \
        "| Corner | Load (mA) | Thresholds | Enable edges | Lowest VRECT (V) | Highest VRECT (V) | hv_max_v (V) |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach load [cunlink::link::burst_loads $window] {
            foreach scale $thresholds {
                set name "burst $corner $load $scale"
                lappend lines [format "| %s | %.2f | %+.0f%% | %s | %s | %s | %s |" $corner [expr {$load*1e3}] [expr {($scale - 1.0)*100}] \
                    [value $results $name en_edges 0] [value $results $name vrect_min_v] [value $results $name vrect_max_v] [value $results $name hv_max_v]]
            }
        }
    }

    # stop and start
    lappend lines "" "## Stop and start" "" \
        [format "The idle bench starts the link at full drive from V_L, raises VRECT to V_H with an ideal source, drops EN and holds VRECT at V_H. The stop charge is drawn from VRECT in the 150 ns after the enable falls, against %.2f pC at this window. The start time is that of the osc bench (EN to 80%% of the steady primary swing into 200 ohm and 8 pF) at the lowest code and at full drive." $limit] "" \
        "| Corner | Stop charge (pC) | Restart hv_max_v (V) | Whole-run hv_max_v (V) | Idle current (uA) | Start at code $code_min (ns) | Start at code $code_max (ns) |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $corner [value $results "idle $corner" stop_charge_pc 2] \
            [value $results "idle $corner" restart_hv_max_v] [value $results "idle $corner" hv_max_v] [value $results "idle $corner" idle_ua 2] \
            [value $results "start $corner $code_min" start_ns 1] [value $results "start $corner $code_max" start_ns 1]]
    }

    # rectifier attempts
    lappend lines "" "## Rectifier attempts for the stop charge" "" \
        "Each rectifier below is rebuilt from its sizing options with the same oscillator and reservoir, and run through the idle bench at this window at every corner and the link bench at full drive and 5 mA at ss_hot and ff_cold." "" \
        "| Rectifier | Coupling | Clamp | Gate reset | Largest stop charge (pC) | Largest restart hv_max_v (V) | ss_hot: lowest VRECT, efficiency | ff_cold: highest VRECT, hv_max_v |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {attempt options} $attempts {
        set stop 0.0
        set start 0.0
        foreach corner $corners {
            set name "attempt $attempt idle $corner"
            if {[dict exists $results $name]} {
                set stop [expr {max($stop, [dict get $results $name stop_charge_pc])}]
                set start [expr {max($start, [dict get $results $name restart_hv_max_v])}]
            }
        }
        set sizing [dict merge [dict create unit_coupling $cunlink::rect::unit_coupling clamp_form $cunlink::rect::clamp_form \
            clamp_share $cunlink::rect::clamp_share reset_width $cunlink::rect::reset_width] $options]
        set label [expr {$attempt eq "before" ? "before the reset switches" : ($options eq "" ? "attempt $attempt (in use)" : "attempt $attempt")}]
        lappend lines [format "| %s | %.2f pF per unit | %s, %.0f%% of the PMOS | %s | %.2f | %.3f | %s V, %s%% | %s V, %s V |" \
            $label [expr {[dict get $sizing unit_coupling]*1e12}] \
            [expr {[dict get $sizing clamp_form] eq "diode" ? "gate at VRECT" : "gate on own drain"}] [expr {[dict get $sizing clamp_share]*100}] \
            [expr {[dict get $sizing reset_width] > 0 ? "[format %.0f [dict get $sizing reset_width]] um PMOS on EN" : "none"}] \
            $stop $start [value $results "attempt $attempt link ss_hot" vrect_min_v] [value $results "attempt $attempt link ss_hot" efficiency_pct 1] \
            [value $results "attempt $attempt link ff_cold" vrect_max_v] [value $results "attempt $attempt link ff_cold" hv_max_v]]
    }

    # every code
    lappend lines "" "## Every code" "" \
        "V_oc and R_out are a straight-line fit of the mean VRECT over the loaded runs (1 to 6 mA). The step is the change of VRECT at 5 mA from the code below. hv_max_v is the largest over every load. A load is listed as unsettled where the mean VRECT of the second half of the measurement differs from the first by more than $cunlink::study::drift_limit mV/µs, so its figures are not those of a steady state, and the fit of such a code means little. A code that left a failed run at some load is marked, and codes below $whole are left out of the window." ""
    foreach corner $corners {
        lappend lines "### $corner" "" \
            "| Code | Share of footer | V_oc (V) | R_out (ohm) | No load (V) | 5 mA (V) | Step (mV) | Ripple at 5 mA (mVpp) | VDD to VRECT at 5 mA | f_osc (MHz) | hv_max_v (V) | Unsettled loads (mA) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|"
        set previous ""
        for {set code 1} {$code <= $code_max} {incr code} {
            set missing {}
            foreach load $cunlink::window::loads {
                if {![dict exists $figures "$corner $code $load"]} {
                    lappend missing [format %g [expr {$load*1e3}]]
                }
            }
            if {[llength $missing]} {
                lappend lines [format "| %d | %.3f | failed at %s mA | | | | | | | | | |" $code [expr {$code/double($code_max)}] [join $missing {, }]]
                set previous ""
                continue
            }
            lassign [cunlink::window::line $figures $corner $code] open resistance
            set full [dict get $figures "$corner $code $full_load"]
            set hv 0.0
            set unsettled {}
            foreach load $cunlink::window::loads {
                set run [dict get $figures "$corner $code $load"]
                set hv [expr {max($hv, [dict get $run hv_max_v])}]
                if {abs([dict get $run drift_mv_per_us]) > $cunlink::study::drift_limit} {
                    lappend unsettled [format %g [expr {$load*1e3}]]
                }
            }
            set step [expr {$previous eq "" ? "" : [format %.0f [expr {([dict get $full vrect_v] - $previous)*1e3}]]}]
            lappend lines [format "| %d | %.3f | %.3f | %.0f | %.3f | %.3f | %s | %.0f | %.1f%% | %.0f | %.3f | %s |" $code [expr {$code/double($code_max)}] \
                $open $resistance [dict get $figures "$corner $code 0" vrect_v] [dict get $full vrect_v] $step \
                [dict get $full ripple_mvpp] [dict get $full efficiency_pct] [dict get $full fosc_mhz] $hv [join $unsettled {, }]]
            set previous [dict get $full vrect_v]
        }
        lappend lines ""
    }

    # answer
    lappend lines "## Answer" ""
    set missed {}
    dict for {key check} $checks {
        if {[lindex $check 0] < 0} {
            lappend missed "[dict get $names $key] misses by [format %.0f [expr {-[lindex $check 0]*1e3}]] mV ([lindex $check 1])"
        }
    }
    if {![llength $missed]} {
        lappend lines "The chosen window meets conditions (i) to (v) at every corner on the link runs of this study."
    } else {
        lappend lines "The chosen window does not close. [join $missed {. }]."
    }
    set over {}
    foreach corner $corners {
        foreach load [cunlink::link::burst_loads $window] {
            foreach scale $thresholds {
                set name "burst $corner $load $scale"
                if {[dict exists $results $name]} {
                    set run [dict get $results $name]
                    if {[dict get $run vrect_max_v] > $cunlink::window::peak_limit} {
                        lappend over [format "the peak reaches %.3f V at %s, %.2f mA, %+.0f%%" [dict get $run vrect_max_v] $corner [expr {$load*1e3}] [expr {($scale - 1.0)*100}]]
                    }
                    if {[dict get $run vrect_min_v] < $cunlink::window::ldo_input} {
                        lappend over [format "VRECT falls to %.3f V at %s, %.2f mA, %+.0f%%" [dict get $run vrect_min_v] $corner [expr {$load*1e3}] [expr {($scale - 1.0)*100}]]
                    }
                    if {[dict get $run hv_max_v] > 3.6} {
                        lappend over [format "hv_max_v reaches %.3f V at %s, %.2f mA, %+.0f%%" [dict get $run hv_max_v] $corner [expr {$load*1e3}] [expr {($scale - 1.0)*100}]]
                    }
                }
            }
        }
    }
    lappend lines "" [expr {[llength $over] ? "In the burst runs [join $over {; }]." : "In the burst runs VRECT stays between 1.8 and 2.7 V and hv_max_v at or below 3.6 V."}]
    set failed [dict get $results failed]
    if {[dict size $failed] || [dict size [dict get $grid failures]]} {
        lappend lines "" "Runs that failed: [join [concat [dict keys [dict get $grid failures]] [dict keys $failed]] {, }]."
    }
    return [join $lines \n]\n
}
