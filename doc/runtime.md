# Bench run times

The figures below are wall-clock times of single ngspice runs on one thread. Each issue adds its own benches to this page, so you can see how close the CI run is to its 60-minute budget on a 2-core machine.

## osc bench on the extracted power_osc

Run: `signoff run signoff/cunlink.toml --only spec` wrote one deck per corner (the osc bench with signoff's flat Magic extraction of `power_osc`, capacitance only). Each deck was then rerun alone, one after the other, with `ngspice -b run.sp` and `set num_threads=1`, on the 8-core design machine with no other simulation running. The bench simulates 190 ns with a 50 ps step limit.

| Corner | Run time | Accepted time points | Cost of one point |
|---|---|---|---|
| tt | 21.0 s | 3843 | 5.5 ms |
| ss_cold | 19.8 s | 3836 | 5.2 ms |
| ss_hot | 20.1 s | 3833 | 5.2 ms |
| ff_cold | 25.3 s | 3877 | 6.5 ms |
| ff_hot | 19.8 s | 3834 | 5.2 ms |

The extracted netlist holds 292 MOS instances, one for each finger, because Magic does not merge parallel fingers. The same bench on the schematic netlist (5 MOS instances) took 0.39 s for 3957 points at tt, about 0.1 ms per point, so the extracted run is about 50 times slower. These runs predate the start pulse and the project's merged extraction, which the next sections use.

An earlier run of the same bench with a 20 ps step limit took 42 to 47 s per corner for about 9530 points (4.4 to 4.9 ms per point). The fosc, efficiency and hv_max_v figures of the schematic moved by less than 0.5% between the two step limits at tt, so the bench now uses 50 ps.

## Whole sign-off run

`signoff run signoff/cunlink.toml` took 61 s of wall time on the design machine with the 20 ps bench (drc 7 s, lvs 2 s, pex 2 s, spec 55 s with the five corners in parallel, faults 5 s), and `--only spec` took 29 s with the 50 ps bench. On a 2-core machine the five osc runs take about two minutes.

## Link analysis and model check

Run: `taskset -c 0 bin/cunlink check-model specs/supply_tile.tcl`, three times in a row on one core of the design machine, after `cunlink size`. It simulates the 125-point AC grid in one ngspice process, the Z-parameter read-back and the DC operating point, and it reruns the osc bench at tt on the schematic for I_DD. The three runs took 1.05, 0.78 and 0.64 s of wall time, well inside the minute that the check may take. `cunlink analyze` took 0.70 s in the same way, most of it in the osc bench.

## Benches on the merged extraction

Since the rectifier was added, signoff simulates every bench on the project's own extraction (`make extract`, layout/extract.tcl), which merges the fingers of each device and keeps the wiring capacitance. The table below comes from the commit that added the rectifier's gate reset switches and the repaired idle and burst benches. Run: the decks that `signoff run signoff/cunlink.toml` wrote were rerun alone, one after the other, with `ngspice -b run.sp`, signoff's own .spiceinit and one thread, on the design machine. The osc row is from the commit before, whose oscillator is unchanged.

| Bench | Run | Run time | Accepted points | Cost of one point |
|---|---|---|---|---|
| osc | tt | 2.2 s | 4026 | 0.55 ms |
| link | tt, 5 mA | 6.4 s | 6313 | 1.0 ms |
| idle | tt | 8.6 s | | |
| burst | tt, 0.5 mA, thresholds -3% | 14.1 s | | |
| burst | ff_cold, 0.5 mA, thresholds -3% | 13.4 s | | |

The idle and burst decks print no point count. The link deck costs about twice its earlier 3.1 s because the rectifier now holds 16 devices (348 fingers) and its gate nodes carry the reset switches and the wider clamps. The burst bench now bursts at tt, so its run is no shorter than at ff_cold.

For comparison, the link deck of the commit before (tt, 5 mA) was rerun on signoff's own flat extraction of the three cells (`signoff extract` with `extracted` removed from a copy of the configuration), which keeps one MOS instance for each finger (468 instances in `power_osc`, 268 in `rectifier`). It took 156 s for 6030 points, 26 ms per point, about 50 times the merged netlist's cost, and gave VRECT 2.305 V, 11.7% efficiency and 391 MHz against 2.271 V, 11.2% and 388 MHz on the merged netlist. The merged netlist reads VRECT 34 mV lower at tt and 40 mV lower at ff_cold. doc/merged_extraction.md traces the difference to the kit's hv model cards, which give each instance one fixed gate resistance and one body resistance whatever its finger count, so one merged device with ng=N carries about N times more of both than N one-finger instances. The merged netlist keeps the schematic's convention and stays on the low side, which is safe for the 1.9 V floor and not for the 0.95 V_H ceiling, so the gap stays listed in signoff/pending. Extracting the three cells takes about 2 s each.

The spec check runs 5 osc, 20 link, 5 idle and 20 burst decks, about 470 s of single-thread time at the costs above, so it needs about four minutes on 2 cores. `.ci/run` on a clean clone of the commit that added them, with an empty HOME and pinned to two cores by `taskset -c 0,1`, took 540 s in all: 115 s to build, 80 s of tests and 345 s of sign-off, of which the spec check took 321 s. The whole `signoff run signoff/cunlink.toml` took 93 s of wall time on the 8-core design machine (drc 21 s, lvs 5 s, pex 4 s, spec 75 s, faults 16 s, partly in parallel).

## Sizing and study

`make size` runs the co-design loop: one unit-device deck, then at each step up to three link runs at tt to pull the tank onto 400 MHz and one each at ss_cold, ss_hot and ff_cold. On the design machine the loop took two steps and the whole `make all` took 71 s, of which sizing is about 50 s (the link bench on schematics takes 4 to 5 s a run).

`make link-study` runs 163 decks 8 at a time: at each corner 9 loads of the link bench, the idle bench at both windows and 12 burst runs, and for each of the four rectifiers that it compares the idle bench at both windows at every corner and the link bench at ss_hot and ff_cold. It took 4 min 11 s of wall time on the design machine. It is not part of CI, and doc/link_study.md names the run that made it.

`make test` runs its benches on the sized schematics. tests/bench.test runs six of them, two at a time, and took 44 s on the design machine.

## Drive code study and window benches

`make link-study` now sizes the cells itself and runs the link bench at every code from 1 to 63, at every corner and at 0 to 6 mA on the schematics, 2205 runs of 4 to 11 s each. On the design machine the first full run took 58 minutes at 6 runs at a time while other simulations shared the machine, and the run on the final netlists took 65 minutes. The runs are kept in `build/supply_tile/runs/study/grid.tcl` and reused while the netlists stay the same. The window stage then runs 30 burst runs at a first window and 88 runs at the chosen one (bursts, idle, trim, start and the rectifier attempts), which took about 20 minutes at 8 at a time.

The trim bench runs up to seven transients of 300 ns, six for the search over the code set and one at the settled code. The burst bench runs until two whole cycles have passed at the LDO's own 60 uA, 2.8 us at this window, with a 0.2 ns step limit so that the oscillator's idle spans pass quickly. At 0.5 ns the peak VRECT read 11 mV low against a 50 ps limit at tt, which the 2.7 V row can't afford. The run times of these benches on the merged extraction were not measured one by one in this commit. A whole `signoff run` on the design machine, with the own tests running beside it for part of the time, spent 482 s in its spec check, which now runs 5 osc, 20 link, 5 idle, 30 burst and 15 trim decks.

`cunlink size` reads the study record and chooses the window again, which takes about 15 s of Tcl on top of the co-design.

## Bandgap benches

The bandgap is simulated on signoff's own flat extraction (capacitance only), which holds 184 npn13G2 units (72 working units and the 38 dummies of the ring, shorted to VRECT, plus the four segments of every rppd chain as separate devices). The times below are wall-clock times of the runs of one `signoff run signoff/cunlink.toml` on the 8-core design machine at the commit that shorted the dummy ring to VRECT, taken from the time stamps of each run's deck and log. The runs shared the machine with the link benches and with each other, so they overstate a run on an idle core.

| Bench | Runs | Time of one run |
|---|---|---|
| ref | 5 corners | 56 to 78 s |
| ref_noise | 5 corners | 14 to 25 s |
| ref_startup | 5 corners, ramps of 100 ns and 10 us | 18 to 30 s (100 ns), 60 to 74 s (10 us) |
| ref_burst | 5 corners, 3 us | 70 to 317 s |
| ref_offset | 40 mismatch samples at tt | 12 s, one sample 163 s |
| ref_op | 5 corners | 16 to 254 s, more than 11 minutes at ss_hot |

Most of the time goes to ngspice's gmin stepping, which the kit's npn13G2 model sets off at its self-heating node when the operating point is sought. A first layout tied the dummy ring to GND, and then the operating points at ss_cold failed outright and the temperature sweep jumped between branches. ref_op is left out of the configuration for its run time, and ref_offset because one sample's operating point failed in CI, and both are listed in `signoff/pending`. The four bandgap benches left in the configuration add about 1,700 s of single-thread time, about 14 minutes on two cores.
