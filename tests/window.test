# VRECT window tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

set scratch [makeDirectory window_scratch]

# Write made-up link runs: VRECT = V_oc(code) - R_out(code) I, with a fixed ripple and f_osc
#
# V_oc rises from 2.0 V at code 1 to 2.8 V at code 63 and R_out falls from
# 200 to 80 ohm, so the lowest codes hold VRECT low at light load.
proc made_up {corners {shift {}}} {
    set figures [dict create]
    foreach corner $corners {
        set offset [expr {[dict exists $shift $corner] ? [dict get $shift $corner] : 0.0}]
        for {set code 1} {$code <= 63} {incr code} {
            set share [expr {$code/63.0}]
            set open [expr {2.0 + 0.8*sqrt($share) + $offset}]
            set resistance [expr {200.0 - 120.0*$share}]
            foreach load $cunlink::window::loads {
                set mean [expr {$open - $resistance*$load}]
                dict set figures "$corner $code $load" [dict create vrect_v $mean vrect_min_v [expr {$mean - 0.03}] \
                    vrect_max_v [expr {$mean + 0.03}] ripple_mvpp 60.0 efficiency_pct 12.0 fosc_mhz 400.0 hv_max_v 3.4 drift_mv_per_us 0.0]
            }
        }
    }
    return $figures
}

# Comparator filter, hand calculation
#   2 pi x 800 MHz x 1.5 ns = 7.540, 1/sqrt(1 + 7.540^2) = 0.1315
test window-filter-hand {1.5 ns passes 13.1% of the ripple at twice 400 MHz} -body {
    format %.4f [cunlink::window::attenuation 400.0]
} -result 0.1315

test window-filter-order {a faster oscillator passes less ripple} -body {
    expr {[cunlink::window::attenuation 450.0] < [cunlink::window::attenuation 350.0]}
} -result 1

# Interpolation between study loads
test window-point-between {VRECT at 2.5 mA lies halfway between the runs at 2 and 3 mA} -body {
    set figures [made_up tt]
    set low [dict get $figures "tt 20 2e-3" vrect_v]
    set high [dict get $figures "tt 20 3e-3" vrect_v]
    set middle [dict get [cunlink::window::point $figures tt 20 2.5e-3] vrect_v]
    expr {abs($middle - ($low + $high)/2.0) < 1e-9}
} -result 1

#   60 mV x 0.1315 = 7.889 mV
test window-point-filtered {the filtered extremes lie the filtered ripple apart about the mean} -body {
    set point [cunlink::window::point [made_up tt] tt 20 5e-3]
    format %.4f [expr {([dict get $point filter_high] - [dict get $point filter_low])*1e3}]
} -result 7.8887

test window-point-outside {a load beyond the study is an error} -body {
    cunlink::window::point [made_up tt] tt 20 7e-3
} -returnCodes error -match glob -result {load 0.007 A lies outside the study's*}

test window-point-missing {a missing run is an error that names it} -body {
    set figures [dict remove [made_up tt] "tt 20 5e-3"]
    cunlink::window::point $figures tt 20 4.5e-3
} -returnCodes error -result {the study holds no link run at tt, code 20, 0.005 A}

# Settled code
test window-settle-highest {the trim settles on the highest code whose filtered VRECT stays below V_T} -body {
    set figures [made_up tt]
    set code [cunlink::window::settle $figures tt {1 63} 5e-3 2.3]
    set here [dict get [cunlink::window::point $figures tt $code 5e-3] filter_high]
    set next [dict get [cunlink::window::point $figures tt [expr {$code + 1}] 5e-3] filter_high]
    list [expr {$here < 2.3}] [expr {$next >= 2.3}]
} -result {1 1}

test window-settle-lowest {when even the lowest code exceeds V_T the trim stays at the lowest code} -body {
    cunlink::window::settle [made_up tt] tt {10 63} 0 2.1
} -result 10

# Largest step and ripple, unequal values in both orders
test window-step-corner-order {the largest step is found whichever corner holds it, in either order} -body {
    set figures [made_up {tt ff_cold}]
    dict set figures "ff_cold 30 5e-3" vrect_v [expr {[dict get $figures "ff_cold 30 5e-3" vrect_v] + 0.2}]
    set vtrim [expr {[dict get $figures "ff_cold 31 5e-3" vrect_v] + 0.01}]
    set a [cunlink::window::largest_step $figures {tt ff_cold} {1 63} $vtrim]
    set b [cunlink::window::largest_step $figures {ff_cold tt} {1 63} $vtrim]
    list [lindex $a 1] [lindex $b 1] [expr {[lindex $a 0] > 0.2}]
} -result {{ff_cold, code 29 to 30} {ff_cold, code 29 to 30} 1}

test window-step-range {only the steps near the settled codes count, so a higher V_T meets the smaller steps of the higher codes} -body {
    set figures [made_up tt]
    set low [lindex [cunlink::window::largest_step $figures tt {1 63} 1.9] 0]
    set high [lindex [cunlink::window::largest_step $figures tt {1 63} 2.35] 0]
    expr {$high < $low}
} -result 1

# Lowest code of the set
test window-lowest-code-just-past {a V_T 10 mV lower needs a lower lowest code} -body {
    set figures [made_up tt]
    set high [cunlink::window::lowest_code $figures tt 63 1.5e-3 2.0 2.35]
    set low [cunlink::window::lowest_code $figures tt 63 1.5e-3 2.0 2.34]
    expr {$low <= $high}
} -result 1

test window-whole-codes {a failed run at code 3 leaves codes 4 and up} -body {
    set figures [dict remove [made_up {tt ss_hot}] "ss_hot 3 2e-3"]
    cunlink::window::whole_codes $figures {tt ss_hot} 63
} -result 4

# Conditions of a window
test window-condition-i-just-past {VRECT at no load 1 mV short of 1.03 V_H + 50 mV misses condition (i)} -body {
    set figures [made_up tt]
    set open [dict get $figures "tt 63 0" vrect_v]
    set vhigh [expr {($open - 0.05 + 0.001)/1.03}]
    set window [dict create vhigh $vhigh vtrim 2.3 vlow 2.0 release 1.5e-3 assert 1e-3 code_min 1 code_max 63]
    format %.4f [lindex [dict get [cunlink::window::evaluate $figures tt 120e-12 $window] i] 0]
} -result -0.0010

# Restart dip, hand calculation
#   8 ns x 1.3 x 1.5 mA / (0.9 x 120 pF) = 144.4 mV, 0.97 x 2.02 V - 0.1444 V - 1.8 V = +15.0 mV
test window-condition-iv-hand {the restart dip of 8 ns at 1.95 mA into 108 pF is 144 mV} -body {
    set window [dict create vhigh 2.5 vtrim 2.3 vlow 2.02 release 1.5e-3 assert 1e-3 code_min 1 code_max 63]
    set margin [lindex [dict get [cunlink::window::evaluate [made_up tt] tt 120e-12 $window] iv] 0]
    format %.4f $margin
} -result 0.0150

test window-condition-ii-step-just-past {a code step of 51 mV at 5 mA next to the settled code misses condition (ii) by 1 mV} -body {
    set figures [made_up tt]
    set code [cunlink::window::settle $figures tt {1 63} 5e-3 2.3]
    set below [dict get $figures "tt $code 5e-3" vrect_v]
    foreach load $cunlink::window::loads {
        set shift [expr {$below + 0.051 - [dict get $figures "tt [expr {$code + 1}] 5e-3" vrect_v]}]
        foreach key {vrect_v vrect_min_v vrect_max_v} {
            dict set figures "tt [expr {$code + 1}] $load" $key [expr {[dict get $figures "tt [expr {$code + 1}] $load" $key] + $shift}]
        }
    }
    set window [dict create vhigh 2.6 vtrim 2.3 vlow 1.6 release 1.5e-3 assert 1e-3 code_min 1 code_max 63]
    format %.4f [lindex [dict get [cunlink::window::evaluate $figures tt 120e-12 $window] ii] 0]
} -result -0.0010

test window-condition-order {V_T above V_H fails the threshold order} -body {
    set window [dict create vhigh 2.3 vtrim 2.4 vlow 2.0 release 1.5e-3 assert 1e-3 code_min 1 code_max 63]
    expr {[lindex [dict get [cunlink::window::evaluate [made_up tt] tt 120e-12 $window] order] 0] < 0}
} -result 1

# Choice of the window
test window-choose-closes {on a link with a wide range of codes the chosen window meets every condition} -body {
    set choice [cunlink::window::choose [made_up {tt ff_cold} {ff_cold 0.05}] {tt ff_cold} 120e-12 63]
    set window [dict get $choice chosen window]
    puts "    made-up link: V_H [dict get $window vhigh], V_T [dict get $window vtrim], V_L [dict get $window vlow], codes [dict get $window code_min] to 63, missed [dict get $choice chosen failed]"
    list [dict get $choice chosen failed] [expr {[dict get $window vlow] < [dict get $window vtrim]}] \
        [expr {[dict get $window vtrim] < [dict get $window vhigh]}]
} -result {0 1 1}

test window-choose-open {a link whose no-load VRECT is low at one corner leaves condition (i) or the order missed, and says so} -body {
    set choice [cunlink::window::choose [made_up {tt ss_hot} {ss_hot -0.5}] {tt ss_hot} 120e-12 63]
    set missed {}
    dict for {key check} [dict get $choice chosen checks] {
        if {[lindex $check 0] < 0} {
            lappend missed $key
        }
    }
    expr {[llength $missed] > 0}
} -result 1

# V_H against the overshoot after a stop
#   lowest no-load VRECT 2.8 V: (2.8 - 0.05)/1.03 = 2.669 V, so V_H = 2.66 V without an overshoot;
#   with 200 mV of overshoot and 40 mV of margin: (2.7 - 0.2 - 0.04)/1.03 = 2.388 V, so V_H = 2.38 V
test window-vhigh-overshoot {a measured overshoot after a stop lowers V_H so that the peak stays at 2.7 V} -body {
    set figures [made_up tt]
    list [dict get [cunlink::window::candidate $figures tt 120e-12 1.5e-3 63 1 0.0] vhigh] \
        [dict get [cunlink::window::candidate $figures tt 120e-12 1.5e-3 63 1 0.2] vhigh]
} -result {2.66 2.38}

test window-peak-just-past {a peak 1 mV over 2.7 V misses condition (iv)} -body {
    set window [dict create vhigh 2.5 vtrim 2.3 vlow 2.1 release 1.5e-3 assert 1e-3 code_min 1 code_max 63 overshoot [expr {2.701 - 1.03*2.5}]]
    format %.4f [lindex [dict get [cunlink::window::evaluate [made_up tt] tt 120e-12 $window] iv] 0]
} -result -0.0010

# Expected efficiency to VOUT, hand calculation
#   12% x 1.5 V / 2.1 V x 0.98 = 8.40%
test window-to-vout-hand {12% to VRECT at 2.1 V gives 8.40% to VOUT} -body {
    format %.2f [cunlink::window::to_vout 12.0 2.1 1.5]
} -result 8.40

# Overshoot after a stop from burst runs
#   V_H 2.5 V: the highest VRECT is 2.70 V, and 2.70 - 1.03 x 2.5 = 125 mV
test window-overshoot-order {the highest peak is found in either order of the runs} -body {
    set low [list "burst tt 1e-3 0.97" "vrect_max_v = 2.50"]
    set high [list "burst tt 1e-3 1.03" "vrect_max_v = 2.70"]
    list [format %.3f [cunlink::study::overshoot [concat $low $high] 2.5]] [format %.3f [cunlink::study::overshoot [concat $high $low] 2.5]]
} -result {0.125 0.125}

test window-overshoot-missing {a burst run without its highest VRECT is an error} -body {
    cunlink::study::overshoot [list "burst tt 1e-3 0.97" "vrect_min_v = 2.0"] 2.5
} -returnCodes error -result {ngspice printed no figure 'vrect_max_v'}

# Study record
test window-record-missing {a missing study record is an error that names the command to run} -body {
    cunlink::study::recorded [file join $scratch none.tcl] {}
} -returnCodes error -match glob -result {*can't be read, so run make link-study}

test window-record-garbled-row {a row with a missing figure is an error} -body {
    set path [file join $scratch garbled.tcl]
    cunlink::write_file $path "netlists {power_osc {* a}} columns {vrect_v vrect_min_v} rows {{tt 1 0 2.5}}\n"
    cunlink::study::recorded $path {power_osc {* a}}
} -returnCodes error -match glob -result {*holds a garbled row*}

test window-record-unreadable {a figure that is not a number is an error} -body {
    set path [file join $scratch word.tcl]
    cunlink::write_file $path "netlists {power_osc {* a}} columns {vrect_v vrect_min_v vrect_max_v} rows {{tt 1 0 2.5 high 2.6}}\n"
    cunlink::study::recorded $path {power_osc {* a}}
} -returnCodes error -match glob -result {*unreadable vrect_min_v 'high' at tt, code 1*}

test window-record-other-netlist {a record made on another netlist is refused} -body {
    set path [file join $scratch other.tcl]
    cunlink::write_file $path "netlists {power_osc {* a}} columns {vrect_v vrect_min_v vrect_max_v} rows {{tt 1 0 2.5 2.4 2.6}}\n"
    cunlink::study::recorded $path {power_osc {* b}}
} -returnCodes error -match glob -result {*made on another power_osc netlist*}

test window-record-ripple {the record gives the ripple from the highest and lowest VRECT} -body {
    set path [file join $scratch good.tcl]
    cunlink::write_file $path "netlists {power_osc {* a}} columns {vrect_v vrect_min_v vrect_max_v} rows {{tt 1 0 2.5 2.47 2.53}}\n"
    format %.1f [dict get [cunlink::study::recorded $path {power_osc {* a}}] figures "tt 1 0" ripple_mvpp]
} -result 60.0

cleanupTests
