# Complex arithmetic on {re im} pairs

namespace eval cunlink::complex {
    namespace export *
}

proc cunlink::complex::make {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc cunlink::complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc cunlink::complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc cunlink::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc cunlink::complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        return -code error -errorcode {CUNLINK MATH} "complex division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

proc cunlink::complex::inv {a} {
    return [div {1.0 0.0} $a]
}

proc cunlink::complex::parallel {a b} {
    return [inv [add [inv $a] [inv $b]]]
}

proc cunlink::complex::abs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc cunlink::complex::re {a} { return [lindex $a 0] }
proc cunlink::complex::im {a} { return [lindex $a 1] }
