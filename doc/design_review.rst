Design review table
===================

The architecture was reviewed once before design work began, and findings
1 to 12 come from that review. Cases 13 to 18 come from a second review of
the plan, which read the plan and the specification without simulating; each
was checked here with the shortest simulation that could show it. Findings 19
to 23 come from a review of the revised link control, with its two modes and
the drive code. Each row gives the failing case, its
severity, what the architecture changed (or why nothing was changed) and the
bench, study or test of this repository that covers it. Where the covering
part is not built yet, the row says "not covered yet" and names the part of
the order of work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 24 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the oscillator stopped at V_H, the secondary shorts LS_P to
       LS_N, and a bridge of four cross-coupled MOS conducts from VRECT to
       ground through a diode-connected PMOS and NMOS (7.5 mA at 2.3 V,
       14.5 mA at 2.75 V), draining the reservoir in about 13 ns.
     - blocks the specification
     - Upper PMOS gates coupled through capacitors and held at VRECT
       through rppd, idle-current budget of 10 µA.
     - The idle bench starts the link at V_L, stops it at V_H and reads
       the charge that the link draws from VRECT in the 150 ns after EN
       falls (``stop_charge_pc``, row ``idle_stop_charge``, at most a
       quarter of 0.9 C_R (0.97 V_H - 1.03 V_L), written by ``cunlink
       size`` from the window in force) and the current 400 ns later (row
       ``idle_current``, 10 µA), at every corner. A review run found that
       the coupled PMOS gates stay low during the ring-down and drained
       98 pC per stop at tt, so two PMOS switches now pull both gates to
       VRECT while EN is low, and two hv NMOS hold LS_P and LS_N at GND on
       STOP. tests/bench.test compares ``stop_charge_pc`` with the integral
       of the written VRECT current and shows that a rectifier without the
       switches fails the row (169 pC at tt). doc/link_study.md gives the
       figures per corner and for the rectifiers tried.
   * - 2
     - At mid loads in bursts, a 40 ns minimum off time and a clocked
       restart let VRECT fall near 1.4 V, under the LDO's 1.8 V input.
     - blocks the specification
     - No bursts at 5 mA, comparators act on the enable without a clock
       edge, 8 ns minimum times, restart delay at most 8 ns, V_L raised to
       2.15 V.
     - Not covered yet: the steady bench at 0, 1, 2.5, 4 and 5 mA (link
       core) and the link study's largest bursting load per corner.
   * - 3
     - hv MOS terminal voltages above 3.6 V go unseen, for example 4.3 V
       gate to drain with a 0.5 V overshoot on both primary nodes.
     - degrades margin
     - Overshoot budget of 0.15 V beyond each rail, hv_max_v over every
       terminal pair of every hv MOS.
     - The osc bench prints hv_max_v over every terminal pair of every hv
       MOS of ``power_osc`` that the netlist writer lists, held to 3.6 V at
       every corner by the project row ``osc_hv_stress``. The locked rows
       hv_stress and hv_stress_startup on the link core are not covered
       yet (link core).
   * - 4
     - With EN low and no logic rail, the level shifter's state is
       undefined and the footer may turn on, running the link with no
       controller.
     - blocks start-up
     - Footer gated in the VDD domain by EN and rail-good, off by default,
       comparators referenced in the VDD domain.
     - The osc bench prints en_low_current_ua, the VDD current of
       ``power_osc`` with the footer gate low, held to 10 µA at every
       corner by the project row ``osc_en_low_current``. The gating by
       rail-good and the startup bench's figure are not covered yet
       (controller front end and link core).
   * - 5
     - Comparator outputs on VDD drive the 1.5 V standard cells with
       3.3 V inputs, which the d_cosim bridges hide.
     - degrades margin
     - Outputs shifted down to the logic rail, stop path kept in the VDD
       domain.
     - Not covered yet: the tile bench at transistor level (supply tile).
   * - 6
     - The planned benches cannot fit in CI: 3.3 to 5.6 ms per transient
       point and one instance per finger in Magic's extraction.
     - blocks CI
     - Own merged extraction, start-up within 2 µs simulated for 3 µs,
       steady runs of 0.5 µs from initial conditions.
     - doc/runtime.md records each osc bench run and the cost of a
       transient point on signoff's extracted ``power_osc`` and on the
       project's merged extraction (layout/extract.tcl), which signoff now
       simulates for every cell, and .ci/run prints the time of each step.
   * - 7
     - With a 20 pF tank, η_TX_AC of 52% and f_osc of 400 MHz cannot both
       hold.
     - degrades margin
     - η_TX_AC budgeted at 44% with 15 pF on the primary and 7 to 9 pF on
       the secondary.
     - The co-design loop tunes the tank with the rectifier as load, and
       doc/link_study.md gives f_osc and the VDD-to-VRECT efficiency at
       5 mA per corner (10 to 12%, under the 13% budget). The locked
       efficiency and fosc rows are not covered yet (link core).
   * - 8
     - The ripple budget ignored the hold-up bound of 5.25 mA × 1.25 ns /
       120 pF = 55 mVpp.
     - degrades margin
     - At least 26 dB of LDO rejection at 2·f_osc, printed by the psrr
       bench.
     - doc/link_study.md compares the VRECT ripple at 5 mA with the
       hold-up bound at every corner. The ripple lies above the bound, which
       is listed as a miss in signoff/pending. The locked ripple row and the
       psrr bench are not covered yet (LDO and link core).
   * - 9
     - A quarter-width pass device still carries 6 to 7 mA at VRECT of
       2.35 V, so the fault may not fail a steady run at 5 mA.
     - blocks sign-off of the fault
     - The fault is aimed at vout_mc, where VRECT sits at 1.8 V.
     - Not covered yet: the pass-device fault entry (LDO).
   * - 10
     - The quiescent row cannot be met: 1 mW of control is 303 µA by
       itself, and the LDO's current costs another 0.9 mA through the link.
     - degrades margin (stretch row)
     - Row redefined as the tile's VDD current with no load, expected to
       stand unmet near 0.35 mA.
     - Not covered yet: the steady bench at no load (link core).
   * - 11
     - Not accepted. The reviewer put the reservoir fault's ripple at
       0.055 mVpp. It is 55 mVpp, and 0.55 Vpp with 12 pF, which fails the
       ripple row.
     -
     - None.
     - Not covered yet: the reservoir fault entry (link core).
   * - 12
     - Not accepted. The reviewer gave the VRECT slope as 44 mV per µs. At
       5.3 mA on 120 pF it is 44 mV per ns, so bursts at 5 mA stay
       forbidden.
     -
     - None.
     - Nothing to cover.
   * - 13
     - The rectifier's AC-coupled PMOS gates rise above VRECT when the
       link restarts, because the coupling capacitor holds VRECT from the
       idle state, and the gate then sees over 3.6 V to its drain.
     - degrades margin (oxide reliability)
     - Case held. Each gate now has a diode-connected PMOS clamp to VRECT
       (30% of the PMOS width), which acts from the first cycle whatever
       the drains do, and the coupling capacitor is 1 pF instead of 3 pF.
     - The idle bench prints ``restart_hv_max_v``, the largest terminal
       voltage in the first 20 ns from idle, held to 3.6 V at every corner
       by the project row ``idle_restart_hv_stress``. tests/bench.test
       shows that a clamp cut to two fingers fails it at ff_cold. The
       project row ``link_hv_stress`` holds steady operation. What still
       passes 3.6 V near V_H and right after a stop is listed in
       signoff/pending with its figures from doc/link_study.md.
   * - 14
     - With the thresholds 5% low, the tile bursts at 5 mA at ff_cold and
       the restart dip from V_L falls under 1.8 V, yet the ripple row runs
       with nominal thresholds.
     - blocks the specification
     - Case held for the plan. The ceiling at 5 mA stays at 0.95 V_H, and
       the revised plan puts the threshold accuracy at ±3%, so the burst
       bench runs with both thresholds 3% low and 3% high.
     - The project rows ``link_no_burst`` (0.95 V_H at 5 mA, written by
       ``cunlink size`` with the window) and ``burst_vrect_floor`` (burst
       bench with both thresholds at -3% and +3%). The burst bench drives
       EN from rail to rail with STOP as its inverse and counts full-swing
       edges only; tests/bench.test holds a case with V_H below the
       open-circuit voltage that bursts, one above it that never stops,
       and one with V_L at 1.6 V that fails the 1.8 V floor. The steady
       bench with shifted thresholds is not built yet (link core).
   * - 15
     - The LDO has no budget for the burst waveform on VRECT, its largest
       disturbance, and the psrr and linestep benches look only at f_osc,
       2 f_osc and a slow step.
     - blocks the specification
     - Rule for the LDO: drive ``ldo`` with the burst waveform at its real
       slopes at 0, 1, 2.5 and 4 mA and hold VOUT to 1.455 to 1.545 V.
     - Not covered yet (LDO), listed in signoff/pending.
   * - 16
     - The 3 µs start-up bench takes its final value from its own last
       point, so a slow tail can pass the 20 µs settling row.
     - blocks the specification
     - Rule for the startup bench: take the final value from the steady
       bench's vout_mean_v at the same corner and load, and fail unless
       VOUT enters that 2% band and stays there to the end.
     - Not covered yet (link core), listed in signoff/pending.
   * - 17
     - Nothing starts the oscillator's differential swing. From idle, a
       simulation of the balanced pair took 52 ns to reach 2 V on the
       secondary, against a restart budget of 8 ns.
     - blocks the specification
     - Case held and fixed. ``power_osc`` has a start pulse: a stack of
       two hv NMOS pulls LP_N low while EN is high and its delayed inverse
       is still high, with a matched dummy stack on LP_P.
     - The osc bench starts from idle with no stimulus but EN and prints
       start_ns, held to 8 ns at every corner by the project row
       ``osc_start``. The loadstep timing at the V_L crossing is not built
       yet (link core).
   * - 18
     - The no-load run is shorter than one burst cycle, so the quiescent
       row can pass with only the control current.
     - degrades margin (stretch row)
     - Rule for the steady bench: average iq_ua over whole burst cycles,
       from one V_L crossing to the next, and fail a run that holds no
       full cycle. The link study also found that the link's open-circuit
       voltage lies below V_H at four corners, so it would not stop at no
       load at all.
     - Not covered yet (link core), listed in signoff/pending.
   * - 19
     - Every burst restart stresses the hv MOS past 3.6 V. The first
       cycles after a restart from 2.15 V reached 3.60 to 3.68 V, and a
       restart from 1.99 to 2.11 V still reached about 3.64 V, because the
       coupled PMOS gate starts at VRECT and the secondary swing adds to
       it. A stop at 2.8 V gave 3.70 V, above the old stop-peak budget of
       2.79 V.
     - blocks the specification
     - A gate clamp that holds the coupled gate from the first cycle, a
       peak of at most 2.7 V after a stop, and continuous mode resuming
       at its last code rather than at full drive.
     - The idle bench holds the first 20 ns from idle to 3.6 V (row
       ``idle_restart_hv_stress``). The burst bench runs the link at full
       drive at the chosen window, thresholds 3% low and high, at every
       corner (rows ``burst_hv_stress`` and ``burst_vrect_peak``). The
       largest burst stress found in this work sat across the secondary
       hold-down, whose gate rose to VDD with the stop while the secondary
       still rang below GND, so the benches raise STOP 20 ns after EN
       falls, a timing that ``level_shift`` must keep. The dummy start-pulse
       stack of ``power_osc`` reached 3.69 V in bursts, so its middle node
       now has a keeper to GND. In the link study of this commit the burst
       runs stay at or below 3.569 V and the idle runs at or below 3.560 V
       on the schematics, and the peak after a stop reaches 2.701 V at
       ff_cold with the thresholds 3% high, 1 mV over. Resuming at
       the last code is not covered yet (``burst_ctrl``, step 8 of the
       order of work).
   * - 20
     - No window met the continuous-mode rule, and the ripple made the
       code hunt. With V_H at most 2.36 V and V_L at least 2.01 V, the
       band inside both 3% spreads and 50 mV margins was narrower than the
       131 mVpp ripple at ff_cold, and a trim against V_H would settle
       just below it, at 6.6% efficiency at ff_cold.
     - blocks the sizing
     - A trim threshold V_T of its own below V_H, a filter of about 1.5 ns
       on the V_L and V_T comparator inputs, code steps of at most 50 mV,
       and a worst-case trim window that holds the filtered ripple and two
       steps.
     - ``cunlink size`` chooses V_H, V_T, V_L, the load threshold and the
       code set from the link study at every code (``make link-study``)
       and writes each condition with its margin to sizing.md
       (lib/cunlink/window.tcl, tests/window.test). The trim bench finds
       the code that the trim settles on at 2.5, 4 and 5 mA at every
       corner (rows ``trim_window_high``, ``trim_window_low`` and
       ``trim_hv_stress``). In the link study of this commit the tool chose
       V_H = 2.45 V, V_T = 2.32 V, V_L = 2.01 V and the codes 3 to 63, which
       meet conditions (i) to (iv) and miss (v) by 112 mV (listed in
       signoff/pending). The count of code changes in the steady
       bench is not covered yet (``link_core``, step 9).
   * - 21
     - The soft-start does not bound the rise of VRECT. At the lowest code
       the link is still 2.12 to 2.43 V behind 84 to 169 Ω and charges the
       reservoir at 0.1 to 0.3 V/ns, passing 1.4 V inside the first dwell.
     - degrades margin (startup_peak)
     - The LDO holds its pass device off until the reference is good and
       then ramps the reference. The code ramp only bounds the inrush from
       VDD.
     - Not covered yet: the start-up bench of ``ldo`` (step 7) and
       vout_peak_v of the startup bench (step 9). The link study gives the
       start time of the oscillator at the lowest code of the set, 1.5 to
       6.6 ns over the corners on the schematics.
   * - 22
     - LIGHT comes from the LDO on VRECT (1.84 to 2.8 V in burst mode) and
       would reach the 1.5 V standard cells unshifted. It is undefined
       below about 1.4 V.
     - degrades margin (oxide reliability)
     - LIGHT is shifted down to the logic rail in ``level_shift`` and read
       as not light until the rail is good.
     - Not covered yet: ``level_shift`` (step 8) and the tile bench at
       transistor level (step 9).
   * - 23
     - The stop-charge budget used the first window. A tenth of 120 pF ×
       0.30 V is 3.6 pC, not 7 pC, and with worst-case thresholds at the
       best-case capacitor corner the window holds only 18 pC.
     - degrades margin (no-load bursts, quiescent)
     - A budget of a quarter of the worst-case window charge, with small
       coupling capacitors, because resetting the coupled gates itself
       costs C_c times half the gate swing.
     - ``cunlink size`` writes the limit of row ``idle_stop_charge`` from
       the chosen window as 0.25 × 0.9 C_R (0.97 V_H − 1.03 V_L), and the
       idle bench measures the charge at every corner. tests/bench.test
       checks the arithmetic at two windows and in the written row. The limit
       is 8.28 pC for the chosen window (the row holds 8.27 pC, rounded
       down), and the link study of this commit
       measured 0.99 to 6.04 pC on the schematics.
   * - 24
     - The reference leaves the scaled VOUT band in the link's light-load
       bursts, over ref_burst's first µs and in some ss_hot mismatch
       samples.
     - blocks the specification
     - Open, listed in signoff/pending.
     - Not covered: ref_burst judges only the second µs.
