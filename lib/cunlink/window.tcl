# VRECT window from the link study

namespace eval cunlink::window {
    variable loads {0 1e-3 2e-3 3e-3 4e-3 5e-3 6e-3}
    variable full_load 5e-3

    # rules of the window
    variable open_margin 0.05
    variable step_limit 0.05
    variable filter 1.5e-9
    variable restart_delay 8e-9
    variable peak_limit 2.7
    variable ldo_input 1.8
    variable load_spread 0.3
    variable hysteresis 1.5
    variable releases {1.5e-3 2e-3 2.5e-3 3e-3}
    variable grid 0.01
    variable scan_floor 0.05

    # The overshoot grows as V_H falls, because the link carries more current
    # when it crosses a lower V_H. In a trial at tt and ff_cold it grew from
    # 75 to 168 mV above 1.03 V_H as V_H fell from 2.64 to 2.46 V, so the
    # margin covers a second pass that lowers V_H by up to about 80 mV.
    variable overshoot_margin 0.04
    variable load_grid 0.1e-3
    variable fast_corners {ff_cold ff_hot}
    variable fast_target 2.1
    variable fast_band 0.1
    variable dwell_share 4.0

    # expected efficiency to VOUT
    variable ldo_share 0.02
    variable efficiency_row 6.0
    variable efficiency_margin 7.2
}

# Return the share of the 2 f_osc ripple that passes the comparator filter
proc cunlink::window::attenuation {fosc} {
    variable filter
    set omega [expr {2.0*acos(-1)*2.0*$fosc*1e6*$filter}]
    return [expr {1.0/sqrt(1.0 + $omega*$omega)}]
}

# Return the figures of a code at any load, by linear interpolation between study loads
proc cunlink::window::point {figures corner code load} {
    variable memo
    variable remembered

    # keep interpolated points while the same figures are asked about
    if {![info exists remembered] || $figures ne $remembered} {
        array unset memo
        set remembered $figures
    }
    set key [list $corner $code $load]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set memo($key) [interpolate $figures $corner $code $load]
    return $memo($key)
}

proc cunlink::window::interpolate {figures corner code load} {
    variable loads
    set last [lindex $loads end]
    if {$load < 0.0 || $load > $last} {
        return -code error -errorcode {CUNLINK WINDOW} "load [format %g $load] A lies outside the study's 0 to [format %g $last] A"
    }
    for {set index 1} {$index < [llength $loads] - 1} {incr index} {
        if {$load <= [lindex $loads $index]} {
            break
        }
    }
    set low [lindex $loads [expr {$index - 1}]]
    set high [lindex $loads $index]
    set share [expr {($load - $low)/($high - $low)}]
    foreach key [list $low $high] {
        if {![dict exists $figures "$corner $code $key"]} {
            return -code error -errorcode {CUNLINK WINDOW} "the study holds no link run at $corner, code $code, [format %g $key] A"
        }
    }
    set below [dict get $figures "$corner $code $low"]
    set above [dict get $figures "$corner $code $high"]
    set result [dict create]
    dict for {name value} $below {
        dict set result $name [expr {$value + $share*([dict get $above $name] - $value)}]
    }
    set filtered [expr {[dict get $result ripple_mvpp]*1e-3*[attenuation [dict get $result fosc_mhz]]}]
    dict set result filtered_v $filtered
    dict set result filter_high [expr {[dict get $result vrect_v] + $filtered/2.0}]
    dict set result filter_low [expr {[dict get $result vrect_v] - $filtered/2.0}]
    return $result
}

# Return the code that the trim settles on: the highest code of the set whose filtered VRECT stays below V_T
proc cunlink::window::settle {figures corner codes load vtrim} {
    lassign $codes lowest highest
    set found $lowest
    for {set code $lowest} {$code <= $highest} {incr code} {
        if {[dict get [point $figures $corner $code $load] filter_high] < $vtrim} {
            set found $code
        }
    }
    return $found
}

# Fit VRECT = V_oc - R_out I over the loaded runs of a code
proc cunlink::window::line {figures corner code} {
    variable loads
    set points {}
    foreach load $loads {
        if {$load > 0} {
            lappend points $load [dict get $figures "$corner $code $load" vrect_v]
        }
    }
    return [cunlink::study::fit $points]
}

# Round a voltage up or down onto the threshold grid
proc cunlink::window::up {value} {
    variable grid
    return [expr {double([format %.4f [expr {ceil($value/$grid - 1e-9)*$grid}]])}]
}

proc cunlink::window::down {value} {
    variable grid
    return [expr {double([format %.4f [expr {floor($value/$grid + 1e-9)*$grid}]])}]
}

# Return the largest step of VRECT at full load among the codes that the trim can settle between
#
# With V_T anywhere within its spread the trim settles at full load on a code
# from the one below V_T 3% low to the one below V_T 3% high, and it steps one
# code either side of those.
proc cunlink::window::largest_step {figures corners codes vtrim} {
    variable full_load
    set spread $cunlink::link::threshold_spread
    lassign $codes lowest highest
    set largest 0.0
    set where ""
    foreach corner $corners {
        set low [settle $figures $corner $codes $full_load [expr {(1.0 - $spread)*$vtrim}]]
        set high [settle $figures $corner $codes $full_load [expr {(1.0 + $spread)*$vtrim}]]
        set first [expr {max($lowest, $low - 1)}]
        set last [expr {min($highest, $high + 1)}]
        for {set code $first} {$code < $last} {incr code} {
            set below [dict get [point $figures $corner $code $full_load] vrect_v]
            set above [dict get [point $figures $corner [expr {$code + 1}] $full_load] vrect_v]
            set step [expr {abs($above - $below)}]
            if {$step > $largest} {
                set largest $step
                set where "$corner, code $code to [expr {$code + 1}]"
            }
        }
    }
    return [list $largest $where]
}

# Return the largest filtered ripple at full load at the settled codes
proc cunlink::window::largest_filtered {figures corners codes vtrim} {
    variable full_load
    set largest 0.0
    set where ""
    foreach corner $corners {
        set code [settle $figures $corner $codes $full_load $vtrim]
        set filtered [dict get [point $figures $corner $code $full_load] filtered_v]
        if {$filtered > $largest} {
            set largest $filtered
            set where "$corner, code $code"
        }
    }
    return [list $largest $where]
}

# Return the continuous-mode margin at one corner and load: the best code inside the worst-case window, or full drive below it
proc cunlink::window::trim_margin {figures corner codes load bottom top} {
    variable ldo_input
    lassign $codes lowest highest
    set best -Inf
    set best_code ""
    for {set code $lowest} {$code <= $highest} {incr code} {
        set figure [point $figures $corner $code $load]
        set margin [expr {min([dict get $figure filter_low] - $bottom, $top - [dict get $figure filter_high])}]
        if {$margin > $best} {
            set best $margin
            set best_code $code
        }
    }
    set full [point $figures $corner $highest $load]
    if {$best < 0.0 && [dict get $full filter_high] < $bottom} {
        set floor [expr {[dict get $full vrect_min_v] - $cunlink::link::vrect_floor}]
        return [list $floor $highest "full drive below the window"]
    }
    return [list $best $best_code "inside the window"]
}

# Return the worst continuous-mode margin over corners and loads from the lowest release to full load
proc cunlink::window::trim_worst {figures corners codes release bottom top} {
    variable load_spread
    variable load_grid
    variable full_load
    set first [expr {$release*(1.0 - $load_spread)}]
    set worst Inf
    set where ""
    foreach corner $corners {
        set count [expr {int(round(($full_load - $first)/$load_grid))}]
        for {set index 0} {$index <= $count} {incr index} {
            set load [expr {$first + ($full_load - $first)*$index/double($count)}]
            lassign [trim_margin $figures $corner $codes $load $bottom $top] margin code how
            if {$margin < $worst} {
                set worst $margin
                set where [format "%s at %.2f mA, code %s, %s" $corner [expr {$load*1e3}] $code $how]
            }
        }
    }
    return [list $worst $where]
}

# Evaluate the five conditions of a window
proc cunlink::window::evaluate {figures corners reservoir window} {
    variable open_margin
    variable step_limit
    variable restart_delay
    variable ldo_input
    variable load_spread
    variable full_load
    variable fast_corners
    variable fast_target
    variable fast_band
    set spread $cunlink::link::threshold_spread
    dict with window {}
    set codes [list $code_min $code_max]
    set bottom [expr {(1.0 + $spread)*$vlow}]
    set top [expr {(1.0 - $spread)*$vtrim}]
    set checks {}

    # (i) full drive, no load, above V_H
    set lowest Inf
    foreach corner $corners {
        set open [dict get [point $figures $corner $code_max 0] vrect_v]
        if {$open < $lowest} {
            set lowest $open
            set where $corner
        }
    }
    lappend checks i [list [expr {$lowest - (1.0 + $spread)*$vhigh - $open_margin}] \
        [format "VRECT at full drive and no load %.3f V (%s) against 1.03 V_H + %.0f mV = %.3f V" $lowest $where \
            [expr {$open_margin*1e3}] [expr {(1.0 + $spread)*$vhigh + $open_margin}]]]

    # (ii) trim window against filtered ripple and two steps
    lassign [largest_filtered $figures $corners $codes $vtrim] ripple ripple_where
    lassign [largest_step $figures $corners $codes $vtrim] step step_where
    set span [expr {$top - $bottom}]
    lappend checks ii [list [expr {min($span - $ripple - 2.0*$step, $step_limit - $step)}] \
        [format "trim window %.0f mV against %.1f mV of filtered ripple (%s) and two steps of %.1f mV (%s), step limit %.0f mV" \
            [expr {$span*1e3}] [expr {$ripple*1e3}] $ripple_where [expr {$step*1e3}] $step_where [expr {$step_limit*1e3}]]]

    # (iii) a code settles inside the window at every continuous-mode load
    lassign [trim_worst $figures $corners $codes $release $bottom $top] trim trim_where
    lappend checks iii [list $trim [format "worst %.0f mV at %s" [expr {$trim*1e3}] $trim_where]]

    # (iv) restart dip at the largest burst-mode load, and the peak after a stop
    set largest [expr {$release*(1.0 + $load_spread)}]
    set dip [expr {$restart_delay*$largest/($cunlink::link::cap_bcs*$reservoir)}]
    set dipped [expr {(1.0 - $spread)*$vlow - $dip}]
    set margin [expr {$dipped - $ldo_input}]
    set words [format "0.97 V_L less %.0f mV of dip (%.0f ns at %.2f mA into 0.9 C_R) is %.3f V against %.1f V" \
        [expr {$dip*1e3}] [expr {$restart_delay*1e9}] [expr {$largest*1e3}] $dipped $ldo_input]
    if {[dict exists $window overshoot] && [dict get $window overshoot] > 0.0} {
        variable peak_limit
        set peak [expr {(1.0 + $spread)*$vhigh + [dict get $window overshoot]}]
        set margin [expr {min($margin, $peak_limit - $peak)}]
        append words [format "; 1.03 V_H plus the largest overshoot of the burst runs (%.0f mV) is %.3f V against %.1f V" \
            [expr {[dict get $window overshoot]*1e3}] $peak $peak_limit]
    } else {
        append words "; the peak after a stop is measured by the burst bench"
    }
    lappend checks iv [list $margin $words]

    # (v) settled VRECT at the fast corners
    set worst Inf
    set notes {}
    foreach corner $fast_corners {
        if {$corner ni $corners} {
            continue
        }
        set code [settle $figures $corner $codes $full_load $vtrim]
        set settled [dict get [point $figures $corner $code $full_load] vrect_v]
        set worst [expr {min($worst, $fast_target + $fast_band - $settled)}]
        lappend notes [format "%s %.3f V at code %d" $corner $settled $code]
    }
    lappend checks v [list $worst [format "settled VRECT at 5 mA %s against %.2f V" [join $notes {, }] [expr {$fast_target + $fast_band}]]]

    # ordering of the thresholds
    lappend checks order [list [expr {min($vtrim - $vlow, $vhigh - $vtrim)}] \
        [format "V_L %.2f V < V_T %.2f V < V_H %.2f V" $vlow $vtrim $vhigh]]
    return $checks
}

# Return the number of conditions that a window misses and by how much in all
proc cunlink::window::shortfall {checks} {
    set failed 0
    set short 0.0
    dict for {name check} $checks {
        set margin [lindex $check 0]
        if {$margin < 0.0} {
            incr failed
            set short [expr {$short - $margin}]
        }
    }
    return [list $failed $short]
}

# Choose the thresholds and the code set for one load release
#
# V_T is scanned upward from just above V_L, and the lowest V_T of those that
# miss fewest conditions, by the least, is kept. A higher V_T widens the trim
# window but settles VRECT at 5 mA higher at the fast corners. Where V_H lies
# too low for any V_T, the one value tried fails the order of the thresholds.
proc cunlink::window::candidate {figures corners reservoir release code_max {whole 1} {overshoot 0.0}} {
    variable open_margin
    variable restart_delay
    variable ldo_input
    variable load_spread
    variable hysteresis
    variable grid
    variable scan_floor
    set spread $cunlink::link::threshold_spread

    # V_H from the open-circuit VRECT at full drive and the overshoot after a stop
    variable peak_limit
    variable overshoot_margin
    set lowest Inf
    foreach corner $corners {
        set lowest [expr {min($lowest, [dict get [point $figures $corner $code_max 0] vrect_v])}]
    }
    set vhigh [expr {($lowest - $open_margin)/(1.0 + $spread)}]
    if {$overshoot > 0.0} {
        set vhigh [expr {min($vhigh, ($peak_limit - $overshoot - $overshoot_margin)/(1.0 + $spread))}]
    }
    set vhigh [down $vhigh]

    # V_L from the restart dip at the largest burst-mode load
    set largest [expr {$release*(1.0 + $load_spread)}]
    set dip [expr {$restart_delay*$largest/($cunlink::link::cap_bcs*$reservoir)}]
    set vlow [up [expr {($ldo_input + $dip)/(1.0 - $spread)}]]

    # V_T and the lowest code
    set best ""
    set first [expr {int(round($scan_floor/$grid))}]
    set count [expr {max(int(round(($vhigh - $vlow)/$grid)), $first + 1)}]
    for {set index $first} {$index < $count} {incr index} {
        set vtrim [expr {double([format %.4f [expr {$vlow + $index*$grid}]])}]
        set code_min [lowest_code $figures $corners $code_max $release $vlow $vtrim $whole]
        set window [dict create vhigh $vhigh vtrim $vtrim vlow $vlow release $release \
            assert [expr {$release/$hysteresis}] code_min $code_min code_max $code_max overshoot $overshoot]
        lassign [shortfall [evaluate $figures $corners $reservoir $window]] failed short
        if {$best eq "" || $failed < [lindex $best 1] || ($failed == [lindex $best 1] && $short < [lindex $best 2] - 1e-9)} {
            set best [list $window $failed $short]
        }
    }
    return [lindex $best 0]
}

# Return the highest lowest code that still lets the trim settle at every continuous-mode load
proc cunlink::window::lowest_code {figures corners code_max release vlow vtrim {whole 1}} {
    variable load_spread
    variable load_grid
    variable full_load
    set spread $cunlink::link::threshold_spread
    set bottom [expr {(1.0 + $spread)*$vlow}]
    set top [expr {(1.0 - $spread)*$vtrim}]
    set first [expr {$release*(1.0 - $load_spread)}]
    set count [expr {int(round(($full_load - $first)/$load_grid))}]
    set lowest $code_max
    foreach corner $corners {
        for {set index 0} {$index <= $count} {incr index} {
            set load [expr {$first + ($full_load - $first)*$index/double($count)}]

            # highest code inside the window at this load
            set inside 0
            for {set code $code_max} {$code >= $whole} {incr code -1} {
                set figure [point $figures $corner $code $load]
                if {[dict get $figure filter_low] >= $bottom && [dict get $figure filter_high] <= $top} {
                    set inside $code
                    break
                }
            }
            if {$inside > 0} {
                set lowest [expr {min($lowest, $inside)}]
                continue
            }

            # full drive below the window needs no lower code
            set full [point $figures $corner $code_max $load]
            if {[dict get $full filter_high] < $bottom} {
                continue
            }
            return $whole
        }
    }
    return $lowest
}

# Choose the window: the first release whose window meets every condition, else the one that misses least
proc cunlink::window::choose {figures corners reservoir code_max {whole 1} {overshoot 0.0}} {
    variable releases
    set tried {}
    set best ""
    foreach release $releases {
        set window [candidate $figures $corners $reservoir $release $code_max $whole $overshoot]
        set checks [evaluate $figures $corners $reservoir $window]
        lassign [shortfall $checks] failed shortfall
        lappend tried [dict create window $window checks $checks failed $failed shortfall $shortfall]
        if {$best eq "" || $failed < [dict get $best failed] \
                || ($failed == [dict get $best failed] && $shortfall < [dict get $best shortfall] - 1e-9)} {
            set best [lindex $tried end]
        }
    }
    return [dict create chosen $best tried $tried]
}

# Return the code dwell before a step down, a share of the slowest R_out C_R at the settled codes
proc cunlink::window::dwell {figures corners reservoir window} {
    variable dwell_share
    variable load_spread
    variable full_load
    set first [expr {[dict get $window release]*(1.0 - $load_spread)}]
    set codes [list [dict get $window code_min] [dict get $window code_max]]
    set slowest 0.0
    foreach corner $corners {
        foreach load [list $first [expr {($first + $full_load)/2.0}] $full_load] {
            set code [settle $figures $corner $codes $load [dict get $window vtrim]]
            lassign [line $figures $corner $code] open resistance
            set slowest [expr {max($slowest, $resistance)}]
        }
    }
    return [expr {$dwell_share*$slowest*$reservoir}]
}

# Return the expected efficiency to VOUT from the link's efficiency to VRECT
proc cunlink::window::to_vout {efficiency vrect vout} {
    variable ldo_share
    return [expr {$efficiency*$vout/$vrect*(1.0 - $ldo_share)}]
}

# Return the codes whose link runs are whole at every corner and load, from the highest code down
proc cunlink::window::whole_codes {figures corners code_max} {
    variable loads
    set lowest $code_max
    for {set code $code_max} {$code >= 1} {incr code -1} {
        foreach corner $corners {
            foreach load $loads {
                if {![dict exists $figures "$corner $code $load"]} {
                    return $lowest
                }
            }
        }
        set lowest $code
    }
    return $lowest
}

# Choose the window from a recorded study and check it against the window that the study measured
proc cunlink::window::from_study {spec study reservoir code_max} {
    set corners [dict get $spec corners]
    set figures [dict get $study figures]
    set whole [whole_codes $figures $corners $code_max]
    set overshoot [expr {[dict exists $study window overshoot] ? [dict get $study window overshoot] : 0.0}]
    set choice [choose $figures $corners $reservoir $code_max $whole $overshoot]
    set window [dict get $choice chosen window]
    if {[dict exists $study window]} {
        foreach key {vhigh vtrim vlow release code_min code_max} {
            if {abs([dict get $study window $key] - [dict get $window $key]) > 1e-9} {
                cunlink::fail "the window chosen now ($key = [dict get $window $key]) differs from the one that the link study measured ([dict get $study window $key]), so run make link-study again"
            }
        }
    }
    dict set window checks [dict get $choice chosen checks]
    dict set window tried [dict get $choice tried]
    dict set window whole $whole
    dict set window dwell [dwell $figures $corners $reservoir $window]
    return $window
}

# Return the window as a table for sizing.md
proc cunlink::window::cell {spec study reservoir window} {
    variable filter
    variable load_spread
    variable restart_delay
    variable hysteresis
    set spread $cunlink::link::threshold_spread
    dict with window {}
    set notes {}
    lappend notes [list V_H [format "%.2f V" $vhigh] \
        [format "the lower of two bounds: 1.03 V_H at least %.0f mV below the lowest VRECT at full drive and no load, so the link stops at no load at every corner, and 1.03 V_H plus the largest overshoot after a stop in the study's burst runs (%.0f mV) and %.0f mV of margin at most %.1f V" \
            [expr {$cunlink::window::open_margin*1e3}] [expr {$overshoot*1e3}] [expr {$cunlink::window::overshoot_margin*1e3}] $cunlink::window::peak_limit]]
    lappend notes [list V_T [format "%.2f V" $vtrim] \
        "the lowest trim threshold whose worst-case window 0.97 V_T - 1.03 V_L holds the filtered ripple and two code steps at 5 mA; the trim settles just below it"]
    lappend notes [list V_L [format "%.2f V" $vlow] \
        [format "0.97 V_L less the restart dip of %.0f ns at the largest burst-mode load into 0.9 C_R stays at or above %.1f V" [expr {$restart_delay*1e9}] $cunlink::window::ldo_input]]
    lappend notes [list "Load threshold" [format "LIGHT asserted below %.2f mA, released above %.2f mA" [expr {$assert*1e3}] [expr {$release*1e3}]] \
        [format "hysteresis of %.1f times; within %.0f%% over corners the largest burst-mode load is %.2f mA and continuous mode may start at %.2f mA" \
            $hysteresis [expr {$load_spread*100}] [expr {$release*(1 + $load_spread)*1e3}] [expr {$release*(1 - $load_spread)*1e3}]]]
    lappend notes [list "Comparator input filter" [format "%.1f ns on V_L and V_T" [expr {$filter*1e9}]] \
        [format "passes %.0f%% of the 2 f_osc ripple at 400 MHz; V_H stays unfiltered for the stop delay" [expr {[attenuation 400.0]*100}]]]
    lappend notes [list "Code set" "$code_min to $code_max" \
        [format "the highest lowest code that still lets the trim settle at every continuous-mode load and corner; codes below %d did not give a whole set of link runs" $whole]]
    lappend notes [list "Code dwell" [format "%.0f ns" [expr {$dwell*1e9}]] \
        "four times the largest R_out C_R of the codes that the trim settles on from the lowest release to 5 mA, at every corner"]
    lappend notes [list "Stop-charge limit" [format "%.2f pC" [expr {[cunlink::link::stop_charge_limit $reservoir $vhigh $vlow]*1e12}]] \
        "a quarter of 0.9 C_R (0.97 V_H - 1.03 V_L)"]
    set names {i "(i) full drive, no load" ii "(ii) trim window" iii "(iii) continuous mode" iv "(iv) burst restart" v "(v) fast corners at 5 mA" order "Threshold order"}
    dict for {key check} $checks {
        lassign $check margin words
        lappend notes [list [dict get $names $key] [format "%s by %+.0f mV" [expr {$margin >= 0 ? "met" : "missed"}] [expr {$margin*1e3}]] $words]
    }
    return [dict create cell "VRECT window" notes $notes]
}
