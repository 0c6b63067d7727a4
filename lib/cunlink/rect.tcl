# Rectifier and reservoir sizing

namespace eval cunlink::rect {
    # rectifier unit cell
    variable unit_n 25.0
    variable unit_p 50.0
    variable unit_coupling 0.375e-12
    variable clamp_share 0.1
    variable switch_share 0.1

    # gate keeper to VRECT
    variable keeper 20e3
    variable rppd_sheet 260.0
    variable rppd_width 0.5

    # secondary resonance kept above the oscillation
    variable rf2_margin 1.4

    # secondary hold-down while the link is stopped
    variable hold_width 10.0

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
proc cunlink::rect::size {spec unit multiplicity fosc} {
    variable unit_n
    variable unit_p
    variable unit_coupling
    variable clamp_share
    variable keeper
    variable rppd_sheet
    variable rppd_width
    variable rf2_margin
    set finger $cunlink::osc::finger
    set notes {}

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
        "about six times the PMOS gate capacitance, so most of the opposite node's swing reaches the gate"]
    lappend notes [list "Gate clamp PMOS" [format "%.0f um (%d x %.0f um)" [expr {$clamp*$finger}] $clamp $finger] \
        "ties the PMOS gate to VRECT while its own drain is low, so the coupled gate stays near VRECT; at 2.5% of the PMOS width the gate rose 0.5 V above VRECT and hv_max_v reached 3.9 V, and at 20% VRECT at 5 mA rose to 2.74 V at ff_cold, closing the window"]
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

    set mos [list \
        [cunlink::osc::device MNA sg13_hv_nmos $wn $cunlink::osc::length_n $ng_n LS_P LS_N GND GND] \
        [cunlink::osc::device MNB sg13_hv_nmos $wn $cunlink::osc::length_n $ng_n LS_N LS_P GND GND] \
        [cunlink::osc::device MPA sg13_hv_pmos $wp $cunlink::osc::length_p $ng_p LS_P GPA VRECT VRECT] \
        [cunlink::osc::device MPB sg13_hv_pmos $wp $cunlink::osc::length_p $ng_p LS_N GPB VRECT VRECT] \
        [cunlink::osc::device MCA sg13_hv_pmos [expr {$clamp*$finger}] $cunlink::osc::length_p $clamp GPA LS_P VRECT VRECT] \
        [cunlink::osc::device MCB sg13_hv_pmos [expr {$clamp*$finger}] $cunlink::osc::length_p $clamp GPB LS_N VRECT VRECT]]
    variable hold_width
    set ng_h [cunlink::osc::fingers $hold_width]
    lappend mos \
        [cunlink::osc::device MSA sg13_hv_nmos [expr {$ng_h*$finger}] $cunlink::osc::length_n $ng_h LS_P STOP GND GND] \
        [cunlink::osc::device MSB sg13_hv_nmos [expr {$ng_h*$finger}] $cunlink::osc::length_n $ng_h LS_N STOP GND GND]
    lappend notes [list "Secondary hold-down" [format "2 x %.0f um NMOS (%d x %.0f um) on STOP" [expr {$ng_h*$finger}] $ng_h $finger] \
        "holds LS_P and LS_N at GND while the link is stopped (STOP high, the inverse of the enable in the VDD domain); without it the undriven bridge oscillated on its own from VRECT at ff_hot in the extracted idle bench and drew 8.3 mA"]
    set passives [list \
        [dict create name CCA model cap_cmim w $side l $side m 1 nets [dict create plus GPA minus LS_N]] \
        [dict create name CCB model cap_cmim w $side l $side m 1 nets [dict create plus GPB minus LS_P]] \
        [dict create name RA model rppd w $rppd_width l $length b 0 m 1 nets [dict create plus GPA minus VRECT bulk GND]] \
        [dict create name RB model rppd w $rppd_width l $length b 0 m 1 nets [dict create plus GPB minus VRECT bulk GND]] \
        [dict create name CS1 model cap_cmim w $plate l $plate m $count nets [dict create plus LS_P minus LS_N]] \
        [dict create name CS2 model cap_cmim w $plate l $plate m $count nets [dict create plus LS_N minus LS_P]]]
    return [dict create cell rectifier pins {LS_P LS_N VRECT GND STOP} devices [concat $mos $passives] notes $notes \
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
