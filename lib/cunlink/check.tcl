# Link analysis held against ngspice

namespace eval cunlink::check {
    namespace import ::cunlink::complex::*
    variable pi [expr {acos(-1.0)}]
    variable zparam_tolerance 0.01
    variable figures {
        n leq qeq
        plain.req plain.ceq plain.zin_abs plain.eta
        corrected.req corrected.ceq corrected.zin_abs corrected.eta_printed corrected.eta_secondary
    }
}

# Return the relative error of a computed figure
proc cunlink::check::error_of {computed simulated} {
    if {![string is double -strict $computed] || ![string is double -strict $simulated]
        || [string is alpha [string trimleft $computed +-]] || [string is alpha [string trimleft $simulated +-]]} {
        return -code error -errorcode {CUNLINK CHECK} "can't compare '$computed' with '$simulated'"
    }
    if {$simulated == 0.0} {
        return Inf
    }
    return [expr {abs($computed - $simulated)/abs($simulated)}]
}

# Compare two figures within a tolerance
proc cunlink::check::within {computed simulated tolerance} {
    set error [error_of $computed $simulated]
    return [expr {$error ne "Inf" && $error <= $tolerance}]
}

# Return the row of largest error
proc cunlink::check::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || [dict get $row error] > [dict get $found error]} {
            set found $row
        }
    }
    return $found
}

# Write the AC grid deck, one ngspice process for every point
proc cunlink::check::grid_deck {spec} {
    set freqs $cunlink::analysis::grid_freq
    set count [llength $freqs]
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    set step [expr {($last - $first)/($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $freqs $i] - ($first + $i*$step)) > 1e-6*$step} {
            return -code error -errorcode {CUNLINK CHECK} "the frequency grid must be evenly spaced for ac lin"
        }
    }
    set resistors [join $cunlink::analysis::grid_rrect]
    set capacitors {}
    foreach value $cunlink::analysis::grid_crect {
        lappend capacitors [format %g $value]
    }
    return [join [list \
        "* AC grid of the loaded transformer" \
        [string trimright [cunlink::transformer::subckt $spec]] \
        ".param rload=100 cload=1p" \
        "IIN 0 in DC 0 AC 1" \
        "XTX in 0 sec 0 transformer" \
        "RRECT sec 0 {rload}" \
        "CRECT sec 0 {cload}" \
        ".control" \
        "set num_threads=1" \
        "foreach r $resistors" \
        "foreach c $capacitors" \
        "alterparam rload = \$r" \
        "alterparam cload = \$c" \
        "reset" \
        "ac lin $count [format %g $first] [format %g $last]" \
        "let k = 0" \
        "while k < length(frequency)" \
        "let f = real(frequency\[k\])" \
        "let zr = real(v(in)\[k\])" \
        "let zi = imag(v(in)\[k\])" \
        "let sr = real(v(sec)\[k\])" \
        "let si = imag(v(sec)\[k\])" \
        "echo \"grid \$r \$c \$&f \$&zr \$&zi \$&sr \$&si\"" \
        "let k = k + 1" \
        "end" \
        "end" \
        "end" \
        "echo \"grid done\"" \
        ".endc" \
        ".end"] \n]\n
}

# Read the grid lines that ngspice printed
proc cunlink::check::grid_results {output} {
    set points {}
    set done 0
    foreach line [split $output \n] {
        if {![string match grid* [string trim $line]]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {grid done}} {
            set done 1
            continue
        }
        if {[llength $words] != 8} {
            return -code error -errorcode {CUNLINK CHECK} "unreadable grid line: [string trim $line]"
        }
        lassign $words -> r c f zr zi sr si
        set values {}
        foreach value [list $r $c $f $zr $zi $sr $si] {
            set number [cunlink::spec::number $value]
            if {$number eq ""} {
                return -code error -errorcode {CUNLINK CHECK} "unreadable number '$value' in grid line: [string trim $line]"
            }
            lappend values $number
        }
        lappend points $values
    }
    if {!$done} {
        return -code error -errorcode {CUNLINK CHECK} "the grid output ends before 'grid done', so it is truncated"
    }
    set expected [expr {[llength $cunlink::analysis::grid_rrect]*[llength $cunlink::analysis::grid_crect]*[llength $cunlink::analysis::grid_freq]}]
    if {[llength $points] != $expected} {
        return -code error -errorcode {CUNLINK CHECK} "ngspice gave [llength $points] grid points, not $expected"
    }
    return $points
}

# Write the Z-parameter deck of the transformer alone
proc cunlink::check::zparam_deck {spec freq} {
    return [join [list \
        "* Z parameters of the transformer" \
        [string trimright [cunlink::transformer::subckt $spec]] \
        "IP 0 p1 DC 0 AC 1" \
        "XA p1 0 s1 0 transformer" \
        "IS 0 s2 DC 0 AC 1" \
        "XB p2 0 s2 0 transformer" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 [format %g $freq] [format %g $freq]" \
        "let z11r = real(v(p1))" \
        "let z11i = imag(v(p1))" \
        "let z21r = real(v(s1))" \
        "let z21i = imag(v(s1))" \
        "let z22r = real(v(s2))" \
        "let z22i = imag(v(s2))" \
        "let z12r = real(v(p2))" \
        "let z12i = imag(v(p2))" \
        "print z11r z11i z21r z21i z22r z22i z12r z12i" \
        ".endc" \
        ".end"] \n]\n
}

# Recover L, Q and k from Z parameters at one frequency
proc cunlink::check::zparam_model {values freq} {
    variable pi
    set omega [expr {2.0*$pi*$freq}]
    dict with values {}
    if {$z11i <= 0.0 || $z22i <= 0.0 || $z11r <= 0.0 || $z22r <= 0.0} {
        return -code error -errorcode {CUNLINK CHECK} "Z11 or Z22 is not an inductor with loss at [format %g $freq] Hz"
    }
    set lp [expr {$z11i/$omega}]
    set ls [expr {$z22i/$omega}]
    set mutual [expr {0.5*($z21i + $z12i)/$omega}]
    return [dict create lp $lp ls $ls rp $z11r rs $z22r qp [expr {$z11i/$z11r}] qs [expr {$z22i/$z22r}] \
        k [expr {$mutual/sqrt($lp*$ls)}]]
}

# Compare the recovered model with the specification file
proc cunlink::check::zparam_rows {spec model freq} {
    variable pi
    variable zparam_tolerance
    set omega [expr {2.0*$pi*$freq}]
    set t [dict get $spec transformer]
    set expected [dict create lp [dict get $t lp] ls [dict get $t ls] k [dict get $t k] \
        qp [expr {$omega*[dict get $t lp]/[dict get $t rp]}] qs [expr {$omega*[dict get $t ls]/[dict get $t rs]}]]
    set rows {}
    dict for {name value} $expected {
        set simulated [dict get $model $name]
        set error [error_of $value $simulated]
        lappend rows [dict create figure $name computed $value simulated $simulated error $error \
            pass [expr {$error ne "Inf" && $error <= $zparam_tolerance}]]
    }
    return $rows
}

# Derive the simulated figures of one grid point
proc cunlink::check::simulated_point {model cp point} {
    variable pi
    lassign $point rrect crect freq zr zi sr si
    set omega [expr {2.0*$pi*$freq}]
    dict with model {}
    set ztotal [make $zr $zi]
    set pin [expr {0.5*$zr}]
    set pout [expr {0.5*($sr*$sr + $si*$si)/$rrect}]

    # Remove C_P, the series branch and the shunt inductance
    set zx [inv [sub [inv $ztotal] [make 0.0 [expr {$omega*$cp}]]]]
    set zx [sub $zx [make $rp [expr {$omega*(1.0 - $k*$k)*$lp}]]]
    set y [sub [inv $zx] [inv [make 0.0 [expr {$omega*$k*$k*$lp}]]]]
    set req [expr {1.0/[re $y]}]
    set ceq [expr {[im $y]/$omega}]
    set leq [expr {$lp*$k*$k}]
    set eta [expr {$pout/$pin}]
    return [dict create n [expr {sqrt($ls/$lp)/$k}] leq $leq qeq [expr {$omega*$leq/$rp}] \
        plain.req $req plain.ceq $ceq plain.zin_abs [abs $ztotal] plain.eta $eta \
        corrected.req $req corrected.ceq $ceq corrected.zin_abs [abs $ztotal] \
        corrected.eta_printed $eta corrected.eta_secondary $eta pin $pin]
}

# Return the computed figures of one grid point, C_P added to Z_IN
proc cunlink::check::computed_point {spec row} {
    variable pi
    set omega [expr {2.0*$pi*[dict get $row freq]}]
    set cp [dict get $spec transformer cp]
    set found [dict create n [dict get $row n] leq [dict get $row leq] qeq [dict get $row qeq]]
    foreach part {plain corrected} {
        set figures [dict get $row $part]
        dict for {name value} $figures {
            dict set found $part.$name $value
        }
    }

    # Recompute |Z_IN| with C_P across the primary
    foreach part {plain corrected} {
        set t [dict get $spec transformer]
        set zin [cunlink::analysis::input_impedance $omega [dict get $t lp] [dict get $t k] [dict get $t rp] \
            [dict get $row $part req] [dict get $row $part ceq]]
        dict set found $part.zin_abs [abs [parallel $zin [make 0.0 [expr {-1.0/($omega*$cp)}]]]]
    }
    return $found
}

# Compare the grid, returning every comparison row
proc cunlink::check::compare_grid {spec model points} {
    variable figures
    set tolerance $cunlink::analysis::tolerance
    set rows {}
    foreach point $points {
        lassign $point rrect crect freq
        set computed [computed_point $spec [cunlink::analysis::point [dict get $spec transformer] $rrect $crect $freq]]
        set simulated [simulated_point $model [dict get $spec transformer cp] $point]
        foreach figure $figures {
            set a [dict get $computed $figure]
            set b [dict get $simulated $figure]
            set error [error_of $a $b]
            lappend rows [dict create rrect $rrect crect $crect freq $freq figure $figure \
                computed $a simulated $b error $error pass [expr {$error ne "Inf" && $error <= $tolerance}]]
        }
    }
    return $rows
}

# Return the read-back frequency, far below the primary self-resonance
proc cunlink::check::zparam_frequency {spec} {
    variable pi
    set t [dict get $spec transformer]
    if {[dict get $t cp] <= 0.0} {
        return 10e6
    }
    set self [expr {1.0/(2.0*$pi*sqrt([dict get $t lp]*[dict get $t cp]))}]
    return [expr {min(10e6, $self/300.0)}]
}

# Write the DC deck, a current through the primary
proc cunlink::check::dc_deck {spec currents} {
    set lines [list "* DC loss of the primary" [string trimright [cunlink::transformer::subckt $spec]]]
    set index 0
    foreach current $currents {
        incr index
        lappend lines "I$index 0 p$index DC [format %g $current]" "X$index p$index 0 s$index 0 transformer" "R$index s$index 0 1meg"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let pdc$i = v(p$i)*[format %g [lindex $currents [expr {$i - 1}]]]" "print pdc$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Compare eta_TX of Eq. 2.10 for both DC cases at every grid point
proc cunlink::check::eta_tx_rows {spec points model osc losses dcrows} {
    set tolerance $cunlink::analysis::tolerance
    set simulated_loss [dict create]
    foreach row $dcrows {
        dict set simulated_loss [dict get $row case] [dict get $row simulated]
    }
    set pac [dict get $osc ptx]
    set rows {}
    foreach point $points {
        lassign $point rrect crect freq
        set row [cunlink::analysis::point [dict get $spec transformer] $rrect $crect $freq]
        set eta [dict get $row corrected eta_secondary]
        set eta_simulated [dict get [simulated_point $model [dict get $spec transformer cp] $point] plain.eta]
        foreach name {complementary centre_tap} {
            set a [cunlink::analysis::with_dc_loss $eta $pac [dict get $losses $name]]
            set b [cunlink::analysis::with_dc_loss $eta_simulated $pac [dict get $simulated_loss $name]]
            set error [error_of $a $b]
            lappend rows [dict create rrect $rrect crect $crect freq $freq figure eta_tx.$name \
                computed $a simulated $b error $error pass [expr {$error ne "Inf" && $error <= $tolerance}]]
        }
    }
    return $rows
}
