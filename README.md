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

The limiter is drawn, and every figure below that involves it comes from its extracted layout (capacitance only). The rectifier and the power-good blocks are still simulated from their schematics, so signoff labels the whole-circuit rows "met on the schematic". The figures come from the sign-off run `signoff run signoff/outlim.toml`, whose per-corner values land in `build/signoff/outlim/spec/values.csv`. Corners are tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rail at the end of a 10 mA surge through the coil, loaded (system) | at most 3.6 V | 3.333 V | 3.424 V | 3.310 V |
| Rail peak during that surge, unjudged (system) | | 3.661 V | 3.746 V | 3.634 V |
| Surge peak from a 2.5 V rail (surge) | at most 3.8 V | 3.221 V | 3.329 V | 3.191 V |
| Surge settled rail (surge) | at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |
| Limiter current at 2.6 V, worst of 100 samples (leakage) | at most 1 uA | 0.191 uA | 0.135 uA | 0.346 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step (step) | at most 1 uA | 0.526 uA | 0.504 uA | 0.652 uA |
| Power-good rise from a discharged rail, 2.0 V input (startup) | at most 20 us | 5.96 us | 7.49 us | 4.44 us |
| Rail with the 100 uA load on (startup) | at least 1.5 V | 1.553 V | 1.557 V | 1.551 V |
| Power-good rise threshold, 100 samples (thresholds) | 1.2 V to 1.4 V | 1.312 V to 1.346 V | 1.316 V to 1.350 V | 1.308 V to 1.343 V |
| Power-good fall threshold, 100 samples (thresholds) | 1.0 V to 1.2 V | 1.055 V to 1.082 V | 1.050 V to 1.077 V | 1.059 V to 1.086 V |
| Quiescent current at 2.5 V, power-good high (quiescent) | at most 500 nA at tt, 1000 nA at fast (stretch) | 412.9 nA | not a row | 558.6 nA |
| Limiter loop phase margin, worst of 1 mA and 10 mA (stability) | at least 45 deg | 67.3 deg | 60.2 deg | 83.7 deg |
| Model against transistors, settled rail at 10 mA (model) | at most 50 mV | not built | not built | not built |

The real-number model is not built yet. The limiter's current against the rail is plotted in `doc/limiter-iv.png`. At three crossings of the corner ranges, where rhigh's corner adds to the MOS corner instead of opposing it, the limiter misses a row: the step row at typical transistors with wcs passives (1.56 uA), the surge row at ss, 0 C with bcs passives (3.685 V settled), and the idle and step rows at ff, 70 C with wcs passives. The design notes in `doc/design-notes.md` give the knee at every corner, its sensitivity to process, temperature, resistor corner and mismatch, every attempt on the span, and the analysis of the crossings that stay out of reach.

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

The limiter is drawn by `layout/limiter.py` from the kit's PCells (SG13_dev) and is 154.7 um by 118.5 um. R_det and R1 are one array of nine equal rhigh units in common-centroid order, with a dummy unit at each end. The NMOS sit in a ptap guard ring, the PMOS in an n-well with an ntap guard ring, the stack PMOS in a small n-well of its own on MID, and the shunt in a guard ring of its own, drawn as eight single-finger devices whose drops and the VSTORE and VSS tracks beneath them are sized for 10 mA. Every net has one Metal3 track in a channel below the devices, reached by straight Metal2 drops. DRIVE and GATE stay two labelled ports, which the top cell joins. Sizes, finger counts and resistor units are set in the tables at the top of the script, so a changed limiter is redrawn by editing them.

`make gds` writes `build/gds/limiter.gds`, and `signoff run signoff/limiter.toml` runs DRC, LVS, capacitance extraction and the step row on the extracted limiter alone. That run gives zero DRC errors, an LVS match and 343 fF of extracted wiring, catches the planted missing shunt-source contact in LVS, and ends SIGNOFF PASS.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Limiter current 200 ns after a 1.0 V to 2.6 V step, extracted (step) | at most 1 uA | 0.526 uA | 0.504 uA | 0.652 uA |

## Set-up

You need a machine with ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit through the coil at the typical corner, which prints its figures:

    make system

Run the tests, the benches' measurement tests and `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make test`. On a clean clone with 8 cores it took 730 s of wall time, most of it in the 300 mismatch runs of the thresholds bench (about 5 s each) and the six start-up and system runs through the coil (about 65 s to 100 s each).

## Tree

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`rectifier`, `limiter`, `pg_divider`, `pg_comparator`, `pg_switch`) and the top cell `outlim` that connects them |
| `layout/` | KLayout Python scripts that draw the blocks from the kit's PCells (`limiter.py`) |
| `benches/` | One ngspice deck a bench, with `fixture.inc` holding the coil network, storage capacitor, reference and bias shared by the whole-circuit benches |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `crossings/` | Extra corners for the crossing runs, outside CI |
| `tests/` | Measurement tests on stand-in circuits with known answers (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | Design notes, the review table, the plot of the limiter's current against the rail and `plots.py`, which generates it |

## Make targets

| Target | What it runs |
|---|---|
| `make system` | The whole circuit through the coil at the typical corner (`CORNER=slow` for another) |
| `make surge`, `make leakage`, ... | One bench at `CORNER` (default tt) |
| `make gds` | Draws the limiter into `build/gds/limiter.gds`, run before every sign-off |
| `make knee` | Limiter current against rail voltage, for the knee |
| `make test` | The measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | The knee and the shortest benches at the crossings of the corner ranges, outside CI |
| `make sensitivity RUN=NAME` | The knee against process, temperature and resistor corner alone, and over 100 samples at tt, kept in `build/sensitivity/NAME`, outside CI |
| `make knee-mismatch RUN=NAME` | The knee over 100 samples at slow and fast, kept in `build/knee-mismatch/NAME`, outside CI |
| `make plots` | Regenerates the datasheet plots in `doc/` from `signoff sim` runs (`doc/plots.py`), outside CI |
| `make trim` | Leakage and surge at each trim code, outside CI |

A missing tool or kit stops `make` and CI with a message naming it.
