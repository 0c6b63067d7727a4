# Bench writers

namespace eval cunlink::bench {
    variable periods 16
}

# Return the ngspice name of a cell net seen from the bench
proc cunlink::bench::node {net portmap instance} {
    if {[dict exists $portmap $net]} {
        return [dict get $portmap $net]
    }
    return "$instance.[string tolower $net]"
}

# Return the voltage expression between two bench nodes
proc cunlink::bench::difference {a b} {
    if {$a eq "0"} {
        return "v($b)"
    }
    if {$b eq "0"} {
        return "v($a)"
    }
    return "v($a) - v($b)"
}

# Write control lines that hold the largest hv MOS terminal voltage
proc cunlink::bench::hv_lines {devices portmap instance {mask ""}} {
    set pairs {}
    foreach device $devices {
        lassign $device name model d g s b
        set nets [list $d $g $s $b]
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [node [lindex $nets $i] $portmap $instance]
                set c [node [lindex $nets $j] $portmap $instance]
                if {$a eq $c} {
                    continue
                }
                set key [lsort [list $a $c]]
                if {$key ni $pairs} {
                    lappend pairs $key
                }
            }
        }
    }
    if {![llength $pairs]} {
        return -code error -errorcode {CUNLINK BENCH} "the netlist lists no hv MOS terminals"
    }
    set lines {}
    foreach pair $pairs {
        lassign $pair a c
        if {$mask eq ""} {
            lappend lines "let terminal = vecmax(abs([difference $a $c]))"
        } else {
            lappend lines "let terminal = vecmax(abs([difference $a $c])*$mask)"
        }
        lappend lines "if terminal > hv_max_v"
        lappend lines "  let hv_max_v = terminal"
        lappend lines "end"
    }
    return [join $lines \n]
}

# Write the osc bench
proc cunlink::bench::osc {spec cell} {
    variable periods
    set portmap [dict create VDD vdd GND 0 EN en LP_P lp_p LP_N lp_n]
    return [cunlink::template osc.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        TEN 1n TENRISE 1.2n TENHALF 1.1e-9 \
        RLOAD $cunlink::osc::rload CLOAD $cunlink::osc::cload \
        TSTEP 50p TSTOP 190n TMEASURE 100n \
        PERIODS $periods LASTRISE [expr {$periods + 1}] \
        HVMAX [hv_lines [cunlink::netlist::hv_devices $cell] $portmap xdut]]]
}

# Make a signoff deck runnable alone: models, supply and cells after the title
proc cunlink::bench::standalone {deck corner vdd netlists} {
    set lines [split $deck \n]
    set head [list [lindex $lines 0] [cunlink::ngspice::models $corner] ".param vdd=$vdd"]
    foreach path $netlists {
        set handle [open $path]
        lappend head [string trimright [read $handle]]
        close $handle
    }
    return [join [concat $head [lrange $lines 1 end]] \n]
}
