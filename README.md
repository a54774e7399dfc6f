# OUTLIM

OUTLIM is the rectifier and overvoltage limiter for the storage rail of a 13.56 MHz-powered wearable patch chip on IHP SG13G2. A cross-coupled bridge rectifies the coil voltage onto the storage rail VSTORE (external 1 nF). A static-triggered, non-latching limiter keeps the rail below 3.6 V while it shunts a 10 mA surge to ground, and draws no more than 1 uA at 2.6 V. A hysteretic power-good switch connects the load pin VLOAD once the rail has crossed 1.3 V and disconnects it below 1.1 V. Every device is an sg13_hv device, because the rail reaches 3.8 V in a surge.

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

Every block and the top cell are drawn, and every transistor figure below comes from extracted layouts (capacitance only). The rows of the specification are judged in `signoff/outlim.toml` on the five extracted leaf blocks, and the model row compares the SystemVerilog model with the extracted limiter. The figures come from the sign-off run of commit df1042b (`make test` in `.ci/run` on a clean clone), whose per-corner values land in `build/signoff/NAME/spec/values.csv`. Corners are tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives). The datasheet, `doc/datasheet.md`, gives the same rows with the curves, the crossings, the ratings and the use of the model.

| Figure | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Rail at the end of a 10 mA surge through the coil, loaded (system) | extracted | at most 3.6 V | 3.333 V | 3.423 V | 3.309 V |
| Rail peak during that surge, unjudged (system) | extracted | | 3.660 V | 3.744 V | 3.633 V |
| Surge peak from a 2.5 V rail (surge) | extracted | at most 3.8 V | 3.221 V | 3.329 V | 3.191 V |
| Surge settled rail (surge) | extracted | at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |
| Surge settled rail, top cell extracted whole (surge, `signoff/outlim_top.toml`) | extracted | at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |
| Limiter current at 2.6 V, worst of 100 samples (leakage) | extracted | at most 1 uA | 0.191 uA | 0.135 uA | 0.351 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step (step) | extracted | at most 1 uA | 0.526 uA | 0.504 uA | 0.652 uA |
| Power-good rise from a discharged rail, 2.0 V input (startup) | extracted | at most 20 us | 6.96 us | 8.63 us | 5.41 us |
| Rail with the 100 uA load on (startup) | extracted | at least 1.5 V | 1.554 V | 1.558 V | 1.551 V |
| Power-good rise threshold, 100 samples (thresholds) | extracted | 1.2 V to 1.4 V | 1.336 V to 1.363 V | 1.340 V to 1.367 V | 1.333 V to 1.360 V |
| Power-good fall threshold, 100 samples (thresholds) | extracted | 1.0 V to 1.2 V | 1.040 V to 1.067 V | 1.034 V to 1.061 V | 1.045 V to 1.071 V |
| Quiescent current at 2.5 V, power-good high (quiescent) | extracted | at most 500 nA at tt, 1000 nA at fast (stretch) | 413.2 nA | not a row | 558.6 nA |
| Limiter loop phase margin, worst of 1 mA and 10 mA (stability) | extracted | at least 45 deg | 67.3 deg | 60.2 deg | 83.7 deg |
| Model against transistors, settled rail at 10 mA (model) | model and extracted limiter | at most 50 mV | 29.0 mV | 23.1 mV | 45.1 mV |
| Model's own settled rail at 10 mA, unlocked row (model) | model | at most 3.6 V | 3.192 V | 3.306 V | 3.146 V |

The model reads low at every corner, because the limiter's curve steepens above about 3 mA and the model's exponential, fitted at 10 uA and 1 mA only, does not. At three crossings of the corner ranges, where rhigh's corner adds to the MOS corner instead of opposing it, the limiter misses a row: the step row at typical transistors with wcs passives (1.56 uA), the surge row at ss, 0 C with bcs passives (3.685 V settled), and the idle and step rows at ff, 70 C with wcs passives. These crossing runs were made with only the limiter extracted. The design notes in `doc/design-notes.md` give the knee at every corner, its sensitivity to process, temperature, resistor corner and mismatch, every attempt on the span and on the model, and the analysis of the crossings that stay out of reach.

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

The shunt, the power-good switch, the rectifier PMOS and the power-good output inverters see 3.6 V to 3.8 V for up to 2 us during a 10 mA surge. This is above the 3.3 V rating of the kit's HV devices. The shunt uses L of 0.6 um, for which the gate-source rating is stated. A negative-surge path is not part of this version.

The limiter is an NMOS shunt, not the SCR of the static-triggered clamp it comes from (Bourgeat et al., "Local ESD protection structure based on Silicon Controlled Rectifier achieving very low overshoot voltage", section II). The kit has no SCR model, and a latching device would hold the harvested rail down after the surge has passed.

## Layout

Every block is drawn by one KLayout Python script under `layout/` from the kit's PCells (SG13_dev), and `layout/outlim.py` places the five leaf layouts in a row and joins their Metal3 pins by Metal4 drops to a Metal5 channel beneath them. `make gds` draws them all into `build/gds/`. Each leaf has its own configuration of kind analog with one row on that block alone, and the top cell's configuration lists `outlim` alone, so that its layout is extracted whole against `cells/outlim_top.spice`. Every configuration gives zero DRC errors and an LVS match in the CI run.

| Block | Script | Size | Extracted wiring | Own row | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| rectifier | `layout/rectifier.py` | 86.6 um x 75.0 um | 409 fF | rail at 100 uA, 2.0 V input, at least 1.5 V | 1.554 V | 1.558 V | 1.551 V |
| limiter | `layout/limiter.py` | 154.8 um x 118.5 um | 343 fF | step current, at most 1 uA | 0.526 uA | 0.504 uA | 0.652 uA |
| pg_divider | `layout/pg_divider.py` | 75.9 um x 264.3 um | 1042 fF | rise threshold 0.6 V / k, 1.2 V to 1.4 V | 1.300 V | 1.300 V | 1.300 V |
| pg_comparator | `layout/pg_comparator.py` | 169.2 um x 33.6 um | 228 fF | offset on a 1 mV/us ramp, within 30 mV | 10.66 mV | 10.76 mV | 10.90 mV |
| pg_switch | `layout/pg_switch.py` | 29.9 um x 22.0 um | 46 fF | drop at 100 uA from 1.1 V, at most 50 mV | 29.1 mV | 36.7 mV | 24.5 mV |
| outlim | `layout/outlim.py` | 544.4 um x 330.3 um | 2819 fF | surge settled, at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |

The limiter's R_det and R1 are one common-centroid array with dummies, its mirror is interdigitated, and its DRIVE and GATE stay two labelled ports, which the top cell joins. The rectifier's pairs are interdigitated about a common centroid, the divider's 31 units are one array with dummies whose three legs share one centroid, and the comparator's input pair is in common centroid between dummies. The extracted wiring includes the rhigh bodies, which Magic extracts as floating nets (1002 fF of the divider's figure). The planted missing shunt-source contact (`tests/faults/shunt_source_contact.patch`) is caught by LVS in `signoff/limiter.toml`.

## Set-up

You need a machine with ngspice, KLayout, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit through the coil at the typical corner, which prints its figures:

    make system

Run the tests, the benches' measurement tests and `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make test`, which runs the measurement tests and then `signoff run` on all seven configurations at once. On a clean clone with 8 cores it took 1238 s of wall time (commit df1042b, every configuration SIGNOFF PASS), most of it in the 300 mismatch runs of the thresholds bench (about 10 s each) and the six start-up and system runs through the coil (about 5 to 6 minutes each), which signoff starts last.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`rectifier`, `limiter`, `pg_divider`, `pg_comparator`, `pg_switch`), the top cell `outlim` that connects them, and `outlim_top.spice`, which brings them together for the top cell's LVS |
| `layout/` | One KLayout Python script a block and `outlim.py`, which places and wires them |
| `model/` | The real-number model of the rail (`outlim_rail.sv`), its self-checking testbench and the surge testbench that the model bench runs |
| `benches/` | One ngspice deck a bench, `coil.inc` with the coil network and its solver options, `fixture.inc` with the storage capacitor, reference and bias of the whole-circuit benches around it, and `model.py`, the model bench |
| `signoff/` | One sign-off configuration a drawn block, the top cell's, `outlim.toml` with every row of the specification, the copy of the locked limits and the list of open items |
| `crossings/` | Extra corners for the crossing runs, outside CI |
| `tests/` | Measurement and model tests on stand-in circuits with known answers (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, design notes, review table, datasheet plots and `plots.py`, which generates them |

## Make targets

| Target | What it runs |
|---|---|
| `make system` | The whole circuit through the coil at the typical corner (`CORNER=slow` for another) |
| `make surge`, `make leakage`, ... | One bench at `CORNER` (default tt) |
| `make gds` | Draws every block and the top cell into `build/gds/`, run before every sign-off |
| `make model` | The model bench at `CORNER`: the limiter's parameters, the model and the transistor surge |
| `make fade` | The rail when the field fades from 2.0 V to 1.5 V, at `CORNER` |
| `make knee` | Limiter current against rail voltage, for the knee |
| `make test` | The measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | The knee and the shortest benches at the crossings of the corner ranges, outside CI |
| `signoff sim signoff/rectifier.toml rectifier` and likewise for `divider`, `comparator`, `pg_switch` | A drawn block's own bench on its extracted layout |
| `make sensitivity RUN=NAME` | The knee against process, temperature and resistor corner alone, and over 100 samples at tt, kept in `build/sensitivity/NAME`, outside CI |
| `make knee-mismatch RUN=NAME` | The knee over 100 samples at slow and fast, kept in `build/knee-mismatch/NAME`, outside CI |
| `make plots` | Regenerates the datasheet plots and layout pictures in `doc/` from `signoff sim` runs and `build/gds` (`doc/plots.py`), outside CI |
| `make trim` | Leakage and surge at each trim code, outside CI |

A missing tool or kit stops `make` and CI with a message naming it.
