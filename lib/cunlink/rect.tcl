# Rectifier and reservoir sizing

namespace eval cunlink::rect {
    # rectifier unit cell
    variable unit_n 25.0
    variable unit_p 50.0
    variable unit_coupling 0.125e-12
    variable clamp_share 0.3
    variable clamp_form diode
    variable switch_share 0.1

    # gate keeper to VRECT
    variable keeper 20e3
    variable rppd_sheet 260.0
    variable rppd_width 0.5

    # secondary resonance kept above the oscillation
    variable rf2_margin 1.4

    # secondary hold-down while the link is stopped
    variable hold_width 10.0

    # gate reset to VRECT while the link is stopped
    variable reset_width 120.0

    variable vrect_target 2.3
    variable reservoir 120e-12
    variable reservoir_units 16
}

# Return the rectifier input resistance at full load
proc cunlink::rect::input_resistance {spec} {
    variable vrect_target
    # A full-wave peak rectifier into its reservoir looks like half its DC load
    return [expr {$vrect_target/[dict get $spec load max]/2.0}]
}

# Size the rectifier from a multiplicity
#
# The options unit_coupling, clamp_share, clamp_form (diode or drain) and
# reset_width (0 for none) replace the defaults, so the link study can
# rebuild the rectifiers that were tried before this one.
proc cunlink::rect::size {spec unit multiplicity fosc {options {}}} {
    variable unit_n
    variable unit_p
    variable keeper
    variable rppd_sheet
    variable rppd_width
    variable rf2_margin
    set finger $cunlink::osc::finger
    set notes {}
    set choice [dict create]
    foreach name {unit_coupling clamp_share clamp_form reset_width} {
        dict set choice $name [set [namespace current]::$name]
    }
    dict for {name value} $options {
        if {![dict exists $choice $name]} {
            return -code error -errorcode {CUNLINK SIZE} "unknown rectifier option '$name'"
        }
        dict set choice $name $value
    }
    dict with choice {}
    if {$clamp_form ni {diode drain}} {
        return -code error -errorcode {CUNLINK SIZE} "rectifier clamp_form must be diode or drain, not '$clamp_form'"
    }

    set wn [expr {$multiplicity*$unit_n}]
    set wp [expr {$multiplicity*$unit_p}]
    set ng_n [expr {int(round($wn/$finger))}]
    set ng_p [expr {int(round($wp/$finger))}]
    set ron [expr {[dict get $unit n_ron]/$wn + [dict get $unit p_ron]/$wp}]
    set rrect [input_resistance $spec]
    lappend notes [list "Bridge multiplicity" "$multiplicity units of $unit_n um NMOS and $unit_p um PMOS" \
        [format "NMOS and PMOS in series hold %.1f ohm against an input resistance of %.0f ohm at %.0f mA" $ron $rrect [expr {[dict get $spec load max]*1e3}]]]

    # coupling and keeper of the PMOS gates
    set coupling [expr {$multiplicity*$unit_coupling}]
    set side [expr {round(sqrt($coupling/$cunlink::osc::cmim_area)/$cunlink::osc::cmim_grid)*$cunlink::osc::cmim_grid}]
    set clamp [expr {max(2, [cunlink::osc::fingers [expr {$clamp_share*$wp}]])}]
    set length [expr {round($keeper*$rppd_width/$rppd_sheet*10.0)/10.0}]
    lappend notes [list "Gate coupling" [format "%.2f pF (%.2f um plate) each side" [expr {[cunlink::osc::cmim_capacitance $side $side]*1e12}] $side] \
        "about twice the PMOS gate capacitance; every stop resets it to VRECT from VRECT, so it is kept as small as the link bench at ff_cold allows without the secondary swinging past 3.6 V"]
    lappend notes [list "Gate clamp PMOS" [format "%.0f um (%d x %.0f um), %s" [expr {$clamp*$finger}] $clamp $finger \
            [expr {$clamp_form eq "diode" ? "gate at VRECT" : "gate on its own drain"}]] \
        "holds the coupled gate within about a threshold of VRECT from the first cycle after a start, whatever the drains do; the earlier clamp gated by its own drain let the gate ride up with the secondary and the NMOS pair see 3.8 V at ff_cold with a 1 pF coupling"]
    lappend notes [list "Gate keeper rppd" [format "%.0f kohm (%.1f x %.1f um)" [expr {$keeper/1e3}] $rppd_width $length] \
        "holds both gates at VRECT while the link is stopped, so the undriven bridge does not conduct"]

    # secondary capacitor from f_RF2
    set ctotal [expr {1.0/((2.0*acos(-1.0)*$rf2_margin*$fosc)**2*[dict get $spec transformer ls])}]
    set cdev [cunlink::osc::device_capacitance $unit $wn $wp]
    set csec [expr {$ctotal - $cdev}]
    if {$csec <= 0.0} {
        return -code error -errorcode {CUNLINK SIZE} "the rectifier devices alone hold more than the [format %.1f [expr {$ctotal*1e12}]] pF that keeps f_RF2 above the oscillation"
    }
    lassign [cunlink::osc::tank_plates $csec] count plate
    set csec [expr {2*$count*[cunlink::osc::cmim_capacitance $plate $plate]}]
    lappend notes [list "Secondary capacitor" [format "%.2f pF (2 x %d plates of %.2f um)" [expr {$csec*1e12}] $count $plate] \
        [format "with %.2f pF of devices it puts f_RF2 at %.1f times f_osc, the largest capacitance (least R_S loss) that keeps the primary inductive" [expr {$cdev*1e12}] $rf2_margin]]

    set clamp_gate [expr {$clamp_form eq "diode" ? {VRECT VRECT} : {LS_P LS_N}}]
    set mos [list \
        [cunlink::osc::device MNA sg13_hv_nmos $wn $cunlink::osc::length_n $ng_n LS_P LS_N GND GND] \
        [cunlink::osc::device MNB sg13_hv_nmos $wn $cunlink::osc::length_n $ng_n LS_N LS_P GND GND] \
        [cunlink::osc::device MPA sg13_hv_pmos $wp $cunlink::osc::length_p $ng_p LS_P GPA VRECT VRECT] \
        [cunlink::osc::device MPB sg13_hv_pmos $wp $cunlink::osc::length_p $ng_p LS_N GPB VRECT VRECT] \
        [cunlink::osc::device MCA sg13_hv_pmos [expr {$clamp*$finger}] $cunlink::osc::length_p $clamp GPA [lindex $clamp_gate 0] VRECT VRECT] \
        [cunlink::osc::device MCB sg13_hv_pmos [expr {$clamp*$finger}] $cunlink::osc::length_p $clamp GPB [lindex $clamp_gate 1] VRECT VRECT]]
    variable hold_width
    set ng_h [cunlink::osc::fingers $hold_width]
    lappend mos \
        [cunlink::osc::device MSA sg13_hv_nmos [expr {$ng_h*$finger}] $cunlink::osc::length_n $ng_h LS_P STOP GND GND] \
        [cunlink::osc::device MSB sg13_hv_nmos [expr {$ng_h*$finger}] $cunlink::osc::length_n $ng_h LS_N STOP GND GND]
    lappend notes [list "Secondary hold-down" [format "2 x %.0f um NMOS (%d x %.0f um) on STOP" [expr {$ng_h*$finger}] $ng_h $finger] \
        "holds LS_P and LS_N at GND while the link is stopped (STOP high, the inverse of the enable in the VDD domain); without it the undriven bridge oscillated on its own from VRECT at ff_hot in the extracted idle bench and drew 8.3 mA"]

    # gate reset switches on the enable
    set ng_r [expr {$reset_width > 0 ? [cunlink::osc::fingers $reset_width] : 0}]
    if {$ng_r} {
        lappend mos \
            [cunlink::osc::device MRA sg13_hv_pmos [expr {$ng_r*$finger}] $cunlink::osc::length_p $ng_r GPA EN VRECT VRECT] \
            [cunlink::osc::device MRB sg13_hv_pmos [expr {$ng_r*$finger}] $cunlink::osc::length_p $ng_r GPB EN VRECT VRECT]
        lappend notes [list "Gate reset PMOS" [format "2 x %.0f um PMOS (%d x %.0f um) on EN" [expr {$ng_r*$finger}] $ng_r $finger] \
            "pull both bridge PMOS gates to VRECT as soon as EN falls, so the bridge stops conducting from VRECT into the ringing secondary; wide enough to hold a gate within about 0.3 V of VRECT against the current that the coupling capacitor carries from the ringing secondary, and held off by EN at VDD while the gates ride up to a clamp drop above VRECT"]
    }
    set passives [list \
        [dict create name CCA model cap_cmim w $side l $side m 1 nets [dict create plus GPA minus LS_N]] \
        [dict create name CCB model cap_cmim w $side l $side m 1 nets [dict create plus GPB minus LS_P]] \
        [dict create name RA model rppd w $rppd_width l $length b 0 m 1 nets [dict create plus GPA minus VRECT bulk GND]] \
        [dict create name RB model rppd w $rppd_width l $length b 0 m 1 nets [dict create plus GPB minus VRECT bulk GND]] \
        [dict create name CS1 model cap_cmim w $plate l $plate m $count nets [dict create plus LS_P minus LS_N]] \
        [dict create name CS2 model cap_cmim w $plate l $plate m $count nets [dict create plus LS_N minus LS_P]]]
    return [dict create cell rectifier pins {LS_P LS_N VRECT GND STOP EN} devices [concat $mos $passives] notes $notes \
        multiplicity $multiplicity rrect $rrect crect [expr {$csec + $cdev}]]
}

# Size the reservoir
proc cunlink::rect::reservoir {spec} {
    variable reservoir
    variable reservoir_units
    set side [expr {sqrt($reservoir/$reservoir_units/$cunlink::osc::cmim_area)}]
    set side [expr {floor($side/$cunlink::osc::cmim_grid)*$cunlink::osc::cmim_grid}]
    set total [expr {$reservoir_units*[cunlink::osc::cmim_capacitance $side $side]}]
    set notes [list [list "Reservoir" [format "%.1f pF (%d plates of %.2f um)" [expr {$total*1e12}] $reservoir_units $side] \
        "holds the 2 f_osc ripple near 55 mVpp at 5 mA and the overshoot after a stop near 0.17 V"]]
    return [dict create cell reservoir pins {VRECT GND} notes $notes capacitance $total \
        devices [list [dict create name CR model cap_cmim w $side l $side m $reservoir_units nets [dict create plus VRECT minus GND]]]]
}
