# Power oscillator sizing

namespace eval cunlink::osc {
    # osc bench secondary load, a stand-in for the rectifier
    variable rload 200.0
    variable cload 8e-12

    variable target_fosc 400e6
    variable finger 5.0
    variable length_n 0.45
    variable length_p 0.40
    variable ratio_p 2.5
    variable ratio_footer 2.0
    variable switch_share 0.2

    # drive code, binary-weighted footer slices
    variable code_bits 6
    variable width_grid 0.05

    # start pulse
    variable kick_width 120.0
    variable delay_width_n 2.0
    variable delay_width_p 4.0
    variable delay_plate 8.0
    variable keeper_width 4.0

    # cap_cmim, typical kit values
    variable cmim_area 1.5e-15
    variable cmim_perimeter 40e-18
    variable cmim_side_max 50.0
    variable cmim_grid 0.05
}

# Characterise the unit hv devices at tt
proc cunlink::osc::unit_devices {spec folder} {
    variable finger
    variable length_n
    variable length_p
    set vdd [dict get $spec vdd]
    set deck [cunlink::template devices.sp [dict create \
        MODELS [cunlink::ngspice::models tt] \
        FINGER $finger LN $length_n LP $length_p \
        VSMALL 0.1 VPSMALL [expr {$vdd - 0.1}] \
        VMID [expr {$vdd/2.0}] VDD $vdd]]
    set output [cunlink::ngspice::run $deck $folder]
    set names {n_ron p_ron n_cgg n_cgdol n_cjd p_cgg p_cgdol p_cjd}
    set raw [cunlink::ngspice::figures $output $names]
    set unit [dict create]
    foreach name $names {
        set value [dict get $raw $name]
        if {$value <= 0.0} {
            return -code error -errorcode {CUNLINK SIZE} "unit device figure $name = $value is not positive"
        }
        if {[string match *_ron $name]} {
            dict set unit $name [expr {$value*$finger}]
        } else {
            dict set unit $name [expr {$value/$finger}]
        }
    }
    return $unit
}

# Return the differential capacitance of the devices across the tank
proc cunlink::osc::device_capacitance {unit wn wp {wk 0.0}} {
    set side [expr {$wn*([dict get $unit n_cgg] + [dict get $unit n_cjd]) \
        + $wp*([dict get $unit p_cgg] + [dict get $unit p_cjd]) \
        + $wk*([dict get $unit n_cjd] + [dict get $unit n_cgdol])}]
    set across [expr {$wn*[dict get $unit n_cgdol] + $wp*[dict get $unit p_cgdol]}]
    return [expr {0.5*$side + $across}]
}

# Return the capacitance of a cap_cmim plate
proc cunlink::osc::cmim_capacitance {w l} {
    variable cmim_area
    variable cmim_perimeter
    return [expr {$cmim_area*$w*$l + $cmim_perimeter*2.0*($w + $l)}]
}

# Split a tank capacitance into two halves of square plates
proc cunlink::osc::tank_plates {ctank} {
    variable cmim_side_max
    variable cmim_grid
    set half [expr {$ctank/2.0}]
    set count [expr {int(ceil($half/[cmim_capacitance $cmim_side_max $cmim_side_max]))}]
    set unit [expr {$half/$count}]
    set side $cmim_side_max
    for {set i 0} {$i < 60} {incr i} {
        set side [expr {$side*sqrt($unit/[cmim_capacitance $side $side])}]
    }
    set side [expr {round($side/$cmim_grid)*$cmim_grid}]
    return [list $count $side]
}

# Round a width up to an even number of fingers
proc cunlink::osc::fingers {width} {
    variable finger
    set count [expr {int(ceil($width/$finger))}]
    if {$count % 2} {
        incr count
    }
    return $count
}

# Size the power oscillator
proc cunlink::osc::size {spec unit {scale 1.0} {ctank ""}} {
    variable rload
    variable cload
    variable target_fosc
    variable finger
    variable length_n
    variable length_p
    variable ratio_p
    variable ratio_footer
    variable switch_share
    set notes {}
    lappend notes [list "hv NMOS on-resistance" [format "%.0f ohm um" [dict get $unit n_ron]] \
        "Vgs = VDD, Vds = 0.1 V, tt, from the unit-device deck"]
    lappend notes [list "hv PMOS on-resistance" [format "%.0f ohm um" [dict get $unit p_ron]] \
        "Vgs = -VDD, Vds = -0.1 V, tt, from the unit-device deck"]

    # tank resistance at the target
    set cfirst [cunlink::transformer::capacitance_for $spec $target_fosc $rload $cload]
    set yfirst [cunlink::transformer::tank_admittance $spec $target_fosc $cfirst $rload $cload]
    set rtank [expr {1.0/[cunlink::complex::re $yfirst]}]
    lappend notes [list "Tank parallel resistance" [format "%.1f ohm" $rtank] \
        "loaded transformer at [expr {$target_fosc/1e6}] MHz with $rload ohm parallel to [expr {$cload*1e12}] pF on the secondary"]

    # switch widths from the series on-resistance
    set per_wn [expr {[dict get $unit n_ron] + [dict get $unit p_ron]/$ratio_p + [dict get $unit n_ron]/$ratio_footer}]
    set wn_need [expr {$per_wn/($switch_share*$rtank)}]
    set ng_n [fingers [expr {$scale*$wn_need}]]
    set wn [expr {$ng_n*$finger}]
    set ng_p [fingers [expr {$ratio_p*$wn}]]
    set wp [expr {$ng_p*$finger}]
    set ng_f [fingers [expr {$ratio_footer*$wn}]]
    set wf [expr {$ng_f*$finger}]
    set rswitch [expr {[dict get $unit n_ron]/$wn + [dict get $unit p_ron]/$wp + [dict get $unit n_ron]/$wf}]
    lappend notes [list "Pair NMOS W" [format "%.0f um (%d x %.0f um)" $wn $ng_n $finger] \
        [format "PMOS, NMOS and footer in series hold %.1f ohm, %.0f%% of the tank resistance times the co-design scale %.2f" $rswitch [expr {100*$switch_share}] $scale]]
    lappend notes [list "Pair PMOS W" [format "%.0f um (%d x %.0f um)" $wp $ng_p $finger] \
        "$ratio_p times the NMOS; equal on-resistance would need [format %.1f [expr {[dict get $unit p_ron]/[dict get $unit n_ron]}]] times and adds PMOS capacitance for little gain"]
    lappend notes [list "Footer NMOS W" [format "%.0f um at full drive" $wf] \
        "$ratio_footer times the pair NMOS, so the footer at full drive adds half the pair NMOS resistance"]

    # footer slices of the drive code
    variable code_bits
    variable width_grid
    set units [expr {(1 << $code_bits) - 1}]
    set slice_width [expr {round($wf/$units/$width_grid)*$width_grid}]
    lappend notes [list "Drive code" [format "%d bits, slice k of 2^k fingers of %.2f um, %.1f um at full code %d" \
        $code_bits $slice_width [expr {$units*$slice_width}] $units] \
        "binary-weighted footer slices, each an hv NMOS switch with its own gate pin CODEk, so that one code step is 1/$units of the footer; with five bits one step at 5 mA at ff_cold would move VRECT by up to 58 mV between the codes that the trim settles on (codes 10 to 12 of six bits in doc/link_study.md), more than the 50 mV that the trim window allows"]
    lappend notes [list "Lengths" "NMOS $length_n um, PMOS $length_p um" "kit minimum for the hv devices, least capacitance"]

    # start pulse from a delayed, inverted EN
    variable kick_width
    variable delay_width_n
    variable delay_width_p
    variable delay_plate
    set ng_k [fingers $kick_width]
    set wk [expr {$ng_k*$finger}]
    lappend notes [list "Start pulse stack" [format "2 x %.0f um (%d x %.0f um)" $wk $ng_k $finger] \
        "pulls LP_N low while EN is high and its delayed inverse ENDB is still high, so the balanced pair starts within a few ns instead of waiting for noise; a dummy stack on LP_P, whose lower gate is grounded, matches the loading while EN is high"]
    variable keeper_width
    lappend notes [list "Dummy stack keeper" [format "%.0f um NMOS from KICKD to GND, gate on E1" $keeper_width] \
        "holds the dummy stack's middle node at GND while EN is low; left floating it was pulled below GND by the ringing primary, and LP_P to KICKD reached 3.69 V in bursts at ss_cold and 3.77 V after a stop at tt. E1 falls one inverter after EN rises, so the keeper barely loads LP_P during the start pulse"]
    set cdelay [cmim_capacitance $delay_plate $delay_plate]
    lappend notes [list "Pulse delay chain" [format "3 inverters, NMOS %.0f um, PMOS %.0f um, %.0f fF on E1 and E2" $delay_width_n $delay_width_p [expr {$cdelay*1e15}]] \
        "the plates set the pulse near a nanosecond and swamp the Miller kick of a fast EN edge, which drove long-channel inverters 0.3 V past the rails"]

    # tank capacitor from the resonance
    set cdev [device_capacitance $unit $wn $wp $wk]
    if {$ctank eq ""} {
        set cneed [expr {$cfirst - $cdev}]
        set reason [format "%.2f pF across the primary, C_P and devices included, resonate the loaded transformer at %.0f MHz" [expr {($cfirst + [dict get $spec transformer cp])*1e12}] [expr {$target_fosc/1e6}]]
    } else {
        set cneed $ctank
        set reason [format "set by the link bench at tt so that f_osc lies at %.0f MHz with the rectifier as load" [expr {$target_fosc/1e6}]]
    }
    if {$cneed <= 0.0} {
        return -code error -errorcode {CUNLINK SIZE} "the devices alone hold more capacitance than the tank may have at [expr {$target_fosc/1e6}] MHz"
    }
    lassign [tank_plates $cneed] count side
    set ctank [expr {2*$count*[cmim_capacitance $side $side]}]
    set estimate [cunlink::transformer::resonance $spec [expr {$ctank + $cdev}] $rload $cload]
    lappend notes [list "Device capacitance" [format "%.2f pF" [expr {$cdev*1e12}]] \
        "half the node capacitance of both pairs and the start-pulse drains, plus their gate-drain overlaps, at mid rail"]
    lappend notes [list "Tank capacitor" [format "%.2f pF (2 x %d plates of %.2f um)" [expr {$ctank*1e12}] $count $side] $reason]
    lappend notes [list "Estimated f_osc in the osc bench" [format "%.1f MHz" [expr {$estimate/1e6}]] \
        "resonance of the drawn plates with the bench's $rload ohm and [expr {$cload*1e12}] pF, checked against the osc bench"]

    set devices [list \
        [device MN1 sg13_hv_nmos $wn $length_n $ng_n LP_P LP_N TAIL GND] \
        [device MN2 sg13_hv_nmos $wn $length_n $ng_n LP_N LP_P TAIL GND] \
        [device MP1 sg13_hv_pmos $wp $length_p $ng_p LP_P LP_N VDD VDD] \
        [device MP2 sg13_hv_pmos $wp $length_p $ng_p LP_N LP_P VDD VDD] \
        [dict create name CT1 model cap_cmim w $side l $side m $count nets [dict create plus LP_P minus LP_N]] \
        [dict create name CT2 model cap_cmim w $side l $side m $count nets [dict create plus LP_N minus LP_P]] \
        [device MK1 sg13_hv_nmos $wk $length_n $ng_k LP_N EN KICK GND] \
        [device MK2 sg13_hv_nmos $wk $length_n $ng_k KICK ENDB GND GND] \
        [device MKD1 sg13_hv_nmos $wk $length_n $ng_k LP_P EN KICKD GND] \
        [device MKD2 sg13_hv_nmos $wk $length_n $ng_k KICKD GND GND GND] \
        [device MKK sg13_hv_nmos $keeper_width $length_n 1 KICKD E1 GND GND] \
        [device MI1P sg13_hv_pmos $delay_width_p $length_n 1 E1 EN VDD VDD] \
        [device MI1N sg13_hv_nmos $delay_width_n $length_n 1 E1 EN GND GND] \
        [device MI2P sg13_hv_pmos $delay_width_p $length_n 1 E2 E1 VDD VDD] \
        [device MI2N sg13_hv_nmos $delay_width_n $length_n 1 E2 E1 GND GND] \
        [device MI3P sg13_hv_pmos $delay_width_p $length_n 1 ENDB E2 VDD VDD] \
        [device MI3N sg13_hv_nmos $delay_width_n $length_n 1 ENDB E2 GND GND] \
        [dict create name CD1 model cap_cmim w $delay_plate l $delay_plate m 1 nets [dict create plus E1 minus GND]] \
        [dict create name CD2 model cap_cmim w $delay_plate l $delay_plate m 1 nets [dict create plus E2 minus GND]]]
    set pins {VDD GND EN}
    for {set bit 0} {$bit < $code_bits} {incr bit} {
        set count [expr {1 << $bit}]
        lappend devices [device MEN$bit sg13_hv_nmos [expr {$count*$slice_width}] $length_n $count TAIL CODE$bit GND GND]
        lappend pins CODE$bit
    }
    lappend pins LP_P LP_N
    return [dict create cell power_osc pins $pins devices $devices notes $notes code_bits $code_bits \
        fosc_estimate $estimate ctank $ctank cdev $cdev rtank $rtank unit $unit wn $wn wp $wp]
}

proc cunlink::osc::device {name model w l ng d g s b} {
    return [dict create name $name model $model w $w l $l ng $ng m 1 nets [dict create d $d g $g s $s b $b]]
}
