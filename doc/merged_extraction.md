# Merged against per-finger extraction

The link bench at 5 mA reads VRECT 34 mV higher at tt and 40 mV higher at ff_cold on signoff's per-finger extraction than on the project's merged extraction (layout/extract.tcl). Every figure on this page comes from the cells of commit 3142714, before the rectifier gained its gate reset switches. The cause does not depend on the cell. The two netlists hold the same wiring capacitance and the same device sizes. The gap comes from the kit's hv MOS model cards, which give each instance one fixed gate resistance and one body resistance whatever its finger count, so that N instances of one finger carry about N times less of both than one instance with ng=N.

## What the netlists hold

Both netlists were written from the same GDS: the merged one by `make extract`, the per-finger one by `signoff extract` with a copy of signoff/cunlink.toml that has no `extracted` line.

| Cell | Wiring capacitance | MOS sizes |
|---|---|---|
| power_osc | every capacitor pair equal, 1194.5 fF in all | w, l, finger count and the sums of ad, as, pd, ps equal for all 15 devices |
| rectifier | 871.0 fF merged, 881.3 fF per-finger; all nets within 0.01% except GND (359.6 fF merged, 368.9 fF per-finger, -2.5%) | equal for all 8 devices |
| reservoir | 256.1 fF in both | cap_cmim m=16 against 16 instances |

The rectifier's GND difference is two floating metal pieces (5.1 fF each to GND) that the per-finger netlist keeps as nets with a 1e15 ohm leak and that extract.tcl folds into series capacitance between the nets around them. The merged netlist writes ng=N, m=1 and pre_layout=0, and the per-finger netlist has no ng or m. Both hand the kit explicit ad, as, pd and ps, so sg13_hv_nmos and sg13_hv_pmos pass them on unchanged, and PSP splits them over the fingers itself (AS/NF, and PS/NF less the finger width because swjuncap is 3). An operating point with both channel nets 1.65 V from the bulk gives the same junction capacitance, to 0.01 fF, for every merged device and the sum of its fingers.

## Where the model differs

In PSP 103 one finger has RG = RSHG (W_f/(3 NGCON) + XGW)/(NGCON L) + NF RGO and RBULK = NF RBULKO, and the instance is that finger times NF times MULT. The kit's hv cards set rgo to 35 ohm (nmos) and 15 ohm (pmos), and rbulko and rwello to 0.002 ng/w (the pmos rwello to 0.001 ng/w). One instance therefore carries RGO and RBULKO once, whatever its ng, while each one-finger instance carries them again.

| Device | Fingers | Gate resistance, merged | per-finger | RBULK, merged | per-finger |
|---|---|---|---|---|---|
| MP1, MP2 | 100 | 15.5 ohm | 0.62 ohm | 400 ohm | 4 ohm |
| MN1, MN2 | 40 | 35.5 ohm | 1.40 ohm | 400 ohm | 10 ohm |
| MEN | 80 | 35.3 ohm | 0.70 ohm | 400 ohm | 5 ohm |
| MK1, MK2, MKD1, MKD2 | 24 | 35.9 ohm | 2.33 ohm | 400 ohm | 17 ohm |
| MPA, MPB | 80 | 15.6 ohm | 0.77 ohm | 400 ohm | 5 ohm |
| MNA, MNB | 40 | 35.5 ohm | 1.40 ohm | 400 ohm | 10 ohm |
| MCA, MCB | 8 | 20.9 ohm | 7.73 ohm | 400 ohm | 50 ohm |
| MSA, MSB | 2 | 45.4 ohm | 27.9 ohm | 400 ohm | 200 ohm |

The gate resistances are ngspice's `rg` output at the operating point, and the RBULK values follow from the card. RWELL is RBULK for the nmos and half of it for the pmos. The junction resistances RJUNS and RJUND (5000 l/w) come out the same both ways.

## Link bench

Each run is the link bench (build/supply_tile/benches/link.sp) at 5 mA, made runnable alone with `cunlink::bench::standalone`, on one thread with the kit's .spiceinit and PDK=ihp-sg13g2. "Copies" rewrites each merged device as ng=1 and m=N with w, ad, as, pd and ps divided by N. "Scaled cards" is a copy of the kit's models with rgo, rbulko and rwello divided by ng, which leaves a one-finger device as it was.

| Netlists | tt VRECT | tt efficiency | tt f_osc | ff_cold VRECT | ff_cold efficiency | ff_cold f_osc |
|---|---|---|---|---|---|---|
| merged | 2.2709 V | 11.25% | 388.1 MHz | 2.4523 V | 10.30% | 385.5 MHz |
| per-finger | 2.3050 V | 11.66% | 390.8 MHz | 2.4924 V | 10.74% | 389.3 MHz |
| per-finger power_osc, merged others | 2.2829 V | 11.45% | 390.2 MHz | 2.4706 V | 10.55% | 388.4 MHz |
| per-finger rectifier, merged others | 2.2927 V | 11.45% | 388.7 MHz | 2.4740 V | 10.49% | 386.4 MHz |
| per-finger reservoir, merged others | 2.2710 V | 11.25% | 388.1 MHz | | | |
| merged as copies | 2.3047 V | 11.67% | 390.8 MHz | 2.4925 V | 10.74% | 389.4 MHz |
| copies in power_osc only | 2.2828 V | 11.45% | 390.2 MHz | 2.4703 V | 10.55% | 388.5 MHz |
| copies in rectifier only | 2.2923 V | 11.44% | 388.7 MHz | 2.4739 V | 10.48% | 386.4 MHz |
| merged, scaled cards | 2.3047 V | 11.66% | 390.8 MHz | 2.4922 V | 10.74% | 389.5 MHz |
| merged, only rgo scaled | 2.2908 V | 11.44% | 391.1 MHz | 2.4765 V | 10.53% | 389.4 MHz |
| merged, only rbulko and rwello scaled | 2.2834 V | 11.44% | 388.0 MHz | 2.4680 V | 10.50% | 385.7 MHz |
| merged, split into the drawn PCells | 2.2907 V | 11.49% | 389.5 MHz | 2.4784 V | 10.58% | 387.6 MHz |

Both changes to the merged netlist (copies, or scaled cards) land within 0.4 mV of the per-finger run, so the capacitance and junction differences play no part. About 20 mV of the gap at tt comes from the gate resistance and about 12 mV from the body resistance, and the oscillator holds about a third of it and the rectifier two thirds. The gate resistance alone also moves f_osc by 3 MHz. The per-finger runs took 215 s (tt) and 268 s (ff_cold) against 5 to 7 s for the merged ones.

## Which to trust

Neither extraction is wrong about the layout. The merged netlist gives the kit's model what the schematic gives it (ng=N on one instance), so it agrees with the sizing. The per-finger netlist gives every finger the RGO and body resistance that the card means for a whole PCell, so by the kit's own convention it reads VRECT and efficiency high. The layout draws each device as one to four PCells (MP1 as 34, 33 and 33 fingers, MN1 as two of 20, MEN as four of 20, MPA as two of 40, the others as one); a netlist with one instance for each drawn PCell lands between the two, at 2.2907 V (tt) and 2.4784 V (ff_cold). The gap therefore stays open as a difference between model conventions and not an extraction fault, and layout/extract.tcl was not changed.
