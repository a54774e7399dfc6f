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

Every figure below comes from the schematic, with estimated wire loads, in the sign-off run `signoff run signoff/outlim.toml` made before the limiter was drawn. Per-corner values land in `build/signoff/outlim/spec/values.csv`. The configuration now simulates the limiter from its extracted layout, so the next sign-off run renews these figures. Corners are tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rail at the end of a 10 mA surge through the coil, loaded (system) | at most 3.6 V | 3.462 V | 3.550 V | 3.463 V |
| Surge peak from a 2.5 V rail (surge) | at most 3.8 V | 3.437 V | 3.527 V | 3.445 V |
| Surge settled rail (surge) | at most 3.6 V | 3.437 V | 3.527 V | 3.445 V |
| Limiter current at 2.6 V, worst of 100 samples (leakage) | at most 1 uA | 0.176 uA | 0.121 uA | 0.401 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step (step) | at most 1 uA | 0.455 uA | 0.427 uA | 0.648 uA |
| Power-good rise from a discharged rail, 2.0 V input (startup) | at most 20 us | 5.96 us | 7.49 us | 4.44 us |
| Rail with the 100 uA load on (startup) | at least 1.5 V | 1.553 V | 1.557 V | 1.551 V |
| Power-good rise threshold, 100 samples (thresholds) | 1.2 V to 1.4 V | 1.316 V to 1.340 V | 1.320 V to 1.344 V | 1.312 V to 1.337 V |
| Power-good fall threshold, 100 samples (thresholds) | 1.0 V to 1.2 V | 1.058 V to 1.076 V | 1.053 V to 1.071 V | 1.062 V to 1.080 V |
| Quiescent current at 2.5 V, power-good high (quiescent) | at most 500 nA at tt, 1000 nA at fast (stretch) | 397 nA | not a row | 563 nA |
| Limiter loop phase margin, worst of 1 mA and 10 mA (stability) | at least 45 deg | 59.9 deg | 55.4 deg | 68.2 deg |
| Model against transistors, settled rail at 10 mA (model) | at most 50 mV | not built | not built | not built |

The surge rows are specified on the extracted limiter, which `signoff/outlim.toml` now simulates. They stay on the list of open items until a sign-off run has judged them on it at every corner. The real-number model is not built yet. At the crossings of the corner ranges, where rhigh's corner does not track the MOS corner (typical transistors with bcs or wcs passives, ss with bcs, ff with wcs), the first-cut limiter misses its surge, idle or step row. The design notes in `doc/design-notes.md` give the limiter's knee at each corner, the budgets of the plan that the first cut misses, and the crossings of the corner ranges.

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

The limiter is drawn by `layout/limiter.py` from the kit's PCells (SG13_dev) and is 114.0 um by 110.0 um. The resistors are rhigh units of one width side by side, the NMOS sit in a ptap guard ring, the PMOS in an n-well with an ntap guard ring, and the shunt in a guard ring of its own. Every net has one Metal3 track in a channel below the devices, reached by straight Metal2 drops. DRIVE and GATE stay two labelled ports, which the top cell joins. Sizes, finger counts and resistor units are set in the tables at the top of the script, so a changed limiter is redrawn by editing them.

`make gds` writes `build/gds/limiter.gds`, and `signoff run signoff/limiter.toml` runs DRC, LVS, capacitance extraction and the step row on the extracted limiter alone. That run gives zero DRC errors and an LVS match.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Limiter current 200 ns after a 1.0 V to 2.6 V step, extracted (step) | at most 1 uA | 0.683 uA | 0.711 uA | 0.844 uA |

## Set-up

You need a machine with ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

Run the main job, the whole circuit through the coil at the typical corner, which prints its figures:

    make system

Run the tests, the benches' measurement tests and `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make test`. On a clean clone with 8 cores it took 263 s of wall time, most of it in the 300 mismatch runs of the thresholds bench and the six start-up and system runs through the coil (about 65 s to 100 s each).

## Tree

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block (`rectifier`, `limiter`, `pg_divider`, `pg_comparator`, `pg_switch`) and the top cell `outlim` that connects them |
| `layout/` | KLayout Python scripts that draw the blocks from the kit's PCells (`limiter.py`) |
| `benches/` | One ngspice deck a bench, with `fixture.inc` holding the coil network, storage capacitor, reference and bias shared by the whole-circuit benches |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `crossings/` | Extra corners for the crossing runs, outside CI |
| `tests/` | Measurement tests on stand-in circuits with known answers (`tests/cases/`), and the planted fault (`tests/faults/`) |
| `doc/` | Design notes and the review table |

## Make targets

| Target | What it runs |
|---|---|
| `make system` | The whole circuit through the coil at the typical corner (`CORNER=slow` for another) |
| `make surge`, `make leakage`, ... | One bench at `CORNER` (default tt) |
| `make gds` | Draws the limiter into `build/gds/limiter.gds`, run before every sign-off |
| `make knee` | Limiter current against rail voltage, for the knee |
| `make test` | The measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | The shortest benches at the crossings of the corner ranges, outside CI |
| `make trim` | Leakage and surge at each trim code, outside CI |

A missing tool or kit stops `make` and CI with a message naming it.
