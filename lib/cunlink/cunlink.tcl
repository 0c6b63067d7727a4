# cunlink package

namespace eval cunlink {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

foreach part {spec complex transformer ngspice osc rect netlist bench link window analysis check report study bandgap} {
    source [file join $cunlink::libdir $part.tcl]
}

package provide cunlink 0.1

# Report an error of the tool and stop
proc cunlink::fail {message} {
    return -code error -errorcode {CUNLINK USER} $message
}

proc cunlink::usage {} {
    return "usage: cunlink analyze|check-model|size|layout|study SPEC \[--build DIR\] \[--report FILE\] \[--study FILE\]"
}

proc cunlink::main {args} {
    if {[llength $args] < 2} {
        puts stderr [usage]
        return 2
    }
    set command [lindex $args 0]
    set specfile [lindex $args 1]
    set options [dict create --build [file join [pwd] build] --report "" --study [file join $cunlink::root doc link_study.tcl]]
    foreach {key value} [lrange $args 2 end] {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr "cunlink: unknown option '$key'"
            puts stderr [usage]
            return 2
        }
        dict set options $key $value
    }
    dict set options spec $specfile
    set known {analyze check-model size layout study}
    if {$command ni $known} {
        puts stderr "cunlink: unknown command '$command' (known: [join $known {, }])"
        return 2
    }
    try {
        set spec [spec::load $specfile]
        set build [file join [dict get $options --build] [dict get $spec design]]
        cmd_[string map {- _} $command] $spec $build $options
    } trap {CUNLINK} {message} {
        puts stderr "cunlink: $message"
        return 1
    }
    return 0
}

# Fill a template from templates/ with @KEY@ fields
proc cunlink::template {name fields} {
    variable root
    set path [file join $root templates $name]
    if {![file readable $path]} {
        fail "template $path can't be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set map {}
    dict for {key value} $fields {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $name leaves $field unfilled"
    }
    return $text
}

# Write a file, making its folder
proc cunlink::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write the sizing note
proc cunlink::sizing_note {spec cells} {
    set lines [list "# Sizing of [dict get $spec design]" "" \
        "Written by `cunlink size` from the specification file. Every value below is recomputed on each run." ""]
    foreach cell $cells {
        lappend lines "## [dict get $cell cell]" "" "| Quantity | Value | Reason |" "|---|---|---|"
        foreach note [dict get $cell notes] {
            lassign $note quantity value reason
            lappend lines "| $quantity | $value | $reason |"
        }
        lappend lines ""
    }
    return [join $lines \n]
}

proc cunlink::cmd_size {spec build options} {
    set design [link::codesign $spec $build]
    set osc [dict get $design osc]
    set rect [dict get $design rect]
    set reservoir [dict get $design reservoir]
    dict set rect notes [concat [dict get $design notes] [dict get $rect notes]]
    set cells [list $osc $rect $reservoir]
    set netlists [dict create]
    foreach cell $cells {
        dict set netlists [dict get $cell cell] [netlist::subckt $cell]
    }

    # window from the link study of the same netlists
    set capacitance [dict get $reservoir capacitance]
    set study [study::recorded [dict get $options --study] $netlists]
    set bandgap [bandgap::size $spec $build]
    set window [window::from_study $spec $study $capacitance [expr {(1 << [dict get $osc code_bits]) - 1}]]
    set files [dict create \
        netlists/transformer.spice [transformer::subckt $spec] \
        benches/osc.sp [bench::osc $spec $osc] \
        benches/link.sp [link::bench $spec $osc $rect [dict get $design voc] [dict get $design rout]] \
        benches/idle.sp [link::idle_bench $spec $osc $rect $window] \
        benches/burst.sp [link::burst_bench $spec $osc $rect $window $capacitance] \
        benches/trim.sp [link::trim_bench $spec $osc $rect $window] \
        window.toml [link::window_rows $capacitance $window] \
        benches/ref.sp [bandgap::bench_ref $bandgap] \
        benches/ref_op.sp [bandgap::bench_op $bandgap] \
        benches/ref_noise.sp [bandgap::bench_noise $bandgap] \
        benches/ref_startup.sp [bandgap::bench_startup $bandgap] \
        benches/ref_burst.sp [bandgap::bench_burst $bandgap] \
        benches/ref_offset.sp [bandgap::bench_offset $bandgap] \
        bandgap.toml [bandgap::rows $bandgap] \
        sizing.md [sizing_note $spec [concat $cells [list [window::cell $spec $study $capacitance $window] $bandgap]]]]
    dict set netlists bandgap [netlist::subckt $bandgap]
    foreach cell [concat $cells [list $bandgap]] {
        set name [dict get $cell cell]
        dict set files netlists/$name.spice [dict get $netlists $name]
        dict set files netlists/$name.hv [join [netlist::hv_devices $cell] \n]\n
        dict set files sizes/$name.json [netlist::sizes_json $cell]
    }

    # Write the summary last, because make takes it as the mark of a whole sizing
    set summary [list power_osc [dict create fosc_estimate [format %.6g [dict get $osc fosc_estimate]] ctank [format %.6g [dict get $osc ctank]] \
        cdev [format %.6g [dict get $osc cdev]] code_bits [dict get $osc code_bits]] \
        rectifier [dict create multiplicity [dict get $rect multiplicity]] \
        window [dict filter $window key vhigh vtrim vlow release assert code_min code_max] \
        bandgap [dict create vref [format %.6g [dict get $bandgap vref]] gain [format %.6g [dict get $bandgap gain]]]]
    dict set files sizing.tcl [join [lmap {key value} $summary {list $key $value}] \n]\n
    dict for {name text} $files {
        write_file [file join $build $name] $text
        puts "cunlink: wrote [file join $build $name]"
    }
}

proc cunlink::cmd_layout {spec build options} {
    variable root
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

    # Give KLayout a temporary folder of this build's own, because the kit's PCell library writes and deletes
    # fixed file names there, and KLayout runs that start together in one folder lose their PCells.
    set temporary [file normalize [file join $build tmp]]
    file mkdir $temporary
    foreach cell {power_osc rectifier reservoir bandgap} {
        set sizes [file join $build sizes $cell.json]
        if {![file readable $sizes]} {
            fail "$sizes is missing, so run cunlink size first"
        }
        set gds [file join $build gds $cell.gds]
        file mkdir [file dirname $gds]
        file delete $gds
        set script [file join $root layout $cell.py]
        if {[catch {exec env TMPDIR=$temporary klayout -zz -r $script -rd sizes=$sizes -rd gds=$gds 2>@1} output]} {
            # Tcl adds its own line after the script's message, so report the script's
            set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
            fail "layout of $cell failed: [lindex $lines end]"
        }
        if {![file exists $gds]} {
            fail "klayout wrote no $gds"
        }
        puts "cunlink: wrote $gds"
    }
}
