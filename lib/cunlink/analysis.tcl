# RC-loaded transformer analysis

namespace eval cunlink::analysis {
    namespace import ::cunlink::complex::*
    variable pi [expr {acos(-1.0)}]
    variable grid_rrect {100 150 200 300 400}
    variable grid_crect {0.5e-12 2e-12 5e-12 9e-12 12e-12}
    variable grid_freq {200e6 300e6 400e6 500e6 600e6}
    variable tolerance 0.15
}

# Return the efficiency of Eq. A.3 for an equivalent network
proc cunlink::analysis::efficiency {omega leq qeq req ceq rp} {
    set drive [expr {$omega*$qeq*$leq}]
    return [expr {$drive/($drive*(1.0 + $rp/$req) + $req*($omega*$omega*$leq*$ceq - 1.0)**2)}]
}

# Return the input impedance of Eq. A.2 for an equivalent network
proc cunlink::analysis::input_impedance {omega lp k rp req ceq} {
    set series [make $rp [expr {$omega*(1.0 - $k*$k)*$lp}]]
    set shunt [make 0.0 [expr {$omega*$k*$k*$lp}]]
    set load [div [make $req] [make 1.0 [expr {$omega*$ceq*$req}]]]
    return [add $series [parallel $shunt $load]]
}

# Compute the figures of one grid point
proc cunlink::analysis::point {transformer rrect crect freq} {
    variable pi
    dict with transformer {}
    set omega [expr {2.0*$pi*$freq}]
    set n [expr {sqrt($ls/$lp)/$k}]
    set leq [expr {$lp*$k*$k}]
    set qeq [expr {$omega*$leq/$rp}]
    set row [dict create rrect $rrect crect $crect freq $freq n $n leq $leq qeq $qeq]

    # R_S neglected, Eq. A.3 to A.7
    set ceq [expr {$crect*$n*$n}]
    set req [expr {$rrect/($n*$n)}]
    set zin [input_impedance $omega $lp $k $rp $req $ceq]
    dict set row plain [dict create ceq $ceq req $req zin_abs [abs $zin] \
        eta [efficiency $omega $leq $qeq $req $ceq $rp]]

    # R_S-corrected load, Eq. A.8 to A.11
    set share [expr {$rrect/($rrect + $rs)}]
    set ceq [expr {$crect*$share*$n*$n}]
    set req [expr {($rrect + $rs)/($n*$n)}]
    set zin [input_impedance $omega $lp $k $rp $req $ceq]
    set base [efficiency $omega $leq $qeq $req $ceq $rp]
    set csecondary [expr {$crect*$share}]
    set printed [expr {$base*$share/(1.0 + $omega**2*$ceq**2*$rs*$rrect)}]
    set secondary [expr {$base*$share/(1.0 + $omega**2*$csecondary**2*$rs*$rrect)}]
    dict set row corrected [dict create ceq $ceq req $req zin_abs [abs $zin] \
        eta_printed $printed eta_secondary $secondary]
    return $row
}

# Return the efficiency of Eq. 2.10
proc cunlink::analysis::with_dc_loss {eta_ac pac pdc} {
    if {$pac <= 0.0} {
        return -code error -errorcode {CUNLINK ANALYSIS} "AC input power must be positive, not $pac"
    }
    return [expr {$eta_ac/(1.0 + $pdc/$pac)}]
}

# Compute the whole grid
proc cunlink::analysis::grid {spec} {
    variable grid_rrect
    variable grid_crect
    variable grid_freq
    set rows {}
    foreach rrect $grid_rrect {
        foreach crect $grid_crect {
            foreach freq $grid_freq {
                lappend rows [point [dict get $spec transformer] $rrect $crect $freq]
            }
        }
    }
    return $rows
}

# Return the DC loss of windings given as {resistance current} pairs
proc cunlink::analysis::dc_loss {windings} {
    set loss 0.0
    foreach winding $windings {
        lassign $winding resistance current
        set loss [expr {$loss + $resistance*$current*$current}]
    }
    return $loss
}

# Return the windings of the two DC cases
proc cunlink::analysis::dc_cases {rp idd iprimary} {
    # Eq. 2.9 is the loss of I_DD/2 in each of two halves of resistance R_P
    return [dict create \
        complementary [list [list $rp $iprimary]] \
        centre_tap [list [list $rp [expr {$idd/2.0}]] [list $rp [expr {$idd/2.0}]]]]
}
