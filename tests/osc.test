# Power oscillator sizing tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cunlink

source [file join $root tests helpers.tcl]
set scratch [makeDirectory osc_scratch]
set defaults {design supply_tile kit ihp-sg13g2 vdd 3.3 vout 1.5 load {min 0.0 max 5e-3}
    corners {tt} transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}}

# Resonance against a hand calculation
test osc-resonance-weak-coupling {with k near 0 the primary resonates with its own L and C} -body {
    set spec $defaults
    dict set spec transformer k 1e-6
    dict set spec transformer rp 0.0
    set f [cunlink::transformer::resonance $spec 10e-12 200.0 8e-12]
    # 1/(2 pi sqrt(8 nH x 11 pF)) = 536.5 MHz
    set hand [expr {1.0/(2*acos(-1)*sqrt(8e-9*11e-12))}]
    expr {abs($f/$hand - 1.0) < 1e-3}
} -result 1

test osc-resonance-capacitance-inverse {capacitance_for returns the capacitance that gives the frequency} -body {
    set c [cunlink::transformer::capacitance_for $defaults 400e6 200.0 8e-12]
    set f [cunlink::transformer::resonance $defaults $c 200.0 8e-12]
    expr {abs($f/400e6 - 1.0) < 1e-4}
} -result 1

test osc-resonance-none {a band with no resonance is an error} -body {
    cunlink::transformer::resonance $defaults 10e-12 200.0 8e-12 1e9 2e9
} -returnCodes error -match glob -result {no tank resonance*}

# Plate split
test osc-plates-halves {the tank splits into two equal halves of plates no larger than the limit} -body {
    lassign [cunlink::osc::tank_plates 12e-12] count side
    set total [expr {2*$count*[cunlink::osc::cmim_capacitance $side $side]}]
    list [expr {$side <= $cunlink::osc::cmim_side_max}] [expr {abs($total/12e-12 - 1.0) < 0.01}]
} -result {1 1}

test osc-fingers-even {widths round up to an even finger count} -body {
    list [cunlink::osc::fingers 151.0] [cunlink::osc::fingers 160.0] [cunlink::osc::fingers 0.5]
} -result {32 32 2}

# Tool estimate against the osc bench at tt
# Drive code slices
#   the footer is 2 x 200 um = 400 um, so 1/63 of it is 6.35 um a finger
test osc-code-slices {six binary-weighted footer slices, each on its own gate pin, make up the footer} -body {
    set unit {n_ron 1436.0 p_ron 4708.0 n_cgg 1.37e-15 n_cgdol 0.33e-15 n_cjd 0.13e-15 p_cgg 1.26e-15 p_cgdol 0.3e-15 p_cjd 0.1e-15}
    set spec {design supply_tile kit ihp-sg13g2 vdd 3.3 vout 1.5 load {min 0.0 max 5e-3}
        corners {tt} transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}}
    set osc [cunlink::osc::size $spec $unit 1.25 9e-12]
    set slices {}
    set total 0.0
    foreach device [dict get $osc devices] {
        if {[string match MEN* [dict get $device name]]} {
            lappend slices [list [dict get $device name] [dict get $device ng] [format %.2f [dict get $device w]] [dict get $device nets g]]
            set total [expr {$total + [dict get $device w]}]
        }
    }
    list [lrange [dict get $osc pins] 3 8] $slices [format %.2f $total]
} -result {{CODE0 CODE1 CODE2 CODE3 CODE4 CODE5} {{MEN0 1 6.35 CODE0} {MEN1 2 12.70 CODE1} {MEN2 4 25.40 CODE2} {MEN3 8 50.80 CODE3} {MEN4 16 101.60 CODE4} {MEN5 32 203.20 CODE5}} 400.05}

test osc-estimate-against-bench {the sizing estimate of f_osc is within 10% of the osc bench at tt} -body {
    set build [sized_build $root $scratch]
    set design [file join $build supply_tile]
    set handle [open [file join $design sizing.tcl]]
    set sizing [read $handle]
    close $handle
    set estimate [dict get $sizing power_osc fosc_estimate]
    set handle [open [file join $design benches osc.sp]]
    set deck [read $handle]
    close $handle
    set deck [cunlink::bench::standalone $deck tt 3.3 [list [file join $design netlists power_osc.spice]]]
    set output [cunlink::ngspice::run $deck [file join $scratch osc_tt]]
    set bench [dict get [cunlink::ngspice::figures $output fosc_mhz] fosc_mhz]
    puts "    estimate [format %.1f [expr {$estimate/1e6}]] MHz, osc bench [format %.1f $bench] MHz"
    expr {abs($estimate/1e6/$bench - 1.0) < 0.10}
} -result 1

# Runner failures
test osc-ngspice-missing {a missing ngspice is an error, not a pass} -body {
    set saved $cunlink::ngspice::program
    set cunlink::ngspice::program nonexistent_ngspice_program
    try {
        cunlink::ngspice::run "* t\n.end\n" [file join $scratch missing]
    } finally {
        set cunlink::ngspice::program $saved
    }
} -returnCodes error -match glob -result {ngspice is not on PATH}

test osc-ngspice-error {an ngspice deck that fails is an error} -body {
    cunlink::ngspice::run "* bad deck\nX1 a b nosuchsubckt\n.control\nset num_threads=1\ntran 1n 10n\n.endc\n.end\n" [file join $scratch bad]
} -returnCodes error -match glob -result {ngspice failed*}

# Deck setup
test osc-deck-threads {a deck that leaves ngspice its default threads is refused} -body {
    cunlink::ngspice::run "* no thread line\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n" [file join $scratch threads]
} -returnCodes error -match glob -result {the deck for * sets no single thread*}

test osc-deck-thread-outside-control {a thread line outside the control section does not count} -body {
    cunlink::ngspice::single_thread "* t\nset num_threads=1\n.control\nop\n.endc\n.end\n"
} -result 0

test osc-deck-kit-init {each run gets the kit's own .spiceinit beside its deck} -body {
    set folder [file join $scratch init]
    cunlink::ngspice::run "* t\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n" $folder
    set handle [open [file join $folder .spiceinit]]
    set copied [read $handle]
    close $handle
    set handle [open [file join [cunlink::ngspice::kit_folder] .spiceinit]]
    set kit [read $handle]
    close $handle
    expr {$copied eq $kit}
} -result 1

test osc-deck-wrong-kit-in-environment {a PDK naming another kit still gives the ihp-sg13g2 models} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    try {
        set unit [cunlink::osc::unit_devices $defaults [file join $scratch nokit]]
    } finally {
        if {$saved eq ""} {
            unset ::env(PDK)
        } else {
            set ::env(PDK) $saved
        }
    }
    puts "    PDK=nokit: hv NMOS [format %.0f [dict get $unit n_ron]] ohm um, hv PMOS [format %.0f [dict get $unit p_ron]] ohm um"
    list [expr {[dict get $unit n_ron] > 1000 && [dict get $unit n_ron] < 2000}] \
        [expr {[dict get $unit p_ron] > 3500 && [dict get $unit p_ron] < 6000}]
} -result {1 1}

test osc-figures-missing {a figure that was not printed is an error} -body {
    cunlink::ngspice::figures "fosc_mhz = 400\n" {fosc_mhz hv_max_v}
} -returnCodes error -result {ngspice printed no figure 'hv_max_v'}

test osc-figures-garbled {a garbled figure is an error} -body {
    cunlink::ngspice::figures "fosc_mhz = 4.0e+0x2\n" {fosc_mhz}
} -returnCodes error -match glob -result {figure fosc_mhz has an unreadable value*}

# Bench lists every hv terminal pair
test osc-hv-lines-cover-new-device {a device added to the netlist is measured without editing the bench} -body {
    set devices {{MA sg13_hv_nmos OUT IN TAIL GND} {MB sg13_hv_pmos OUT IN VDD VDD}}
    set lines [cunlink::bench::hv_lines $devices {VDD vdd GND 0 IN in OUT out} xdut]
    list [regexp {abs\(v\(out\) - v\(xdut.tail\)\)} $lines] [regexp {abs\(v\(in\) - v\(vdd\)\)} $lines] \
        [regexp {abs\(v\(xdut.tail\)\)} $lines]
} -result {1 1 1}

test osc-hv-lines-empty {a netlist with no hv MOS can't give hv_max_v} -body {
    cunlink::bench::hv_lines {} {} xdut
} -returnCodes error -result {the netlist lists no hv MOS terminals}

cleanupTests
