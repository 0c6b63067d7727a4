Design review table
===================

The architecture was reviewed once before design work began, and the
findings below come from that review. Each row gives the failing case, its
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
     - Not covered yet: the rectifier bench's idle-current deck at V_H with
       the link stopped, at every corner (rectifier and link study).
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
       transient point on signoff's extracted ``power_osc``, and .ci/run
       prints the time of each step. The merged extraction is not built
       yet (rectifier and link study).
   * - 7
     - With a 20 pF tank, η_TX_AC of 52% and f_osc of 400 MHz cannot both
       hold.
     - degrades margin
     - η_TX_AC budgeted at 44% with 15 pF on the primary and 7 to 9 pF on
       the secondary.
     - Not covered yet: the link study and the locked efficiency and fosc
       rows (link core). The oscillator's tank is sized for 400 MHz into
       200 Ω parallel to 8 pF (build/supply_tile/sizing.md).
   * - 8
     - The ripple budget ignored the hold-up bound of 5.25 mA × 1.25 ns /
       120 pF = 55 mVpp.
     - degrades margin
     - At least 26 dB of LDO rejection at 2·f_osc, printed by the psrr
       bench.
     - Not covered yet: the locked ripple row and the psrr bench (LDO and
       link core).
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
