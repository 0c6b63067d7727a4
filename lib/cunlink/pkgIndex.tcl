package ifneeded cunlink 0.1 [list source [file join $dir cunlink.tcl]]
