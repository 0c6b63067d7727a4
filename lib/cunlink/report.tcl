# Link analysis commands and reports

namespace eval cunlink::report {}

# Run the osc bench at tt on the sized schematic
proc cunlink::report::osc_point {spec build} {
    set deck [file join $build benches osc.sp]
    set netlist [file join $build netlists power_osc.spice]
    foreach path [list $deck $netlist] {
        if {![file readable $path]} {
            cunlink::fail "$path is missing, so run cunlink size first"
        }
    }
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set text [cunlink::bench::standalone $text tt [dict get $spec vdd] [list $netlist]]
    set output [cunlink::ngspice::run $text [file join $build runs analysis osc_tt]]
    set figures [cunlink::ngspice::figures $output {idd_ma iprimary_ma ptx_mw fosc_mhz}]
    if {[dict get $figures ptx_mw] <= 0.0} {
        cunlink::fail "the osc bench gave no power into the primary ([dict get $figures ptx_mw] mW)"
    }
    return [dict create idd [expr {[dict get $figures idd_ma]*1e-3}] \
        iprimary [expr {[dict get $figures iprimary_ma]*1e-3}] \
        ptx [expr {[dict get $figures ptx_mw]*1e-3}] fosc [expr {[dict get $figures fosc_mhz]*1e6}]]
}

# Return the DC losses of both cases
proc cunlink::report::dc_losses {spec osc} {
    set cases [cunlink::analysis::dc_cases [dict get $spec transformer rp] [dict get $osc idd] [dict get $osc iprimary]]
    set losses [dict create]
    dict for {name windings} $cases {
        dict set losses $name [cunlink::analysis::dc_loss $windings]
    }
    return $losses
}

# Format a number for a table
proc cunlink::report::number {value} {
    if {$value eq "Inf"} {
        return inf
    }
    return [format %.4g $value]
}

# Write the analysis as CSV
proc cunlink::report::analysis_csv {rows spec osc losses} {
    set header {rrect_ohm crect_f freq_hz n leq_h qeq
        plain_req_ohm plain_ceq_f plain_zin_ohm plain_eta
        corrected_req_ohm corrected_ceq_f corrected_zin_ohm corrected_eta_printed corrected_eta_secondary
        eta_tx_complementary eta_tx_centre_tap}
    set lines [list [join $header ,]]
    foreach row $rows {
        set eta [dict get $row corrected eta_secondary]
        set values [list [dict get $row rrect] [dict get $row crect] [dict get $row freq] \
            [dict get $row n] [dict get $row leq] [dict get $row qeq]]
        foreach key {req ceq zin_abs eta} {
            lappend values [dict get $row plain $key]
        }
        foreach key {req ceq zin_abs eta_printed eta_secondary} {
            lappend values [dict get $row corrected $key]
        }
        foreach name {complementary centre_tap} {
            lappend values [cunlink::analysis::with_dc_loss $eta [dict get $osc ptx] [dict get $losses $name]]
        }
        set formatted {}
        foreach value $values {
            lappend formatted [format %.6g $value]
        }
        lappend lines [join $formatted ,]
    }
    return [join $lines \n]\n
}

# Write the short analysis table
proc cunlink::report::analysis_markdown {rows spec osc losses} {
    set rows200 {}
    foreach row $rows {
        if {[dict get $row rrect] == 200.0} {
            lappend rows200 $row
        }
    }
    set lines [list "# Link analysis of [dict get $spec design]" "" \
        "Written by `cunlink analyze` (lib/cunlink/analysis.tcl) from the specification file. The full grid is in link_analysis.csv." "" \
        "The transformer has n = [number [dict get [lindex $rows 0] n]] and L_EQ = [number [expr {[dict get [lindex $rows 0] leq]*1e9}]] nH. The osc bench at tt gave I_DD = [number [expr {[dict get $osc idd]*1e3}]] mA, a mean primary current of [number [expr {[dict get $osc iprimary]*1e3}]] mA and [number [expr {[dict get $osc ptx]*1e3}]] mW into the primary." \
        "The DC loss is [number [expr {[dict get $losses complementary]*1e6}]] µW for the complementary pair and [number [expr {[dict get $losses centre_tap]*1e3}]] mW for a centre-tapped primary carrying I_DD/2 in each half (Eq. 2.9)." "" \
        "| R_RECT (ohm) | C_RECT (pF) | f (MHz) | R_EQ (ohm) | C_EQ (pF) | abs(Z_IN) (ohm) | eta_TX_AC, R_S neglected | eta_TX_AC, printed A.10 | eta_TX_AC, secondary-side A.10 | eta_TX, centre tap |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows200 {
        set eta [dict get $row corrected eta_secondary]
        lappend lines [format "| %g | %g | %g | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row rrect] [expr {[dict get $row crect]*1e12}] [expr {[dict get $row freq]/1e6}] \
            [number [dict get $row corrected req]] [number [expr {[dict get $row corrected ceq]*1e12}]] \
            [number [dict get $row corrected zin_abs]] [number [dict get $row plain eta]] \
            [number [dict get $row corrected eta_printed]] [number $eta] \
            [number [cunlink::analysis::with_dc_loss $eta [dict get $osc ptx] [dict get $losses centre_tap]]]]
    }
    return [join $lines \n]\n
}

# Write the check report
proc cunlink::report::check_markdown {spec specfile points grid zrows zfreq dcrows} {
    set misses {}
    foreach row $grid {
        if {![dict get $row pass]} {
            lappend misses $row
        }
    }
    set zmisses 0
    foreach row $zrows {
        if {![dict get $row pass]} {
            incr zmisses
        }
    }
    set lines [list "# Link analysis against ngspice" "" \
        "Generated by `cunlink check-model $specfile` (lib/cunlink/check.tcl), which wrote this file. Rerun `make link-report` to renew it." "" \
        "The analysis of the RC-loaded transformer (Appendix A of the on-chip galvanic isolation thesis) was computed at [llength $points] grid points and compared with an ngspice AC run of the same transformer subcircuit, driven by a current source and loaded by R_RECT parallel to C_RECT. A computed figure misses when it lies more than [expr {round($cunlink::analysis::tolerance*100)}]% from the simulated one. Z_IN includes C_P on both sides. R_EQ and C_EQ are read from the simulated input impedance after C_P, R_P, (1 - k^2) L_P and k^2 L_P are taken off, so they test the equivalent load of Fig. A.1(c) and (d). n, L_EQ and Q_EQ follow from the Z-parameter read-back." "" \
        "## Summary" "" \
        "| Figure | Compared | Misses | Largest error |" "|---|---|---|---|"]
    set byfigure [dict create]
    foreach row $grid {
        dict lappend byfigure [dict get $row figure] $row
    }
    dict for {figure rows} $byfigure {
        set count 0
        foreach row $rows {
            if {![dict get $row pass]} {
                incr count
            }
        }
        set worst [cunlink::check::worst $rows]
        lappend lines "| $figure | [llength $rows] | $count | [number [expr {100.0*[dict get $worst error]}]]% |"
    }
    lappend lines "" "[llength $grid] figures were compared and [llength $misses] missed."
    set printed [mean_error [dict get $byfigure corrected.eta_printed]]
    set secondary [mean_error [dict get $byfigure corrected.eta_secondary]]
    if {$printed < $secondary} {
        set supported "the printed form, with C_EQ"
    } else {
        set supported "the secondary-side capacitance C_RECT R_RECT/(R_RECT + R_S)"
    }
    lappend lines "" "Eq. A.10 prints C_EQ in its correction term. Over the grid the mean error of eta_TX_AC is [number [expr {100.0*$printed}]]% with the printed form and [number [expr {100.0*$secondary}]]% with the secondary-side capacitance, so the simulation supports $supported."

    lappend lines "" "## Z-parameter read-back" "" \
        "Z11, Z22 and Z21 were simulated at [number [expr {$zfreq/1e6}]] MHz, far below the primary self-resonance with C_P, and must give the model file within 1%." "" \
        "| Figure | Model file | Read back | Error |" "|---|---|---|---|"
    foreach row $zrows {
        lappend lines "| [dict get $row figure] | [number [dict get $row computed]] | [number [dict get $row simulated]] | [number [expr {100.0*[dict get $row error]}]]% |"
    }
    lappend lines "" "$zmisses of [llength $zrows] read-back figures missed."

    lappend lines "" "## DC loss" "" \
        "An operating point carries the DC current through the primary of the model, and the loss it gives is compared with Eq. 2.9." "" \
        "| Case | Current | Computed loss | Simulated loss | Error |" "|---|---|---|---|---|"
    foreach row $dcrows {
        lappend lines "| [dict get $row case] | [number [expr {[dict get $row current]*1e3}]] mA | [number [dict get $row computed]] W | [number [dict get $row simulated]] W | [number [expr {100.0*[dict get $row error]}]]% |"
    }

    lappend lines "" "## Misses" ""
    if {![llength $misses]} {
        lappend lines "No computed figure missed."
    } else {
        lappend lines "| R_RECT (ohm) | C_RECT (pF) | f (MHz) | Figure | Computed | Simulated | Error |" "|---|---|---|---|---|---|---|"
        foreach row $misses {
            lappend lines [format "| %g | %g | %g | %s | %s | %s | %s%% |" [dict get $row rrect] [expr {[dict get $row crect]*1e12}] \
                [expr {[dict get $row freq]/1e6}] [dict get $row figure] [number [dict get $row computed]] \
                [number [dict get $row simulated]] [number [expr {100.0*[dict get $row error]}]]]
        }
    }
    return [join $lines \n]\n
}

# Return the mean error of rows
proc cunlink::report::mean_error {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row error]}]
    }
    return [expr {$sum/[llength $rows]}]
}

proc cunlink::cmd_analyze {spec build options} {
    set osc [report::osc_point $spec $build]
    set losses [report::dc_losses $spec $osc]
    set rows [analysis::grid $spec]
    set folder [file join $build analysis]
    write_file [file join $folder link_analysis.csv] [report::analysis_csv $rows $spec $osc $losses]
    write_file [file join $folder link_analysis.md] [report::analysis_markdown $rows $spec $osc $losses]
    puts "cunlink: analysed [llength $rows] grid points, wrote $folder/link_analysis.csv and link_analysis.md"
}

proc cunlink::cmd_check_model {spec build options} {
    set runs [file join $build runs check]

    # read back the model
    set zfreq [check::zparam_frequency $spec]
    set output [ngspice::run [check::zparam_deck $spec $zfreq] [file join $runs zparam]]
    set zvalues [ngspice::figures $output {z11r z11i z21r z21i z22r z22i z12r z12i}]
    set model [check::zparam_model $zvalues $zfreq]
    set zrows [check::zparam_rows $spec $model $zfreq]

    # simulate the grid in one process
    set output [ngspice::run [check::grid_deck $spec] [file join $runs grid]]
    set points [check::grid_results $output]
    set grid [check::compare_grid $spec $model $points]

    # carry the DC currents through the primary
    set osc [report::osc_point $spec $build]
    set currents [list [expr {[dict get $osc idd]/2.0}] [dict get $osc iprimary]]
    set output [ngspice::run [check::dc_deck $spec $currents] [file join $runs dc]]
    set dc [ngspice::figures $output {pdc1 pdc2}]
    set losses [report::dc_losses $spec $osc]
    set dcrows {}
    foreach name {centre_tap complementary} simulated [list [expr {2.0*[dict get $dc pdc1]}] [dict get $dc pdc2]] \
        current $currents {
        set computed [dict get $losses $name]
        set error [check::error_of $computed $simulated]
        lappend dcrows [dict create case $name current $current computed $computed simulated $simulated error $error \
            pass [expr {$error ne "Inf" && $error <= $analysis::tolerance}]]
    }
    set grid [concat $grid [check::eta_tx_rows $spec $points $model $osc $losses $dcrows]]

    # report
    set report [dict get $options --report]
    if {$report eq ""} {
        set report [file join $build link_check.md]
    }
    write_file $report [report::check_markdown $spec [dict get $options spec] $points $grid $zrows $zfreq $dcrows]
    set misses 0
    foreach row [concat $grid $zrows $dcrows] {
        if {![dict get $row pass]} {
            incr misses
        }
    }
    set worst [check::worst $grid]
    puts "cunlink: check-model: [llength $points] grid points, [expr {[llength $grid] + [llength $zrows] + [llength $dcrows]}] compared figures, $misses misses"
    puts "cunlink: largest grid error [report::number [expr {100.0*[dict get $worst error]}]]% ([dict get $worst figure] at [dict get $worst rrect] ohm, [report::number [expr {[dict get $worst crect]*1e12}]] pF, [report::number [expr {[dict get $worst freq]/1e6}]] MHz)"
    puts "cunlink: wrote $report"
}
