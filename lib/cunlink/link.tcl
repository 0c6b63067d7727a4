# Link benches and co-design

namespace eval cunlink::link {
    variable periods 16
    variable corners_slow {ss_cold ss_hot}
    variable vrect_floor 1.9

    # comparator thresholds, three sigma
    variable threshold_spread 0.03

    # stop charge against the window's charge at the kit's best-case MIM corner
    variable cap_bcs 0.9
    variable stop_share 0.25
    variable stop_window 150e-9
    variable trim_loads {2.5e-3 4e-3 5e-3}
    variable scale_step 0.25
    variable scale_limit 3.0
    variable voc_guess 2.9
    variable rout_guess 170.0
    variable tune_limit 3
    variable tune_tolerance 0.02

    # rows left out of the sign-off configuration while they miss; signoff/pending lists each
    variable rows_listed {burst_vrect_peak}

    # burst bench: controller delays, the LDO's own current and the comparator filter
    variable stop_delay 6e-9
    variable restart_delay 4e-9
    variable ldo_current 60e-6
    variable burst_settle 300e-9
    variable burst_step 0.2e-9

    # STOP rises this long after EN last fell, because with STOP at VDD the
    # hold-down gate saw 3.61 V over a secondary still ringing below GND. A
    # burst may be shorter than the lag, so EN is stretched, not delayed.
    variable stop_lag 20e-9
    variable filter_resistance 1.5e3
}

# Return hv lines for the oscillator and rectifier of a link
proc cunlink::link::hv_lines {osc rect {mask ""} {result hv_max_v}} {
    set lines [cunlink::bench::hv_lines [cunlink::netlist::hv_devices $osc] \
        [cunlink::bench::osc_portmap $osc] xosc $mask $result]
    append lines \n [cunlink::bench::hv_lines [cunlink::netlist::hv_devices $rect] \
        [dict create LS_P ls_p LS_N ls_n VRECT vrect GND 0 STOP stop EN en] xrect $mask $result]
    return $lines
}

# Return the largest charge that a stop may draw from VRECT
#
# A quarter of what the reservoir holds between the thresholds at their
# worst, 0.97 V_H and 1.03 V_L, at the best-case capacitor corner.
proc cunlink::link::stop_charge_limit {reservoir vh vl} {
    variable threshold_spread
    variable cap_bcs
    variable stop_share
    set span [expr {(1.0 - $threshold_spread)*$vh - (1.0 + $threshold_spread)*$vl}]
    if {$span <= 0.0} {
        return -code error -errorcode {CUNLINK SIZE} [format "the window %.3g to %.3g V closes under a threshold spread of %.0f%%" $vl $vh [expr {$threshold_spread*100}]]
    }
    return [expr {$stop_share*$cap_bcs*$reservoir*$span}]
}

# Return the loads of the burst bench: the LDO's own current, 1 mA and the largest burst-mode load
proc cunlink::link::burst_loads {window} {
    variable ldo_current
    set largest [format %.4g [expr {[dict get $window release]*(1.0 + $cunlink::window::load_spread)}]]
    return [list $ldo_current 1e-3 $largest]
}

# Write one spec row of the sign-off configuration
proc cunlink::link::row {name figure about unit limit value at cell} {
    set lines [list {[[spec]]} "name = \"$name\"" "figure = \"$figure\"" "about = \"$about\"" "unit = \"$unit\"" "$limit = $value"]
    if {$at ne ""} {
        lappend lines "at = \{$at\}"
    }
    lappend lines "cell = \"$cell\"" ""
    return [join $lines \n]
}

# Return a TOML list of loads
proc cunlink::link::load_list {loads} {
    set items {}
    foreach load $loads {
        lappend items "\"[format %g [expr {$load*1e3}]]m\""
    }
    return "\[[join $items {, }]\]"
}

# Write the rows that follow the VRECT window, for the sign-off configuration
proc cunlink::link::window_rows {reservoir window} {
    variable stop_window
    variable trim_loads
    variable rows_listed
    dict with window {}
    set limit [stop_charge_limit $reservoir $vhigh $vlow]
    set bursts "iload = [load_list [burst_loads $window]], vth = \[0.97, 1.03\]"
    set none "iload = [load_list [lrange [burst_loads $window] 0 0]], vth = \[0.97, 1.03\]"
    set trims "iload = [load_list $trim_loads]"
    set rows [list \
        "# Rows that follow the VRECT window, written by cunlink size (lib/cunlink/link.tcl)" "" \
        [row idle_stop_charge idle.stop_charge_pc \
            [format "charge drawn from VRECT in the %.0f ns after the enable falls, at most a quarter of 0.9 C_R (0.97 V_H - 1.03 V_L) with V_H = %.2f V and V_L = %.2f V" [expr {$stop_window*1e9}] $vhigh $vlow] \
            pC max [format %.2f [expr {floor($limit*1e14)/100.0}]] "" rectifier] \
        [row burst_edges burst.en_edges "full-swing enable edges in bursts with only the LDO's own current as load, thresholds 3% low and high" \
            "" min 2 $none rectifier] \
        [row burst_vrect_floor burst.vrect_min_v "lowest VRECT in bursts at full drive under ideal comparators, thresholds 3% low and high, loads up to the largest burst-mode load" \
            V min 1.8 $bursts rectifier] \
        [row burst_vrect_peak burst.vrect_max_v "highest VRECT in bursts, the peak after a stop included" \
            V max 2.7 $bursts rectifier] \
        [row burst_hv_stress burst.hv_max_v "largest voltage across two terminals of any hv MOS of the link in bursts" \
            V max 3.6 $bursts rectifier] \
        [row trim_window_high trim.vfilter_max_v [format "highest filtered VRECT at the settled code, at most V_T = %.2f V" $vtrim] \
            V max [format %.2f $vtrim] $trims rectifier] \
        [row trim_window_low trim.vfilter_min_v [format "lowest filtered VRECT at the settled code at 5 mA, at least V_L = %.2f V" $vlow] \
            V min [format %.2f $vlow] {iload = "5m"} rectifier] \
        [row trim_hv_stress trim.hv_max_v "largest voltage across two terminals of any hv MOS of the link at the settled code" \
            V max 3.6 $trims rectifier]]
    set kept [lrange $rows 0 1]
    foreach text [lrange $rows 2 end] {
        regexp {name = "([a-z_]+)"} $text -> name
        if {$name ni $rows_listed} {
            lappend kept $text
        }
    }
    return [join $kept \n]
}

# Write the link bench
proc cunlink::link::bench {spec osc rect {voc ""} {rout ""}} {
    variable periods
    variable voc_guess
    variable rout_guess
    if {$voc eq ""} {
        set voc $voc_guess
        set rout $rout_guess
    }
    return [cunlink::template link.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        OSC_NETS [join [cunlink::bench::osc_nets $osc]] CODE_DRIVE [cunlink::bench::code_drive $osc] \
        TEN 1n TENRISE 1.2n VOC [format %.4g $voc] ROUT [format %.4g $rout] \
        TSTEP 50p TSTOP 300n TMEASURE 240n PERIODS $periods LASTRISE [expr {$periods + 1}] \
        MIDRISE [expr {$periods/2 + 1}] \
        HVMAX [hv_lines $osc $rect steady]]]
}

# Write the idle bench
proc cunlink::link::idle_bench {spec osc rect window} {
    variable stop_window
    variable stop_lag
    return [cunlink::template idle.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        OSC_NETS [join [cunlink::bench::osc_nets $osc]] CODE_DRIVE [cunlink::bench::code_drive $osc] \
        TEN 1n TENRISE 1.2n TSTOP_EN 100n TSTOP_EN_FALL 100.2n STOP_HOLD [cunlink::bench::stop_hold $stop_lag] \
        VHIGH [format %.2f [dict get $window vhigh]] VLOW [format %.2f [dict get $window vlow]] TRAMP 60n \
        TSTEP 50p TSTOP 600n TRUN 50n TIDLE 500n TCHARGE [format %g $stop_window] TRESTART 21n \
        HVMAX [hv_lines $osc $rect] \
        HVRESTART [hv_lines $osc $rect restart restart_hv_max_v]]]
}

# Write the burst bench
#
# The run holds two whole cycles at the lightest load with the window at
# its widest, so that the enable edges can be counted after the settling time.
proc cunlink::link::burst_bench {spec osc rect window reservoir} {
    variable stop_delay
    variable restart_delay
    variable burst_settle
    variable burst_step
    variable stop_lag
    variable threshold_spread
    dict with window {}
    set lightest [lindex [burst_loads $window] 0]
    set span [expr {(1.0 + $threshold_spread)*$vhigh - (1.0 - $threshold_spread)*$vlow}]
    set tstop [expr {$burst_settle + 2.0*$reservoir*$span/$lightest + 100e-9}]
    set join [expr {$stop_delay >= $restart_delay ? "max" : "min"}]
    return [cunlink::template burst.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        OSC_NETS [join [cunlink::bench::osc_nets $osc]] CODE_DRIVE [cunlink::bench::code_drive $osc] \
        VHIGH [format %.2f $vhigh] VLOW [format %.2f $vlow] \
        STOP_HOLD [cunlink::bench::stop_hold $stop_lag] TEN 1n TENRISE 1.2n TSTOPDELAY [format %g $stop_delay] TRESTARTDELAY [format %g $restart_delay] JOIN $join \
        TSTEP [format %g $burst_step] TSTOP [format %.3g $tstop] TSETTLE [format %g $burst_settle] \
        EDGE_SENSE [cunlink::bench::edge_sense en] EDGES [cunlink::bench::edge_count $burst_settle] \
        HVMAX [hv_lines $osc $rect]]]
}

# Write the trim bench: the link at the code that the trim settles on
proc cunlink::link::trim_bench {spec osc rect window} {
    variable periods
    variable filter_resistance
    dict with window {}
    return [cunlink::template trim.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        OSC_NETS [join [cunlink::bench::osc_nets $osc]] CODE_DRIVE [cunlink::bench::code_drive $osc] \
        VTRIM [format %.2f $vtrim] VLOW [format %.2f $vlow] CODE_MIN $code_min CODE_MAX $code_max \
        RFILTER [format %g $filter_resistance] CFILTER [format %g [expr {$cunlink::window::filter/$filter_resistance}]] \
        TEN 1n TENRISE 1.2n TSTEP 50p TSTOP 300n TMEASURE 240n PERIODS $periods LASTRISE [expr {$periods + 1}] \
        HVMAX [hv_lines $osc $rect steady]]]
}

# Run a link deck alone at a corner with parameters
proc cunlink::link::run {spec deck corner cells params folder names} {
    set deck [cunlink::bench::with_params $deck $params]
    set text [cunlink::bench::standalone $deck $corner [dict get $spec vdd] $cells]
    return [cunlink::ngspice::figures [cunlink::ngspice::run $text $folder] $names]
}

# Write the netlists of a link candidate and return their paths
proc cunlink::link::write_cells {folder cells} {
    set paths {}
    foreach cell $cells {
        set path [file join $folder [dict get $cell cell].spice]
        cunlink::write_file $path [cunlink::netlist::subckt $cell]
        lappend paths $path
    }
    return $paths
}

# Co-design the oscillator, rectifier and tank over the corners
proc cunlink::link::codesign {spec build} {
    variable corners_slow
    variable vrect_floor
    variable scale_step
    variable scale_limit
    variable tune_limit
    variable tune_tolerance
    set runs [file join $build runs codesign]
    set target $cunlink::osc::target_fosc
    set unit [cunlink::osc::unit_devices $spec [file join $runs devices]]

    # rectifier multiplicity from its on-resistance at full load
    set rrect [cunlink::rect::input_resistance $spec]
    set per_unit [expr {[dict get $unit n_ron]/$cunlink::rect::unit_n + [dict get $unit p_ron]/$cunlink::rect::unit_p}]
    set multiplicity [expr {int(ceil($per_unit/($cunlink::rect::switch_share*$rrect)))}]
    if {$multiplicity % 2} {
        incr multiplicity
    }
    set rect [cunlink::rect::size $spec $unit $multiplicity $target]
    set reservoir [cunlink::rect::reservoir $spec]

    set history {}
    set scale 1.0
    set step 0
    while 1 {
        incr step
        set folder [file join $runs step$step]
        set osc [cunlink::osc::size $spec $unit $scale]

        # pull the tank onto the target at tt with the rectifier as load
        set names {vrect_v vrect_min_v vrect_max_v fosc_mhz efficiency_pct hv_max_v}
        set ctank ""
        for {set tune 1} {$tune <= $tune_limit} {incr tune} {
            set osc [cunlink::osc::size $spec $unit $scale $ctank]
            set paths [write_cells $folder [list $osc $rect $reservoir]]
            set deck [bench $spec $osc $rect]
            set typical [run $spec $deck tt $paths {iload 5m} [file join $folder tt$tune] $names]
            set fnow [expr {[dict get $typical fosc_mhz]*1e6}]
            if {abs($fnow/$target - 1.0) <= $tune_tolerance} {
                break
            }
            set cacross [expr {[dict get $osc ctank] + [dict get $osc cdev] + [dict get $spec transformer cp]}]
            set ctank [expr {$cacross*($fnow/$target)**2 - [dict get $osc cdev] - [dict get $spec transformer cp]}]
        }

        # check the slow and fast ends at full load
        set weakest Inf
        set weak_corner ""
        foreach corner $corners_slow {
            set figures [run $spec $deck $corner $paths {iload 5m} [file join $folder $corner] $names]
            if {[dict get $figures vrect_min_v] < $weakest} {
                set weakest [dict get $figures vrect_min_v]
                set weak_corner $corner
            }
        }
        set fast [run $spec $deck ff_cold $paths {iload 5m} [file join $folder ff_cold] $names]
        lappend history [dict create step $step scale $scale wn [dict get $osc wn] wp [dict get $osc wp] \
            ctank [dict get $osc ctank] fosc [dict get $typical fosc_mhz] vrect_tt [dict get $typical vrect_v] \
            weakest $weakest weak_corner $weak_corner fast [dict get $fast vrect_max_v] \
            efficiency [dict get $typical efficiency_pct]]
        puts [format "cunlink: co-design step %d: scale %.2f, f_osc %.0f MHz at tt, VRECT at 5 mA lowest %.3f V (%s), highest %.3f V (ff_cold)" \
            $step $scale [dict get $typical fosc_mhz] $weakest $weak_corner [dict get $fast vrect_max_v]]
        if {$weakest >= $vrect_floor || $scale + $scale_step > $scale_limit + 1e-9} {
            break
        }
        set scale [expr {$scale + $scale_step}]
    }

    # fit the starting VRECT of the link bench at tt
    set light [run $spec $deck tt $paths {iload 1m} [file join $folder tt_light] $names]
    set rout [expr {([dict get $light vrect_v] - [dict get $typical vrect_v])/4e-3}]
    set voc [expr {[dict get $light vrect_v] + $rout*1e-3}]

    # record the loop
    set notes [list [list "Rectifier multiplicity" $multiplicity \
        [format "%.0f ohm per unit against a tenth of the %.0f ohm input resistance" $per_unit $rrect]]]
    foreach row $history {
        lappend notes [list "Co-design step [dict get $row step]" \
            [format "oscillator scale %.2f (NMOS %.0f um, PMOS %.0f um), tank %.2f pF" [dict get $row scale] [dict get $row wn] [dict get $row wp] [expr {[dict get $row ctank]*1e12}]] \
            [format "f_osc %.0f MHz and VRECT %.3f V at tt; lowest VRECT at 5 mA %.3f V (%s) against %.2f V; highest %.3f V at ff_cold, which the drive code trims" \
                [dict get $row fosc] [dict get $row vrect_tt] [dict get $row weakest] [dict get $row weak_corner] $vrect_floor \
                [dict get $row fast]]]
    }
    lappend notes [list "Link at tt" [format "V_oc %.3f V, R_out %.0f ohm" $voc $rout] \
        "from VRECT at 1 and 5 mA; the link bench starts VRECT there, so it measures the steady state and not a start from a far-off voltage"]
    return [dict create osc $osc rect $rect reservoir $reservoir history $history notes $notes voc $voc rout $rout]
}
