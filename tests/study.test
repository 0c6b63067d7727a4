# Link study and rectifier sizing tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

set scratch [makeDirectory study_scratch]
set defaults {design supply_tile kit ihp-sg13g2 vdd 3.3 vout 1.5 load {min 0.0 max 5e-3}
    corners {tt} transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}}

# Straight-line fit against a hand line
test study-fit-hand {VRECT = 2.6 V - 80 ohm x I comes back from three points} -body {
    lassign [cunlink::study::fit {1e-3 2.52 3e-3 2.36 5e-3 2.20}] voc rout
    list [format %.4f $voc] [format %.2f $rout]
} -result {2.6000 80.00}

test study-fit-order {the fit does not depend on the order of the points} -body {
    set a [cunlink::study::fit {1e-3 2.52 5e-3 2.21 3e-3 2.35}]
    set b [cunlink::study::fit {5e-3 2.21 3e-3 2.35 1e-3 2.52}]
    expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-12 && abs([lindex $a 1] - [lindex $b 1]) < 1e-9}
} -result 1

test study-fit-one-point {one load can't give a line} -body {
    cunlink::study::fit {1e-3 2.5}
} -returnCodes error -result {a line needs two loads or more}

# Rectifier sizing
test study-rectifier-sizes {the bridge, clamp, keeper and secondary capacitor follow the rules} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    set rect [cunlink::rect::size $defaults $unit 8 400e6]
    set found {}
    foreach device [dict get $rect devices] {
        dict set found [dict get $device name] $device
    }
    set clamp [dict get $found MCA w]
    set keeper [expr {260.0*[dict get $found RA l]/[dict get $found RA w]}]
    set ctotal [dict get $rect crect]
    set rf2 [expr {1.0/(2*acos(-1)*sqrt(8e-9*$ctotal))}]
    list [dict get $found MNA w] [dict get $found MPA w] [expr {$clamp >= 0.1*400.0}] \
        [expr {abs($keeper/20e3 - 1.0) < 0.01}] [expr {abs($rf2/(1.4*400e6) - 1.0) < 0.02}]
} -result {200.0 400.0 1 1 1}

test study-rectifier-stop-devices {the gate reset switches sit on EN and the clamp is diode-connected to VRECT} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    set rect [cunlink::rect::size $defaults $unit 8 400e6]
    set found {}
    foreach device [dict get $rect devices] {
        dict set found [dict get $device name] [dict get $device nets]
    }
    list [dict get $rect pins] [dict get $found MRA] [dict get $found MRB] [dict get $found MCA g] [dict get $found MCB g]
} -result {{LS_P LS_N VRECT GND STOP EN} {d GPA g EN s VRECT b VRECT} {d GPB g EN s VRECT b VRECT} VRECT VRECT}

test study-rectifier-earlier-clamp {the clamp of the earlier rectifier is gated by its own drain} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    set rect [cunlink::rect::size $defaults $unit 8 400e6 {clamp_form drain reset_width 0}]
    set names {}
    set gates {}
    foreach device [dict get $rect devices] {
        lappend names [dict get $device name]
        if {[string match MC? [dict get $device name]]} {
            lappend gates [dict get $device nets g]
        }
    }
    list [expr {"MRA" in $names}] $gates
} -result {0 {LS_P LS_N}}

test study-rectifier-unknown-option {an unknown rectifier option is an error} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    cunlink::rect::size $defaults $unit 8 400e6 {coupling 1e-12}
} -returnCodes error -result {unknown rectifier option 'coupling'}

test study-rectifier-clamp-form {a clamp form other than diode or drain is an error} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    cunlink::rect::size $defaults $unit 8 400e6 {clamp_form gate}
} -returnCodes error -result {rectifier clamp_form must be diode or drain, not 'gate'}

test study-rectifier-too-small {a secondary that the devices alone overfill is an error} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    cunlink::rect::size $defaults $unit 200 400e6
} -returnCodes error -match glob -result {the rectifier devices alone hold more*}

test study-reservoir {the reservoir holds 120 pF within 1%} -body {
    set reservoir [cunlink::rect::reservoir $defaults]
    expr {abs([dict get $reservoir capacitance]/120e-12 - 1.0) < 0.01}
} -result 1

# Parallel runner failures
test study-run-many-failure {a failed run among several stops the study} -body {
    set good "* good\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    set bad "* bad\nX1 a b nosuchsubckt\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    cunlink::ngspice::run_many [list [list good $good [file join $scratch good]] [list bad $bad [file join $scratch bad]]] 2
} -returnCodes error -match glob -result {ngspice*}

test study-run-many-kept-failure {with a failure dictionary a failed run is kept apart and the others come back} -body {
    set good "* good\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    set bad "* bad\nX1 a b nosuchsubckt\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    set outputs [cunlink::ngspice::run_many [list [list good $good [file join $scratch kept_good]] [list bad $bad [file join $scratch kept_bad]]] 2 failed]
    list [dict keys $outputs] [dict keys $failed] [string match ngspice* [dict get $failed bad]]
} -result {good bad 1}

test study-run-many-outputs {every run of several comes back under its name} -body {
    set deck "* good\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    set outputs [cunlink::ngspice::run_many [list [list one $deck [file join $scratch one]] [list two $deck [file join $scratch two]]] 2]
    lsort [dict keys $outputs]
} -result {one two}

cleanupTests
