# Netlist and sizes writers

namespace eval cunlink::netlist {
    variable hv_models {sg13_hv_nmos sg13_hv_pmos}
}

# Format a length in um for SPICE
proc cunlink::netlist::um {value} {
    return "[format %.6g $value]u"
}

# Write the subcircuit of a sized cell
proc cunlink::netlist::subckt {cell} {
    set name [dict get $cell cell]
    set lines [list "* $name, written by cunlink size" ".subckt $name [join [dict get $cell pins]]"]
    foreach device [dict get $cell devices] {
        set nets [dict get $device nets]
        set model [dict get $device model]
        switch -- $model {
            sg13_hv_nmos - sg13_hv_pmos {
                lappend lines [format "X%s %s %s %s %s %s w=%s l=%s ng=%d m=%d" \
                    [dict get $device name] [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
                    $model [um [dict get $device w]] [um [dict get $device l]] [dict get $device ng] [dict get $device m]]
            }
            cap_cmim {
                lappend lines [format "X%s %s %s cap_cmim w=%s l=%s m=%d" \
                    [dict get $device name] [dict get $nets plus] [dict get $nets minus] \
                    [um [dict get $device w]] [um [dict get $device l]] [dict get $device m]]
            }
            rppd {
                lappend lines [format "X%s %s %s %s rppd w=%s l=%s m=%d b=%d" \
                    [dict get $device name] [dict get $nets plus] [dict get $nets minus] [dict get $nets bulk] \
                    [um [dict get $device w]] [um [dict get $device l]] [dict get $device m] [dict get $device b]]
            }
            npn13G2 {
                lappend lines [format "X%s %s %s %s %s npn13G2 Nx=%d m=%d" \
                    [dict get $device name] [dict get $nets c] [dict get $nets b] [dict get $nets e] [dict get $nets bn] \
                    [dict get $device nx] [dict get $device m]]
            }
            default {
                return -code error -errorcode {CUNLINK NETLIST} "no netlist form for model '$model' of [dict get $device name]"
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# List the hv MOS with their terminal nets
proc cunlink::netlist::hv_devices {cell} {
    variable hv_models
    set found {}
    foreach device [dict get $cell devices] {
        if {[dict get $device model] in $hv_models} {
            set nets [dict get $device nets]
            lappend found [list [dict get $device name] [dict get $device model] \
                [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b]]
        }
    }
    return $found
}

# Quote a string for JSON
proc cunlink::netlist::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Write the sizes that the layout script reads
proc cunlink::netlist::sizes_json {cell} {
    set pins {}
    foreach pin [dict get $cell pins] {
        lappend pins [json_string $pin]
    }
    set rows {}
    foreach device [dict get $cell devices] {
        set fields [list "\"name\": [json_string [dict get $device name]]" "\"model\": [json_string [dict get $device model]]"]
        foreach key {w l} {
            if {[dict exists $device $key]} {
                lappend fields "\"$key\": [format %.6g [dict get $device $key]]"
            }
        }
        foreach key {ng b nx} {
            if {[dict exists $device $key]} {
                lappend fields "\"$key\": [dict get $device $key]"
            }
        }
        lappend fields "\"m\": [dict get $device m]"
        set nets {}
        dict for {terminal net} [dict get $device nets] {
            lappend nets "[json_string $terminal]: [json_string $net]"
        }
        lappend fields "\"nets\": {[join $nets {, }]}"
        lappend rows "    {[join $fields {, }]}"
    }
    return "{\n  \"cell\": [json_string [dict get $cell cell]],\n  \"pins\": \[[join $pins {, }]\],\n  \"devices\": \[\n[join $rows ,\n]\n  \]\n}\n"
}
