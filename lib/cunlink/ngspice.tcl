# ngspice runner

namespace eval cunlink::ngspice {
    variable program ngspice

    # The kit's .spiceinit finds its OSDI models through PDK, which the
    # environment may set to another kit, so every run sets it here.
    variable kit ihp-sg13g2
}

# Return the kit folder of the ngspice models
proc cunlink::ngspice::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {CUNLINK NGSPICE} "PDK_ROOT is not set, so the ihp-sg13g2 models can't be found"
    }
    variable kit
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file isdirectory $folder]} {
        return -code error -errorcode {CUNLINK NGSPICE} "no ihp-sg13g2 ngspice models under $folder"
    }
    return $folder
}

# Return the model lines of a corner
proc cunlink::ngspice::models {corner} {
    set models [file join [kit_folder] models]
    set parts [dict create \
        tt      {mos_tt res_typ cap_typ hbt_typ 27} \
        ss_cold {mos_ss res_wcs cap_wcs hbt_wcs -40} \
        ss_hot  {mos_ss res_wcs cap_wcs hbt_wcs 125} \
        ff_cold {mos_ff res_bcs cap_bcs hbt_bcs -40} \
        ff_hot  {mos_ff res_bcs cap_bcs hbt_bcs 125}]
    if {![dict exists $parts $corner]} {
        return -code error -errorcode {CUNLINK NGSPICE} "unknown corner '$corner'"
    }
    lassign [dict get $parts $corner] mos res cap hbt temp
    return [join [list \
        ".lib $models/cornerMOShv.lib $mos" \
        ".lib $models/cornerRES.lib $res" \
        ".lib $models/cornerCAP.lib $cap" \
        ".lib $models/cornerHBT.lib $hbt" \
        ".temp $temp"] \n]
}

# Write a deck beside a copy of the kit's init file
proc cunlink::ngspice::prepare {deck folder} {
    if {![single_thread $deck]} {
        return -code error -errorcode {CUNLINK NGSPICE} "the deck for $folder sets no single thread (set num_threads=1 in its .control section)"
    }
    set init [file join [kit_folder] .spiceinit]
    if {![file readable $init]} {
        return -code error -errorcode {CUNLINK NGSPICE} "the kit's $init can't be read"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $deck
    close $out
}

# Tell whether a deck's control section asks for one thread
proc cunlink::ngspice::single_thread {deck} {
    set inside 0
    foreach line [split $deck \n] {
        set line [string tolower [string trim $line]]
        if {$line eq ".control"} {
            set inside 1
        } elseif {$line eq ".endc"} {
            set inside 0
        } elseif {$inside && [regexp {^set\s+num_threads\s*=\s*1$} $line]} {
            return 1
        }
    }
    return 0
}

# Read back a finished run and return its output
proc cunlink::ngspice::finish {folder} {
    set path [file join $folder deck.sp]
    set texts {}
    foreach name {ngspice.log ngspice.err status} {
        set file [file join $folder $name]
        if {![file exists $file]} {
            return -code error -errorcode {CUNLINK NGSPICE} "ngspice left no $name in $folder"
        }
        set handle [open $file]
        lappend texts [read $handle]
        close $handle
    }
    lassign $texts output messages status
    if {[string trim $status] ne "0"} {
        return -code error -errorcode {CUNLINK NGSPICE} "ngspice failed on $path: [first_error $messages\n$output]"
    }
    set problem [first_error $messages\n$output]
    if {$problem ne ""} {
        return -code error -errorcode {CUNLINK NGSPICE} "ngspice reported an error on $path: $problem"
    }
    return $output
}

# Run a deck in its own folder and return what ngspice printed
proc cunlink::ngspice::run {deck folder} {
    variable program
    variable kit
    if {[auto_execok $program] eq ""} {
        return -code error -errorcode {CUNLINK NGSPICE} "ngspice is not on PATH"
    }
    prepare $deck $folder

    # Keep stderr apart, because its notes can split a line of stdout
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env PDK=$kit $program -b deck.sp > ngspice.log 2> ngspice.err} message]
    } finally {
        cd $here
    }
    set handle [open [file join $folder status] w]
    puts $handle [expr {$status ? 1 : 0}]
    close $handle
    return [finish $folder]
}

# Return the first error line of an ngspice log
proc cunlink::ngspice::first_error {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)|failed!|simulation\(s\) aborted|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    if {[string trim $output] eq ""} {
        return "no output"
    }
    return ""
}

# Read named figures from ngspice output
proc cunlink::ngspice::figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name in $names} {
                if {![string is double -strict $value]} {
                    return -code error -errorcode {CUNLINK NGSPICE} "figure $name has an unreadable value '$value'"
                }
                dict set found $name [expr {double($value)}]
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            return -code error -errorcode {CUNLINK NGSPICE} "ngspice printed no figure '$name'"
        }
    }
    return $found
}

# Run several decks at once, each in its own folder, and return their outputs
#
# With a variable name as third argument, a failed run goes into that
# dictionary with its message instead of stopping every other run.
proc cunlink::ngspice::run_many {jobs width {failures ""}} {
    variable program
    variable kit
    if {$failures ne ""} {
        upvar 1 $failures failed
        set failed [dict create]
    }
    if {[auto_execok $program] eq ""} {
        return -code error -errorcode {CUNLINK NGSPICE} "ngspice is not on PATH"
    }
    set pending $jobs
    set running {}
    set outputs [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $width && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job name deck folder
            prepare $deck $folder
            file delete [file join $folder status]
            exec sh -c "cd '$folder' && PDK=$kit $program -b deck.sp > ngspice.log 2> ngspice.err; echo \$? > status" &
            lappend running $job
        }
        after 200
        set still {}
        foreach job $running {
            lassign $job name deck folder
            if {[file exists [file join $folder status]]} {
                if {$failures eq ""} {
                    dict set outputs $name [finish $folder]
                } elseif {[catch {finish $folder} output]} {
                    dict set failed $name $output
                } else {
                    dict set outputs $name $output
                }
            } else {
                lappend still $job
            }
        }
        set running $still
    }
    return $outputs
}
