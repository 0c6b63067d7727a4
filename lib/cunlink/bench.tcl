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
proc cunlink::bench::hv_lines {devices portmap instance {mask ""} {result hv_max_v}} {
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
        lappend lines "if terminal > $result"
        lappend lines "  let $result = terminal"
        lappend lines "end"
    }
    return [join $lines \n]
}

# Return the bench nets of the oscillator's pins, in pin order
proc cunlink::bench::osc_nets {cell} {
    set nets {}
    foreach pin [dict get $cell pins] {
        lappend nets [expr {$pin eq "GND" ? 0 : [string tolower $pin]}]
    }
    return $nets
}

# Return the bench map from the oscillator's pins to its nets
proc cunlink::bench::osc_portmap {cell} {
    set portmap {}
    foreach pin [dict get $cell pins] net [osc_nets $cell] {
        dict set portmap $pin $net
    }
    return $portmap
}

# Write sources that drive the code pins from the parameter code, gated by EN
#
# The bit expression sits in parentheses, because ngspice misreads a braced
# expression that directly follows an operator in a B source.
proc cunlink::bench::code_drive {cell} {
    set bits [dict get $cell code_bits]
    set lines [list ".param code=[expr {(1 << $bits) - 1}]"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "BCODE$bit code$bit 0 V = v(en)*(\{floor(code/$weight) - 2*floor(code/[expr {2*$weight}])\})"
    }
    return [join $lines \n]
}

# Write the osc bench
proc cunlink::bench::osc {spec cell} {
    variable periods
    set portmap [osc_portmap $cell]
    return [cunlink::template osc.sp [dict create \
        TRANSFORMER [string trimright [cunlink::transformer::subckt $spec]] \
        OSC_NETS [join [osc_nets $cell]] CODE_DRIVE [code_drive $cell] \
        TEN 1n TENRISE 1.2n TENHALF 1.1e-9 \
        RLOAD $cunlink::osc::rload CLOAD $cunlink::osc::cload \
        TSTEP 50p TSTOP 190n TMEASURE 100n \
        PERIODS $periods LASTRISE [expr {$periods + 1}] \
        HVMAX [hv_lines [cunlink::netlist::hv_devices $cell] $portmap xdut]]]
}

# Set deck parameters just before the control section, where they override the deck's own
proc cunlink::bench::with_params {deck params} {
    set lines {}
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    if {![llength $lines]} {
        return $deck
    }
    set at [string first "\n.control\n" $deck]
    if {$at < 0} {
        return -code error -errorcode {CUNLINK BENCH} "the deck has no control section to set parameters before"
    }
    return "[string range $deck 0 $at][join $lines \n][string range $deck $at end]"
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

# Write an ideal sense whose output flips only on a full swing of a node
#
# The switch closes above 90% of VDD and opens below 10%, so chatter around
# a threshold leaves its output alone. It senses the node without loading it.
proc cunlink::bench::edge_sense {node} {
    return [join [list \
        "RSWING swing vdd 1meg" \
        "SSWING swing 0 $node 0 fullswing" \
        ".model fullswing sw vt={0.5*vdd} vh={0.4*vdd} ron=1 roff=1e12"] \n]
}

# Write control lines that count the flips of the full-swing sense after a time
proc cunlink::bench::edge_count {from} {
    return [join [list \
        "let swing_low = v(swing) lt 0.5*mean(v(vdd))" \
        "let swing_last = length(swing_low) - 1" \
        "let swing_before = length(swing_low) - 2" \
        "let swing_step = abs(swing_low\[1,swing_last\] - swing_low\[0,swing_before\])" \
        "let swing_late = time\[1,swing_last\] ge [format %g $from]" \
        "let swing_flips = swing_step*swing_late" \
        "let en_edges = mean(swing_flips)*length(swing_flips)"] \n]
}

# Write STOP as the inverse of EN, held low until a lag after EN last fell
#
# A source charges the hold node within about 0.1 ns while EN is high,
# and it falls to half of VDD in the lag through its resistor, so a burst
# shorter than the lag still keeps STOP low for the whole lag. Both parts are
# smooth, because a switch model here stopped one burst run on a time step.
proc cunlink::bench::stop_hold {lag} {
    return [join [list \
        "* STOP, the inverse of EN, rises only once the secondary has rung down" \
        "BHOLD 0 hold I = 10m*v(en)/v(vdd)*(v(vdd) - v(hold))" \
        "RHOLD hold 0 [format %.4g [expr {$lag/(1e-12*log(2.0))}]]" \
        "CHOLD hold 0 1p" \
        "BSTOP stop 0 V = 0.5*v(vdd)*(1 - tanh((v(hold) - 0.5*v(vdd))/0.05))"] \n]
}
