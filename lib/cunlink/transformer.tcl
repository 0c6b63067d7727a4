# Lumped transformer model

namespace eval cunlink::transformer {
    namespace import ::cunlink::complex::*
    variable pi [expr {acos(-1.0)}]
}

# Write the coupled-inductor subcircuit
proc cunlink::transformer::subckt {spec} {
    set t [dict get $spec transformer]
    set lines [list \
        "* transformer model from the specification file, written by cunlink" \
        ".subckt transformer LP_P LP_N LS_P LS_N" \
        "LP LP_P lp_r [dict get $t lp]" \
        "RP lp_r LP_N [dict get $t rp]" \
        "LS LS_P ls_r [dict get $t ls]" \
        "RS ls_r LS_N [dict get $t rs]" \
        "KPS LP LS [dict get $t k]" \
        "CP LP_P LP_N [dict get $t cp]" \
        ".ends transformer"]
    return [join $lines \n]\n
}

# Return the impedance of a load of R parallel to C
proc cunlink::transformer::load_impedance {r c omega} {
    return [inv [make [expr {1.0/$r}] [expr {$omega*$c}]]]
}

# Return the primary input impedance with the secondary loaded, C_P excluded
proc cunlink::transformer::primary_impedance {spec omega zload} {
    set t [dict get $spec transformer]
    set mutual [expr {[dict get $t k]*sqrt([dict get $t lp]*[dict get $t ls])}]
    set zsec [add [make [dict get $t rs] [expr {$omega*[dict get $t ls]}]] $zload]
    set reflected [div [make [expr {($omega*$mutual)**2}]] $zsec]
    return [add [make [dict get $t rp] [expr {$omega*[dict get $t lp]}]] $reflected]
}

# Return the admittance across the primary with a shunt capacitance
proc cunlink::transformer::tank_admittance {spec freq cshunt rload cload} {
    variable pi
    set omega [expr {2.0*$pi*$freq}]
    set zload [load_impedance $rload $cload $omega]
    set y [inv [primary_impedance $spec $omega $zload]]
    set ctotal [expr {$cshunt + [dict get $spec transformer cp]}]
    return [add $y [make 0.0 [expr {$omega*$ctotal}]]]
}

# Find the frequency where the loaded tank is resonant
proc cunlink::transformer::resonance {spec cshunt rload cload {low 50e6} {high 5e9}} {
    set ylow [im [tank_admittance $spec $low $cshunt $rload $cload]]
    set yhigh [im [tank_admittance $spec $high $cshunt $rload $cload]]
    if {$ylow >= 0.0 || $yhigh <= 0.0} {
        return -code error -errorcode {CUNLINK SIZE} \
            "no tank resonance between [expr {$low/1e6}] and [expr {$high/1e6}] MHz for [expr {$cshunt*1e12}] pF"
    }
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($low*$high)}]
        if {[im [tank_admittance $spec $mid $cshunt $rload $cload]] > 0.0} {
            set high $mid
        } else {
            set low $mid
        }
    }
    return [expr {sqrt($low*$high)}]
}

# Find the shunt capacitance that puts the resonance at a frequency
proc cunlink::transformer::capacitance_for {spec freq rload cload} {
    set low 0.0
    set high 1e-9
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5*($low + $high)}]
        if {[resonance $spec $mid $rload $cload] > $freq} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [expr {0.5*($low + $high)}]
}
