# Layout command tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

source [file join $root tests helpers.tcl]
set scratch [makeDirectory layout_scratch]

# Copy a sized build and break one size of the rectifier
test layout-script-message {a layout script that refuses its sizes is reported by its own message} -body {
    set build [file join [sized_build $root $scratch] supply_tile]
    set copy [file join $scratch build supply_tile]
    file mkdir [file join $copy sizes]
    foreach cell {power_osc rectifier reservoir} {
        file copy -force [file join $build sizes $cell.json] [file join $copy sizes $cell.json]
    }
    set path [file join $copy sizes rectifier.json]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub {("name": "MNB", "model": "sg13_hv_nmos", "w": )200} $text {\1210} text
    cunlink::write_file $path $text
    set spec [cunlink::spec::load [file join $root specs supply_tile.tcl]]
    cunlink::cmd_layout $spec $copy {}
} -returnCodes error -match glob -result {layout of rectifier failed: rectifier: MNA and MNB must have equal sizes*}

cleanupTests
