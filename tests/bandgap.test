# Bandgap sizing and bench tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

source [file join $root tests helpers.tcl]
set scratch [makeDirectory bandgap_scratch]
set build [sized_build $root $scratch]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run a bench template on a stand-in cell and return its figures
proc stub_run {name bench stub names {params ""}} {
    set text [read_text [file join $::build supply_tile benches $bench.sp]]
    set body [join [lrange [split $text \n] 1 end] \n]
    set deck "* $name\n$stub\n$params\n$body"
    set output [cunlink::ngspice::run $deck [file join $::scratch $name]]
    return [cunlink::ngspice::figures $output $names]
}

# Cell
test bandgap-units {each npn13G2 unit is its own instance, 8 in Q1, 64 in Q2 and 38 dummies around a 9 x 8 array} -body {
    set cell [cunlink::bandgap::cell 13]
    set counts [dict create Q1 0 Q2 0 QD 0]
    set names {}
    foreach device [dict get $cell devices] {
        lappend names [dict get $device name]
        foreach group {Q1 Q2 QD} {
            if {[string match ${group}_* [dict get $device name]]} {dict incr counts $group}
        }
    }
    list {*}[dict values $counts] [cunlink::bandgap::grid 72] [expr {[llength $names] == [llength [lsort -unique $names]]}]
} -result {8 64 38 {9 8} 1}

test bandgap-grid-none {a prime count of units fills no array} -body {
    cunlink::bandgap::grid 71
} -returnCodes error -result {71 npn13G2 units fill no array within an aspect ratio of 1.5}

test bandgap-chain {a chain of four joins e2 to ve through three inner nodes} -body {
    lmap device [cunlink::bandgap::chain R1 e2 ve 4 1.0 2.5] {
        list [dict get $device name] [dict get $device nets plus] [dict get $device nets minus]
    }
} -result {{R1_0 e2 r1_1} {R1_1 r1_1 r1_2} {R1_2 r1_2 r1_3} {R1_3 r1_3 ve}}

test bandgap-chain-empty {a chain of no segments is refused} -body {
    cunlink::bandgap::chain R1 e2 ve 0 1.0 2.5
} -returnCodes error -result {resistor chain R1 needs at least one segment}

test bandgap-netlist-npn {an npn13G2 unit is written with its four nets and Nx} -body {
    set lines [split [cunlink::netlist::subckt [cunlink::bandgap::cell 13]] \n]
    lsearch -inline $lines {XQ2_5 *}
} -result {XQ2_5 c2 vbg e2 GND npn13G2 Nx=1 m=1}

test bandgap-sizes-npn {the layout sizes give an npn13G2 its nx and no width} -body {
    set text [read_text [file join $build supply_tile sizes bandgap.json]]
    regexp {\{"name": "Q1_0", "model": "npn13G2", "nx": 1, "m": 1, "nets": \{"c": "c1", "b": "vbg", "e": "ve", "bn": "GND"\}\}} $text
} -result 1

# Collector-emitter pairs
test bandgap-vce-pairs {the pairs are the distinct collector and emitter nets, without the shorted dummies} -body {
    cunlink::bandgap::npn_pairs [cunlink::bandgap::cell 13]
} -result {{c1 ve} {c2 e2}}

test bandgap-vce-none {a cell with no npn13G2 gives no VCE lines} -body {
    cunlink::bandgap::vce_lines [dict create devices {}] xdut
} -returnCodes error -result {the netlist lists no npn13G2}

# The larger VCE of two made-up pairs is found in either order
foreach {order devices} {
    first {{name QA model npn13G2 nets {c c1 b b e ve bn GND}} {name QB model npn13G2 nets {c c2 b b e e2 bn GND}}}
    second {{name QB model npn13G2 nets {c c2 b b e e2 bn GND}} {name QA model npn13G2 nets {c c1 b b e ve bn GND}}}
} {
    test bandgap-vce-largest-$order "the larger of 0.90 and 0.55 V is kept with the larger pair $order" -body {
        set stub ".subckt stub\nV1 c1 0 1.2\nV2 ve 0 0.3\nV3 c2 0 0.9\nV4 e2 0 0.35\n.ends"
        set lines [cunlink::bandgap::vce_lines [dict create devices $devices] xdut]
        set deck "* vce\n$stub\nXdut stub\n.control\nset num_threads=1\nop\n$lines\nprint vce_max_v\n.endc\n.end\n"
        set output [cunlink::ngspice::run $deck [file join $scratch vce_$order]]
        format %.3f [dict get [cunlink::ngspice::figures $output vce_max_v] vce_max_v]
    } -result 0.900
}

# Drift
test bandgap-drift-hand {1.05 V within 1.3 mV over 165 K is 7.5 ppm/K} -body {
    format %.2f [cunlink::bandgap::drift {1.0500 1.0513 1.0507} 1.05 165.0]
} -result 7.50

test bandgap-drift-order {the drift takes the largest and least in either order} -body {
    list [format %.3f [cunlink::bandgap::drift {1.0 1.1 0.9} 1.0 100.0]] [format %.3f [cunlink::bandgap::drift {0.9 1.1 1.0} 1.0 100.0]]
} -result {2000.000 2000.000}

test bandgap-drift-short {one value is no drift} -body {
    cunlink::bandgap::drift {1.05} 1.05 165.0
} -returnCodes error -result {a drift needs at least two values, got 1}

test bandgap-drift-nominal {a zero nominal value is refused} -body {
    cunlink::bandgap::drift {1.0 1.1} 0.0 165.0
} -returnCodes error -result {a drift needs a positive nominal value and span}

# Bench figures on stand-in cells with a known answer
#   ref: 10 kohm with tc1 = 1e-3/K over 10 kohm from 2.4 V gives 1.24159 V at
#   -40 C and 1.14395 V at 125 C around 1.2 V at 27 C, so (1.24159 - 1.14395)
#   / 1.2 / 165 K = 493.2 ppm/K
test bandgap-ref-hand {the ref bench gives 493 ppm/K on a divider with a known temperature coefficient} -body {
    set stub ".subckt bandgap VRECT GND VREF\nR1 VRECT VREF 10k tc1=1e-3\nR2 VREF GND 10k\nR3 vbg GND 1k\n.ends"
    set figures [stub_run ref_hand ref $stub {drift_ppm vref_27}]
    set cold [expr {2.4*10.0/(10.0*(1 - 0.067) + 10.0)}]
    set hot [expr {2.4*10.0/(10.0*(1 + 0.098) + 10.0)}]
    set expected [expr {($cold - $hot)/1.2/165.0*1e6}]
    list [close_to [dict get $figures drift_ppm] $expected 0.002] [format %.1f $expected] [format %.4f [dict get $figures vref_27]]
} -result {1 493.2 1.2000}

#   ref_op: an output of min(VRECT, 1 V) leaves the 1% band of its value at
#   2.4 V below 0.99 V, and the sweep steps down from 2.4 V by 50 mV, so the
#   highest point outside is 0.95 V
test bandgap-op-hand {the ref_op bench gives 0.95 V as the lowest working VRECT of a clipped supply} -body {
    set stub ".subckt bandgap VRECT GND VREF\nB1 VREF GND V=min(v(VRECT), 1.0)\nR3 vbg GND 1k\nV1 c1 0 1.1\nV2 ve 0 0.3\nV3 c2 0 1.0\nV4 e2 0 0.4\n.ends"
    set figures [stub_run op_hand ref_op $stub {vrect_min_v vref_v vce_max_v}]
    lmap name {vrect_min_v vref_v vce_max_v} {format %.3f [dict get $figures $name]}
} -result {0.950 1.000 0.800}

#   ref_noise: 10 kohm at 27 C gives sqrt(4 k T R (100 kHz - 10 Hz)) = 4.071 uVrms
test bandgap-noise-hand {the ref_noise bench gives the thermal noise of a 10 kohm resistor} -body {
    set stub ".subckt bandgap VRECT GND VREF\nR1 VREF GND 10k\nR3 vbg GND 1k\nR4 VRECT GND 1meg\n.ends"
    set figures [stub_run noise_hand ref_noise $stub vref_uvrms]
    set expected [expr {sqrt(4*1.380649e-23*300.15*1e4*(1e5 - 10))*1e6}]
    list [close_to [dict get $figures vref_uvrms] $expected 0.01] [format %.3f $expected]
} -result {1 4.071}

#   ref_burst: a tenth of VRECT moves 70 mV from peak to peak, and the mean of
#   the trapezoid (11 ns at 2.7 V, 11 ns at 2.0 V, two 14 ns edges) is 2.35 V,
#   35 mV above a tenth of 2.0 V
test bandgap-burst-hand {the ref_burst bench gives 70 mVpp and a 35 mV rise on a tenth of VRECT} -body {
    set stub ".subckt bandgap VRECT GND VREF\nR1 VRECT VREF 90k\nR2 VREF GND 10k\nR3 vbg GND 1k\nV1 c1 0 1.1\nV2 ve 0 0.3\nV3 c2 0 1.0\nV4 e2 0 0.4\n.ends"
    set figures [stub_run burst_hand ref_burst $stub {vref_ripple_mvpp vref_shift_mv vref_min_v vref_max_v}]
    lmap name {vref_ripple_mvpp vref_shift_mv vref_min_v vref_max_v} {format %.2f [dict get $figures $name]}
} -result {70.00 35.00 0.20 0.27}

#   ref_startup: RC of 200 ns behind a 100 ns ramp lags by 0.787 of the step
#   at the ramp's end, tau/T (1 - exp(-T/tau)), and falls into 1% after
#   tau ln(78.69) = 0.873 us
test bandgap-startup-hand {the ref_startup bench gives 0.873 us for a 200 ns RC behind a 100 ns ramp} -body {
    set stub ".subckt bandgap VRECT GND VREF\nR1 VRECT VREF 200k\nC1 VREF GND 1p\nR3 vbg GND 1k\nV1 c1 0 1.1\nV2 ve 0 0.3\nV3 c2 0 1.0\nV4 e2 0 0.4\n.ends"
    set figures [stub_run startup_hand ref_startup $stub {t_settle_us vref_v} ".param ramp=100n"]
    set expected [expr {0.2*log(2.0*(1 - exp(-0.5))/0.01)}]
    list [close_to [dict get $figures t_settle_us] $expected 0.01] [format %.3f $expected] [format %.3f [dict get $figures vref_v]]
} -result {1 0.873 2.100}

test bandgap-startup-never {an output that never reaches its operating point settles only at the end of the run} -body {
    set stub ".subckt bandgap VRECT GND VREF\nR1 VRECT VREF 200k\nC1 VREF GND 1p\nR2 VREF GND 10meg\nB1 GND VREF I=(time > 1n ? 0.2u : 0)\nR3 vbg GND 1k\nV1 c1 0 1.1\nV2 ve 0 0.3\nV3 c2 0 1.0\nV4 e2 0 0.4\n.ends"
    set figures [stub_run startup_never ref_startup $stub t_settle_us ".param ramp=100n"]
    expr {[dict get $figures t_settle_us] > 2.8}
} -result 1

# Sizing record
test bandgap-rows {the noise row is 45 uVrms over the divider gain} -body {
    set text [read_text [file join $build supply_tile bandgap.toml]]
    set sizing [read_text [file join $build supply_tile sizing.tcl]]
    set gain [dict get [lindex [lsearch -inline -index 0 [split $sizing \n] bandgap] 1] gain]
    regexp {name = "bandgap_noise"[^\[]*max = ([0-9.]+)} $text -> limit
    close_to $limit [expr {45.0/$gain}] 0.001
} -result 1

cleanupTests
