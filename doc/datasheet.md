# OUTLIM datasheet

OUTLIM rectifies a 13.56 MHz coil voltage onto a storage rail, keeps that rail below 3.6 V while it sinks a 10 mA surge, and connects a load once the rail is high enough to run it. It is built on IHP SG13G2 from sg13_hv MOS devices, the kit's antenna diodes and rhigh resistors. You supply the coil with its tuning capacitor, a 1 nF storage capacitor, a 0.6 V reference, a 50 nA bias current and, in the pad ring, the ESD clamps. A SystemVerilog real-number model of the rail, a LEF abstract and an xschem symbol come with it.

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

## Operation

The cross-coupled bridge charges VSTORE from the coil. Its four switches are driven by the coil terminals themselves, so the bridge needs no supply of its own and starts from a discharged rail.

The limiter is a static-triggered clamp. A detector made of a 2.0 MOhm rhigh resistor over a stack of two diode-connected devices draws under 0.4 uA below its knee. Above the knee, a two-stage amplifier drives the gate of a 60 um NMOS shunt, which sinks the surge current from VSTORE to VSS. The limiter has no latch, so the shunt turns off as soon as the rail falls back below the knee. The trim pins move the knee in steps of about 40 mV.

The power-good path compares a tap of an rhigh divider with VREF. PGOOD rises when the rail crosses about 1.3 V, and then a hysteresis section of the divider is switched in, so PGOOD falls only when the rail drops below about 1.1 V. A rail that falls fast or is forced back up from 0 V is covered in section Power-good behaviour. While PGOOD is high, the power-good switch connects VLOAD to VSTORE. The comparator's tail current flows only while VREF is present, so PGOOD stays low until the reference has come up, whether the bias arrives before it or after it.

The pin diodes hold LA, LB and VSTORE when they are pulled below VSS. Each pin has a grounded-gate NMOS clamp and a junction diode to VSS, and each coil pin a junction diode to VSTORE.

## Pins

| Pin | Direction | Range | Drive or load | Description |
|---|---|---|---|---|
| LA, LB | inout | VSS to VSTORE in operation, down to -0.68 V with 10 mA drawn out for 2 us | Series-tuned coil, 1.5 uH with Q of 20 and 91.8 pF | Coil terminals |
| VSTORE | inout | 1.0 V to 2.5 V in operation, held at or below 3.6 V under a 10 mA surge | 1 nF to 2.2 nF, ESR up to 1 Ohm, to VSS | Storage rail |
| VLOAD | output | VSTORE less the switch's drop while PGOOD is high, open while it is low | Up to 100 uA, 8.5 mV to 11.3 mV of drop at 100 uA from a 2.5 V rail and 22.5 mV to 32.0 mV from a 1.15 V rail | Switched rail for the load |
| PGOOD | output | CMOS level between VSS and VSTORE | A CMOS input of up to 1 pF, 4.2 kOhm to 5.2 kOhm of output resistance | Power-good flag, low until VREF is present |
| VREF | input | 0.588 V to 0.612 V | Source resistance of 10 kOhm or less, draws 4.2 pA or less | Reference of the power-good comparator |
| IBIAS | input | 40 nA to 60 nA, sourced from VSTORE into the pin | The pin sits at 0.43 V to 0.60 V above VSS at 50 nA, so a source from VSTORE keeps 0.4 V across itself at the 1.0 V minimum rail | Bias of the power-good comparator |
| TRIM1, TRIM0 | input | Static, VSS or VSTORE | Gates only | Limiter trim, code 2'b10 at every corner (TRIM1 to VSTORE, TRIM0 to VSS) |
| VSS | ground | | | Ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| Open-circuit coil peak at 13.56 MHz | 2.0 | | 6.32 | V | startup rows; `make field` |
| Field at 13.56 MHz on the reference coil (section Field strength), rms | 2.1 | | 6.67 | A/m | startup rows; `make field` |
| Rail VSTORE in operation | 1.0 | | 2.5 | V | |
| Temperature | 0 | 27 | 70 | C | the three corners |
| Storage capacitor | 1 | 1 | 2.2 | nF | stability rows; `make conditions` |
| Its ESR | 0.01 | 0.1 | 1 | Ohm | `make conditions` |
| VREF | 0.588 | 0.6 | 0.612 | V | `make conditions` |
| IBIAS | 40 | 50 | 60 | nA | `make conditions` |
| Load on PGOOD | | 20 | 1000 | fF | benches (20 fF); `make conditions` (output resistance) |
| Current drawn from VLOAD | | | 100 | uA | startup rows |
| Surge current into VSTORE, for 2 us | | | 10 | mA | surge rows (20 mA held within 3.8 V) |
| Current drawn out of LA, LB or VSTORE below VSS, for 2 us | | | 10 | mA | negative-surge rows |
| VREF and IBIAS | after the rail, in either order | | | | startup_late rows |

Above an open-circuit coil peak of about 3.6 V (3.8 A/m) the rectifier's gates pass the kit's 3.3 V gate rating on every carrier cycle (section Field strength).

The storage capacitor's largest value and its ESR, the ranges of VREF and IBIAS and the pin figures come from `make conditions` at commit 4ab9833, before the rated gate lengths of this release, on the nominal sample at tt, slow and fast, whole top cell extracted except for the loop, which is the extracted limiter alone.

- **Storage capacitor.** On this release's extracted limiter with 0.68 nF, the loop's phase margin at 10 mA falls below the 45 degrees of the stability row at tt and slow. With 0.47 nF it fell to 38.7 degrees at tt and 38.9 degrees at slow (the first run of the target, at commit 0a55474). At commit 4ab9833 more ESR added margin, 58.7 degrees at slow with 1 nF and 1 Ohm, and with 0.68 nF and with 2.2 nF the 10 mA surge settled as with 1 nF (3.205 V, 3.317 V and 3.161 V), power-good rose within 9.40 us and the rail with the 100 uA load stayed at 1.548 V or more. By calculation, a 1 Ohm ESR adds 10 mV to the rail at the onset of a 10 mA surge, while the capacitor takes the current.
- **VREF.** The thresholds scale with VREF. At 0.588 V and 0.612 V the nominal sample rises at 1.318 V to 1.380 V and falls at 1.020 V to 1.078 V over the three corners. Added to the mismatch spread of the thresholds rows at slow (up to 15 mV above and 16 mV below the nominal sample, sign-off run of commit 6277cee), that leaves 1.394 V and 1.004 V, just inside the specification's windows, so treat 2% as the largest error of your reference.
- **IBIAS.** At 40 nA and 60 nA the nominal sample rises at 1.341 V to 1.359 V and falls at 1.040 V to 1.059 V. A lower bias slows the comparator, which moves both thresholds outward on a ramp.
- **PGOOD load.** The flag is a CMOS output with 4.2 kOhm to 5.2 kOhm of output resistance (1 uA drawn out of a high flag at a 1.5 V rail, and pushed into a low one at 1.2 V). A 1 pF load therefore adds about 10 ns to its edges, against a delay of about 9 us from the rail's crossing.
- **VLOAD.** The switch's drop at 100 uA is 8.5 mV to 11.3 mV from a 2.5 V rail and 22.5 mV to 32.0 mV from a 1.15 V rail. The load current is rated at 100 uA, because the rectifier holds the rail at 1.5 V or more with that load at the weakest field.

## Electrical characteristics

Every row below is judged by `signoff run signoff/outlim.toml` at three corners: tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives). The figures come from the sign-off run of commit f1f8b6c (`make test` in `.ci/run` on a clean clone). Transistor figures are simulated on extracted layouts with their wiring capacitance: the whole top cell for the benches that instantiate it, and the limiter alone for the leakage, step, stability and model benches. The model rows compare the SystemVerilog model with the extracted limiter or the extracted top cell. Rows marked "own row" are the project's, beyond the specification, and the row marked open misses its limit.

| Row | Bench | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| Rail peak, 10 mA surge with 10 ns rise for 2 us from 2.5 V | surge | extracted top cell | at most 3.8 V | 3.231 V | 3.336 V | 3.199 V |
| Rail settled at the end of that surge | surge | extracted top cell | at most 3.6 V | 3.231 V | 3.336 V | 3.199 V |
| Rail peak, 20 mA surge with 10 ns rise for 2 us from 2.5 V (own row) | surge20 | extracted top cell | at most 3.8 V | 3.270 V | 3.366 V | 3.264 V |
| Limiter current at 2.6 V, untrimmed, worst of 100 samples | leakage | extracted limiter | at most 1 uA | 0.191 uA | 0.136 uA | 0.328 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step in 5 ns | step | extracted limiter | at most 1 uA | 0.622 uA | 0.604 uA | 0.718 uA |
| Power-good rise from a discharged rail, 2.0 V open-circuit peak | startup | extracted top cell | at most 20 us | 7.10 us | 9.22 us | 5.49 us |
| Rail with the 100 uA load on after power-good | startup | extracted top cell | at least 1.5 V | 1.552 V | 1.555 V | 1.549 V |
| Power-good rise threshold on a 5 mV/us ramp, 100 samples | thresholds | extracted top cell | 1.2 V to 1.4 V | 1.334 V to 1.363 V | 1.341 V to 1.371 V | 1.330 V to 1.359 V |
| Power-good fall threshold on that ramp, 100 samples | thresholds | extracted top cell | 1.0 V to 1.2 V | 1.039 V to 1.064 V | 1.031 V to 1.056 V | 1.044 V to 1.069 V |
| Quiescent current at 2.5 V, power-good high, no load | quiescent | extracted top cell | at most 500 nA (tt only) | 411.1 nA | not a row | |
| Same, stretch row | quiescent | extracted top cell | at most 1000 nA (fast only) | | not a row | 552.0 nA |
| Rail settled under a 10 mA surge through the coil, loaded | system | extracted top cell | at most 3.6 V | 3.233 V | 3.338 V | 3.202 V |
| Rail peak during that surge (own row) | system | extracted top cell | at most 3.8 V | 3.458 V | 3.557 V | 3.436 V |
| Limiter loop phase margin, worst of 1 mA and 10 mA | stability | extracted limiter | at least 45 deg | 51.8 deg | 50.2 deg | 57.8 deg |
| Model against transistors, settled rail at 10 mA | model | model and extracted limiter | at most 50 mV | 0.4 mV | 0.6 mV | 0.2 mV |
| Model against transistors, settled rail at 20 mA (own row) | model | model and extracted limiter | at most 50 mV | 16.1 mV | 11.9 mV | 25.6 mV |
| Model's own settled rail at 10 mA (own row) | model | model | at most 3.6 V | 3.230 V | 3.335 V | 3.200 V |
| Model against transistors, power-good rise threshold on the thresholds bench's ramp (own row) | model_power_good | model and extracted top cell | at most 50 mV | 0.1 mV | 4.9 mV | 5.5 mV |
| Model against transistors, power-good fall threshold on that ramp (own row) | model_power_good | model and extracted top cell | at most 50 mV | 7.8 mV | 14.2 mV | 1.8 mV |
| Rail at the first rise of power-good, bias 6 us before the reference (own row) | startup_late | extracted top cell | at least 1.2 V | 1.564 V | 1.563 V | 1.559 V |
| VREF at that rise (own row) | startup_late | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Rail at the first rise of power-good, reference 6 us first (own row) | startup_late | extracted top cell | at least 1.2 V | 1.568 V | 1.563 V | 1.554 V |
| VREF at that rise (own row) | startup_late | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Lowest VSTORE, 10 mA for 2 us drawn out of it, running loaded (own row) | negative_surge | extracted top cell | at least -1.0 V | -0.040 V | -0.164 V | +0.051 V |
| Rectifier's junction current over the pin diodes' in that surge (own row, open) | negative_surge | extracted top cell | at most 0.1 | **2.56** | **3.43** | **3.23** |
| Limiter shunt current after that surge (own row) | negative_surge | extracted top cell | at most 1 uA | 0.5 pA | 0.02 pA | 45 pA |
| Power-good high again after that surge (own row) | negative_surge | extracted top cell | at most 20 us | 5.03 us | 5.93 us | 4.44 us |
| Largest MOS drain-source voltage, +1 kV HBM-style into VSTORE, unpowered (stretch) | hbm | extracted top cell | at most 5.3 V | 15.6 V | 16.5 V | 14.6 V |
| The same, -1 kV (stretch) | hbm | extracted top cell | at most 5.3 V | 4.68 V | 4.78 V | 4.62 V |

The row in bold misses its limit and is listed in `signoff/pending`, so `signoff/outlim.toml` ends SIGNOFF OPEN. The HBM rows are stretch rows, printed for the record (section ESD and the pad ring).

Unjudged figures of the same sign-off run:

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Rail ripple at the end of the surge through the coil, peak to peak | system | 343 mV | 337 mV | 350 mV |
| Speed of the model against the transistor surge, simulated time per CPU second | model | 2521 | 3094 | 1808 |

## Trim

The trim code adds or removes rhigh units at the foot of the detector's stack. Code 2'b00 sets the knee highest and 2'b11 lowest, and every corner runs at 2'b10. Rail settled under the 10 mA surge from 2.5 V (whole top cell extracted) and limiter current at a 2.6 V rail (limiter extracted, nominal sample), from `make trim CORNER=tt,slow,fast` at commit 0a55474:

| Code | tt | slow | fast |
|---|---|---|---|
| 2'b00 | 3.288 V, 0.175 uA | 3.411 V, 0.125 uA | 3.233 V, 0.293 uA |
| 2'b01 | 3.247 V, 0.181 uA | 3.365 V, 0.129 uA | 3.198 V, 0.308 uA |
| 2'b10 | 3.205 V, 0.187 uA | 3.317 V, 0.133 uA | 3.161 V, 0.326 uA |
| 2'b11 | 3.164 V, 0.193 uA | 3.271 V, 0.137 uA | 3.126 V, 0.346 uA |

A step of the code moves the surge rail by 41 mV to 42 mV at tt, 46 mV to 48 mV at slow and 35 mV to 37 mV at fast. Every code keeps the surge rows at the three corners, and on the nominal sample the idle current stays at 0.35 uA or less.

## Crossings of the corner ranges

The three corners above pair the slow MOS corner with wcs passives and the fast MOS corner with bcs passives. The limiter's knee is a resistor over a MOS stack, so the resistor corner partly cancels the MOS corner there. At the crossings, where the two add, the limiter misses rows. Nominal sample, from `make crossings` at commit b5a08f6 (the circuit of this release), whole top cell extracted for the surge, thresholds and startup benches and the limiter extracted for the others. A figure in bold misses its row.

| Crossing | Idle at 2.6 V | Step | Surge settled, 10 mA | Surge peak, 20 mA | Thresholds | Loaded rail, power-good rise |
|---|---|---|---|---|---|---|
| ss, 70 C, wcs passives | 0.155 uA | 0.717 uA | 3.319 V | 3.427 V | 1.352 V, 1.047 V | 1.552 V, 7.78 us |
| ff, 0 C, bcs passives | 0.246 uA | 0.531 uA | 3.118 V | 3.152 V | 1.343 V, 1.057 V | 1.551 V, 6.02 us |
| tt, 27 C, bcs passives | 0.209 uA | 0.405 uA | 3.421 V | 3.464 V | 1.344 V, 1.055 V | 1.551 V, 5.96 us |
| tt, 27 C, wcs passives | 0.176 uA | **2.265 uA** | 3.058 V | 3.105 V | 1.351 V, 1.048 V | 1.551 V, 8.16 us |
| ss, 0 C, bcs passives | 0.168 uA | 0.327 uA | **3.672 V** | 3.709 V | 1.348 V, 1.051 V | 1.554 V, 6.89 us |
| ff, 70 C, wcs passives | **6.12 uA** | **4473 uA** | 2.772 V | 2.980 V | 1.350 V, 1.050 V | 1.548 V, 7.55 us |

The table is from `make crossings` at commit b5a08f6, before the rated lengths raised the knee. Rerun at commit 33bd290 (`signoff sim crossings/outlim.toml` with the leakage, step and surge benches), the step current is 1.977 uA at tt with wcs passives, the surge settles at 3.694 V at ss, 0 C with bcs passives, and at ff, 70 C with wcs passives the idle current is 0.940 uA, now within 1 uA, and the step current 3271 uA. Each miss is listed in `signoff/pending`. If your product can see ff transistors with wcs rhigh at 70 C, the limiter conducts at 2.6 V, so trim it towards code 2'b00 or keep the rail lower. If it can see ss transistors with bcs rhigh at 0 C, the surge rail settles up to 3.672 V, which is within the 3.8 V peak but above 3.6 V. The rail steps with typical transistors and wcs passives leave 2.3 uA in the limiter 200 ns after the step.

## Typical curves

![Limiter current against rail](limiter-iv.png)

The limiter draws under 1 uA up to 3.06 V at tt, 3.21 V at slow and 2.89 V at fast, reaches 10 mA at 3.231 V, 3.336 V and 3.199 V and 20 mA at 3.270 V, 3.366 V and 3.264 V (knee bench at commit 83b99b4; the curve plotted below is from commit 9d11860, before the rated lengths). Above about 25 mA the shunt runs out of gate drive, so the curve flattens: a forced rail of 3.6 V draws 27.9 mA, 26.7 mA and 27.5 mA, and 3.8 V draws 30.6 mA, 29.1 mA and 30.3 mA. A surge above about 26 mA is therefore not held at 3.6 V, and one above about 29 mA not within 3.8 V (knee bench of the `make plots` run at commit 9d11860, extracted limiter).

![Surge transient](surge.png)

A 10 mA surge from 2.5 V settles within about 0.5 us with no overshoot. The dashed lines are the real-number model on the parameters of the same corner.

![Power-good thresholds](thresholds.png)

The dashed lines are the model's flag on the same ramp.

![Start-up through the coil](startup.png)

![Loop gain and phase](loop.png)

![Rail when the field fades](fade.png)

## Power-good behaviour

The thresholds in the table above are taken on a 5 mV/us ramp, so they include the comparator's delay. On a 0.5 mV/us ramp PGOOD rises at 1.3101 V to 1.3117 V and falls at 1.0843 V to 1.0858 V over the three corners, and on a rail falling at 0.1 V/us to 0.98 V and held there it falls 5.72 us (tt), 7.50 us (slow) and 4.46 us (fast) after the rail crosses the fall threshold (`make pg-figures` at commit b5a08f6, whole top cell extracted, nominal sample).

The comparator runs on 50 nA, so it cannot follow a rail that collapses quickly below its operating range. On a rail falling at 0.1 V/us, which is what the rated 100 uA load does to 1 nF once the field is lost, PGOOD stays high until the rail is well below 1.0 V at every corner. Do not rely on PGOOD to disconnect the load when the field is lost.

After a power-down to 0 V, a rail forced back up within microseconds, for example by a supply in test, can pulse PGOOD high and turn the switch on briefly below the rise threshold at the slow corner.

With VREF and IBIAS absent until the rail reaches 1.0 V and each rising over 1 us after it, PGOOD rises only once VREF is present, in either order (startup_late rows). VREF and IBIAS may therefore come from circuits powered by the rail itself.

## Rectifier behaviour

The bridge is fully cross-coupled, so with no load the rail settles just below pi/4 of the coil's open-circuit peak: 1.562 V, 1.566 V and 1.559 V at a 2.0 V peak at tt, slow and fast, against 1.571 V. A cross-coupled bridge also conducts backwards while the coil voltage is below the rail. When the field fades from 2.0 V to 1.5 V with no load, the rail follows it down by 56 mV at tt, 168 mV at slow and 235 mV at fast within 5 us (fade bench of the `make plots` run at commit 9d11860, whole top cell extracted). How far and how fast it falls depends on how the bridge's latch settles in the weaker field, so the figure moves from corner to corner. If your load must ride through a fading field, size the storage for that droop, not for the load current alone.

In a weak field (2.0 V peak) the tank current keeps flowing through the bridge while the limiter sinks a 10 mA surge, and the rail sits above the coil's voltage, so the bridge conducts back into the coil. Its latch then flips once per coil cycle instead of twice, and the rail is charged on every second coil cycle only. The settled rail therefore ripples mostly at 6.78 MHz, half the carrier: 114 mV, 105 mV and 118 mV peak at 6.78 MHz against 61 mV, 61 mV and 64 mV at 13.56 MHz and 4 mV, 9 mV and 6 mV at 27.12 MHz, 343 mV, 337 mV and 350 mV peak to peak, with peaks of 3.458 V, 3.557 V and 3.436 V (tt, slow and fast, system bench of the sign-off run of commit f1f8b6c). The limiter's gate follows it, fully on every second coil cycle. Both the settled average and the peak are judged. A stiff clamp in place of the limiter still leaves 34 mV to 49 mV at 6.78 MHz, so the bridge sets the frequency and the limiter about doubles the amplitude (`make ripple`, design notes). The half-carrier part appears only while the rail is more than about 1.3 times the coil's open-circuit peak, so a field strong enough to drive the limiter by itself ripples at 27.12 MHz. If a circuit on VLOAD is sensitive near 6.78 MHz, filter it for that frequency as well as for the carrier.

### Field strength

The figures below use a reference coil of 1.5 uH: four square turns of 42.5 mm, 40.5 mm, 38.5 mm and 36.5 mm on a side (43 mm outside, 1 mm pitch), whose turns enclose 6.261e-3 m2 together. The modified Wheeler expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, 1999, section II-A), gives it 1.49 uH. A field of 1 A/m (rms) at 13.56 MHz induces 0.948 V of open-circuit peak in it, so the 2.0 V minimum peak is 2.1 A/m. For your own coil, scale every field by the ratio of its summed turn area to 6.261e-3 m2.

| Unloaded circuit, `make field` at commit 29f9201 | tt | slow | fast |
|---|---|---|---|
| Rail reaches 3.6 V on average | 6.78 A/m (6.43 V) | 6.87 A/m (6.51 V) | 6.67 A/m (6.32 V) |
| Coil pins put 3.3 V across the rectifier's gates | 3.81 A/m (3.61 V) | 3.77 A/m (3.58 V) | 3.82 A/m (3.62 V) |
| A coil pin reaches the 5.3 V drain-source breakdown | 8.18 A/m (7.76 V) | 8.10 A/m (7.68 V) | 8.14 A/m (7.72 V) |
| Rail, largest drain-source and gate voltage at 9.5 A/m (9 V) | 4.98, 6.13, 7.11 V | 4.85, 6.15, 7.15 V | 5.06, 6.18, 7.08 V |
| Coil current at 9.5 A/m, peak to peak | 154 mA | 138 mA | 160 mA |

The limiter holds the rail at 3.6 V on average up to 6.67 A/m at its weakest corner. Above that the shunt runs into its ceiling (about 27 mA) and the rail rises with the field, and near 8.1 A/m a coil pin reaches the 5.3 V breakdown. Across the coil pins, the rectifier's gates pass 3.3 V from about 3.8 A/m on, because each pin swings 0.3 V to 0.5 V past the rail and VSS while the bridge conducts. This is inside the operating range of ISO/IEC 15693 (up to 5 A/m), and ISO/IEC 15693 asks a tag to survive 12 A/m, which puts 11.4 V of open-circuit peak on the reference coil. Your antenna or pad ring must therefore keep the open-circuit peak at or below 6.3 V: a coil with less turn area (at most 3.5e-3 m2 for 12 A/m, which also raises the weakest field that starts the IP to 3.8 A/m), a detuning or Q switch that acts above about 5 A/m, or a clamp across LA and LB in the pad ring that carries the coil current above the limiter's ceiling, more than the 138 mA to 160 mA peak to peak that flows at 9.5 A/m with the IP alone.

## Ratings

Every MOS device is at or above the length for which the kit rates an HV gate at 3.3 V (0.6 um NMOS, 0.5 um PMOS), and the kit states a drain-source breakdown of at least 5.3 V. The rated surge still takes some gates above 3.3 V, because they sit on the rail or across the coil pins, and the rail settles at 3.34 V at slow. The table lists every device that exceeds 3.3 V in the 10 mA and 20 mA surges from 2.5 V, the 10 mA surge through the coil (system bench) and the negative surges, with its largest voltage and the longest time it spends above 3.3 V in one 2 us surge (`make stress` at commit 197efaa, whole top cell extracted, tt, slow and fast):

| Block | Devices | Voltage over 3.3 V | Largest | Longest above 3.3 V |
|---|---|---|---|---|
| rectifier | xmn_a, xmn_b, xmp_a, xmp_b | gate-drain, the difference of the coil pins | 4.54 V, system bench at slow | 1.87 us, 20 mA surge at slow |
| rectifier | xmn_a, xmn_b, xmp_a, xmp_b | gate-source, a coil pin against VSS or the rail | 4.15 V, system bench at slow | 1.86 us, 20 mA surge at slow |
| pin_diodes | clamps on LA and LB | gate-drain, the pin against VSS | 4.15 V, system bench at slow | 1.86 us, 20 mA surge at slow |
| pin_diodes | clamp on VSTORE | gate-drain, the rail | 3.56 V, system bench at slow | 1.85 us, 20 mA surge at slow |
| pg_switch | xmsw | gate-source and gate-drain, the rail | 3.56 V, system bench at slow | 1.85 us, 20 mA surge at slow |
| pg_comparator | output stage xm11 to xm16 | gate-source or gate-drain, the rail | 3.56 V, system bench at slow | 1.85 us, 20 mA surge at slow |
| pg_comparator | xm9, xm10 and the OUT2 capacitor xmc | gate-drain or gate-source | 3.41 V, system bench at slow | 1.84 us, 20 mA surge at slow |
| limiter | trim switch on TRIM1 (tied to the rail) | gate-source and gate-drain, the rail | 3.56 V, system bench at slow | 1.85 us, 20 mA surge at slow |
| limiter | shunt | gate-source | 3.32 V, system bench at slow | 80 ns, system bench at slow |

At tt and fast the surges from 2.5 V keep every device at or below 3.27 V, and the surge through the coil takes the rectifier's gate-drain to 4.30 V and 4.24 V for up to 0.69 us and 0.65 us. No drain-source voltage reaches 5.3 V and no junction comes near its breakdown in these surges (4.15 V against 11.64 V), and the negative surges keep every gate at or below 2.61 V (eight of the nine cases, because the stress run out of VSTORE at fast was stopped unfinished). The design notes give every device's largest gate-source, gate-drain and drain-source voltage in each bench. Limit the surge energy to the rows above, 10 mA for 2 us rated and 20 mA at most, and do not apply a surge more often than the rail can recover (about 5 us). The rectifier's and the shunt's strips, drops and via rows carry 10 mA continuous within the kit's DC current density, as do the pin diodes' tracks.

### Negative surges

Drawing 10 mA for 2 us out of LA or LB while the circuit runs loaded leaves the pin at -0.648 V (LA) and -0.677 V (LB) at its lowest, and PGOOD does not fall. The rectifier's low-side switch carries the surge, and the rectifier's junctions carry less than 8 nA (`make negative-surge` at commit b5a08f6, tt, whole top cell extracted). Out of VSTORE, the storage capacitor empties within about 0.2 us, PGOOD falls and the rail stays above -0.21 V, because the coil then feeds the rail through the bridge. PGOOD is high again within 6.2 us of the surge's end (negative-surge rows). In that case the rectifier's PMOS drain junctions carry about twice the current of the pin diodes, against a tenth planned, so that row is open. Do not rely on the IP to keep VSTORE's substrate injection low when the rail is pulled below VSS.

### ESD and the pad ring

The IP is not an ESD protection on its own. In an HBM-style discharge (100 pF through 1.5 kOhm, unpowered, no storage capacitor) it holds -250 V on every pin with every MOS within its ratings, and no positive level: at +250 V a coil pin reaches 10.6 V and VSTORE 9.2 V. At -500 V, VSTORE stays within the ratings, but the coil pins put 3.50 V across a gate (`signoff sim signoff/outlim.toml hbm --corner tt --at pin=LA,LB,VSTORE --at level=250,500 --at mounted=0` at commit b5a08f6, whole top cell extracted). The hbm rows give ±1 kV into VSTORE at every corner. The models have no snapback or MOS breakdown, so these figures are only a bound on what the IP alone can hold. The chip's pad ring must add a clamp from VSTORE to VSS that carries amperes, because the limiter sinks tens of milliamps, and low-resistance diodes from each coil pin to VSS and to VSTORE. The kit's ESD diodes (diodevss_2kv, diodevdd_2kv) serve there, outside this IP.

## Why an NMOS shunt

The limiter comes from the static-triggered clamp of Bourgeat et al., "Local ESD protection structure based on Silicon Controlled Rectifier achieving very low overshoot voltage", section II, where a detector and an amplifier trigger a silicon-controlled rectifier. OUTLIM keeps the detector and the amplifier and replaces the SCR with an sg13_hv NMOS shunt, for two reasons. The kit has no SCR model, so an SCR could not be simulated or signed off. An SCR also latches, and on a harvested rail it would hold VSTORE near its holding voltage after the surge has passed, with the coil unable to lift it again. The NMOS shunt conducts only while the amplifier drives it, so the limiter is non-latching.

## Real-number model

`model/outlim_rail.sv` is a SystemVerilog real-number model of the rail, the limiter and the power-good switch for your chip-level simulations. It does not contain the rectifier, so you supply the rectified current as i_in. It runs in Icarus Verilog and in Verilator.

The storage capacitor integrates the current you feed in, less the limiter current, the quiescent draw and the load, which is drawn only while PGOOD is high:

    C_STORE dv_rail/dt = i_in - i_limit - i_quiescent(v_rail) - (pgood ? i_load : 0)

The limiter current follows a static curve through a first-order lag:

    T_LAG di_limit/dt = i_static(v_rail) - i_limit
    i_static(v) = I_IDLE v / 2.5 V + 1 / (A exp(-(v - V_1MA + (trim - 2) V_TRIM_STEP) / V_SLOPE) + 1 / I_CEILING)

The idle term is the detector's draw below the knee, a conductance matched at 2.5 V. The exponential passes through the limiter's rail voltages at 10 uA and 1 mA, and it bends over towards I_CEILING, the current of the shunt at a forced 3.8 V rail. A and V_SLOPE are computed inside the model so that the whole curve passes through both points. Each step of the trim code above 2'b10 lowers the knee by V_TRIM_STEP. The quiescent draw is constant above 0.1 V and fades to zero at 0 V.

PGOOD rises once the rail has stayed above V_PG_RISE for T_PG_RISE, and falls once it has stayed below V_PG_FALL for T_PG_FALL. A shorter crossing is ignored. While PGOOD is high, v_load is v_rail less i_load R_SWITCH, and while it is low, v_load is 0 and no load is drawn. PGOOD starts low unless V_START is at or above V_PG_RISE. An unknown trim makes every real output NaN and PGOOD unknown, so that a chip simulation shows it. A two-state simulator such as Verilator reads an unknown trim as 0 instead.

The model steps every T_STEP (1 ns by default) by backward Euler on the rail and the lag together, solved by Newton's method within a bracket, so it is stable at any step. The settled rail does not depend on the step, but the peak at the onset of a surge is damped at coarse steps, so keep T_STEP at 1 ns or below when the peak matters.

| Port | Direction | Unit | Description |
|---|---|---|---|
| i_in | input real | A | Current into the rail (rectifier, surge) |
| i_load | input real | A | Current the load draws from VLOAD, drawn only while PGOOD is high |
| trim | input logic [1:0] | | TRIM1, TRIM0 |
| v_rail | output real | V | VSTORE |
| v_load | output real | V | VLOAD |
| i_limit | output real | A | Limiter current |
| pgood | output logic | | PGOOD |

The model bench simulates its parameters at each corner: the limiter's parameters on the extracted limiter (`signoff sim signoff/outlim.toml model --corner CORNER`) and the power-good parameters on the whole extracted top cell (`model_power_good`). None of them is taken at the 10 mA or 20 mA points or from the thresholds bench's ramp, where the model is compared. The figures below come from the sign-off run of commit f1f8b6c.

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| V_10UA | Rail at 10 uA of limiter current | 3.1011 V | 3.2383 V | 2.9931 V |
| V_1MA | Rail at 1 mA | 3.1832 V | 3.2995 V | 3.1243 V |
| I_IDLE | Limiter current at a 2.5 V rail | 0.161 uA | 0.114 uA | 0.251 uA |
| I_CEILING | Limiter current at a forced 3.8 V rail, less the idle term | 30.48 mA | 29.11 mA | 29.98 mA |
| V_TRIM_STEP | Knee fall for each step of the trim code, at 10 uA | 38.5 mV | 44.2 mV | 31.6 mV |
| T_LAG | From f_c and PM at 1 mA (9.71 MHz and 59.2 deg, 10.36 MHz and 51.6 deg, 7.78 MHz and 76.3 deg) | 9.78 ns | 12.19 ns | 5.00 ns |
| V_PG_RISE | Static rise threshold | 1.3005 V | 1.3005 V | 1.2995 V |
| V_PG_FALL | Static fall threshold | 1.0945 V | 1.0945 V | 1.0945 V |
| T_PG_RISE | Flag delay, rail stepped 50 mV past V_PG_RISE | 9.46 us | 11.86 us | 7.89 us |
| T_PG_FALL | Flag delay, rail stepped 50 mV past V_PG_FALL | 10.23 us | 13.07 us | 8.13 us |
| R_SWITCH | Switch drop at 100 uA from a 1.5 V rail, over 100 uA | 172 Ohm | 188 Ohm | 162 Ohm |
| I_QUIESCENT | Quiescent row less I_IDLE | 250 nA | | 301 nA |
| C_STORE | Storage capacitor | 1 nF | 1 nF | 1 nF |

Instantiate it with the parameters of the corner you want, for example tt:

```systemverilog
outlim_rail #(
  .V_10UA(3.1011), .V_1MA(3.1832), .I_IDLE(0.161e-6), .I_CEILING(30.48e-3), .V_TRIM_STEP(0.0385),
  .T_LAG(9.78e-9), .I_QUIESCENT(250e-9), .V_PG_RISE(1.3005), .V_PG_FALL(1.0945),
  .T_PG_RISE(9.46e-6), .T_PG_FALL(10.23e-6), .R_SWITCH(172.0), .V_START(0.0), .T_STEP(1.0e-9)
) rail (.i_in(i_rectifier), .i_load(i_load), .trim(2'b10), .v_rail(vstore), .v_load(vload),
        .i_limit(i_limit), .pgood(pgood));
```

I_QUIESCENT is the draw of everything but the limiter, which the static curve already holds: the quiescent row's figure less I_IDLE, about 250 nA at tt. The model's settled rail reads within 2.2 mV of the transistors at 10 mA and within 31 mV at 20 mA, where the shunt still gains current above 3.8 V and the model reads low. Its power-good thresholds on the thresholds bench's ramp read within 15 mV of the transistors' nominal sample. The model's peak at the onset of a surge is not a compared figure; it lies up to 21 mV above the transistors' peak, which has no overshoot. Use the model for the rail's energy balance, its settled level up to 20 mA and the timing of PGOOD, and the transistors for anything above 20 mA or inside the first 100 ns of a surge. A millisecond of rail at 1 ns steps takes about 0.37 s of CPU time in Verilator (`model/tb_record.sv`) and about 20 s in Icarus Verilog.

The model's own testbench, `model/tb_outlim_rail.sv`, checks with known answers the charge and discharge slopes, the quiescent draw, the clamped rail on a known curve, the bend, the lag, the idle current, the ceiling, the trim step, the flag's thresholds, hysteresis and delay, the switch and its drop, stability at 1 ns and 20 ns steps, and an unknown trim. It fails on any output that is unknown or not a finite number:

    iverilog -g2012 -o tb.vvp model/outlim_rail.sv model/tb_outlim_rail.sv && vvp -n tb.vvp

## Layout

Every block is drawn by one KLayout Python script under `layout/` from the kit's PCells, and the top cell `outlim` places the six blocks around the limiter, with the pin diodes along its bottom edge. `make gds` writes every GDS under `build/gds/`, and `make lef` writes the LEF abstract of the top cell to `build/lef/outlim.lef`. The README's section Views says how to use the LEF and the xschem symbol.

| Block | Script | Size | Extracted wiring |
|---|---|---|---|
| outlim | `layout/outlim.py` | 350.9 um x 348.7 um | 3095 fF |
| rectifier | `layout/rectifier.py` | 110.9 um x 85.7 um | 547 fF |
| limiter | `layout/limiter.py` | 181.7 um x 118.5 um | 388 fF |
| pg_divider | `layout/pg_divider.py` | 75.9 um x 264.3 um | 1042 fF |
| pg_comparator | `layout/pg_comparator.py` | 173.6 um x 38.0 um | 252 fF |
| pg_switch | `layout/pg_switch.py` | 31.7 um x 23.4 um | 49 fF |
| pin_diodes | `layout/pin_diodes.py` | 234.0 um x 67.7 um | 470 fF |

Every block and the top cell give zero DRC errors in the kit's KLayout deck and an LVS match in their own configurations, and the top cell's LEF passes the lef check of `signoff/outlim_top.toml` (sign-off run of commit f1f8b6c; the extracted wiring is from the block runs at commit f4795e9). The extracted wiring includes the rhigh bodies, which Magic extracts as floating nets that load nothing.

The top cell's VSTORE and VSS pins are Metal5 boxes, 54.9 um long and 11.4 um and 9.4 um wide, that lie over the limiter's shunt inside the cell, centred at x = 154.0 um and y = 154.0 um and 142.3 um. Connect your rail and ground to them from above, on TopMetal1 through TopVia1, and place the storage capacitor's connection there, because the shunt's current flows through them. The drawn resistance from each pin to the shunt is about 0.01 Ohm. The other pins start at the bottom edge. Their centres, from the cell's lower left corner:

| Pin | Layer | Width | Centre x |
|---|---|---|---|
| TRIM0 | Metal4 | 0.6 um | 83.6 um |
| TRIM1 | Metal4 | 0.6 um | 86.3 um |
| LB | Metal5 | 10 um | 193.7 um |
| LA | Metal5 | 10 um | 205.7 um |
| VLOAD | Metal3 | 1 um | 277.9 um |
| VREF | Metal3 | 1 um | 289.9 um |
| IBIAS | Metal3 | 1 um | 295.9 um |
| PGOOD | Metal3 | 1 um | 301.9 um |

VREF, IBIAS and PGOOD have a VSS track between each pair. Route your own fast signals away from VREF and IBIAS, and keep Metal4 and Metal5 free over the power-good channel, where PGOODB crosses it. TopMetal1 and TopMetal2 are free over the whole cell. The pictures below are rendered by KLayout with the kit's layer properties from `build/gds` (`python3 doc/plots.py layouts`).

![Top cell](layout-outlim.png)

![Rectifier](layout-rectifier.png)

![Limiter](layout-limiter.png)

![Power-good divider](layout-pg_divider.png)

![Power-good comparator](layout-pg_comparator.png)

![Power-good switch](layout-pg_switch.png)

![Pin diodes](layout-pin_diodes.png)
