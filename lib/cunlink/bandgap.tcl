# Bandgap reference sizing

namespace eval cunlink::bandgap {
    variable pins {VRECT GND VREF}

    # npn core, units of one emitter each, in an array of the layout's pitch
    variable q1_units 8
    variable ratio 8
    variable pitch {5.8 6.21}
    variable max_aspect 1.5

    # rppd chains: count, width and length of one segment in um
    variable matched_width 1.0
    variable matched_length 2.5
    variable r1_units 4
    variable r2_choices {12 13 14}
    variable degeneration {7 1.0 5.0}
    variable output_degeneration {6 1.0 20.0}
    variable pulldown {10 0.5 20.0}
    variable bias_degeneration {10 0.5 20.0}
    variable filter {2 0.5 20.0}

    # cap_cmim sides in um
    variable compensation_side 40.0
    variable bypass_side 60.0
    variable cascode_side 10.0
    variable filter_side 50.0

    # sizing sweep and bench conditions
    variable vrect_nominal 2.4
    variable vrect_low 1.8
    variable burst_low 2.0
    variable burst_high 2.7
    variable burst_edge 14e-9
    variable burst_period 50e-9
    variable startup_final 2.1
    variable startup_ramps {100n 10u}
    variable settle_band 0.01
}

# Return one device of the cell
proc cunlink::bandgap::mos {name model w l ng d g s b} {
    return [dict create name $name model $model w $w l $l ng $ng m 1 nets [dict create d $d g $g s $s b $b]]
}

proc cunlink::bandgap::cap {name side plus minus} {
    return [dict create name $name model cap_cmim w $side l $side m 1 nets [dict create plus $plus minus $minus]]
}

proc cunlink::bandgap::npn {name c b e} {
    return [dict create name $name model npn13G2 nx 1 m 1 nets [dict create c $c b $b e $e bn GND]]
}

# Return the columns and rows that hold a unit count, the squarest in um
#
# layout/bandgap.py picks its array by the same rule, and the dummy ring
# around it is part of the netlist.
proc cunlink::bandgap::grid {total} {
    variable pitch
    variable max_aspect
    lassign $pitch pitch_x pitch_y
    set best ""
    for {set columns 1} {$columns <= $total} {incr columns} {
        if {$total % $columns} {
            continue
        }
        set rows [expr {$total/$columns}]
        set skew [expr {abs(log($columns*$pitch_x/($rows*$pitch_y)))}]
        if {$skew > log($max_aspect)} {
            continue
        }
        if {$best eq "" || $skew < [lindex $best 0]} {
            set best [list $skew $columns $rows]
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {CUNLINK SIZE} "$total npn13G2 units fill no array within an aspect ratio of $max_aspect"
    }
    return [lrange $best 1 2]
}

# Return a series chain of equal rppd segments from one net to another
proc cunlink::bandgap::chain {name from to count width length} {
    if {$count < 1} {
        return -code error -errorcode {CUNLINK SIZE} "resistor chain $name needs at least one segment"
    }
    set nodes [list $from]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes [string tolower $name]_$k
    }
    lappend nodes $to
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        lappend devices [dict create name ${name}_$k model rppd w $width l $length b 0 m 1 \
            nets [dict create plus [lindex $nodes $k] minus [lindex $nodes $k+1] bulk GND]]
    }
    return $devices
}

# Return the cell for a count of R2 segments
proc cunlink::bandgap::cell {r2_units} {
    variable pins
    variable q1_units
    variable ratio
    variable matched_width
    variable matched_length
    variable r1_units
    variable degeneration
    variable output_degeneration
    variable pulldown
    variable bias_degeneration
    variable filter
    variable compensation_side
    variable bypass_side
    variable cascode_side
    variable filter_side

    # npn core
    set devices {}
    for {set k 0} {$k < $q1_units} {incr k} {
        lappend devices [npn Q1_$k c1 vbg ve]
    }
    for {set k 0} {$k < $q1_units*$ratio} {incr k} {
        lappend devices [npn Q2_$k c2 vbg e2]
    }

    # Short the dummy ring to VRECT, because 38 dummies with every terminal
    # on GND stopped ngspice's operating point at the cold corners through
    # the self-heating node of the kit's npn13G2.
    lassign [grid [expr {$q1_units*(1 + $ratio)}]] columns rows
    for {set k 0} {$k < 2*($columns + $rows) + 4} {incr k} {
        lappend devices [dict create name QD_$k model npn13G2 nx 1 m 1 nets [dict create c VRECT b VRECT e VRECT bn GND]]
    }
    lappend devices {*}[chain R1 e2 ve $r1_units $matched_width $matched_length]
    lappend devices {*}[chain R2 ve GND $r2_units $matched_width $matched_length]

    # cascodes and degenerated mirror
    lappend devices \
        [mos MC1 sg13_hv_nmos 100.0 1.0 10 d1 vcasc c1 GND] \
        [mos MC2 sg13_hv_nmos 100.0 1.0 10 x vcasc c2 GND] \
        [mos MP1 sg13_hv_pmos 200.0 1.0 20 d1 d1 s1 VRECT] \
        [mos MP2 sg13_hv_pmos 200.0 1.0 20 x d1 s2 VRECT]
    lappend devices {*}[chain RS1 VRECT s1 {*}$degeneration]
    lappend devices {*}[chain RS2 VRECT s2 {*}$degeneration]

    # output stage
    lappend devices [mos MP3 sg13_hv_pmos 80.0 1.0 8 vbg x s3 VRECT]
    lappend devices {*}[chain RS3 VRECT s3 {*}$output_degeneration]
    lappend devices [cap C3 $bypass_side VRECT s3]
    lappend devices {*}[chain RV vbg GND {*}$pulldown]
    lappend devices [cap CC $compensation_side vbg c2]

    # cascode bias
    lappend devices [mos MP4 sg13_hv_pmos 20.0 1.0 2 vcasc d1 s5 VRECT]
    lappend devices {*}[chain RS5 VRECT s5 {*}$bias_degeneration]
    lappend devices \
        [mos MP5 sg13_hv_pmos 0.5 20.0 1 vcasc GND VRECT VRECT] \
        [mos MPF sg13_hv_pmos 2.0 1.0 1 GND vbg vcasc vcasc] \
        [cap CV $cascode_side vcasc GND]

    # start-up
    lappend devices \
        [mos MPS sg13_hv_pmos 0.5 40.0 1 gs GND VRECT VRECT] \
        [mos MS2 sg13_hv_nmos 4.0 1.0 1 gs vbg GND GND] \
        [mos MS1 sg13_hv_nmos 1.0 10.0 1 x gs GND GND]

    # output filter
    lappend devices {*}[chain RO vbg VREF {*}$filter]
    lappend devices [cap CO $filter_side VREF GND]
    return [dict create cell bandgap pins $pins devices $devices]
}

# Return the distinct collector and emitter nets of the npn13G2 devices,
# leaving out shorted dummies
proc cunlink::bandgap::npn_pairs {cell} {
    set pairs {}
    foreach device [dict get $cell devices] {
        if {[dict get $device model] ne "npn13G2"} {
            continue
        }
        set nets [dict get $device nets]
        set pair [list [dict get $nets c] [dict get $nets e]]
        if {[dict get $nets c] ne [dict get $nets e] && $pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# Write control lines that hold the largest npn13G2 collector-emitter voltage
proc cunlink::bandgap::vce_lines {cell instance {result vce_max_v}} {
    set pairs [npn_pairs $cell]
    if {![llength $pairs]} {
        return -code error -errorcode {CUNLINK BENCH} "the netlist lists no npn13G2"
    }
    set lines [list "let $result = -1e3"]
    foreach pair $pairs {
        lassign $pair collector emitter
        set c [cunlink::bench::node $collector {GND 0} $instance]
        set e [cunlink::bench::node $emitter {GND 0} $instance]
        lappend lines "let terminal = vecmax([cunlink::bench::difference $c $e])"
        lappend lines "if terminal > $result"
        lappend lines "  let $result = terminal"
        lappend lines "end"
    }
    return [join $lines \n]
}

# Return the largest and least of a list and the drift in ppm/K over a span
proc cunlink::bandgap::drift {values nominal span} {
    if {[llength $values] < 2} {
        return -code error -errorcode {CUNLINK SIZE} "a drift needs at least two values, got [llength $values]"
    }
    if {$nominal <= 0.0 || $span <= 0.0} {
        return -code error -errorcode {CUNLINK SIZE} "a drift needs a positive nominal value and span"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    return [expr {($high - $low)/$nominal/$span*1e6}]
}

# Measure the output over temperature at tt on the schematic
proc cunlink::bandgap::temperature_sweep {cell folder} {
    variable vrect_nominal
    set deck [join [list "* bandgap drift at tt" [cunlink::ngspice::models tt] \
        [cunlink::netlist::subckt $cell] \
        "VRECT vrect 0 $vrect_nominal" "Xdut vrect 0 vref bandgap" \
        ".nodeset v(vref)=1.05 v(xdut.vbg)=1.05" ".option gmin=1e-15" \
        ".control" "set num_threads=1" "op" "let vref_nominal = v(vref)" "print vref_nominal" \
        "dc temp 27 125 7" "print v(vref)" "op" "dc temp 27 -40 -7" "print v(vref)" ".endc" ".end"] \n]
    set output [cunlink::ngspice::run $deck $folder]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*\d+\s+(-?[0-9.e+-]+)\s+(-?[0-9.e+-]+)\s*$} $line -> temperature value]} {
            lappend values $value
        }
    }
    set nominal [dict get [cunlink::ngspice::figures $output vref_nominal] vref_nominal]
    if {[llength $values] < 20} {
        return -code error -errorcode {CUNLINK SIZE} "the drift sweep in $folder printed [llength $values] points, expected 33"
    }
    return [dict create vref $nominal drift [drift $values $nominal 165.0]]
}

# Size the bandgap: the R2 chain is chosen for the least drift at tt
proc cunlink::bandgap::size {spec build} {
    variable r2_choices
    variable q1_units
    variable ratio
    variable r1_units
    variable matched_length
    variable matched_width
    set best ""
    set tried {}
    foreach units $r2_choices {
        set candidate [cell $units]
        set result [temperature_sweep $candidate [file join $build runs bandgap r2_$units]]
        lappend tried [format "%d: %.4f V, %.0f ppm/K" $units [dict get $result vref] [dict get $result drift]]
        if {$best eq "" || [dict get $result drift] < [dict get $best drift]} {
            set best [dict merge $result [dict create units $units cell $candidate]]
        }
    }
    set cell [dict get $best cell]
    set vref [dict get $best vref]
    set gain [expr {[dict get $spec vout]/$vref}]
    set units [dict get $best units]
    set noise_limit [expr {45.0/$gain}]
    dict set cell vref $vref
    dict set cell gain $gain
    dict set cell noise_limit $noise_limit
    dict set cell notes [list \
        [list "npn core" [format "Q1 %d units, Q2 %d units of npn13G2 (Nx=1)" $q1_units [expr {$q1_units*$ratio}]] \
            "area ratio 8 in a common-centroid array; each unit is its own instance, because the kit draws the area mismatch of an npn13G2 (10% of its area, 1 sigma) once per instance, so the output spread falls with the square root of the unit count"] \
        [list "R1" [format "%d segments of rppd %.1f x %.1f um" $r1_units $matched_width $matched_length] \
            "sets the PTAT current, about 20 uA per branch, from 54 mV of delta VBE"] \
        [list "R2" [format "%d segments, the same unit as R1" $units] \
            [format "chosen by cunlink size for the least drift at tt among %s (tried %s)" [join $r2_choices {, }] [join $tried {; }]]] \
        [list "Output at 2.4 V, tt" [format "%.4f V, %.0f ppm/K" $vref [dict get $best drift]] \
            "the npn13G2 gives a zero-drift output near 1.05 V, below the usual 1.2 V, because its SiGe base lowers the extrapolated VBE"] \
        [list "LDO divider gain" [format "%.4f" $gain] [format "VOUT %.2f V over the reference"  [dict get $spec vout]]] \
        [list "Reference noise budget" [format "%.1f uVrms" $noise_limit] "45 uVrms at VOUT divided by the divider gain"] \
        [list "Cascodes MC1, MC2" "100/1 um hv NMOS" \
            "gate at vbg plus one PMOS VSG (MPF), so each collector sits near the base and every npn13G2 VCE stays near VBE, below 1.5 V at any VRECT up to 3.6 V"] \
        [list "Mirror MP1, MP2" "200/1 um hv PMOS, 7 x 5 um rppd each in the source" \
            "weak inversion for the least VSG at 1.8 V; the source resistors cut the mirror's flicker noise, the largest term, by about 6"] \
        [list "Output stage MP3" "80/1 um hv PMOS, 6 x 20 um rppd in the source, bypassed by a 60 um cap_cmim" \
            "the source resistors bound the current that MP3 can put into vbg, so vbg cannot reach the saturated state of the core where both npn collectors sit on the emitters; the bypass keeps the stage fast above 1 MHz"] \
        [list "Pull-down RV" "10 x 20 um rppd, 0.5 um wide" "about 100 kohm, so MP3 carries about 10 uA"] \
        [list "Compensation CC" [format "%.0f um cap_cmim from vbg to c2" $::cunlink::bandgap::compensation_side] \
            "feeds the output back into the cascode source of Q2, not into the high-impedance node, so VRECT steps do not reach vbg through it"] \
        [list "Start-up" "MPS 0.5/40, MS2 4/1, MS1 1/10 um" \
            "MS1 pulls x low while vbg is below an NMOS threshold; MS1 is long, so the start-up current cannot drive vbg past the normal point"] \
        [list "Output filter" [format "2 x 20 um rppd and a %.0f um cap_cmim" $::cunlink::bandgap::filter_side] \
            "about 20 kohm and 4 pF, a pole near 2 MHz against the 20 MHz burst edges, short enough for start-up within 1 us"]]
    return $cell
}

# Return a nodeset near the working point at a VRECT
#
# The npn13G2's self-heating node can take Newton's first steps to NaN at
# the cold corners, so every inner net gets a starting value. The values
# come from the operating point at tt and 2.4 V, with the nets under the
# PMOS mirror kept at their distance from VRECT.
proc cunlink::bandgap::nodeset {cell vrect} {
    set vref [dict get $cell vref]
    set values [list vref $vref xdut.vbg $vref xdut.ve 0.36 xdut.e2 0.41 xdut.c1 1.06 xdut.c2 1.06 xdut.vcasc 1.96 \
        xdut.d1 [expr {$vrect - 0.94}] xdut.x [expr {$vrect - 1.16}] xdut.s1 [expr {$vrect - 0.18}] \
        xdut.s2 [expr {$vrect - 0.18}] xdut.s3 [expr {$vrect - 0.32}] xdut.s5 [expr {$vrect - 0.19}] xdut.gs 0]
    return ".nodeset [join [lmap {node value} $values {format "v(%s)=%.4g" $node $value}]]"
}

# Fill a bench template with the cell's nets
proc cunlink::bandgap::fields {cell vrect {extra {}}} {
    return [dict merge [dict create \
        NODESET [nodeset $cell $vrect] \
        VCE_LINES [vce_lines $cell xdut]] $extra]
}

proc cunlink::bandgap::bench_ref {cell} {
    variable vrect_nominal
    return [cunlink::template ref.sp [fields $cell $vrect_nominal [dict create VRECT $vrect_nominal]]]
}

proc cunlink::bandgap::bench_op {cell} {
    variable vrect_nominal
    return [cunlink::template ref_op.sp [fields $cell $vrect_nominal [dict create VRECT $vrect_nominal]]]
}

proc cunlink::bandgap::bench_noise {cell} {
    variable vrect_nominal
    return [cunlink::template ref_noise.sp [fields $cell $vrect_nominal [dict create VRECT $vrect_nominal]]]
}

proc cunlink::bandgap::bench_startup {cell} {
    variable startup_final
    variable settle_band
    return [cunlink::template ref_startup.sp [fields $cell $startup_final [dict create VFINAL $startup_final BAND $settle_band]]]
}

proc cunlink::bandgap::bench_burst {cell} {
    variable burst_low
    variable burst_high
    variable burst_edge
    variable burst_period
    set width [expr {$burst_period/2.0 - $burst_edge}]
    return [cunlink::template ref_burst.sp [fields $cell $burst_low [dict create \
        VLOW $burst_low VHIGH $burst_high EDGE [format %.4g $burst_edge] \
        WIDTH [format %.4g $width] PERIOD [format %.4g $burst_period]]]]
}

proc cunlink::bandgap::bench_offset {cell} {
    variable vrect_nominal
    return [cunlink::template ref_offset.sp [fields $cell $vrect_nominal [dict create VRECT $vrect_nominal]]]
}

# Write the project rows whose limits follow the sizing
proc cunlink::bandgap::rows {cell} {
    set vref [dict get $cell vref]
    set low [expr {$vref*1.455/1.5}]
    set high [expr {$vref*1.545/1.5}]
    set lines [list "# Bandgap rows whose limits follow the sizing, written by cunlink size" ""]
    foreach {name figure about unit bound extra} [list \
        bandgap_noise ref_noise.vref_uvrms "reference noise from 10 Hz to 100 kHz, against the 45 uVrms budget at VOUT divided by the LDO divider gain" uV \
            [format "max = %.2f" [dict get $cell noise_limit]] "" \
        bandgap_burst_low ref_burst.vref_min_v "lowest reference with VRECT in bursts, inside the VOUT band of 1.455 to 1.545 V scaled to the reference" V \
            [format "min = %.4f" $low] "" \
        bandgap_burst_high ref_burst.vref_max_v "highest reference with VRECT in bursts, inside the VOUT band scaled to the reference" V \
            [format "max = %.4f" $high] ""] {
        lappend lines {[[spec]]} "name = \"$name\"" "figure = \"$figure\"" "about = \"$about\"" "unit = \"$unit\"" $bound
        if {$extra ne ""} {
            lappend lines $extra
        }
        lappend lines "cell = \"bandgap\"" ""
    }
    return [join $lines \n]
}
