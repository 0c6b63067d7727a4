# Link analysis and model check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

source [file join $root tests helpers.tcl]
set scratch [makeDirectory link_scratch]
set thesis {lp 6e-9 ls 52e-9 k 0.9 rp 2.0 rs 8.0 cp 0.0}
set defaults {design supply_tile kit ihp-sg13g2 vdd 3.3 vout 1.5 load {min 0.0 max 5e-3}
    corners {tt} transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}}

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# Hand point, Appendix A defaults at 300 MHz
#   n = sqrt(52/6)/0.9 = 3.27102, L_EQ = 6 nH x 0.81 = 4.86 nH, Q_EQ = w L_EQ / R_P = 4.58044
#   R_S neglected: C_EQ = 7.2 pF n^2 = 77.037 pF, R_EQ = 100/n^2 = 9.34615 ohm
#   R_S corrected: C_EQ = 7.2 pF x 100/108 x n^2 = 71.3306 pF, R_EQ = 108/n^2 = 10.0938 ohm
test link-hand-point {one grid point against the arithmetic of Appendix A} -body {
    set pi [expr {acos(-1)}]
    set w [expr {2*$pi*300e6}]
    set n [expr {sqrt(52.0/6.0)/0.9}]
    set leq [expr {6e-9*0.81}]
    set q [expr {$w*$leq/2.0}]
    set ceq [expr {7.2e-12*100.0/108.0*$n*$n}]
    set req [expr {108.0/($n*$n)}]
    set drive [expr {$w*$q*$leq}]
    set base [expr {$drive/($drive*(1 + 2.0/$req) + $req*($w*$w*$leq*$ceq - 1)**2)}]
    set secondary [expr {$base*100.0/108.0/(1 + $w*$w*(7.2e-12*100.0/108.0)**2*8.0*100.0)}]
    set row [cunlink::analysis::point $thesis 100.0 7.2e-12 300e6]
    list [close_to [dict get $row n] $n] [close_to [dict get $row leq] $leq] [close_to [dict get $row qeq] $q] \
        [close_to [dict get $row corrected ceq] $ceq] [close_to [dict get $row corrected req] $req] \
        [close_to [dict get $row corrected eta_secondary] $secondary] \
        [close_to [dict get $row n] 3.271022543] [close_to [dict get $row qeq] 4.580442089] \
        [close_to [dict get $row plain eta] 0.8075675350] [close_to [dict get $row plain zin_abs] 10.41542645] \
        [close_to [dict get $row corrected zin_abs] 11.47927745] [close_to [dict get $row corrected eta_printed] 0.04944601268] \
        [close_to [dict get $row corrected eta_secondary] 0.6788056300]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test link-hand-point-swapped {R_P and R_S swapped give another efficiency} -body {
    set swapped [dict merge $thesis {rp 8.0 rs 2.0}]
    set row [cunlink::analysis::point $swapped 100.0 7.2e-12 300e6]
    close_to [dict get $row corrected eta_secondary] 0.6788056300 0.05
} -result 0

test link-dc-loss {Eq. 2.9 equals I_DD/2 in each of two halves of R_P} -body {
    set cases [cunlink::analysis::dc_cases 2.2 0.02 0.001]
    list [close_to [cunlink::analysis::dc_loss [dict get $cases centre_tap]] [expr {2.2/2*0.02**2}]] \
        [close_to [cunlink::analysis::dc_loss [dict get $cases complementary]] [expr {2.2*0.001**2}]]
} -result {1 1}

test link-eta-tx {Eq. 2.10 lowers the efficiency by the DC share} -body {
    close_to [cunlink::analysis::with_dc_loss 0.5 10e-3 2.5e-3] 0.4
} -result 1

test link-eta-tx-no-power {no AC power can't give an efficiency} -body {
    cunlink::analysis::with_dc_loss 0.5 0.0 1e-3
} -returnCodes error -match glob -result {AC input power must be positive*}

# Tolerance edges
test link-within-edges {15% holds just inside and fails just past, on both sides} -body {
    set t $cunlink::analysis::tolerance
    list [cunlink::check::within 1.149 1.0 $t] [cunlink::check::within 1.151 1.0 $t] \
        [cunlink::check::within 0.851 1.0 $t] [cunlink::check::within 0.849 1.0 $t]
} -result {1 0 1 0}

test link-within-zero {a zero simulated figure is never a pass} -body {
    cunlink::check::within 0.0 0.0 0.15
} -result 0

test link-within-garbled {a figure that is not a number can't be compared} -body {
    cunlink::check::within 1.0 nan 0.15
} -returnCodes error -match glob -result {can't compare*}

test link-worst-both-orders {the largest error is picked whatever the order} -body {
    set a {figure a error 0.10}
    set b {figure b error 0.30}
    list [dict get [cunlink::check::worst [list $a $b]] figure] [dict get [cunlink::check::worst [list $b $a]] figure]
} -result {b b}

# ngspice output that can't be read
test link-grid-truncated {grid output without its end line is truncated} -body {
    cunlink::check::grid_results "grid 100 1e-12 2e8 1 2 3 4\n"
} -returnCodes error -match glob -result {*truncated*}

test link-grid-garbled {an unreadable number in the grid output fails} -body {
    cunlink::check::grid_results "grid 100 1e-12 2e8 1 2x 3 4\ngrid done\n"
} -returnCodes error -match glob -result {unreadable number '2x'*}

test link-grid-short-line {a grid line with missing fields fails} -body {
    cunlink::check::grid_results "grid 100 1e-12 2e8 1 2\ngrid done\n"
} -returnCodes error -match glob -result {unreadable grid line*}

test link-grid-count {a grid with points missing fails} -body {
    cunlink::check::grid_results "grid 100 1e-12 2e8 1 2 3 4\ngrid done\n"
} -returnCodes error -match glob -result {ngspice gave 1 grid points, not 125}

test link-ngspice-missing {a missing ngspice stops the check} -body {
    set saved $cunlink::ngspice::program
    set cunlink::ngspice::program nonexistent_ngspice_program
    try {
        cunlink::ngspice::run [cunlink::check::grid_deck $defaults] [file join $scratch missing]
    } finally {
        set cunlink::ngspice::program $saved
    }
} -returnCodes error -result {ngspice is not on PATH}

test link-ngspice-fails {an ngspice run that fails stops the check} -body {
    set deck [string map {"XTX in 0 sec 0 transformer" "XTX in 0 sec 0 nosuchmodel"} [cunlink::check::grid_deck $defaults]]
    cunlink::ngspice::run $deck [file join $scratch fails]
} -returnCodes error -match glob -result {ngspice*}

# Z-parameter read-back
test link-zparam-readback {L_P, L_S, Q_P, Q_S and k come back within 1%} -body {
    set freq [cunlink::check::zparam_frequency $defaults]
    set output [cunlink::ngspice::run [cunlink::check::zparam_deck $defaults $freq] [file join $scratch zparam]]
    set model [cunlink::check::zparam_model [cunlink::ngspice::figures $output {z11r z11i z21r z21i z22r z22i z12r z12i}] $freq]
    set failed {}
    foreach row [cunlink::check::zparam_rows $defaults $model $freq] {
        if {![dict get $row pass]} {
            lappend failed [dict get $row figure]
        }
    }
    set failed
} -result {}

test link-zparam-wrong-model {a model file unlike the simulated one misses the read-back} -body {
    set freq [cunlink::check::zparam_frequency $defaults]
    set output [cunlink::ngspice::run [cunlink::check::zparam_deck $defaults $freq] [file join $scratch zparam2]]
    set model [cunlink::check::zparam_model [cunlink::ngspice::figures $output {z11r z11i z21r z21i z22r z22i z12r z12i}] $freq]
    set other [dict merge $defaults {transformer {lp 8.1e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}}]
    set failed {}
    foreach row [cunlink::check::zparam_rows $other $model $freq] {
        if {![dict get $row pass]} {
            lappend failed [dict get $row figure]
        }
    }
    set failed
} -result {lp qp}

# Whole command
test link-check-model-command {check-model prints points, figures and misses and writes its report} -body {
    set spec [file join $root specs supply_tile.tcl]
    set build [sized_build $root $scratch]
    set output [exec [file join $root bin cunlink] check-model $spec --build $build]
    puts "    [lindex [split $output \n] 0]"
    list [regexp {125 grid points, \d+ compared figures, \d+ misses} $output] \
        [file exists [file join $build supply_tile link_check.md]]
} -result {1 1}

cleanupTests
