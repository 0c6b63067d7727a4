# Flat extraction with merged fingers

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set refused_models {npn13g2 npn13g2l npn13g2v}
set bulk_resistors {rppd rhigh rsil}

proc fail {message} {
    catch {chan pop stderr}
    puts stderr "extract: $message"
    exit 1
}

proc say {message} {
    puts "extract: $message"
    flush stdout
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# Magic reports its errors on Tcl's stderr channel. Every Magic step runs
# with that channel diverted to stdout (the log), and fails on any line
# that is not a warning.
namespace eval watch {
    variable text ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        variable text
        append text $data
        return ""
    }
    namespace export initialize finalize write
    namespace ensemble create
}

proc magic_step {label script} {
    set watch::text ""
    chan push stderr watch
    set status [catch {uplevel 1 $script} problem]
    chan pop stderr
    if {$status == 1} {
        fail "$label: $problem"
    }
    set errors {}
    foreach line [split $watch::text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        puts "magic: $line"
        if {![string match -nocase "*warning*" $line]} {
            lappend errors $line
        }
    }
    if {[llength $errors] > 0} {
        fail "$label: Magic reported [llength $errors] errors, first: [lindex $errors 0]"
    }
}

# Parse SPICE numbers

proc spice_number {text} {
    set text [string tolower [string trim $text "'\""]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match "$prefix*" $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

proc format_number {value unit} {
    switch -- $unit {
        u { return "[format %.6g [expr {$value * 1e6}]]u" }
        p { return "[format %.6g [expr {$value * 1e12}]]p" }
        f { return "[format %.6g [expr {$value * 1e15}]]f" }
        default { return [format %.6g $value] }
    }
}

proc close_to {first second} {
    return [expr {abs($first - $second) <= 0.01 * max(abs($first), abs($second))}]
}

proc param {params key} {
    if {![dict exists $params $key]} {
        return 0.0
    }
    set value [spice_number [dict get $params $key]]
    if {$value eq ""} {
        fail "unreadable value $key=[dict get $params $key]"
    }
    return $value
}

# Read SPICE files

proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        regsub {\s\$.*$} $line "" line
        regsub {;.*$} $line "" line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Split one element line into name, kind, nets, model and parameters.
proc spice_element {line} {
    regsub -all {\s*=\s*} $line "=" line
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    switch -- $kind {
        m {
            set nets [lrange $positional 0 3]
            set model [lindex $positional 4]
        }
        c - r - l {
            set nets [lrange $positional 0 1]
            set model ""
            dict set params value [lindex $positional 2]
        }
        default {
            set nets [lrange $positional 0 end-1]
            set model [lindex $positional end]
        }
    }
    return [dict create name $name kind $kind nets $nets model $model params $params]
}

# Read every subcircuit of a SPICE file into a dict of ports and elements.
proc spice_subcircuits {path} {
    set circuits [dict create]
    set current ""
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] < 0} {
                    lappend ports $word
                }
            }
            dict set circuits $current [dict create ports $ports elements {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] ne "."} {
            dict with circuits $current {
                lappend elements [spice_element $line]
            }
        }
    }
    return $circuits
}

# Flatten a schematic subcircuit, naming inner nets x1_n as signoff does.
proc flat_schematic {circuits cell prefix binding} {
    set devices {}
    foreach element [dict get $circuits $cell elements] {
        set nets {}
        foreach net [dict get $element nets] {
            if {[dict exists $binding $net]} {
                lappend nets [dict get $binding $net]
            } elseif {$net eq "0"} {
                lappend nets $net
            } else {
                lappend nets "$prefix$net"
            }
        }
        set model [dict get $element model]
        set name [dict get $element name]
        if {[dict get $element kind] eq "x" && [dict exists $circuits $model]} {
            set inner [dict create]
            foreach port [dict get $circuits $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flat_schematic $circuits $model "$prefix[string tolower $name]_" $inner]
        } else {
            dict set element name "$prefix$name"
            dict set element nets $nets
            lappend devices $element
        }
    }
    return $devices
}

# Magic names the pieces of a net NET.n1 and NET.t1 with resistance, and
# ends unlabelled names in '#' without it.
proc net_base {node} {
    regsub {\.[nt][0-9]+$} $node "" node
    return [string trimright $node "#"]
}

# Join nodes

proc root {node} {
    while {[dict exists $::parent $node]} {
        set node [dict get $::parent $node]
    }
    return $node
}

proc join_nodes {first second} {
    set first [root $first]
    set second [root $second]
    if {$first ne $second} {
        dict set ::parent $first $second
    }
}

# Match devices

proc schematic_total {device key} {
    set params [dict get $device params]
    set copies [expr {[dict exists $params m] ? [param $params m] : 1.0}]
    if {$key eq "m"} {
        return $copies
    }
    if {![dict exists $params $key]} {
        return ""
    }
    set value [param $params $key]
    return [expr {$key eq "w" ? $value * $copies : $value}]
}

# Return the net orders in which a merged device can stand for a schematic
# device, given the names found so far.
proc fits {layout schematic names} {
    if {![string equal -nocase [dict get $layout model] [dict get $schematic model]]} {
        return {}
    }
    set wanted [dict get $schematic nets]
    set nets [dict get $layout nets]
    if {[llength $wanted] != [llength $nets]} {
        return {}
    }
    if {[dict get $layout kind] eq "mos"} {
        set width [schematic_total $schematic w]
        set length [schematic_total $schematic l]
        if {$width eq "" || $length eq ""} {
            return {}
        }
        if {![close_to $width [dict get $layout totals w]] || ![close_to $length [dict get $layout l]]} {
            return {}
        }
        lassign $nets drain gate source bulk
        set orders [list $nets [list $source $gate $drain $bulk]]
    } else {
        if {![close_to [schematic_total $schematic m] [dict get $layout fingers]]} {
            return {}
        }
        foreach key {w l} {
            if {[dict exists $schematic params $key] && [dict exists $layout params $key]} {
                if {![close_to [param [dict get $schematic params] $key] [param [dict get $layout params] $key]]} {
                    return {}
                }
            }
        }
        set orders [list $nets]
    }
    set claimed [dict values $names]
    set result {}
    foreach order $orders {
        set local [dict create]
        set ok 1
        foreach net $order want $wanted {
            if {[dict exists $names $net]} {
                set ok [string equal -nocase [dict get $names $net] $want]
            } elseif {[dict exists $local $net]} {
                set ok [string equal [dict get $local $net] $want]
            } else {
                set ok [expr {$want ni $claimed && $want ni [dict values $local]}]
                dict set local $net $want
            }
            if {!$ok} {
                break
            }
        }
        if {$ok} {
            lappend result $order
        }
    }
    return [lsort -unique $result]
}

# Exchange drain and source of a MOS finger or merged device.
proc swap_channel {nodes values} {
    set nodes [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
    set values [dict merge $values [dict create \
        ad [dict get $values as] as [dict get $values ad] \
        pd [dict get $values ps] ps [dict get $values pd]]]
    return [list $nodes $values]
}

# Report a Tcl error in the steps below as one line and a non-zero exit,
# because Magic itself exits with 0 after a script error.
if {[catch {

# Read the settings

set cell [setting EXTRACT_CELL]
set gds_path [file normalize [setting EXTRACT_GDS]]
set schematic_path [file normalize [setting EXTRACT_SCHEMATIC]]
set output_path [file normalize [setting EXTRACT_OUTPUT]]
set parasitics [setting EXTRACT_PARASITICS c]
set work [file normalize [setting EXTRACT_WORK "[file rootname $output_path].run"]]

if {$parasitics ni {c rc}} {
    fail "EXTRACT_PARASITICS must be c or rc, not $parasitics"
}
if {$work eq [file dirname $output_path]} {
    fail "EXTRACT_WORK must not be the folder of $output_path, because it is cleared"
}
if {![file isfile $gds_path]} {
    fail "no layout $gds_path"
}
if {![file isfile $schematic_path]} {
    fail "no schematic $schematic_path"
}

# Read the schematic

set circuits [spice_subcircuits $schematic_path]
set schematic_cell ""
foreach name [dict keys $circuits] {
    if {[string equal -nocase $name $cell]} {
        set schematic_cell $name
    }
}
if {$schematic_cell eq ""} {
    fail "$schematic_path has no subcircuit $cell"
}
set ports [dict get $circuits $schematic_cell ports]
set binding [dict create]
foreach port $ports {
    dict set binding $port $port
}
set schematic_devices [flat_schematic $circuits $schematic_cell "" $binding]
say "schematic $cell: [llength $ports] ports, [llength $schematic_devices] devices"

# Read the layout

file mkdir $work
cd $work
foreach stale [glob -nocomplain -directory $work *.ext *.spice *.nodes *.sim] {
    file delete $stale
}
crashbackups stop
drc off
say "reading $gds_path"
magic_step "reading $gds_path" {
    gds readonly true
    gds read $gds_path
}
if {[cellname list exists $cell] eq "0"} {
    fail "$gds_path has no cell $cell"
}

# Flatten the cell, so that coupling between subcells is extracted as a whole.
set flat_cell "${cell}__flat"
magic_step "flattening $cell" {
    load $cell
    select top cell
    expand
    flatten $flat_cell
    load $flat_cell
    select top cell
}

# Extract the flat cell

say "extracting $cell with parasitics $parasitics"
magic_step "extracting $cell" {
    extract do local
    extract do aliases
    if {$parasitics eq "rc"} {
        extract do resistance
    } else {
        extract no resistance
    }
    extract all
}
set problems [feedback count]
if {$problems > 0} {
    fail "Magic left $problems extraction errors in $cell (feedback)"
}
magic_step "writing SPICE" {
    ext2spice lvs
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice extresist off
    ext2spice -o capacitance.spice
}
set netlists [list capacitance.spice]
if {$parasitics eq "rc"} {
    magic_step "extracting resistance" {
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        ext2spice -o resistance.spice
    }
    lappend netlists resistance.spice
}
foreach netlist $netlists {
    if {![file isfile $netlist]} {
        fail "Magic wrote no $netlist"
    }
}

# Read the extracted netlists

set layout [spice_subcircuits [file join $work [lindex $netlists end]]]
if {![dict exists $layout $flat_cell]} {
    fail "[lindex $netlists end] has no subcircuit $flat_cell"
}
set fingers {}
set resistors {}
set extracted_nets [dict create]
foreach element [dict get $layout $flat_cell elements] {
    foreach node [dict get $element nets] {
        dict set extracted_nets [net_base $node] 1
    }
    switch -- [dict get $element kind] {
        x { lappend fingers $element }
        r { lappend resistors $element }
        c {}
        default {
            fail "unexpected element [dict get $element name] in Magic's netlist"
        }
    }
}

# Take capacitance from the lumped netlist, because Magic's resistance
# extraction puts a net's coupling to ground as well and drops coupling to
# unlabelled nets.
set capacitance [dict create]
set lumped [spice_subcircuits [file join $work capacitance.spice]]
foreach element [dict get $lumped $flat_cell elements] {
    if {[dict get $element kind] ne "c"} {
        continue
    }
    set pair [lsort [lmap node [dict get $element nets] {net_base $node}]]
    if {[lindex $pair 0] eq [lindex $pair 1]} {
        continue
    }
    foreach net $pair {
        if {![dict exists $extracted_nets $net]} {
            fail "net $net of capacitance.spice is not in [lindex $netlists end]"
        }
    }
    set value [param [dict get $element params] value]
    if {[dict exists $capacitance $pair]} {
        set value [expr {[dict get $capacitance $pair] + $value}]
    }
    dict set capacitance $pair $value
}

# Merge fingers
#
# MOS fingers with the same gate, bulk, length and pair of channel nets
# become one device whose width, junction areas and perimeters are sums.
# Other devices with the same nets and sizes become one device with m.

set groups [dict create]
foreach finger $fingers {
    set model [dict get $finger model]
    set lower [string tolower $model]
    if {$lower in $refused_models} {
        fail "$model [dict get $finger name]: Magic finds one emitter only, use signoff's extraction for this cell"
    }
    set nodes [dict get $finger nets]
    set nets [lmap node $nodes {net_base $node}]
    set params [dict get $finger params]
    set copies [expr {[dict exists $params m] ? [param $params m] : 1.0}]
    if {$lower in $mos_models} {
        set values [dict create]
        foreach key {w ad as pd ps} {
            dict set values $key [expr {$copies * [param $params $key]}]
        }
        lassign $nets drain gate source bulk
        if {[string compare $drain $source] > 0} {
            lassign [swap_channel $nodes $values] nodes values
        }
        set key [list mos $model $gate $bulk [format %.4g [param $params l]] [lsort [list $drain $source]]]
    } else {
        set values [dict remove $params m]
        set key [list other $model $nets [lsort -stride 2 $values]]
    }
    dict lappend groups $key [list $nodes $values $copies]
}

set merged {}
dict for {key members} $groups {
    lassign $key kind model
    set count 0
    set totals [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set terminals {}
    foreach member $members {
        lassign $member nodes values copies
        incr count [expr {int(round($copies))}]
        lappend terminals $nodes
        if {$kind eq "mos"} {
            dict for {name value} $values {
                dict set totals $name [expr {[dict get $totals $name] + $value}]
            }
        }
    }
    set nets [lmap node [lindex $terminals 0] {net_base $node}]
    set device [dict create kind $kind model $model nets $nets terminals $terminals fingers $count]
    if {$kind eq "mos"} {
        dict set device totals $totals
        dict set device l [expr {double([lindex $key 4])}]
    } else {
        dict set device params [lindex $members 0 1]
    }
    lappend merged $device
}
say "[llength $fingers] extracted devices merged into [llength $merged]"

# Name nets and devices after the schematic
#
# Labelled nets keep their names. A merged device that exactly one
# schematic device fits (model, sizes within 1%, nets named so far) takes
# that device's name, ng and m, and names its other nets.

set names [dict create]
set schematic_nets [dict create]
foreach device $schematic_devices {
    foreach net [dict get $device nets] {
        dict set schematic_nets [string tolower $net] $net
    }
}
foreach port $ports {
    dict set schematic_nets [string tolower $port] $port
}
set layout_nets [concat {*}[lmap device $merged {dict get $device nets}] {*}[dict keys $capacitance]]
foreach net [lsort -unique $layout_nets] {
    if {[dict exists $schematic_nets [string tolower $net]]} {
        dict set names $net [dict get $schematic_nets [string tolower $net]]
    }
}
foreach port $ports {
    if {$port ni [dict values $names]} {
        fail "port $port has no label in the layout of $cell"
    }
}

set pairs [dict create]
set progress 1
while {$progress} {
    set progress 0
    set taken [dict values $pairs]
    for {set index 0} {$index < [llength $merged]} {incr index} {
        if {[dict exists $pairs $index]} {
            continue
        }
        set device [lindex $merged $index]
        set candidates {}
        for {set other 0} {$other < [llength $schematic_devices]} {incr other} {
            if {$other ni $taken} {
                set orders [fits $device [lindex $schematic_devices $other] $names]
                if {[llength $orders] > 0} {
                    lappend candidates [list $other $orders]
                }
            }
        }
        if {[llength $candidates] != 1 || [llength [lindex $candidates 0 1]] != 1} {
            continue
        }
        lassign [lindex $candidates 0] other orders
        set order [lindex $orders 0]
        if {$order ne [dict get $device nets]} {
            set terminals {}
            foreach nodes [dict get $device terminals] {
                lappend terminals [lindex [swap_channel $nodes {ad 0 as 0 pd 0 ps 0}] 0]
            }
            lassign [swap_channel [dict get $device nets] [dict get $device totals]] nets totals
            dict set device terminals $terminals
            dict set device nets $nets
            dict set device totals $totals
            lset merged $index $device
        }
        foreach net $order want [dict get [lindex $schematic_devices $other] nets] {
            dict set names $net $want
        }
        dict set pairs $index $other
        lappend taken $other
        set progress 1
    }
}
say "[dict size $pairs] of [llength $merged] devices named after the schematic"

# Fold floating metal into the capacitance between the nets around it, and
# refuse a substrate that no labelled tap joins to a net.
set substrate_names {sub vsubs}
if {[info exists ::SUB]} {
    lappend substrate_names [string tolower [string trimright $::SUB "!"]]
}
set device_nets [lsort -unique [concat {*}[lmap device $merged {dict get $device nets}]]]
foreach net [lsort -unique $layout_nets] {
    if {[dict exists $names $net] || $net in $device_nets} {
        continue
    }
    if {[string tolower $net] in $substrate_names} {
        fail "the substrate of $cell ($net) reaches no labelled net, tie it with a labelled substrate tap"
    }
    set around [dict create]
    set sum 0.0
    dict for {pair value} $capacitance {
        if {$net in $pair} {
            set other [lindex [lsearch -all -inline -exact -not $pair $net] 0]
            dict set around $other $value
            set sum [expr {$sum + $value}]
            dict unset capacitance $pair
        }
    }
    dict for {a first} $around {
        dict for {b second} $around {
            if {[string compare $a $b] < 0} {
                set pair [list $a $b]
                set value [expr {$first * $second / $sum}]
                if {[dict exists $capacitance $pair]} {
                    set value [expr {[dict get $capacitance $pair] + $value}]
                }
                dict set capacitance $pair $value
            }
        }
    }
    say "net $net is floating metal, folded into the nets around it"
}
set layout_nets [concat $device_nets {*}[dict keys $capacitance]]

# Keep Magic's name for a net that no schematic device names.
set used [dict values $names]
foreach net [lsort -unique $layout_nets] {
    if {[dict exists $names $net]} {
        continue
    }
    set name [string map {# "" . _} $net]
    while {$name in $used} {
        append name "_"
    }
    dict set names $net $name
    lappend used $name
    say "net $net is not in the schematic, written as $name"
}

# Reduce wiring resistance
#
# Each net's resistor network is reduced exactly (at DC) onto its
# terminals: the labelled node and one node for each merged terminal,
# where the fingers of that terminal are tied together.

set parent [dict create]
set reduced [dict create]
if {$parasitics eq "rc"} {
    set network [dict create]
    foreach element $resistors {
        lassign [dict get $element nets] first second
        set value [param [dict get $element params] value]
        if {$value <= 0} {
            fail "resistor [dict get $element name] in Magic's netlist has no positive value"
        }
        set net [net_base $first]
        if {$net ne [net_base $second]} {
            fail "resistor [dict get $element name] joins nets $first and $second"
        }
        dict lappend network $net [list $first $second [expr {1.0 / $value}]]
    }

    # Tie the fingers of each merged terminal.
    set terminal_nodes {}
    foreach device $merged {
        set first_nodes [lindex [dict get $device terminals] 0]
        foreach nodes [dict get $device terminals] {
            foreach node $nodes anchor $first_nodes {
                join_nodes $node $anchor
                lappend terminal_nodes $node
            }
        }
    }

    # Tie bulk terminals to the labelled node. Magic's resistance through
    # wells and substrate is not wiring, and it joins resistor bodies with
    # a made-up resistance.
    foreach device $merged {
        set model [string tolower [dict get $device model]]
        if {[dict get $device kind] eq "mos"} {
            set pin 3
        } elseif {$model in $bulk_resistors} {
            set pin 2
        } else {
            continue
        }
        foreach nodes [dict get $device terminals] {
            set node [lindex $nodes $pin]
            join_nodes $node [net_base $node]
        }
    }

    dict for {net edges} $network {
        set graph [dict create]
        foreach edge $edges {
            lassign $edge first second conductance
            set first [root $first]
            set second [root $second]
            if {$first eq $second} {
                continue
            }
            foreach {a b} [list $first $second $second $first] {
                dict set graph $a $b [expr {[dict exists $graph $a $b] ? [dict get $graph $a $b] + $conductance : $conductance}]
            }
        }
        set keep [dict create [root $net] 1]
        foreach node $terminal_nodes {
            if {[net_base $node] eq $net} {
                dict set keep [root $node] 1
            }
        }

        # Eliminate inner nodes, those with the fewest neighbours first.
        set inner {}
        foreach node [dict keys $graph] {
            if {![dict exists $keep $node]} {
                lappend inner $node
            }
        }
        set limit 2
        while {[llength $inner] > 0} {
            set left {}
            foreach node $inner {
                set neighbours [dict get $graph $node]
                if {[dict size $neighbours] > $limit} {
                    lappend left $node
                    continue
                }
                set sum 0.0
                foreach conductance [dict values $neighbours] {
                    set sum [expr {$sum + $conductance}]
                }
                set others [dict keys $neighbours]
                foreach a $others {
                    dict unset graph $a $node
                }
                foreach a $others {
                    foreach b $others {
                        if {[string compare $a $b] >= 0} {
                            continue
                        }
                        set added [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $sum}]
                        foreach {x y} [list $a $b $b $a] {
                            dict set graph $x $y [expr {[dict exists $graph $x $y] ? [dict get $graph $x $y] + $added : $added}]
                        }
                    }
                }
                dict unset graph $node
            }
            set limit [expr {[llength $left] == [llength $inner] ? $limit + 1 : 2}]
            set inner $left
        }
        dict set reduced $net $graph
    }
}

# Order devices as in the schematic, unmatched ones last.
set order {}
for {set index 0} {$index < [llength $merged]} {incr index} {
    set rank [expr {[dict exists $pairs $index] ? [dict get $pairs $index] : [llength $schematic_devices] + $index}]
    lappend order [list $rank $index]
}
set order [lmap entry [lsort -integer -index 0 $order] {lindex $entry 1}]

# Name the pieces of each net in device order: the labelled node, or else
# the first terminal, carries the net's name, and the others are NET__1,
# NET__2 and so on.
set node_names [dict create]
set piece_count [dict create]
dict for {net graph} $reduced {
    if {[dict exists $graph [root $net]]} {
        dict set node_names [root $net] [dict get $names $net]
        dict set piece_count $net 0
    }
}
foreach index $order {
    foreach node [lindex [dict get [lindex $merged $index] terminals] 0] {
        set net [net_base $node]
        set piece [root $node]
        if {![dict exists $reduced $net] || [dict exists $node_names $piece]} {
            continue
        }
        if {![dict exists $piece_count $net]} {
            dict set node_names $piece [dict get $names $net]
            dict set piece_count $net 0
        } else {
            dict incr piece_count $net
            dict set node_names $piece "[dict get $names $net]__[dict get $piece_count $net]"
        }
    }
}

proc node_name {node} {
    set piece [root $node]
    if {[dict exists $::node_names $piece]} {
        return [dict get $::node_names $piece]
    }
    return [dict get $::names [net_base $node]]
}

# Write the netlist

set lines {}
lappend lines "* $cell, extracted by Magic with merged fingers ($parasitics)"
lappend lines ".subckt $cell $ports"

set written [dict create]
set serial 0
foreach index $order {
    set device [lindex $merged $index]
    set fingers [dict get $device fingers]
    set copies 1
    set name ""
    if {[dict exists $pairs $index]} {
        set schematic [lindex $schematic_devices [dict get $pairs $index]]
        set name [string map {/ _ . _} [dict get $schematic name]]
        if {[string tolower [string index $name 0]] ne "x"} {
            set name "X$name"
        }
        set copies [expr {int(round([schematic_total $schematic m]))}]
    }
    if {$name eq "" || [dict exists $written [string tolower $name]]} {
        while {[dict exists $written [string tolower "X$serial"]]} {
            incr serial
        }
        set name "X$serial"
    }
    dict set written [string tolower $name] 1
    set terminal_names [lmap node [lindex [dict get $device terminals] 0] {node_name $node}]
    if {[dict get $device kind] eq "mos"} {
        if {$copies < 1 || $fingers % $copies != 0} {
            set copies 1
        }
        set totals [dict get $device totals]
        set parts [list \
            w=[format_number [expr {[dict get $totals w] / $copies}] u] \
            l=[format_number [dict get $device l] u] \
            ng=[expr {$fingers / $copies}] m=$copies]
        foreach {key unit} {ad p as p pd u ps u} {
            lappend parts $key=[format_number [expr {[dict get $totals $key] / $copies}] $unit]
        }
        lappend parts pre_layout=0
    } else {
        set parts {}
        dict for {key value} [dict get $device params] {
            lappend parts "$key=$value"
        }
        lappend parts "m=$fingers"
    }
    lappend lines "$name [join $terminal_names] [dict get $device model] [join $parts]"
}

set wires {}
dict for {net graph} $reduced {
    dict for {a neighbours} $graph {
        dict for {b conductance} $neighbours {
            if {[string compare $a $b] < 0 && $conductance > 0.0} {
                set ends [lsort -dictionary [list [node_name $a] [node_name $b]]]
                lappend wires [list {*}$ends [format %.6g [expr {1.0 / $conductance}]]]
            }
        }
    }
}
set index 0
foreach wire [lsort -dictionary $wires] {
    lappend lines "Rw$index [join $wire]"
    incr index
}

set index 0
set total 0.0
dict for {pair value} [lsort -stride 2 $capacitance] {
    lassign $pair a b
    lappend lines "Cw$index [dict get $names $a] [dict get $names $b] [format_number $value f]"
    set total [expr {$total + $value}]
    incr index
}
lappend lines ".ends $cell"

file mkdir [file dirname $output_path]
set handle [open $output_path w]
puts $handle [join $lines "\n"]
close $handle
say "[llength $merged] devices, $index capacitors of [format %.1f [expr {$total * 1e15}]] fF, [llength [lsearch -all $lines Rw*]] resistors"
say "wrote $output_path"

} problem]} {
    fail "script error: [lindex [split $problem "\n"] 0]"
}
quit -noprompt
