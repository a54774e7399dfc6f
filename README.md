# OUTLIM

OUTLIM is the rectifier and overvoltage limiter for the storage rail of a 13.56 MHz-powered wearable patch chip on IHP SG13G2. A cross-coupled bridge rectifies the coil voltage onto the storage rail VSTORE (external 1 nF). A static-triggered, non-latching limiter shunts a surge into the rail to ground and draws no more than 1 uA at 2.6 V. In a 10 mA surge from a 2.5 V rail the rail settles at 3.16 V to 3.32 V over the three corners with no overshoot, and twice that surge peaks at 3.35 V at most. With the coil running in a weak field the tank current rides on top of the surge, so the rail averages 3.16 V to 3.32 V and peaks at 3.39 V to 3.53 V at the top of each coil cycle. A hysteretic power-good switch connects the load pin VLOAD once the rail has crossed 1.3 V and disconnects it below 1.1 V on a slowly falling rail (datasheet, Power-good behaviour, for a rail that falls fast or is forced up from 0 V). Every device is an sg13_hv device, because the rail can approach 3.8 V in a surge. For chip integration, OUTLIM comes with a SystemVerilog real-number model of the rail with its power-good flag, a LEF abstract and an xschem symbol (section Views).

```
        LA ──┐                                   ┌── VLOAD (to load)
             │  rectifier         VSTORE         │
        LB ──┴──(cross-coupled)───┬──────┬───────┴─ pg_switch ◄── PGOODB
                                  │      │
                    limiter ◄─────┤      ├── pg_divider ── TAP ──► pg_comparator ──► PGOOD
       TRIM[1:0] ──► detector     │      │        ▲                  ▲      ▲
                     amplifier    │    1 nF       └── PGOOD/PGOODB ──┘      │
                     shunt        │   (ext.)                         VREF, IBIAS
                                 VSS
```

## Results

Every block and the top cell are drawn, and every transistor figure below comes from extracted layouts (capacitance only). The rows of the specification are judged in `signoff/outlim.toml`, which lists the top cell `outlim` with its layout beside the six leaves: a bench that instantiates the top cell (surge, surge20, startup, startup_late, thresholds, quiescent, system, negative_surge, hbm) simulates the whole extracted top cell, and a bench that instantiates one block (leakage, step, stability, model) simulates that block's extraction. The model rows compare the SystemVerilog model with the extracted limiter (model) and with the whole extracted top cell (model_power_good). The figures come from the sign-off run of commit f1f8b6c (`make test` in `.ci/run` on a clean clone), whose per-corner values land in `build/signoff/NAME/spec/values.csv`. Corners are tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives). The datasheet, `doc/datasheet.md`, gives the same rows with the curves, the crossings, the ratings and the use of the model.

| Figure | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Rail at the end of a 10 mA surge through the coil, loaded (system) | extracted top cell | at most 3.6 V | 3.233 V | 3.338 V | 3.202 V |
| Rail peak during that surge (system, own row) | extracted top cell | at most 3.8 V | 3.458 V | 3.557 V | 3.436 V |
| Surge peak from a 2.5 V rail, 10 mA (surge) | extracted top cell | at most 3.8 V | 3.231 V | 3.336 V | 3.199 V |
| Surge settled rail, 10 mA (surge) | extracted top cell | at most 3.6 V | 3.231 V | 3.336 V | 3.199 V |
| Surge peak from a 2.5 V rail, 20 mA (surge20, own row) | extracted top cell | at most 3.8 V | 3.270 V | 3.366 V | 3.264 V |
| Limiter current at 2.6 V, worst of 100 samples (leakage) | extracted limiter | at most 1 uA | 0.191 uA | 0.136 uA | 0.328 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step (step) | extracted limiter | at most 1 uA | 0.622 uA | 0.604 uA | 0.718 uA |
| Power-good rise from a discharged rail, 2.0 V input (startup) | extracted top cell | at most 20 us | 7.10 us | 9.22 us | 5.49 us |
| Rail with the 100 uA load on (startup) | extracted top cell | at least 1.5 V | 1.552 V | 1.555 V | 1.549 V |
| Power-good rise threshold, 100 samples (thresholds) | extracted top cell | 1.2 V to 1.4 V | 1.334 V to 1.363 V | 1.341 V to 1.371 V | 1.330 V to 1.359 V |
| Power-good fall threshold, 100 samples (thresholds) | extracted top cell | 1.0 V to 1.2 V | 1.039 V to 1.064 V | 1.031 V to 1.056 V | 1.044 V to 1.069 V |
| Quiescent current at 2.5 V, power-good high (quiescent) | extracted top cell | at most 500 nA at tt, 1000 nA at fast (stretch) | 411.1 nA | not a row | 552.0 nA |
| Limiter loop phase margin, worst of 1 mA and 10 mA (stability) | extracted limiter | at least 45 deg | 51.8 deg | 50.2 deg | 57.8 deg |
| Model against transistors, settled rail at 10 mA (model) | model and extracted limiter | at most 50 mV | 0.4 mV | 0.6 mV | 0.2 mV |
| Model against transistors, settled rail at 20 mA (model, own row) | model and extracted limiter | at most 50 mV | 16.1 mV | 11.9 mV | 25.6 mV |
| Model's own settled rail at 10 mA (model, own row) | model | at most 3.6 V | 3.230 V | 3.335 V | 3.200 V |
| Model against transistors, power-good rise threshold on the thresholds bench's ramp (model_power_good, own row) | model and extracted top cell | at most 50 mV | 0.1 mV | 4.9 mV | 5.5 mV |
| The same, fall threshold (model_power_good, own row) | model and extracted top cell | at most 50 mV | 7.8 mV | 14.2 mV | 1.8 mV |
| Rail at the first rise of power-good, bias 6 us before the reference, both after a 1.0 V rail (startup_late, own row) | extracted top cell | at least 1.2 V | 1.564 V | 1.563 V | 1.559 V |
| VREF at that rise (startup_late, own row) | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Rail at the first rise of power-good, reference 6 us first (startup_late, own row) | extracted top cell | at least 1.2 V | 1.568 V | 1.563 V | 1.554 V |
| VREF at that rise (startup_late, own row) | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Lowest VSTORE, 10 mA for 2 us drawn out of it, running loaded (negative_surge, own row) | extracted top cell | at least -1.0 V | -0.040 V | -0.164 V | +0.051 V |
| Rectifier's junction current over the pin diodes' in that surge (negative_surge, own row) | extracted top cell | at most 0.1 | **2.56** | **3.43** | **3.23** |
| Limiter shunt current after that surge (negative_surge, own row) | extracted top cell | at most 1 uA | 0.5 pA | 0.02 pA | 45 pA |
| Power-good high again after that surge (negative_surge, own row) | extracted top cell | at most 20 us | 5.03 us | 5.93 us | 4.44 us |
| Largest MOS drain-source voltage, +1 kV HBM-style into VSTORE, unpowered (hbm, stretch) | extracted top cell | at most 5.3 V | 15.6 V | 16.5 V | 14.6 V |
| The same, -1 kV (hbm, stretch) | extracted top cell | at most 5.3 V | 4.68 V | 4.78 V | 4.62 V |

The rows marked "own row" are the project's, unlocked, and are judged like the others. The figure in bold misses its row and is listed in `signoff/pending`, so `signoff/outlim.toml` ends SIGNOFF OPEN. The HBM rows are stretch rows, printed for the record: the IP is not an ESD protection on its own. The limiter's shunt is sized for twice the rated surge: at 20 mA on the slow corner its gate sits 0.583 V below the rail, and the rail settles at 3.270 V, 3.366 V and 3.264 V at tt, slow and fast (knee bench at commit 83b99b4, extracted limiter). Above about 26 mA the shunt saturates (26.7 mA at a forced 3.6 V rail on the slow corner), so a larger surge is not held at 3.6 V. Without a surge, an unloaded rail fed through the coil stays at or below 3.6 V on average up to an open-circuit coil peak of 6.43 V at tt, 6.51 V at slow and 6.32 V at fast, which is 6.78, 6.87 and 6.67 A/m on the datasheet's 1.5 uH reference coil, and a coil pin reaches the 5.3 V breakdown at 8.10 A/m to 8.18 A/m (`make field` at commit 29f9201).

At three crossings of the corner ranges, where rhigh's corner adds to the MOS corner instead of opposing it, the limiter misses a row: the step row at typical transistors with wcs passives (1.977 uA), the surge row at ss, 0 C with bcs passives (3.694 V settled), and the step row at ff, 70 C with wcs passives (3271 uA), where the idle row is now met at 0.940 uA (leakage, step and surge rerun with `signoff sim crossings/outlim.toml` at commit 33bd290; the whole `make crossings` last ran at commit b5a08f6, before the rated lengths). These and five missed budgets of the plan are listed in `signoff/pending`. The design notes in `doc/design-notes.md` give the knee at every corner, its sensitivity to process, temperature, resistor corner and mismatch, every attempt on the span, the headroom and the model, and the analysis of the crossings that stay out of reach.

## Ports

| Port | Direction | Description |
|---|---|---|
| LA, LB | inout | Coil terminals, series-tuned coil (1.5 uH, Q of 20, 91.8 pF) |
| VSTORE | inout | Storage rail, 1.0 V to 2.5 V in operation, external 1 nF to VSS |
| VLOAD | output | Switched rail for the load |
| PGOOD | output | Power-good flag, CMOS level referred to VSTORE |
| VREF | input | 0.6 V reference |
| IBIAS | input | 50 nA bias, sourced from VSTORE into the pin |
| TRIM1, TRIM0 | input | Limiter trim, static, referred to VSTORE; code 2'b10 at every corner |
| VSS | ground | Ground and substrate |

## Ratings

Every MOS device is at or above the length for which the kit rates an HV gate at 3.3 V (0.6 um NMOS, 0.5 um PMOS). During a surge the rail-side gates (the power-good switch, the comparator's output stage, the VSTORE pin clamp and the trim switch on TRIM1) see up to 3.56 V, and the rectifier's gates up to 4.54 V across the coil pins, for up to 1.87 us of a 2 us surge at slow (`make stress` at commit 197efaa, whole top cell extracted). No drain-source voltage reaches the 5.3 V breakdown in these surges. The datasheet's ratings name every device above 3.3 V, and the design notes give every device's largest voltages in each bench. The pin diodes (`cells/pin_diodes.spice`) hold LA, LB and VSTORE when they are pulled below VSS. Out of LA or LB the rectifier's low-side switch carries a 10 mA negative surge and the pin stays above -0.67 V. Out of VSTORE the rectifier's PMOS junctions carry about twice the pin diodes' current, against a tenth planned, which stays open. The IP alone holds an HBM-style discharge of -250 V and no positive level, so the chip's pad ring must add a clamp from VSTORE to VSS and diodes at the coil pins (`doc/datasheet.md`, Ratings).

The limiter is an NMOS shunt, not the SCR of the static-triggered clamp it comes from (Bourgeat et al., "Local ESD protection structure based on Silicon Controlled Rectifier achieving very low overshoot voltage", section II). The kit has no SCR model, and a latching device would hold the harvested rail down after the surge has passed.

## Layout

Every block is drawn by one KLayout Python script under `layout/` from the kit's PCells (SG13_dev), with the layer table and drawing primitives (box, via stack, guard ring tied by a via row on every side, pin label) in `layout/draw.py`, and `layout/outlim.py` places the six leaf layouts around the limiter, the pin diodes along the bottom edge. The rectifier's NMOS rows sit in a ptap ring inside an ntap ring and its PMOS well in an ntap ring inside a ptap ring, with an n-well collector on VSTORE facing the limiter. The VSTORE and VSS pins are Metal5 boxes over the limiter's surge tracks, tied to them by via arrays across their width (about 0.01 Ohm from each pin to the shunt by hand, 0.12 Ohm at most, against 1 Ohm), and TAP, VREF, IBIAS and PGOOD run between VSS tracks, away from PGOODB. The bounding box is 1.65 times the leaves' own area. `make gds` draws them all into `build/gds/`. Each leaf has its own configuration of kind analog with one row on that block alone, and the top cell's configuration lists `outlim` alone, so that its layout is extracted whole against `cells/outlim_top.spice`. Every configuration gives zero DRC errors and an LVS match in the CI run.

| Block | Script | Size | Extracted wiring | Own row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| rectifier | `layout/rectifier.py` | 110.9 um x 85.7 um | 547 fF | rail at 100 uA, 2.0 V input, at least 1.5 V | 1.5543 V | 1.5581 V | 1.5510 V |
| limiter | `layout/limiter.py` | 181.7 um x 118.5 um | 388 fF | step current, at most 1 uA | 0.622 uA | 0.604 uA | 0.718 uA |
| pg_divider | `layout/pg_divider.py` | 75.9 um x 264.3 um | 1042 fF | rise threshold 0.6 V / k, 1.2 V to 1.4 V | 1.2997 V | 1.2998 V | 1.2995 V |
| pg_comparator | `layout/pg_comparator.py` | 173.6 um x 38.0 um | 252 fF | offset on a 1 mV/us ramp, within 30 mV | 10.96 mV | 11.96 mV | 11.08 mV |
| pg_switch | `layout/pg_switch.py` | 31.7 um x 23.4 um | 49 fF | drop at 100 uA from 1.1 V, at most 50 mV | 31.5 mV | 38.7 mV | 27.1 mV |
| pin_diodes | `layout/pin_diodes.py` | 234.0 um x 67.7 um | 470 fF | lowest LA with 10 mA drawn out, at least -1.0 V | -0.945 V | -0.977 V | -0.902 V |
| outlim | `layout/outlim.py` | 350.9 um x 348.7 um | 3095 fF | surge settled, at most 3.6 V | 3.231 V | 3.336 V | 3.199 V |

The limiter's R_det and R1 are one common-centroid array with dummies, its mirror is interdigitated, and its DRIVE and GATE stay two labelled ports, which the top cell joins. The rectifier's pairs are interdigitated about a common centroid, the divider's 31 units are one array with dummies whose three legs share one centroid, and the comparator's input pair is in common centroid between dummies. The extracted wiring includes the rhigh bodies, which Magic extracts as floating nets (1002 fF of the divider's figure). The planted missing shunt-source contact (`tests/faults/shunt_source_contact.patch`) is caught by LVS in `signoff/limiter.toml`.

## Views

### LEF abstract

`make lef` reads `build/gds/outlim.gds` into Magic with the kit's set-up and runs `layout/lef.tcl`, which writes the abstract to `build/lef/outlim.lef`. The LEF is built from the GDS every time and never committed. `make test` writes it before sign-off, and the lef check of `signoff/outlim_top.toml` compares it with the layout.

The macro `outlim` is of class BLOCK, 350.85 um by 348.74 um, with its origin at the GDS origin. The script takes this outline from the GDS, because Magic grows a p-well 0.1 um beyond the diffusion at the cell's edges and would otherwise write a larger macro with a shifted origin. Each pin is the labelled metal of its net on the pin's layer:

| Pin | Direction | Use | Layer | Shape |
|---|---|---|---|---|
| LA, LB | INOUT | SIGNAL | Metal5 | 10 um wide, from the bottom edge |
| VSTORE | INOUT | POWER | Metal5 | 54.9 um by 11.4 um over the shunt |
| VLOAD, PGOOD | OUTPUT | SIGNAL | Metal3 | 1 um wide, from the bottom edge |
| VREF, IBIAS | INPUT | SIGNAL | Metal3 | 1 um wide, from the bottom edge |
| TRIM1, TRIM0 | INPUT | SIGNAL | Metal4 | 0.6 um wide, from the bottom edge |
| VSS | INOUT | GROUND | Metal5 | 54.9 um by 9.4 um over the shunt |

All other GatPoly and Metal1 to Metal5 is covered by obstructions, one set a layer, cut back around each pin by the layer's spacing (Magic's `lef write -hide`). TopMetal1 and TopMetal2 carry no obstruction, because the cell leaves them free. The VSTORE and VSS pins lie inside the Metal5 obstruction, so you reach them from above through TopVia1, as the Layout section of `doc/datasheet.md` describes.

### Symbol

`xschem/outlim.sym` is the xschem symbol of `outlim`, with LA, LB and VSTORE on the left, VLOAD and PGOOD on the right, VREF, IBIAS, TRIM1 and TRIM0 in a group below them on the left, and VSS at the bottom. To use it, add the folder to the library path in your xschemrc:

    append XSCHEM_LIBRARY_PATH :/path/to/outlim/xschem

and place `outlim.sym`. In a SPICE netlist each instance becomes one line, its name followed by its nets in the port order of `.subckt outlim` and then `outlim`, and the netlist includes `/path/to/outlim/cells/outlim_top.spice` once. That file brings in the subcircuit `outlim` of `cells/outlim.spice` and its six blocks. The symbol finds it from its own place, so keep `xschem/` and `cells/` side by side. Your testbench adds the kit's models and corners. `tests/test_symbol.py` netlists `tests/cases/symbol/outlim_use.sch` with xschem in batch and checks the order of the nets.

### Model

For chip-level simulations, the real-number model of the rail is described in the section "Real-number model" of `doc/datasheet.md`.

## Set-up

You need a machine with ngspice, KLayout (with its Python module), Magic, xschem, Icarus Verilog, Verilator with a C++ compiler, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit through the coil at the typical corner, which prints its figures:

    make system

Run the tests, the benches' measurement tests and `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make test`, which runs the measurement tests and then `signoff run` on all eight configurations at once. On a clean clone of commit f1f8b6c with 8 cores and an empty HOME it took 1717 s of wall time and 207 CPU minutes (12344 s user and 100 s system). Seven configurations ended SIGNOFF PASS and `signoff/outlim.toml` SIGNOFF OPEN, its one failing row being listed in `signoff/pending`. Most of the time goes to the 300 mismatch runs of the thresholds bench on the whole extracted top cell, the start-up, late-reference start-up, system and negative-surge runs through the coil (about 3 to 8 minutes each), which signoff starts last.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`rectifier`, `limiter`, `pg_divider`, `pg_comparator`, `pg_switch`, `pin_diodes`), the top cell `outlim` that connects them, and `outlim_top.spice`, which brings them together for the top cell's LVS |
| `layout/` | One KLayout Python script a block, `outlim.py`, which places and wires them, and `draw.py`, the primitives they share |
| `model/` | The real-number model of the rail, the limiter and the power-good switch (`outlim_rail.sv`), its self-checking testbench, and the surge, ramp and one-millisecond testbenches that the model bench runs |
| `benches/` | One ngspice deck a bench, `coil.inc` with the coil network and its solver options, `board.inc` with the storage capacitor and pin loads of the whole-circuit benches, `fixture.inc`, which adds the reference and bias, the command benches `model.py` (its limiter and power-good parts), `negative_surge.py` and `hbm.py`, and `devices.py`, which runs their decks and sorts an extracted netlist's devices by their nets |
| `signoff/` | One sign-off configuration a drawn block, the top cell's, `outlim.toml` with every row of the specification, the copy of the locked limits and the list of open items |
| `crossings/` | Extra corners for the crossing runs and the field sweep's bench, outside CI |
| `tests/` | Measurement and model tests on stand-in circuits with known answers (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `xschem/` | The xschem symbol of the top cell, `outlim.sym` |
| `doc/` | The datasheet, design notes, review table, datasheet plots and `plots.py`, which generates them |

## Make targets

| Target | What it runs |
|---|---|
| `make system` | The whole circuit through the coil at the typical corner (`CORNER=slow` for another) |
| `make surge`, `make surge20`, `make leakage`, ... | One bench at `CORNER` (default tt) |
| `make gds` | Draws every block and the top cell into `build/gds/`, run before every sign-off |
| `make lef` | Writes the top cell's LEF abstract from its GDS to `build/lef/outlim.lef` with Magic, run before every sign-off |
| `make model` | The model bench at `CORNER`: the limiter's parameters from the extracted limiter, the model and the transistor surges at 10 mA and 20 mA, and the speed figure (`signoff sim signoff/outlim.toml model_power_good --corner tt` runs its power-good part) |
| `make fade` | The rail when the field fades from 2.0 V to 1.5 V, at `CORNER` |
| `make knee` | Limiter current against rail voltage, for the knee |
| `make test` | The measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | The knee and the shortest benches at the crossings of the corner ranges, kept in `build/crossings`, outside CI |
| `make field` | The unloaded rail and the largest pin voltages against the open-circuit coil peak from 3 V to 9 V at the three corners, and the fields at which the rail reaches 3.6 V on average, a drain-source pair 5.3 V and a gate pair 3.3 V, in volts and in A/m for the reference coil, kept in `build/field`, outside CI |
| `make stress` | The largest gate-source, gate-drain and drain-source voltage of every extracted device and its time above the rating, in the surge, surge20, system, negative-surge and HBM-style benches at the three corners (`STRESS_JOBS=4` for more runs at once), with the table in `build/stress/stress.md`, outside CI |
| `make ripple` | The rail's ripple in a surge taken apart at the three corners: a stiff clamp in place of the limiter, the bridge alone and the limiter alone, kept in `build/ripple`, outside CI |
| `signoff sim signoff/rectifier.toml rectifier` and likewise for `divider`, `comparator`, `pg_switch`, `pin_diodes` | A drawn block's own bench on its extracted layout |
| `make sensitivity RUN=NAME` | The knee against process, temperature and resistor corner alone, and over 100 samples at tt, kept in `build/sensitivity/NAME`, outside CI |
| `make knee-mismatch RUN=NAME` | The knee over 100 samples at slow and fast, kept in `build/knee-mismatch/NAME`, outside CI |
| `make plots` | Regenerates the datasheet plots and layout pictures in `doc/` from `signoff sim` runs and `build/gds` (`doc/plots.py`), outside CI |
| `make trim` | Leakage and surge at each trim code at `CORNER` (`CORNER=tt,slow,fast` for all three), kept in `build/trim`, outside CI |
| `make conditions` | The loop with 0.68 nF to 2.2 nF and 0.01 Ohm to 1 Ohm of ESR, surge and start-up with 0.68 nF and 2.2 nF, thresholds with VREF and IBIAS off nominal, and the pin levels (`benches/pin_levels.sp`), at the three corners, kept in `build/conditions`, outside CI |
| `make negative-surge` | 10 mA drawn out of LA, LB and VSTORE in turn at `CORNER`, kept in `build/negative-surge`, outside CI |
| `make hbm` | The HBM-style discharge into LA, LB and VSTORE at 250 V, 500 V, 1 kV and 2 kV, both polarities, with and without the 1 nF, at tt, kept in `build/hbm`, outside CI |
| `make pg-figures` | Power-good thresholds at 0.5 mV/us and the fall delay on a rail falling at 0.1 V/us, at the three corners, kept in `build/pg-figures`, outside CI |

A missing tool or kit stops `make` and CI with a message naming it.
