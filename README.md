# cunlink

cunlink sizes, draws and signs off the analog blocks of a supply tile on IHP SG13G2. The tile takes 3.3 V on its primary side, drives an external transformer with a VHF power oscillator, rectifies the secondary into a reservoir capacitor and regulates 1.5 V with a capless LDO. You give the tool a specification file (a Tcl dict with VDD, VOUT, the load range, the corners and a lumped transformer model), and it writes sized netlists, ngspice testbenches and KLayout layouts under `build/`.

The first cell, `power_osc`, is built: a complementary cross-coupled pair of hv MOS with an NMOS footer switch as the enable, a `cap_cmim` tank across the primary and a p+ guard ring tied to GND. The rectifier, reservoir, bandgap, LDO and controller are not built yet, and `signoff/pending` lists every row, cell, fault and view that is still open.

## Requirements

You need `tclsh` 8.6 with tcllib, `ngspice`, `klayout`, `magic`, `netgen`, a Python with the `klayout` module (named by `PYTHON_EXE`), the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. The project needs `signoff` and does not carry its own copy. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the normal state while cells are still missing.

## Commands

Build the default tile and sign it off:

```
make signoff
```

Run the tests:

```
make test
```

`make` alone builds the netlists, benches and layouts from `specs/supply_tile.tcl` into `build/supply_tile/`. `.ci/run` installs what it needs, runs both commands on a clean build and prints the open items.

## The tool

| Command | Result |
|---|---|
| `bin/cunlink size SPEC` | sized netlists, the transformer subcircuit, the osc testbench, the layout sizes and `sizing.md` under `build/DESIGN/` |
| `bin/cunlink layout SPEC` | runs the KLayout scripts with the sizes and writes `build/DESIGN/gds/` |

A missing key, a number that can't be read, a value out of range, an unknown corner or design, or a kit other than ihp-sg13g2 stops the tool with one line that names the key and the value, and nothing under `build/` is written.

```tcl
design supply_tile
kit ihp-sg13g2
vdd 3.3
vout 1.5
load {min 0 max 5e-3}
corners {tt ss_cold ss_hot ff_cold ff_hot}
transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}
```

Numbers may carry one SPICE scale suffix (`8n`, `2.2`, `5m`).

## Power oscillator

`cunlink size` characterises unit hv devices in ngspice at the typical corner, sizes the pair so that the PMOS, NMOS and footer in series hold at most a fifth of the tank's parallel resistance, and picks the tank capacitor that puts the resonance of the loaded transformer at 400 MHz. Every value and its reason is written to `build/supply_tile/sizing.md`.

The osc testbench drives the transformer model into 200 Ω parallel to 8 pF on the secondary and prints the figures below. The project's own rows in `signoff/cunlink.toml` hold them at every corner.

| Figure | Meaning | Limit |
|---|---|---|
| fosc_mhz | oscillation frequency | 200 to 600 MHz |
| idd_ma | mean VDD current | |
| pload_mw | power in the secondary load | |
| efficiency_pct | load power over VDD power | |
| hv_max_v | largest voltage across two terminals of any hv MOS | 3.6 V |
| en_low_current_ua | VDD current with the footer off | 10 µA |

## Folders

| Folder | Contents |
|---|---|
| bin/ | the `cunlink` command |
| lib/cunlink/ | the Tcl package |
| specs/ | specification files |
| templates/ | SPICE testbench templates |
| layout/ | KLayout scripts |
| checks/ | the project's own layout checks |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest and Python tests, tests/cases/, tests/fixtures/, tests/faults/ |
| doc/ | design review table and run times |
