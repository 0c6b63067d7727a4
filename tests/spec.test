# Specification reader tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error}
tcltest::configure {*}$argv

namespace eval ::cunlink::spec::test {
    namespace import ::tcltest::test

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    uplevel #0 [list source [file join $root lib cunlink spec.tcl]]

    # Declare the names the tests set, so a global of the same name is never
    # written instead when this file is sourced by a suite.
    foreach name {
        base path channel status code spec message kinds name group key value
        index text readable unreadable files before after build errors
        previous command output options errorcode exitcode report changes
        verdict values reason given folder
    } {
        variable $name
    }

    # Keep scratch files outside the checkout
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    } else {
        set base /tmp
    }
    variable scratch [file join $base cunlink-spec-[pid]-[clock clicks]]
    file mkdir $scratch
    puts "spec.test: scratch folder $scratch"

    # Load a file and return the status, error code and message or dict
    proc outcome {path} {
        try {
            set spec [::cunlink::spec::load $path]
        } on error {message options} {
            return [list error [dict get $options -errorcode] $message]
        }
        return [list ok {} $spec]
    }

    # List what a message lacks
    proc lacks {path message pieces} {
        set missing {}
        if {[string first \n $message] >= 0} {
            lappend missing "one line"
        }
        if {[string first "$path: " $message] != 0} {
            lappend missing "file name first"
        }
        foreach piece $pieces {
            if {$piece ne "" && [string first $piece $message] < 0} {
                lappend missing $piece
            }
        }
        return $missing
    }

    # Write the good specification with some entries replaced
    variable base_spec {
        design supply_tile
        kit ihp-sg13g2
        vdd 3.3
        vout 1.5
        load {min 0 max 5e-3}
        corners {tt ss_cold ss_hot ff_cold ff_hot}
        transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}
    }
    variable variants 0
    proc variant {changes} {
        variable base_spec
        variable scratch
        variable variants
        set spec $base_spec
        foreach {key value} $changes {
            dict set spec {*}[split $key .] $value
        }
        set path [file join $scratch variant_[incr variants].tcl]
        set channel [open $path w]
        puts $channel "# Variant $changes"
        dict for {key value} $spec {
            puts $channel [list $key $value]
        }
        close $channel
        return $path
    }

    # Record every file below a folder with its content
    proc snapshot {folder} {
        set entries {}
        foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
            set name [file tail $path]
            if {$name in {. ..}} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend entries [list $name directory [snapshot $path]]
            } else {
                set channel [open $path rb]
                lappend entries [list $name file [read $channel]]
                close $channel
            }
        }
        return $entries
    }

    variable expected [dict create \
        design supply_tile kit ihp-sg13g2 vdd 3.3 vout 1.5 \
        load [dict create min 0.0 max 0.005] \
        corners {tt ss_cold ss_hot ff_cold ff_hot} \
        transformer [dict create lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12]]

    # Good specifications
    puts "spec.test: good specifications"

    test spec-good-1 {supply tile spec loads to plain doubles} -body {
        lassign [outcome [file join $root specs supply_tile.tcl]] status code spec
        list $status [expr {$spec eq $expected}] $spec
    } -result [list ok 1 $expected]

    test spec-good-2 {numbers come back as doubles} -body {
        lassign [outcome [file join $root specs supply_tile.tcl]] status code spec
        set kinds {}
        foreach name {vdd vout} {
            lappend kinds [lindex [tcl::unsupported::representation [dict get $spec $name]] 3]
        }
        foreach group {load transformer} {
            dict for {key value} [dict get $spec $group] {
                lappend kinds [lindex [tcl::unsupported::representation $value] 3]
            }
        }
        lsort -unique $kinds
    } -result double

    test spec-good-3 {SPICE suffixes load to the same numbers} -body {
        lassign [outcome [file join $cases spec_good_suffixes.tcl]] status code spec
        list $status [expr {$spec eq $expected}] $spec
    } -result [list ok 1 $expected]

    test spec-good-4 {entries may come in any order and comments may be indented} -body {
        set path [file join $scratch reordered.tcl]
        set channel [open $path w]
        puts $channel "    # indented comment with an open brace \{"
        puts $channel "transformer {cp 1p rs 2.2 rp 2.2 k 0.75 ls 8n lp 8n}"
        puts $channel "corners {tt ss_cold ss_hot ff_cold ff_hot}"
        puts $channel "load {max 5m min 0}"
        puts $channel "vout 1.5\nvdd 3.3\nkit ihp-sg13g2\ndesign supply_tile"
        close $channel
        lassign [outcome $path] status code spec
        list $status [expr {$spec eq $expected}] $spec
    } -result [list ok 1 $expected]

    test spec-good-5 {a single corner is enough} -body {
        lassign [outcome [variant {corners tt}]] status code spec
        list $status [dict get $spec corners]
    } -result {ok tt}

    # Number syntax
    puts "spec.test: number syntax"

    set readable {
        8n 8e-9  8N 8e-9  2.2 2.2  5m 0.005  5M 0.005  1meg 1e6  1MEG 1e6
        1g 1e9  1k 1e3  1u 1e-6  1p 1e-12  1f 1e-15  .5 0.5  5. 5.0
        +1 1.0  -1 -1.0  1e3 1e3  1E-3 0.001  010 10.0  3300m 3.3
    }
    set index 0
    foreach {text value} $readable {
        test spec-number-1.[incr index] "$text reads as $value" -body {
            expr {[::cunlink::spec::number $text] == $value}
        } -result 1
    }

    set unreadable {
        8nH 1e3k 5mm 1mil 1t 1a m {} { 1} {1 } {1 k} 0x10 0b1 Inf NaN -inf 1,5
        1e999 1_000 3.3V e3 1..2
    }
    set index 0
    foreach text $unreadable {
        test spec-number-2.[incr index] "{$text} is not a number" -body {
            ::cunlink::spec::number $text
        } -result {}
    }

    # Bad specification files
    puts "spec.test: bad specification files"

    # Each row names the file, the key and the value the message must show,
    # and a piece of the reason.
    variable faults {
        missing_key               transformer.rs {}          {is missing}
        missing_corners           corners        {}          {is missing}
        number_unit               transformer.lp 8nH         {not a readable number}
        number_comma              vdd            3,3         {not a readable number}
        number_hex                load.max       0x5         {not a readable number}
        number_script             vout           {[set ::cunlink_spec_evaluated 1]} {not a readable number}
        k_above_one               transformer.k  1.5         {outside 0 to 1}
        negative_inductance       transformer.lp -8n         {not above 0}
        negative_resistance       transformer.rs -2.2        {below 0}
        negative_capacitance      transformer.cp -1p         {below 0}
        vout_above_vdd            vout           3.5         {not below vdd = 3.3}
        vdd_above_rating          vdd            5.0         {outside 0 to 3.6}
        unknown_corner            corners        ss_warm     {not a known corner}
        corner_twice              corners        tt          twice
        corners_empty             corners        {{}}        {is empty}
        unknown_design            design         charge_pump {not a known design}
        kit_nokit                 kit            nokit       {not supported}
        unknown_key               iq             300u        {not a known key}
        unknown_transformer_key   transformer.q  12          {not a known key}
        load_min_above_max        load.min       6m          {above load.max = 5m}
        load_odd                  load.max       {}          {has no value}
        duplicate_key             vdd            2.5         {given twice (3.3 and 2.5)}
        duplicate_transformer_key transformer.k  0.8         {given twice (0.75 and 0.8)}
        malformed_braces          transformer    {cp 1e-12}  {unmatched open brace}
        odd_words                 vout           {}          {has no value}
    }

    test spec-case-0 {every bad case file has a row} -body {
        set files {}
        foreach path [glob -directory $cases spec_*.tcl] {
            set name [string range [file rootname [file tail $path]] 5 end]
            if {$name ne "good_suffixes" && ![dict exists $faults $name]} {
                lappend files [file tail $path]
            }
        }
        lsort $files
    } -result {}

    foreach {name key value reason} $faults {
        test spec-case-$name "spec_$name.tcl names $key and its value" -body {
            set path [file join $cases spec_$name.tcl]
            lassign [outcome $path] status code message
            puts "    $message"
            list $status $code [lacks $path $message [list $key $value $reason]]
        } -result {error {CUNLINK SPEC} {}}
    }

    test spec-case-evaluated {the reader never evaluates what it reads} -body {
        outcome [file join $cases spec_number_script.tcl]
        info exists ::cunlink_spec_evaluated
    } -result 0

    test spec-case-no-file {a missing file is an error} -body {
        set path [file join $scratch absent.tcl]
        lassign [outcome $path] status code message
        puts "    $message"
        list $status $code [lacks $path $message {{cannot be read}}]
    } -result {error {CUNLINK SPEC} {}}

    test spec-case-folder {a folder is an error} -body {
        set path [file join $scratch folder.tcl]
        file mkdir $path
        lassign [outcome $path] status code message
        puts "    $message"
        list $status $code [lacks $path $message {{not a regular file}}]
    } -result {error {CUNLINK SPEC} {}}

    test spec-case-quiet {loading writes no file} -body {
        set before [list [snapshot $cases] [glob -nocomplain -directory [pwd] *]]
        foreach path [glob -directory $cases spec_*.tcl] {
            outcome $path
        }
        set after [list [snapshot $cases] [glob -nocomplain -directory [pwd] *]]
        expr {$before eq $after}
    } -result 1

    # Limits of every numeric entry
    puts "spec.test: limits"

    # Each row holds the entries to change, the entry that must be named on
    # failure and whether the file must load.
    variable limits {
        {vdd 3.6}                      vdd            pass
        {vdd 3.6000001}                vdd            fail
        {vdd 1m vout 0.5m}             vdd            pass
        {vdd 0 vout 0}                 vdd            fail
        {vout 3.2999}                  vout           pass
        {vout 3.3}                     vout           fail
        {vout 1u}                      vout           pass
        {vout 0}                       vout           fail
        {load.min 0}                   load.min       pass
        {load.min -1p}                 load.min       fail
        {load.max 1n}                  load.max       pass
        {load.max 0}                   load.max       fail
        {load.min 5m load.max 5m}      load.min       pass
        {load.min 5.001m load.max 5m}  load.min       fail
        {transformer.k 0.999}          transformer.k  pass
        {transformer.k 1}              transformer.k  fail
        {transformer.k 0.001}          transformer.k  pass
        {transformer.k 0}              transformer.k  fail
        {transformer.lp 1f}            transformer.lp pass
        {transformer.lp 0}             transformer.lp fail
        {transformer.ls 1f}            transformer.ls pass
        {transformer.ls 0}             transformer.ls fail
        {transformer.rp 0}             transformer.rp pass
        {transformer.rp -1m}           transformer.rp fail
        {transformer.rs 0}             transformer.rs pass
        {transformer.rs -1m}           transformer.rs fail
        {transformer.cp 0}             transformer.cp pass
        {transformer.cp -1f}           transformer.cp fail
    }

    set index 0
    foreach {changes key verdict} $limits {
        if {$verdict eq "pass"} {
            test spec-limit-[incr index] "$changes loads" -body {
                lassign [outcome [variant $changes]] status code spec
                set values {}
                foreach {name value} $changes {
                    set given [dict get $spec {*}[split $name .]]
                    lappend values [expr {$given == [::cunlink::spec::number $value]}]
                }
                list $status [lsort -unique $values]
            } -result {ok 1}
        } else {
            test spec-limit-[incr index] "$changes is refused" -body {
                set path [variant $changes]
                lassign [outcome $path] status code message
                puts "    $message"
                list $status $code [lacks $path $message [list "$key = [dict get $changes $key]"]]
            } -result {error {CUNLINK SPEC} {}}
        }
    }

    # Command line
    puts "spec.test: command line"

    test spec-cli-1 {size with kit nokit stops before the build folder is touched} -setup {
        set folder [file join $scratch cli]
        set build [file join $folder build]
        file mkdir $build
        foreach path [list [file join $folder marker] [file join $build marker]] {
            set channel [open $path w]
            puts $channel "left by spec.test"
            close $channel
        }
        set before [snapshot $folder]
        set errors [file join $scratch cli_stderr.txt]
        set previous [pwd]
        cd $root
    } -body {
        set command [list [info nameofexecutable] bin/cunlink size \
            tests/cases/spec_kit_nokit.tcl --build $build]
        if {[catch {exec {*}$command 2> $errors} output options]} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
                set exitcode [lindex $errorcode 2]
            } else {
                set exitcode "not run ($output)"
            }
        } else {
            set exitcode 0
        }
        set channel [open $errors]
        set report [string trimright [read $channel] \n]
        close $channel
        puts "    exit $exitcode, stderr: $report"
        list $exitcode \
            [llength [split $report \n]] \
            [lacks "cunlink: tests/cases/spec_kit_nokit.tcl" $report {{kit = nokit}}] \
            [expr {[snapshot $folder] eq $before}]
    } -cleanup {
        cd $previous
    } -result {1 1 {} 1}

    file delete -force $scratch
}

# Exit nonzero on a failure when run on its own, so a shell or CI job sees it
set ::cunlink_spec_failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
namespace delete ::cunlink::spec::test
if {$::cunlink_spec_failed && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit 1
}
unset ::cunlink_spec_failed
