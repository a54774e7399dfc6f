# OUTLIM design notes

These notes record the figures used for sizing, the limiter's corner spread and the attempts to narrow it, and each design failure with its cause and fix. The run that made each figure is named beside it. "Sign-off run" means `signoff run signoff/outlim.toml` on this tree, whose per-corner values land in `build/signoff/outlim/spec/values.csv`. Every block and the top cell are drawn. A bench that instantiates the top cell `outlim` (surge, surge20, startup, startup_late, thresholds, quiescent, system, fade, negative_surge, hbm) simulates the whole top cell extracted from its layout, and a bench that instantiates one block (leakage, step, stability, knee, model and each block's own bench) simulates that block's extraction. Extraction is capacitance only.

## Kit figures used for sizing

These come from a DC sweep of each device, diode-connected, at the size used in the first-cut limiter, run with the kit's corner libraries while it was sized. That characterisation deck is not kept in the project. The threshold is the gate voltage at 100 nA times W/L, and the slope is the subthreshold slope in mV per decade.

| Device | tt, 27 C | slow (ss, 0 C) | fast (ff, 70 C) |
|---|---|---|---|
| sg13_hv_nmos 0.3/11.3 (stack) | 0.579 V, 80 mV/dec | 0.655 V, 72 mV/dec | 0.478 V, 92 mV/dec |
| sg13_hv_nmos 2/0.45 (MN2) | 0.585 V, 81 mV/dec | 0.672 V, 73 mV/dec | 0.483 V, 95 mV/dec |
| sg13_hv_nmos 44/0.6 (shunt) | 0.616 V, 78 mV/dec | 0.689 V, 71 mV/dec | 0.525 V, 91 mV/dec |
| sg13_hv_pmos 7/0.45 (MP1) | 0.637 V, 89 mV/dec | 0.729 V, 81 mV/dec | 0.525 V, 103 mV/dec |
| sg13_hv_pmos 2/0.4 (mirror) | 0.620 V, 88 mV/dec | 0.718 V, 80 mV/dec | 0.501 V, 101 mV/dec |

The zero-temperature-coefficient point of the two-device stack, where the 0 C and 70 C curves of the same process corner cross, is 464 nA at 2.74 V (tt), 451 nA at 2.86 V (ss) and 482 nA at 2.62 V (ff). A single stack device crosses at 495 nA and 1.24 V (tt).


## Limiter

The limiter is drawn by `layout/limiter.py`. Figures of the first cut and of the attempts made before the limiter was drawn come from the schematic with estimated wire loads, and each table says which.

### Circuit

The topology is the first cut's: R_det and a stack of diode-connected devices, MP1 into R1, MN2 into a PMOS mirror against R2, and the NMOS shunt. The sizes and two parts changed, for the reasons below.

| Part | First cut | Now | Reason |
|---|---|---|---|
| R_det | 8 rhigh units of 0.5/90 um, 2.3 MOhm | 7 units, 2.0 MOhm | With the lower trip current, DET must rise further after a rail step before the limiter lets go. Eight units gave 1.2 uA to 1.3 uA in the step row with wire loads sized from the first extraction. |
| Stack | two sg13_hv_nmos 0.3/11.3 | sg13_hv_nmos 0.3/5.4 over sg13_hv_pmos 0.3/6 in its own n-well on MID | The PMOS has no body effect and rises with temperature above its zero-TC current. The knee's drift at 10 uA over 0 C to 70 C falls from 57 mV to 5 mV, and the span over the nine corners from 1.373 V to 1.312 V. |
| R1 | 110 kOhm (0.5/34) | two R_det units, 580 kOhm | MN2 now takes over near 1 uA of MP1 current, so MP1 stays in weak inversion and the stretch from 1 uA to 10 uA shrinks. Built from R_det's own unit, the trip current tracks the detector current over the resistor corner. |
| MP1 | 7/0.45 | 7.78/0.5 | The rated length with W/L kept. Its threshold is higher at the longer length, which lifts the knee by about 20 mV at tt (knee bench, schematic, against a copy with MP1 at 7/0.45). |
| MN2 and Rs2 | 2/0.45 over 11 kOhm | 4/0.6 over 9.7 kOhm (0.5/3) | A little more gain in the second stage. It was 3/0.45 until the rated lengths (section Device ratings). |
| S2 bypass | none | sg13_hv_nmos 15/20 used as a capacitor on S2, about 0.37 pF | The larger R1 moves the N1 pole down to about 25 MHz. Bypassing Rs2 near the crossover returns that phase, and the node forgets a surge within about 10 ns. It was 20/20 until the shunt was widened, whose higher crossover at 10 mA wants the zero higher. |
| Mirror | 1:10, 2/20 um | 1:8, MP3 3.75/0.5 and MP4 30/0.5 in 3.75 um fingers | Its off-current counts in the step row. The pair was scaled together from 2/16 um so that MP4 stays saturated at 20 mA on the slow corner, and from 3/0.4 and 24/0.4 to the rated length. |
| R2 | 5.5 kOhm (0.5/1.7) | 4.2 kOhm (0.5/1.2) | Gate pole near 200 MHz on the 60 um shunt's gate (113 fF at tt). It was 5.0 kOhm on the 32 um shunt. |
| Shunt | 44/0.6, 11 fingers | 60/0.6, drawn as 15 single-finger devices of 4 um | Sinks 20 mA on the slow corner with its gate 0.567 V below the rail. It was 32 um, which left MP4 in triode above 13 mA at slow. L stays 0.6 um for the rating. |

R_det and R1 are one array of nine equal rhigh units in common-centroid order (D D D R D R D D D) with a dummy at each end. R2, Rs2 and the trim units are short rhigh units of the same width beside it. The stack is one NMOS and one PMOS in separate wells, so it has no pair to place about a common centroid. The mirror is interdigitated with MP3 in the middle of MP4's fingers.

### Headroom at twice the rated surge

With the 32 um shunt, MP4 left saturation above 13 mA at the slow corner (vds 0.316 V against a vdsat of 0.910 V at 20 mA), the gate stopped 0.32 V below the rail, and the rail reached 4.436 V at 20 mA on the schematic and 4.282 V at tt in the extracted 20 mA surge. The limiter is now sized so that 20 mA at the slow corner needs a gate at least 0.5 V below the rail with MP4 saturated. The 1:8 ratio, MN2 and its degeneration, and the detector stay, because the step current 200 ns after the step is (1 + ratio) times MN2's current.

Each attempt below was run with `signoff sim signoff/outlim.toml BENCH --corner tt,slow,fast --samples 0`, on the schematic (`--schematic`) unless it says extracted. Sizes are shunt width, R2 length (rhigh, 0.5 um wide), MP3/MP4 widths and the S2 bypass width (L of 20 um). Figures are tt / slow / fast. Headroom is `gate_headroom_20ma_v` of the knee bench, and PM is the phase margin at 10 mA unless 1 mA is named.

| # | Sizes | Headroom at 20 mA | PM | Step | Result |
|---|---|---|---|---|---|
| 0 | 32 um, 1.5 um, 2/16, 20 (before) | 0.348 / 0.316 / 0.433 V | 79.8 / 69.2 / 95.6 deg | 0.318 / 0.274 / 0.458 uA | rail at 20 mA on the slow corner 4.436 V |
| 1 | 60 um, 1.05 um, 4/32, 20 | 0.571 / 0.582 / 0.585 V | 45.8 / 40.1 / 59.0 deg | 0.433 / 0.374 / 0.593 uA | slow margin missed |
| 2 | as 1 with 2/16 | 0.593 / 0.595 / 0.641 V | 47.8 / 40.3 / 63.0 deg | | MP4 not saturated |
| 3 | as 1 with 3/24 | | 46.6 / 40.1 / 60.4 deg | | slow margin missed |
| 4 | 32 um, 1.5 um, 4/32, 20 (mirror alone) | 0.21 / 0.19 / 0.26 V | 67.7 / 60.0 / 84.7 deg | | no headroom |
| 5 | 60 um, 1.5 um, 4/32, 20 | 0.520 / 0.539 / 0.513 V | 50.3 / 47.0 / 56.4 deg (1 mA 63.7 / 57.0 / 80.2) | | slow margin short of 55 |
| 6 | 60 um, 2/16, R2 2.0, 2.5 and 3.0 um | slow 0.517, 0.498, 0.484 V | slow 39.7, 30.0, 21.7 deg | | a larger R2 lowers the gate pole |
| 7 | 52 um, 2.0 um | 0.307 / 0.300 / 0.333 V | | | no headroom |
| 8 | 58 um, 3/24, R2 1.25, 1.5 and 1.75 um | slow 0.513, 0.491, 0.474 V | slow 50.6, 49.4, 44.1 deg | | |
| 9 | 58 um, 1.25 um, 3/24, bypass 14, 28 and 10 | | slow 55.5, 39.5, 52.6 deg (1 mA 57.4, 66.2, 53.7) | | the bypass zero must follow the 10 mA crossover |
| 10 | 56 um, 1.25 um, 3/24, 16 | slow 0.460 V | slow 55.3 deg (1 mA 59.4) | | headroom missed |
| 11 | 60 um, 3/24, R2 1.25 um with bypass 16, 1.1 um with 16, 1.25 um with 14, 1.4 um with 14 | slow 0.563 V (first) | 55.5 / 54.3 / 62.7 deg (first), slow 50.1, 54.5, 48.9 deg | | |
| 12 | 60 um, 1.25 um, 4/32, 16 | | 54.9 / 53.2 / 61.5 deg (worst of 1 and 10 mA) | 0.436 / 0.376 / 0.596 uA | model error at most 9.6 mV |
| 13 | 60 um, 1.2 um, 4/32, 15 | 0.555 / 0.568 / 0.562 V | 55.1 / 53.7 / 63.6 deg; extracted 56.8 / 54.9 / 62.0 deg | extracted tt 0.702, fast 0.828 uA | 10 mA and 20 mA surge at slow 3.317 V and 3.347 V |
| 14 | as 13, one size at a time | | | mirror scaling about +0.1 uA, shunt and bypass under 0.01 uA | source of the step current |
| 15 | 60 um, 1.2 um, 3/24 in 16 fingers of 1.5 um, 17 (extracted) | | 56.5 / 55.6 / 62.0 deg | 0.662 / 0.636 / 0.786 uA | system peak 3.455 / 3.529 / 3.390 V; bypass 15 and 20, R2 1.35 and 1.05 um gave 55.0, 54.7, 52.4 and 53.3 deg at slow |
| 16 | 60 um, 1.2 um, 3/24 in 8 fingers of 3 um, 15 (extracted, final) | 0.558 / 0.567 / 0.571 V | 56.4 / 55.0 / 62.2 deg | 0.585 / 0.560 / 0.710 uA | every row met; bypass 17 and 19 gave 54.7 and 53.6 deg at slow |

MP4's drain-source voltage at 20 mA in the final sizing (schematic operating point) is 0.571 V against a vdsat of 0.481 V at slow and 0.560 V against 0.550 V at tt. At fast MP4 is in triode at 20 mA (0.572 V against 0.687 V), where the rail at 20 mA is 3.231 V. R2 sits below the square-root estimate of 3.8 kOhm because 1.05 um and 1.35 um both gave less phase margin on the extracted limiter. In 16 fingers of 1.5 um the mirror put more capacitance on M3 and DRIVE and read about 0.08 uA more step current than in 8 fingers of 3 um.

### Knee

From `make crossings` for the six crossings and `signoff sim signoff/outlim.toml knee --corner tt,slow,fast` for the three corners (knee bench, limiter alone, extracted, code 2'b10, nominal sample, 60 um shunt), in volts. Headroom is the shunt gate's distance below the rail at 20 mA.

| Corner | 1 uA | 10 uA | 1 mA | 10 mA | 20 mA | 1 uA to 10 mA | Headroom at 20 mA |
|---|---|---|---|---|---|---|---|
| tt | 3.029 | 3.072 | 3.155 | 3.205 | 3.248 | 0.176 | 0.558 |
| slow (ss, 0 C, wcs) | 3.193 | 3.219 | 3.280 | 3.317 | 3.350 | 0.124 | 0.567 |
| fast (ff, 70 C, bcs) | 2.857 | 2.946 | 3.083 | 3.161 | 3.231 | 0.304 | 0.571 |
| ss, 70 C, wcs | 3.114 | 3.162 | 3.258 | 3.319 | 3.427 | 0.205 | 0.363 |
| ff, 0 C, bcs | 2.935 | 2.987 | 3.070 | 3.118 | 3.152 | 0.183 | 0.739 |
| tt, bcs | 3.184 | 3.265 | 3.364 | 3.421 | 3.464 | 0.237 | 0.798 |
| tt, wcs | 2.908 | 2.940 | 3.013 | 3.058 | 3.105 | 0.150 | 0.401 |
| ss, 0 C, bcs | 3.457 | 3.541 | 3.624 | 3.672 | 3.709 | 0.215 | 0.967 |
| ff, 70 C, wcs | 2.560 | 2.608 | 2.710 | 2.772 | 2.980 | 0.212 | 0.283 |

The span of review row R14 on the locked corners, the rail at 10 mA on the slow corner minus the rail at 1 uA on the fast corner, is 0.460 V on the nominal sample. Over the three corners and the six crossings it is 1.112 V, against 1.0 V. The first cut had 0.719 V and 1.373 V, and the 32 um shunt 0.472 V and 1.124 V. The wider shunt left the 1 uA and 10 uA points within 1 mV and lowered the 10 mA point by 16 mV at tt, 12 mV at slow and 30 mV at fast. The headroom at 20 mA is below 0.5 V only where the MOS and resistor corners add (0.36 V at ss, 70 C with wcs and 0.28 V at ff, 70 C with wcs), and the rail at 20 mA stays at or below 3.709 V at every crossing.

### Sign-off figures

From the sign-off run in the CI run of commit c57709a, limiter extracted alone in the leakage, step and stability benches and the whole top cell extracted in the surge and system benches, except where a row names another run.

| Figure | tt | slow | fast | Limit or target |
|---|---|---|---|---|
| Idle current at 2.6 V, worst of 100 samples | 0.191 uA | 0.135 uA | 0.345 uA | limit 1 uA |
| Idle current at 2.6 V, worst of 300 samples (`signoff sim signoff/outlim.toml leakage --samples 300`, 32 um shunt) | 0.193 uA | 0.137 uA | 0.352 uA | target 0.5 uA |
| Current 200 ns after the 1.0 V to 2.6 V step | 0.585 uA | 0.560 uA | 0.710 uA | limit 1 uA |
| Phase margin at 1 mA, crossover | 62.4 deg, 10.1 MHz | 55.0 deg, 10.8 MHz | 79.4 deg, 8.0 MHz | |
| Phase margin at 10 mA, crossover | 56.4 deg, 28.7 MHz | 55.1 deg, 27.1 MHz | 62.2 deg, 27.2 MHz | |
| Phase margin, worst of the two | 56.4 deg | 55.0 deg | 62.2 deg | limit 45 deg, target 60 deg (55 deg for the 20 mA sizing) |
| Surge peak and settled rail, 10 mA (no overshoot) | 3.204 V | 3.317 V | 3.161 V | limits 3.8 V and 3.6 V, target 3.5 V |
| Shunt gate at the end of the 10 mA surge | 1.91 V | 1.97 V | 1.89 V | |
| Surge peak and settled rail, 20 mA (no overshoot) | 3.247 V | 3.350 V | 3.231 V | limit 3.8 V on the peak |
| Shunt gate at the end of the 20 mA surge | 2.69 V | 2.78 V | 2.66 V | |
| Quiescent current of the whole IP | 413.2 nA | | 558.6 nA | limit 500 nA at tt, target 400 nA |
| System bench, settled rail | 3.202 V | 3.318 V | 3.158 V | limit 3.6 V |
| System bench, rail peak during the surge | 3.463 V | 3.526 V | 3.390 V | limit 3.8 V |
| System bench, ripple at the end of the surge, peak to peak | 335 mV | 327 mV | 347 mV | |

The quiescent target of 400 nA is missed by 13 nA. The detector's seven units draw 162 nA at 2.5 V on the typical corner (knee bench curve), against 150 nA in the plan's budget, and eight units fail the step row. The phase margin at slow misses the plan's 60 degree target and meets the 55 degrees aimed at for the 20 mA sizing with no margin to spare, while the locked 45 degrees holds by 10 degrees.

### Sensitivity

From `make sensitivity RUN=NAME` (knee bench on `crossings/outlim.toml`, one factor at a time against tt, and 100 mismatch samples at tt). Each factor row gives the difference in volts; the mismatch row gives one sigma. The first cut and the attempts were run the same way on the schematic with estimated wire loads (`signoff sim crossings/outlim.toml knee --schematic`), the final limiter on its extracted layout.

| Run | Factor | 1 uA | 10 uA | 1 mA | 10 mA |
|---|---|---|---|---|---|
| first cut | rail at tt | 3.013 | 3.245 | 3.362 | 3.437 |
| | process, ss minus ff at 27 C | +0.500 | +0.548 | +0.550 | +0.553 |
| | temperature, 0 C minus 70 C at tt | +0.129 | +0.057 | 0.000 | -0.037 |
| | resistor corner, bcs minus wcs at tt | +0.241 | +0.352 | +0.402 | +0.424 |
| | mismatch, sigma at tt | 9.0 mV | 9.4 mV | 11.4 mV | 13.2 mV |
| detector attempt (NMOS over PMOS stack, first-cut amplifier) | rail at tt | 2.970 | 3.199 | 3.313 | 3.388 |
| | process | +0.501 | +0.547 | +0.549 | +0.552 |
| | temperature | +0.080 | +0.005 | -0.053 | -0.091 |
| | resistor corner | +0.237 | +0.348 | +0.398 | +0.420 |
| | mismatch | 10.1 mV | 10.4 mV | 12.2 mV | 13.9 mV |
| amplifier attempt (first-cut stack, R1 530 kOhm, S2 bypass) | rail at tt | 3.007 | 3.052 | 3.125 | 3.183 |
| | process | +0.521 | +0.533 | +0.531 | +0.531 |
| | temperature | +0.137 | +0.110 | +0.072 | +0.034 |
| | resistor corner | +0.265 | +0.314 | +0.338 | +0.349 |
| | mismatch | 9.0 mV | 9.0 mV | 9.6 mV | 10.4 mV |
| both together (the last two attempts, R_det of 8 units; wire loads from the first extraction) | rail at tt | 2.964 | 3.008 | 3.080 | 3.138 |
| | process | +0.521 | +0.533 | +0.531 | +0.530 |
| | temperature | +0.087 | +0.060 | +0.022 | -0.017 |
| | resistor corner | +0.260 | +0.309 | +0.332 | +0.343 |
| | mismatch | 10.0 mV | 10.0 mV | 10.5 mV | 11.2 mV |
| R_det of 7 units, R1 from two R_det units (wire loads from the first extraction) | rail at tt | 3.028 | 3.072 | 3.145 | 3.202 |
| | process | +0.534 | +0.545 | +0.542 | +0.542 |
| | temperature | +0.079 | +0.051 | +0.012 | -0.024 |
| | resistor corner | +0.276 | +0.325 | +0.349 | +0.361 |
| | mismatch | 9.9 mV | 10.0 mV | 10.1 mV | 10.6 mV |
| final detector, extracted, 32 um shunt (`make sensitivity RUN=final`) | rail at tt | 3.028 | 3.072 | 3.152 | 3.221 |
| | process | +0.534 | +0.545 | +0.542 | +0.541 |
| | temperature | +0.079 | +0.051 | +0.009 | -0.042 |
| | resistor corner | +0.276 | +0.325 | +0.350 | +0.360 |
| | mismatch | 8.8 mV | 8.9 mV | 10.1 mV | 11.6 mV |

The process corner moves every point by about 0.53 V and does not change with the detector, because the three threshold voltages in the knee (the stack's two and MP1's) all move the same way from ss to ff. The resistor corner moves the 10 mA point by 0.36 V to 0.42 V, and the detector attempts moved it by no more than 0.02 V: a stack in weaker inversion follows rhigh less, but its threshold drift with temperature returns by about the same amount, as review case C7 predicted. A fit of the knee over the nine corners gave 0.28 V for half the process spread, 0.18 V to 0.21 V for half the resistor spread plus half the temperature spread in every stack that was tried, and a 0.01 V to 0.03 V fit error. What did change is the width of the transition, from 0.42 V to 0.18 V at tt, so the span fell by the same amount. Mismatch is about 10 mV at one sigma and matters little beside the corners.

### Attempts on the span and the crossings

Detector, on the first-cut amplifier (schematic with the first cut's estimated wire loads; knee on the nine corners, locked rows at tt, slow and fast):

| Stack | Span over nine corners | Surge settled, tt / slow / fast | Idle, worst of 100 at fast | Step at fast | Phase margin at slow |
|---|---|---|---|---|---|
| first cut, 2 x NMOS 0.3/11.3 | 1.373 V | 3.437 / 3.527 / 3.445 V | 0.401 uA | 0.648 uA | 55.4 deg |
| 2 x NMOS 0.5/6, R_det 0.86 MOhm | 1.424 V | 3.445 / 3.539 / 3.454 V | 0.854 uA | 0.889 uA | 60.6 deg |
| 3 x NMOS 1.59/2, a stiffer DET | 1.307 V | 3.393 / 3.656 / 3.133 V | 0.696 uA | 0.811 uA | 51.1 deg |
| 2 x PMOS 0.3/6, each in its own well | 1.340 V | 3.444 / 3.476 / 3.558 V | 0.332 uA | 0.662 uA | 57.7 deg |
| NMOS 0.3/5.4 over PMOS 0.3/6, well on MID | 1.312 V | 3.388 / 3.460 / 3.431 V | 0.428 uA | 0.706 uA | 52.1 deg |

The wide two-device stack drew 403 nA at 2.5 V on its own and would break the quiescent row. The three-device stack missed the slow surge row. A PMOS with its well on DET moved the step current from 0.74 uA to 1.65 uA as the well capacitance went from 8 fF to 16 fF, so the well went to MID.

Amplifier, on the first-cut stack (schematic with the first cut's estimated wire loads). Transition is the rail rise from 1 uA to 10 mA at tt / slow / fast.

| Change | Transition | Phase margin at 1 mA / 10 mA, tt, slow, fast | Step at fast |
|---|---|---|---|
| first cut | 0.424 / 0.326 / 0.637 V | 75/60, 66/55, 92/68 deg | 0.65 uA |
| R1 385 kOhm with a 150 kOhm and 0.7 pF lag on N1 | 0.201 / 0.141 / 0.337 V | 80/65, 72/59, 87/76 deg | 180 uA |
| R1 385 kOhm alone (review case C11) | 0.201 / 0.141 / 0.337 V | 57/39, 47/33, 76/51 deg | 0.81 uA |
| R1 227 kOhm | 0.284 / 0.210 / 0.448 V | 66/50, 57/44, 84/60 deg | 0.72 uA |
| R1 385 kOhm, 32 um shunt | 0.218 / 0.154 / 0.365 V | 61/53, 51/45, 81/70 deg | 0.79 uA |
| R1 385 kOhm, 20/20 bypass on S2 | 0.201 / 0.141 / 0.337 V | 72/62, 67/55, 84/71 deg | 0.80 uA |
| R1 480 kOhm with the bypass | 0.172 / 0.119 / 0.297 V | 66/57, 61/51, 80/66 deg | 0.87 uA |
| 20 kOhm source resistor on MP1, R1 530 kOhm | 0.297 / 0.229 / 0.460 V | 78/74, 70/68, 94/88 deg | 0.74 uA |
| MP1 14 um or 10 um wide | 0.158 / 0.110 / 0.283 V (14 um) | above 60 deg | 4.90 or 1.43 uA |
| mirror 1:15 with R2 3.6 kOhm | 0.179 / 0.127 / 0.309 V | above 63 deg | 1.28 uA |
| mirror 1:10, 24/24 bypass, 32 um shunt | 0.167 / 0.117 / 0.294 V | 67/71, 61/64, 81/89 deg | 0.92 uA |
| mirror 1:8, 44 um shunt | 0.167 / 0.117 / 0.287 V | 67/51, 62/49, 80/60 deg | 0.81 uA |
| R1 530 kOhm, MN2 3/0.45, Rs2 9.7 kOhm, 20/20 bypass, mirror 1:8, 36 um shunt | 0.176 / 0.125 / 0.304 V | 66/67, 60/62, 80/82 deg | 0.79 uA |

Only a larger R1 steepened the stretch from 1 uA to 10 uA. A slow path for the static gain failed the step row, because the 10 mA burst during the rail step charges the slow node, which then holds N1 up for about 375 ns. A source resistor on MP1 costs gain in weak inversion, and a wider MP1 shifts the whole curve down into the step row. Review case C3 does not appear in this circuit: an open-loop probe gives a source-gate to rail ratio of about 0.58 at DC and 0.5 to 0.7 up to 50 MHz, because MP1's gate-source capacitance couples DET to the rail.

Both together, then sized for the drawn limiter (the first three rows on the schematic with wire loads sized from the first extraction, the last three on the extracted limiter):

| Step | Span over nine corners | Step, tt / slow / fast | Phase margin at slow |
|---|---|---|---|
| NMOS over PMOS stack with the last amplifier above | 1.087 V | 1.20 / 1.33 / 1.32 uA | 50.3 deg |
| R_det of 7 units | 1.113 V | 0.57 / 0.56 / 0.69 uA | 51.5 deg |
| R1 from two R_det units | 1.108 V | 0.58 / 0.57 / 0.70 uA | 51.3 deg |
| drawn and extracted | 1.108 V | 0.67 / 0.67 / 0.78 uA | 59.0 deg |
| 32 um shunt | 1.115 V | 0.66 / 0.66 / 0.77 uA | 60.1 deg |
| common-centroid resistor array, shunt wiring for 10 mA, R2 5.0 kOhm | 1.124 V | 0.53 / 0.50 / 0.65 uA | 60.2 deg |

Raising the knee did not help the step row: with the stack NMOS at 7 um and 9 um long, the slow step current stayed at 1.29 uA and 1.31 uA, because the shunt is fully on for about 150 ns after the step and the row reads the tail of its turn-off, which the recovery of DET sets.

### Knee mismatch

From `make knee-mismatch RUN=final` (knee bench, 100 samples, extracted, 32 um shunt). The wider shunt moves the 1 uA point by under 1 mV, so its ranges stand; the 10 mA points now sit 12 mV (slow) and 30 mV (fast) lower on the nominal sample.

| Corner | 1 uA, range | 1 uA, sigma | 10 mA, range | 10 mA, sigma |
|---|---|---|---|---|
| slow (ss, 0 C, wcs) | 3.167 V to 3.217 V | 8.4 mV | 3.305 V to 3.353 V | 10.5 mV |
| fast (ff, 70 C, bcs) | 2.826 V to 2.886 V | 9.9 mV | 3.157 V to 3.220 V | 14.2 mV |

### Budgets of the plan

| Budget | Limit | Figure | Run |
|---|---|---|---|
| Rail at 10 mA (slow) minus rail at 1 uA (fast, worst sample) | at most 0.9 V | 0.515 V (0.527 V with the 32 um shunt, less the 12 mV that the 10 mA point fell at slow) | `make knee-mismatch` and the knee bench |
| The same over the three corners and six crossings, nominal | at most 1.0 V | 1.112 V, missed | `make crossings` and the knee bench |
| Rail rise from 1 uA to 10 mA | at most 0.3 V | 0.175 V, 0.123 V and 0.305 V at tt, slow and fast, missed at fast | knee bench at commit 83b99b4 |
| Knee (10 uA), fast, worst of 100 samples | at least 2.9 V | 2.914 V | `make knee-mismatch` |
| Knee, slow | at most 3.35 V | 3.238 V | knee bench at commit 83b99b4 |
| Rail rise from knee to 10 mA | at most 0.15 V | 0.130 V, 0.097 V and 0.206 V at tt, slow and fast, missed at fast | knee bench at commit 83b99b4 |
| Limiter current at 2.6 V, fast, worst sample | at most 0.6 uA | 0.328 uA | sign-off run of commit f1f8b6c |
| Limiter current at 2.5 V, typical | at most 150 nA | 162 nA, missed | knee bench curve at tt, 60 um shunt, before the rated lengths |
| Phase margin | at least 45 deg, 60 targeted | 50.2 deg at slow, missed (55.0 deg before the rated lengths, 60.2 deg with the 32 um shunt) | sign-off run of commit f1f8b6c |

The knee-current and R_det times C_DET budgets were replaced by the quiescent and step rows (review case C11).

### Extraction

The extracted DET carries 10.7 fF, 3.7 fF of it to VSS, and the step row is sensitive to it: in the first floorplan of the first-cut limiter DET had 21 fF and the fast step read 1.17 uA. The MID n-well's junction to the substrate (14.1 um2, 21.4 um of perimeter) is not in the extracted netlist. Adding 5 fF, 10 fF and 20 fF from MID to VSS to the extracted step decks of the limiter with the 32 um shunt gave 0.57, 0.63 and 0.79 uA at tt, 0.55, 0.62 and 0.81 uA at slow, and 0.69, 0.74 and 0.88 uA at fast, so the row holds with that junction.

Every trim code acts. `make trim` on the limiter with the 32 um shunt at tt gave a surge settled rail of 3.303 V, 3.263 V, 3.221 V and 3.181 V for codes 00, 01, 10 and 11 (about 41 mV a step), and an idle current at 2.6 V of 0.175 uA, 0.180 uA, 0.187 uA and 0.193 uA.

## Rectifier

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Rail at 100 uA from a 2.0 V input | 1.552 V | 1.555 V | 1.549 V | CI run of commit f1f8b6c, startup |
| Zero crossings of LA to LB per coil cycle, last 10 cycles | 2 | 2 | 2 | CI run of commit f1f8b6c, startup |
| Power-good rise from a discharged rail | 7.10 us | 9.22 us | 5.49 us | CI run of commit f1f8b6c, startup |
| Rail before and 5 us after the 10 mA surge | 1.5519 V, 1.5520 V | 1.5551 V, 1.5552 V | 1.5487 V, 1.5487 V | CI run of commit f1f8b6c, system |
| Rail's ripple in the surge at 6.78 / 13.56 / 27.12 MHz, peak | 114 / 61 / 4 mV | 105 / 61 / 9 mV | 118 / 64 / 6 mV | CI run of commit f1f8b6c, system |

The whole top cell is extracted in these runs. Before the rated lengths, with the leaves extracted one by one, it rose at 6.96 us, 8.63 us and 5.41 us, and with only the limiter extracted at 5.96 us, 7.49 us and 4.44 us.

The bridge is 108/0.6 um NMOS and 250/0.5 um PMOS switches, wider than the planned 40 um to 80 um. They were sized as 80/0.45 um and 200/0.4 um, and were lengthened to the kit's rated lengths with W scaled by the same factor, which kept the loaded rail within 1 mV (section Device ratings). The sizing below was done at the shorter lengths. The fast loaded rail misses the 1.55 V budget by about 1 mV. A fully cross-coupled bridge cannot give much more, because the clean rail is capped just below pi/4 times 2.0 V (1.571 V) and the rest is lost to harmonic current through the switch resistance. Loaded-rail attempts at the fast corner, from a rectifier-only deck with a 100 uA current load while sizing:
1. The planned 40 um to 80 um: 1.62 V to 1.84 V, but only by chattering at 6 to 10 crossings per cycle, so counted as failed.
2. 60 um to 100 um NMOS with 160 um to 240 um PMOS: clean, 1.5504 V to 1.5513 V.
3. 120/300 um to 200/500 um: 1.5514 V, 1.5503 V and 1.5485 V, no gain over 80/200 um.

From the same rectifier-only decks: the rail falls from 3.2 V back to within 50 mV of its loaded value in 1.1 us (tt), 1.5 us (slow) and 1.1 us (fast). With the 2.0 V input running, the bridge draws 2.00 mA, 1.18 mA and 1.48 mA back from a rail held at 2.0 V, and 1.45 mA, 0.95 mA and 1.44 mA from a rail held at 3.5 V (tt, slow, fast). This back-current is what returns the rail within 5 us after a surge, and it is the defect that active diodes remove.

### Half-carrier ripple in a surge

In the system bench's surge (2.0 V coil peak, 15 kOhm load, 10 mA into VSTORE) the rail's largest ripple component is at 6.78 MHz, half the carrier. The bench prints the rail's peak amplitude at 6.78 MHz, 13.56 MHz and 27.12 MHz, projected onto each component's sine and cosine over the last two 6.78 MHz cycles of the surge (`surge_ripple_half_mv`, `surge_ripple_carrier_mv`, `surge_ripple_double_mv`). The bridge sets it, not the limiter. Three diagnostic benches take the case apart (`make ripple`, outside CI, judging no row):

- `ripple_clamp`: the system bench's surge with a behavioural clamp (5 mV knee, 0.5 Ohm above it) in place of the limiter, so no loop and no recovery remain.
- `ripple_bridge`: the rectifier, the pin diodes and the tank alone, the rail held at 3.2 V through 0.1 Ohm with 1 nF.
- `ripple_limiter`: the limiter alone on 1 nF, fed with the rectifier's current from the clamp bench (8.4 mA plus 6.2 mA at 13.56 MHz plus 2.6 mA at 27.12 MHz), then with its average only, then with 13.2 mA at 6.78 MHz added.

`make ripple` at commit 197efaa (extracted leaves, with the rated lengths; run with `-j 3`), peak amplitudes:

| Case | Quantity | tt | slow | fast |
|---|---|---|---|---|
| Clamp at 3.2 V, rail settled at 3.171 / 3.181 / 3.169 V | rail at 6.78 / 13.56 / 27.12 MHz | 46.2 / 20.0 / 12.9 mV | 33.7 / 10.3 / 11.6 mV | 48.5 / 21.6 / 13.2 mV |
| Clamp at 3.2 V | rectifier current at 6.78 / 13.56 MHz | 13.2 / 6.3 mA | 12.6 / 6.4 mA | 13.3 / 6.3 mA |
| Bridge alone, rail at 3.2 V | rail current at 6.78 / 13.56 MHz | 14.3 / 6.5 mA | 13.2 / 6.3 mA | 14.5 / 6.6 mA |
| Bridge alone, rail at 3.2 V | average rail current | -1.58 mA | -1.52 mA | -1.61 mA |
| Limiter alone, the rectifier's feed | rail at 6.78 / 13.56 / 27.12 MHz | 0.0001 / 39.2 / 15.2 mV | 0.0001 / 42.4 / 15.9 mV | 0.0000 / 39.3 / 15.5 mV |
| Limiter alone, the feed's average only | every component | under 1e-8 mV | under 1e-8 mV | under 1e-8 mV |
| Limiter alone, 13.2 mA at 6.78 MHz added (commit 0bd0058, before the rated lengths) | rail and gate at 6.78 MHz | 114 mV, 1.43 V | 114 mV, 1.49 V | 121 mV, 1.33 V |

The clamp bench at commit 0bd0058 with the clamp set to the limiter's settled rail (`--at clamp_level=3.24`, `3.35` and `3.19`) gave 45.0, 25.6 and 53.0 mV at 6.78 MHz, so the clamp's level changes little.

With the clamp and with the bridge alone the latch flips once per coil cycle (zero crossings of LA to LB), where the startup bench sees two. The limiter alone makes no half-carrier component from any feed without one, and it does not oscillate on its average current. Fed with the bridge's 6.78 MHz current, it reproduces the system bench's rail and gate amplitudes.

The mechanism was read from the tt waveforms of the system deck at commit 0bd0058, before the rated lengths (the slow and fast flip phases match). While the bridge back-conducts, its switches measure about 33 Ohm (PMOS) and 24 Ohm (NMOS) at 17 mA, which damps the tank's series resonance to a Q of about 2, so the 2.0 V EMF drives only about 20 mA to 25 mA, near the back-current at which the latch crosses over. The latch holds one state for about 1.63 coil cycles and the other for about 0.37. In the long state the tank current passes a back lobe (about -17 mA), a charging lobe (+24 mA, the coil pin about 0.5 V above the rail) and a second back lobe (about -20 mA), which flips the latch. The short state ends on the next back lobe. The pattern repeats every two coil cycles, so the rail gets one charging lobe per two coil cycles and is drawn back in between. The bridge bench at tt, swept with `--at` at commit 0bd0058, shows where it starts: at a 2.0 V peak, a rail of 2.6 V flips twice per cycle with no 6.78 MHz current, and rails from 2.8 V to 3.6 V flip once, so the pattern appears once the rail is more than about 1.3 times the open-circuit peak. That is why a strong field that the limiter clamps alone (6 V and 8 V peaks) ripples at 27.12 MHz with no half-carrier component.

The limiter's part is the amplitude. Its gate falls to about 0.4 V while the rail is drawn down, and it must swing up by about 2.7 V at each charging lobe, so the rail overshoots to the system peak where the clamp holds it about 0.2 V lower. At 6.78 MHz the limiter gives the rail about 8.6 Ohm, against about 3.6 Ohm for the clamp and 23.5 Ohm for the 1 nF alone. A faster limiter would lower the amplitude, but with the stiff clamp the largest component is still at 6.78 MHz, so no limiter mend moves it to a multiple of the carrier, and none was tried. The active-diode mode removes the back-conduction and with it the pattern. The datasheet states the ripple with its figures from the sign-off run.

### Field strength

The field bench (`benches/field.sp`, `make field`) drives the unloaded circuit from open-circuit coil peaks of 3 V to 9 V in 1 V steps, starting near the clamp, and averages the rail over the last 20 coil cycles of 8 us. It also takes, over the same cycles, the largest voltage between the pins that a drain and source can span (VSTORE, LA and LB to VSS, VSTORE to LA and LB) and, for the gates, the same with the difference of the coil pins added, which is the rectifier's gate-drain voltage. It interpolates the fields at which the rail reaches 3.6 V on average, a drain-source pair the 5.3 V breakdown and a gate pair the 3.3 V rating. Every device of the rectifier, the pin diodes and the shunt sits between two of these pins, and the other blocks' inner nets lie between VSTORE and VSS, so these pairs bound the drain-source voltage of every device in a steady field. A run that stops early or a measure that fails prints no figure.

The bench converts a coil peak to a field with a reference coil of 1.5 uH: four square turns of 42.5 mm, 40.5 mm, 38.5 mm and 36.5 mm on a side (0.5 mm track, 1 mm pitch), 43 mm outside and 36 mm inside. The modified Wheeler expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, 1999, section II-A), gives it 1.49 uH. Its turns enclose 6.261e-3 m2 together, so a field of H A/m (rms, as ISO/IEC 15693 and 14443 state it) at 13.56 MHz induces sqrt(2) 2 pi f mu0 6.261e-3 H, 0.948 V of open-circuit peak per A/m. A coil with another turns-area product scales every field figure by the ratio of the two.

`make field` at commit 29f9201 (whole top cell extracted):

| Figure | tt | slow | fast |
|---|---|---|---|
| Coil peak and field at which the rail reaches 3.6 V on average | 6.43 V, 6.78 A/m | 6.51 V, 6.87 A/m | 6.32 V, 6.67 A/m |
| Coil peak and field at which a drain-source pair reaches 5.3 V | 7.76 V, 8.18 A/m | 7.68 V, 8.10 A/m | 7.72 V, 8.14 A/m |
| Coil peak and field at which a gate pair reaches 3.3 V | 3.61 V, 3.81 A/m | 3.58 V, 3.77 A/m | 3.62 V, 3.82 A/m |
| Rail at a 6 V peak | 3.382 V | 3.395 V | 3.432 V |
| Rail, largest drain-source and gate voltage at a 9 V peak | 4.98 V, 6.13 V, 7.11 V | 4.85 V, 6.15 V, 7.15 V | 5.06 V, 6.18 V, 7.08 V |
| Coil current at a 9 V peak, peak to peak | 154 mA | 138 mA | 160 mA |

The gate pair that first reaches 3.3 V is the difference of the coil pins: each pin swings about 0.3 V to 0.5 V past the rail and past VSS while the bridge conducts, so the rectifier's gates see more than the rail. The drain-source pair that reaches 5.3 V first is a coil pin against VSS. Before the rated lengths the sweep gave 6.60 V at slow for the 3.6 V rail (`make field` at commit b5a08f6); the knee is now 20 mV higher.

### Later mode: active diodes

The specification names a cross-coupled rectifier, and every row is met with it, so this version keeps the bridge. A later mode replaces the PMOS pair with active diodes: comparator-driven PMOS switches that conduct only while the coil terminal is above the rail. They would lift the unloaded rail from about pi/4 of the peak towards the peak and stop the back-draw from the rail into the coil. With them the rail no longer returns after a surge through back-conduction, so the system bench's 5 us return guard must then be revisited, because today the rail returns only through the bridge's 0.95 mA to 2.0 mA of back-current.

## Pin protection

`pin_diodes` is the negative-surge path of the coil pins and the rail, built from devices that Magic extracts, because the kit's ESD diodes are not extracted. Each of LA, LB and VSTORE has a grounded-gate sg13_hv_nmos of 200/0.6 um in ten fingers (gate, source and body on VSS) and a 20 um square dantenna from VSS. A pin below VSS turns the clamp on as a MOS with the pin as its source and forward-biases its drain. LA and LB each have a 30 um square dpantenna to VSTORE for the positive path. The clamp's length is the rated 0.6 um, because its gate-drain sees the whole rail. The dantenna model carries about 550 Ohm of series resistance at 400 um2 (its `rs` scales with area), so the clamp carries most of the current.

The negative-surge bench (`benches/negative_surge.py`) starts the whole circuit from an initial condition (rail at 1.55 V, bridge latched, PGOOD high, 15 kOhm on VLOAD, 2.0 V field), draws 10 mA with 10 ns edges for 2 us out of one pin and runs on until PGOOD is high again, then 2 us more. It reads the extracted netlist, sorts the devices by their nets (the rectifier is every MOS whose gate is LA or LB, the pin diodes every dantenna, dpantenna and MOS with gate and source on VSS and drain on a pin, the shunt the widest NMOS group from VSTORE to VSS under one gate), saves their currents, and sums them. The rectifier's junction current is the sum of its devices' bulk currents (`ibe` of the kit's PSP devices, positive for a forward junction in NMOS and PMOS alike). Its rows run on VSTORE at tt, slow and fast in CI, and `make negative-surge` runs the three pins at one corner.

Out of LA or LB, the rectifier's own NMOS channel carries nearly all of the surge: its gate is the other coil pin, which sits near the rail or is driven there by the coil. The pin dips to about -0.65 V and the junctions carry a few nanoamps to 0.2 uA, so the rows hold with and without the pin diodes, except the ratio row, which has no pin diodes to compare with. Figures on the whole extracted top cell, 10 mA out of LA:

| Corner | Version | Lowest LA | Rectifier junctions | Pin diodes | Ratio | PGOOD return | Shunt after |
|---|---|---|---|---|---|---|---|
| tt | without pin diodes | -0.692 V | 7.16 nA | none | not printed | 0 us | 0.51 pA |
| tt | with pin diodes | -0.648 V | 5.14 nA | 77.1 uA | 6.7e-5 | 0 us | 0.51 pA |
| slow | without pin diodes | -0.696 V | 1.36 nA | none | not printed | 0 us | 0.02 pA |
| slow | with pin diodes | -0.665 V | 1.26 nA | 37.6 uA | 3.3e-5 | 0 us | 0.02 pA |
| fast | without pin diodes | -0.734 V | 641 nA | none | not printed | 0 us | 45 pA |
| fast | with pin diodes | -0.655 V | 186 nA | 214 uA | 8.7e-4 | 0 us | 45 pA |

"Without" is the top cell as drawn before the pin diodes (`signoff sim signoff/outlim.toml negative_surge --at pin=LA`, before they were placed), "with" the final top cell (same command, `-j 3` over the three corners). Out of LB at tt with the pin diodes: lowest LB -0.677 V, junctions 7.63 nA, pin diodes 73.7 uA, ratio 1.0e-4.

Out of VSTORE the storage capacitor empties in about 0.2 us, and the coil then feeds the rail through the bridge: the NMOS channel holds a coil pin near VSS and the PMOS drain junction of that pin conducts into the rail. That junction is in the rectifier's double-ringed well, and it shares the current with the pin diodes' dpantenna. The rail stays above -0.21 V (extracted, slow), so the clamp on VSTORE barely conducts. The ratio row is missed there, and it is listed in `signoff/pending`. Attempts, all on the dpantenna of each coil pin, on the schematic with the pin diodes (negative-surge bench while sizing, mean over the surge):

| dpantenna | tt | slow | fast |
|---|---|---|---|
| 30 um square | 0.954 | | |
| 60 um square | 0.147 | | |
| 75 um square | 0.072 | 0.152 | 0.077 |
| 100 um square | 0.030 | 0.059 | 0.045 |
| 120 um square | | 0.033 | |
| 130 um square | 0.015 | | |

The 100 um squares meet the row on the schematic, but they cost 7 mV of loaded rail at tt (1.5468 V against 1.5539 V, schematic) and 12 mV at fast (1.5431 V), about 8 pF on each coil pin. Drawn, a 100 um dpantenna fails the kit's rule that Metal1 wider than 30 um needs slits (Slt.c.M1), and the pin diodes grow to 374 um, where they run under the power-good channel's tracks to the bottom edge and short every port to VSS in LVS. The 30 um squares are the widest single diodes without slits, so they stay, and the extracted layout reads 1.97 (tt), 3.26 (slow) and 2.19 (fast) on the VSTORE ratio (extracted junction areas are larger than the schematic's). A lower-voltage positive path, for example a PMOS from each coil pin to the rail, was not tried.

The pin diodes' own configuration (`signoff/pin_diodes.toml`) draws 10 mA out of LA of the extracted block with the rail held at 1.55 V. The extracted block reads -0.945 V, -0.977 V and -0.902 V against -1.0 V, and the schematic -1.026 V, -1.054 V and -1.003 V, because Magic extracts each of the ten unshared drains with its own junction, about twice the area that the ng=10 schematic models. The row's margin therefore rests on the drawing.

### HBM-style discharge

The HBM-style bench (`benches/hbm.py`) discharges 100 pF charged to the level through 1.5 kOhm and 7.5 uH (about 10 ns of rise) into one pin against VSS, both polarities, with the circuit unpowered, every other pin open with 1 GOhm to VSS, and no storage capacitor or with 1 nF mounted. It prints each pin's peak, the largest drain-source and gate voltage of any MOS, and the peak current in each pin diode against a rating scaled by perimeter from the kit's diodevss_2kv (1.33 A per 58.08 um of perimeter, an assumption, because the kit states no current for its antenna diodes). The models have no snapback and no MOS breakdown, so above the junctions' 12 V the figures only show that the IP alone is far from a tester's levels. CI runs 1 kV into VSTORE at each corner (stretch rows on the drain-source voltage, at most 5.3 V, which gate nothing), and `make hbm` sweeps the pins and levels.

Largest drain-source or gate voltage of any MOS, `make hbm SIM_FLAGS=--schematic` at tt with the 100 um dpantennas:

| Level | LA or LB, + | LA or LB, - | VSTORE, + | VSTORE, - |
|---|---|---|---|---|
| 250 V, no capacitor | 10.5 V | 2.94 V | 9.2 V | 2.62 V |
| 250 V, 1 nF mounted | 7.98 V | 2.84 V | 6.99 V | 2.48 V |
| 500 V, no capacitor | 14.3 V | 4.79 V | 12.1 V | 3.86 V |
| 1 kV, no capacitor | 19.2 V | 7.7 V | 12.6 V | 6.2 V |
| 2 kV, no capacitor | 21.3 V | 10.8 V | no result | no result |

The worst devices are the rectifier NMOS and, for a discharge into VSTORE, the comparator's output stage. At 2 kV the three runs with the capacitor mounted stopped with "timestep too small" at about 20 ns, and the bare VSTORE discharge at +2 kV was stopped after 15 minutes. At 1 kV into VSTORE, on the extracted top cell with the 30 um dpantennas (sign-off bench, slow), VSTORE peaks at +16.5 V and -4.84 V, and the pin diodes carry 7.8 mA and 30.7 mA at the peak. The IP on its own holds a negative discharge of 250 V at every pin within its ratings and no positive one. The chip's pad ring must add a clamp from VSTORE to VSS that carries amperes, because the limiter sinks tens of milliamps, and low-resistance diodes from each coil pin to VSS and to the rail.

### Latch-up rings and current in the metal

Every guard ring is drawn by one function in `layout/draw.py` and tied to its net by a via row on every side, cut wherever a Metal2 drop crosses it. Each NMOS row of the rectifier has a ptap ring on VSS inside an ntap ring on VSTORE, its PMOS well an ntap ring on VSTORE inside a ptap ring on VSS, and an ntap collector strip on VSTORE runs along the rectifier's edge facing the limiter, tied by 44 cuts. Each pin-diode clamp sits with its dantenna in a ptap ring on VSS, and each dpantenna in an ntap ring on VSTORE inside a ptap ring. The rectifier is drawn finger by finger at 1.9 um (NMOS) and 1.3 um (PMOS) pitch, so that neighbouring strips of one net share a wide drop, and it still extracts 24 devices.

Current in the metal with 10 mA sunk continuously from one coil pin, against the kit's DC density (technology LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a cut on Via1 to Via4):

| Path | Average current | Drawn | Capacity |
|---|---|---|---|
| Rectifier NMOS shared drain or source drop | 2.5 mA | 1.63 um Metal2 | 3.26 mA |
| Rectifier NMOS end source drop | 1.25 mA | 0.76 um Metal2 | 1.52 mA |
| Rectifier NMOS Via1, per strip | 1.25 mA | 49 cuts | 19.6 mA |
| Rectifier NMOS Via2, per shared drop | 2.5 mA | 66 cuts | 26 mA |
| Rectifier PMOS shared drop | 1.25 mA | 1.08 um Metal2 | 2.16 mA |
| Rectifier PMOS end drop | 0.625 mA | 0.76 um Metal2 | 1.52 mA |
| Rectifier PMOS Via1 per strip, Via2 per drop | 0.625 mA, 1.25 mA | 61 cuts, 44 cuts | 24 mA, 17.6 mA |
| Rectifier tracks and stubs | 10 mA | 10 um Metal3 | 20 mA |
| Shunt drop, per strip (15 fingers) | 0.67 mA | 1.3 um Metal2 | 2.6 mA |
| Shunt Via1, per strip | 0.67 mA | 10 cuts | 4 mA |
| Shunt Via2, per drop | 0.67 mA | 3 cuts | 1.2 mA |
| Shunt surge tracks | 10 mA | 10 um Metal3 | 20 mA |
| Pin diodes' tracks | 10 mA | 6 um Metal3 | 12 mA |

The shunt's three Via2 cuts a drop hold 10 mA continuous, but not the 1.33 mA a drop of a continuous 20 mA, which the rated surge never is. The dpantennas' well rings collect their current through 0.8 um Metal2 rails into two 3 um VSTORE ties, which were not sized for 10 mA.

## Device ratings

The kit rates an HV gate at 3.3 V only for L of at least 0.6 um (sg13_hv_nmos) and 0.5 um (sg13_hv_pmos), and states a drain-source breakdown of at least 5.3 V. Every device whose gate can reach the rail or a coil pin, or whose gate-drain sees the whole rail at rest, is at its rated length, with W scaled by the same factor to keep W/L and its strength:

| Block | Device | Before | Now | Gate on |
|---|---|---|---|---|
| rectifier | xmn_a, xmn_b | 80/0.45 um, 4 fingers | 108/0.6 um, 4 fingers | a coil pin |
| rectifier | xmp_a, xmp_b | 200/0.4 um, 8 fingers | 250/0.5 um, 8 fingers | a coil pin |
| pg_switch | xmsw | 60/0.4 um | 75/0.5 um | PGOODB, which swings to the rail |
| pg_comparator | xm10, xm14 | 1/0.45 um | 1.33/0.6 um | OUT2 and PGOODB |
| pg_comparator | xm12 | 2/0.45 um | 2.67/0.6 um | PGI |
| pg_comparator | xm11, xm13 | 4/0.4 um, 2/0.4 um | 5/0.5 um, 2.5/0.5 um | PGI and PGOODB |
| pg_comparator | xmr | 20/0.45 um | 26.6/0.6 um | the VREF pin |
| pg_divider | xmh | 1/0.45 um | 1.33/0.6 um | PGOODB |
| limiter | xmtrim0, xmtrim1 | 0.3/0.45 um | 0.4/0.6 um | the TRIM pins |
| limiter | xmn2 | 3/0.45 um | 4/0.6 um | N1, with M3 at the rail at rest |
| limiter | xmp3, xmp4 | 3/0.4 um, 24/0.4 um | 3.75/0.5 um, 30/0.5 um | M3, with DRIVE at VSS at rest |
| limiter | xmp1 | 7/0.45 um | 7.78/0.5 um | DET, at the rail below the knee |

Every other MOS was already at or above its rated length: the shunt and the pin-diode clamps at 0.6 um, and the stack, the S2 bypass and the power-good comparator's pair, loads, mirrors, xm9, xm15, xm16 and xmc at 2 um to 20 um. All blocks were redrawn from their scripts with the new tuples, and the top cell places them from their outlines. One sizing was tried, W scaled with L everywhere, and it met every locked row. Its figures from `signoff sim signoff/outlim.toml BENCH --corner C` at commit f4795e9 (whole top cell or limiter extracted), against the sign-off run of commit 6277cee:

| Figure | Before (tt / slow / fast) | Now (tt / slow / fast) |
|---|---|---|
| Surge settled, 10 mA | 3.204 / 3.317 / 3.161 V | 3.231 / 3.336 / 3.199 V |
| Surge peak, 20 mA | 3.247 / 3.350 / 3.231 V | 3.270 / 3.366 / 3.264 V |
| Step current | 0.592 / 0.567 / 0.717 uA | 0.622 / 0.604 / 0.718 uA |
| Loaded rail, startup | 1.551 / 1.554 / 1.548 V | 1.552 / 1.555 / 1.549 V |
| Zero crossings of LA to LB per coil cycle | 2 / 2 / 2 | 2 / 2 / 2 |
| System surge peak | 3.424 / 3.528 / 3.393 V | 3.458 / 3.558 / 3.436 V |
| Phase margin | 56.4 / 55.0 / 62.1 deg | 51.8 / 50.2 / 57.8 deg |
| Power-good switch drop at 100 uA from 1.1 V (its own row) | 29.1 / 36.7 / 24.5 mV | 31.5 / 38.7 / 27.2 mV |
| Knee at 1 uA | 3.029 / 3.193 / 2.857 V | 3.055 / 3.213 / 2.895 V |
| Top cell | 339.3 um x 345.7 um | 350.9 um x 348.7 um |

The knee rose by 20 mV to 38 mV, and the surge rail by the same. About 20 mV of it at tt is MP1's higher threshold at the longer length (knee bench on the schematic with MP1 put back to 7/0.45 um: 3.036 V at 1 uA against 3.055 V). Bringing it back would take about twice MP1's width, which loads DET and costs phase margin, so it was left, and the trim moves the knee by about 40 mV a step if you need it lower. The phase margin fell by about 5 degrees at every corner, because the mirror's gate area on M3 grew from 10.8 um2 to 16.9 um2 along with MN2's on N1.

### Stress table

`make stress` runs the surge, surge20 and system decks and the negative-surge and HBM-style benches through `benches/stress.py`, which saves every MOS terminal net of the whole extracted top cell, reduces each pair of nets inside ngspice to its largest and smallest value and its time above each rating (interpolated within the step), and prints them. `python3 benches/stress.py --summary` then merges every run into one table per device, named by its block and terminal nets. The figures below come from `make stress STRESS_JOBS=4` at commit 197efaa (whole top cell extracted, 47 minutes of wall time, 93 CPU minutes), with the 10 mA and 20 mA surges from 2.5 V, the system bench's 10 mA surge through the coil, 10 mA for 2 us out of LA, LB and VSTORE, and 1 kV HBM-style discharges into LA, LB and VSTORE of both polarities, at tt, slow and fast. The negative surge out of VSTORE at fast was stopped after 28 CPU minutes, where the same bench in sign-off takes 5 minutes, so that case is missing from the table; the other eight negative-surge cases stay at or below 2.61 V on any gate and 2.19 V drain-source.

Without the HBM-style discharges (17 runs), each device's largest voltage with its run, and the longest time above its rating in any run:

| Block | Model | Drain, gate, source, bulk | W/L (um), fingers | VGS (V) | VGD (V) | VDS (V) | Longest above rating |
|---|---|---|---|---|---|---|---|
| layout only | sg13_hv_nmos | vss, vss, vss, vss | 10/2, 2 | 0.000 (negative_surge LA, fast) | 0.000 (negative_surge LA, fast) | 0.000 (negative_surge LA, fast) | 0 |
| xcmp | sg13_hv_nmos | ibias, ibias, vss, vss | 4/4, 1 | 0.621 (surge20, slow) | 0.000 (negative_surge LA, fast) | 0.621 (surge20, slow) | 0 |
| xcmp | sg13_hv_nmos | pgood, pgoodb, vss, vss | 1.33/0.6, 1 | 1.575 (system, slow) | 3.557 (system, slow) | 3.557 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_nmos | pgoodb, xcmp_pgi, vss, vss | 2.67/0.6, 1 | 3.557 (system, slow) | 3.557 (system, slow) | 1.575 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_nmos | xcmp_d1, tap, xcmp_tail, vss | 10/2, 4 | 0.765 (negative_surge VSTORE, slow) | 1.840 (system, fast) | 2.426 (system, slow) | 0 |
| xcmp | sg13_hv_nmos | xcmp_d2, vref, xcmp_tail, vss | 10/2, 4 | 0.660 (negative_surge VSTORE, slow) | 2.376 (surge20, fast) | 2.460 (system, slow) | 0 |
| xcmp | sg13_hv_nmos | xcmp_dn, xcmp_dn, vss, vss | 4/4, 1 | 0.693 (system, slow) | 0.000 (negative_surge LA, fast) | 0.693 (system, slow) | 0 |
| xcmp | sg13_hv_nmos | xcmp_out2, xcmp_dn, vss, vss | 4/4, 2 | 0.693 (system, slow) | 1.296 (system, slow) | 1.576 (system, slow) | 0 |
| xcmp | sg13_hv_nmos | xcmp_pgi, pgoodb, vss, vss | 0.3/10, 1 | 1.575 (system, slow) | 3.557 (system, slow) | 3.557 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_nmos | xcmp_pgi, xcmp_out2, vss, vss | 1.33/0.6, 1 | 1.576 (system, slow) | 3.409 (system, slow) | 3.557 (system, slow) | 1.84 us (surge20, slow) |
| xcmp | sg13_hv_nmos | xcmp_tail, ibias, xcmp_tails, vss | 4/4, 1 | 0.615 (negative_surge VSTORE, slow) | 0.655 (negative_surge VSTORE, slow) | 1.049 (surge20, fast) | 0 |
| xcmp | sg13_hv_nmos | xcmp_tails, vref, vss, vss | 13.3/0.6, 2 | 0.607 (system, fast) | 0.616 (negative_surge VSTORE, slow) | 0.014 (negative_surge VSTORE, slow) | 0 |
| xcmp | sg13_hv_pmos | pgood, pgoodb, vstore, vstore | 2.5/0.5, 1 | 3.557 (system, slow) | 3.557 (system, slow) | 1.583 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_pmos | pgoodb, pgood, vstore, vstore | 0.3/10, 1 | 1.583 (system, slow) | 3.557 (system, slow) | 3.557 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_pmos | pgoodb, xcmp_pgi, vstore, vstore | 5/0.5, 1 | 1.575 (negative_surge VSTORE, slow) | 3.557 (system, slow) | 3.557 (system, slow) | 1.85 us (surge20, slow) |
| xcmp | sg13_hv_pmos | vstore, xcmp_out2, vstore, vstore | 3/3, 1 | 3.406 (system, slow) | 3.406 (system, slow) | 0.000 (negative_surge LA, fast) | 1.84 us (surge20, slow) |
| xcmp | sg13_hv_pmos | xcmp_d1, xcmp_d1, vstore, vstore | 5/5, 1 | 0.853 (system, slow) | 0.000 (negative_surge LA, fast) | 0.853 (system, slow) | 0 |
| xcmp | sg13_hv_pmos | xcmp_d2, xcmp_d2, vstore, vstore | 5/5, 1 | 0.809 (system, slow) | 0.000 (negative_surge LA, fast) | 0.809 (system, slow) | 0 |
| xcmp | sg13_hv_pmos | xcmp_dn, xcmp_d1, vstore, vstore | 5/5, 1 | 0.853 (system, slow) | 2.372 (system, fast) | 2.968 (system, fast) | 0 |
| xcmp | sg13_hv_pmos | xcmp_out2, xcmp_d2, vstore, vstore | 5/5, 2 | 0.809 (system, slow) | 2.975 (surge20, fast) | 3.406 (system, slow) | 0 |
| xcmp | sg13_hv_pmos | xcmp_pgi, xcmp_out2, vstore, vstore | 1/2, 1 | 3.406 (system, slow) | 3.409 (system, slow) | 1.575 (negative_surge VSTORE, slow) | 1.84 us (surge20, slow) |
| xdiv | sg13_hv_nmos | xdiv_hys, pgoodb, vss, vss | 1.33/0.6, 1 | 1.575 (system, slow) | 1.575 (system, slow) | 0.477 (surge20, fast) | 0 |
| xlim | sg13_hv_nmos | vss, xlim_s2, vss, vss | 15/20, 1 | 1.631 (system, slow) | 1.631 (system, slow) | 0.000 (negative_surge LA, fast) | 0 |
| xlim | sg13_hv_nmos | vstore, gate, vss, vss | 4/0.6, 15 | 3.319 (system, slow) | 3.217 (system, slow) | 3.557 (system, slow) | 79.7 ns (system, slow) |
| xlim | sg13_hv_nmos | xlim_det, xlim_det, xlim_mid, vss | 0.3/5.4, 1 | 1.304 (system, slow) | 0.000 (negative_surge LA, fast) | 1.304 (system, slow) | 0 |
| xlim | sg13_hv_nmos | xlim_f1, trim1, vss, vss | 0.4/0.6, 1 | 3.557 (system, slow) | 3.555 (system, slow) | 0.020 (negative_surge VSTORE, slow) | 1.85 us (surge20, slow) |
| xlim | sg13_hv_nmos | xlim_foot, trim0, xlim_f1, vss | 0.4/0.6, 1 | 0.020 (negative_surge VSTORE, slow) | 0.079 (system, slow) | 0.076 (system, slow) | 0 |
| xlim | sg13_hv_nmos | xlim_m3, xlim_n1, xlim_s2, vss | 4/0.6, 1 | 2.044 (system, fast) | 2.499 (surge20, fast) | 2.701 (surge20, fast) | 0 |
| xlim | sg13_hv_pmos | gate, xlim_m3, vstore, vstore | 3.75/0.5, 8 | 2.027 (system, slow) | 2.702 (surge20, fast) | 3.217 (system, slow) | 0 |
| xlim | sg13_hv_pmos | xlim_foot, xlim_foot, xlim_mid, xlim_mid | 0.3/6, 1 | 1.400 (system, fast) | 0.000 (negative_surge LA, fast) | 1.400 (system, fast) | 0 |
| xlim | sg13_hv_pmos | xlim_m3, xlim_m3, vstore, vstore | 3.75/0.5, 1 | 2.027 (system, slow) | 0.000 (negative_surge LA, fast) | 2.027 (system, slow) | 0 |
| xlim | sg13_hv_pmos | xlim_n1, xlim_det, vstore, vstore | 7.78/0.5, 1 | 0.878 (system, slow) | 2.375 (system, fast) | 2.992 (system, slow) | 0 |
| xpin | sg13_hv_nmos | la, vss, vss, vss | 20/0.6, 10 | 0.000 (negative_surge LA, fast) | 4.151 (system, slow) | 4.151 (system, slow) | 1.86 us (surge20, slow) |
| xpin | sg13_hv_nmos | lb, vss, vss, vss | 20/0.6, 10 | 0.000 (negative_surge LA, fast) | 3.909 (system, tt) | 3.909 (system, tt) | 517 ns (system, tt) |
| xpin | sg13_hv_nmos | vstore, vss, vss, vss | 20/0.6, 10 | 0.000 (negative_surge LA, fast) | 3.557 (system, slow) | 3.557 (system, slow) | 1.85 us (surge20, slow) |
| xrect | sg13_hv_nmos | la, lb, vss, vss | 27/0.6, 4 | 3.909 (system, tt) | 4.538 (system, slow) | 4.151 (system, slow) | 1.87 us (surge20, slow) |
| xrect | sg13_hv_nmos | lb, la, vss, vss | 27/0.6, 4 | 4.151 (system, slow) | 4.538 (system, slow) | 3.909 (system, tt) | 1.87 us (surge20, slow) |
| xrect | sg13_hv_pmos | la, lb, vstore, vstore | 31.25/0.5, 8 | 3.902 (system, slow) | 4.538 (system, slow) | 3.812 (system, tt) | 1.87 us (surge20, slow) |
| xrect | sg13_hv_pmos | lb, la, vstore, vstore | 31.25/0.5, 8 | 3.812 (system, tt) | 4.538 (system, slow) | 3.902 (system, slow) | 1.87 us (surge20, slow) |
| xsw | sg13_hv_pmos | vload, pgoodb, vstore, vstore | 6.25/0.5, 12 | 3.557 (system, slow) | 3.535 (system, slow) | 1.575 (negative_surge VSTORE, slow) | 1.85 us (surge20, slow) |

Junction diodes peak at 4.15 V (dantenna on LA, system, slow) against 11.64 V, and the dpantennas at 3.90 V against 12.14 V. No drain-source voltage reaches 5.3 V. The gates over 3.3 V are those on the rail and on the coil pins:

| Devices | Largest gate voltage | Longest above 3.3 V |
|---|---|---|
| Rectifier NMOS and PMOS, gate-drain (the coil pins' difference) | 4.54 V (system, slow) | 1.87 us (surge20, slow) |
| Rectifier NMOS and PMOS, gate-source | 4.15 V (system, slow) | 1.86 us (surge20, slow) |
| Pin-diode clamps on LA and LB, gate-drain | 4.15 V (system, slow) | 1.86 us (surge20, slow) |
| Pin-diode clamp on VSTORE, power-good switch, comparator output stage (xm11 to xm16), limiter's trim switch on TRIM1, gate to the rail | 3.56 V (system, slow) | 1.85 us (surge20, slow) |
| Comparator's xm9, xm10 and OUT2 capacitor xmc | 3.41 V (system, slow) | 1.84 us (surge20, slow) |
| Shunt, gate-source | 3.32 V (system, slow) | 80 ns (system, slow) |

At tt and fast the 10 mA and 20 mA surges keep every device within 3.3 V (largest 3.27 V), and only the system surge goes above it, for up to 0.69 us at tt and 0.65 us at fast (the rectifier's gate-drain). Each of these is the rail or a coil pin during the 2 us surge, so no size change of the devices removes it: the rated surge puts the rail at 3.34 V at slow, and the coil pins swing about 0.5 V past the rail and VSS while the bridge conducts. The datasheet's ratings name each device.

With the HBM-style discharges (all 35 runs), each device's largest voltage and its run. Every device goes over its rating in some discharge, most by a factor of 3 to 7, for tens to hundreds of nanoseconds, and the pin diodes see 15.8 V to 22.2 V of reverse voltage against 11.64 V and 12.14 V. The models have no breakdown, so these are bounds, and the pad ring must carry the discharge (section HBM-style discharge):

| Block | Model | Drain, gate, source, bulk | VGS (V) | VGD (V) | VDS (V) |
|---|---|---|---|---|---|
| layout only | sg13_hv_nmos | vss, vss, vss, vss | 0.000 (hbm LA neg, fast) | 0.000 (hbm LA neg, fast) | 0.000 (hbm LA neg, fast) |
| xcmp | sg13_hv_nmos | ibias, ibias, vss, vss | 0.621 (surge20, slow) | 0.000 (hbm LA neg, fast) | 0.621 (surge20, slow) |
| xcmp | sg13_hv_nmos | pgood, pgoodb, vss, vss | 11.974 (hbm LA pos, fast) | 10.992 (hbm VSTORE pos, fast) | 10.209 (hbm LB pos, tt) |
| xcmp | sg13_hv_nmos | pgoodb, xcmp_pgi, vss, vss | 9.724 (hbm VSTORE pos, slow) | 10.691 (hbm LA pos, fast) | 11.974 (hbm LA pos, fast) |
| xcmp | sg13_hv_nmos | xcmp_d1, tap, xcmp_tail, vss | 1.109 (hbm VSTORE pos, slow) | 13.231 (hbm VSTORE pos, slow) | 12.174 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_d2, vref, xcmp_tail, vss | 0.956 (hbm VSTORE pos, slow) | 13.171 (hbm VSTORE pos, slow) | 12.214 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_dn, xcmp_dn, vss, vss | 4.752 (hbm VSTORE pos, slow) | 0.000 (hbm LA neg, fast) | 4.752 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_out2, xcmp_dn, vss, vss | 4.752 (hbm VSTORE pos, slow) | 5.291 (hbm VSTORE pos, fast) | 6.702 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_pgi, pgoodb, vss, vss | 11.974 (hbm LA pos, fast) | 10.691 (hbm LA pos, fast) | 9.724 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_pgi, xcmp_out2, vss, vss | 6.702 (hbm VSTORE pos, slow) | 9.209 (hbm LB pos, tt) | 9.724 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_tail, ibias, xcmp_tails, vss | 0.615 (negative_surge VSTORE, slow) | 1.555 (hbm VSTORE pos, slow) | 2.077 (hbm VSTORE pos, slow) |
| xcmp | sg13_hv_nmos | xcmp_tails, vref, vss, vss | 1.120 (hbm VSTORE pos, slow) | 1.120 (hbm VSTORE pos, slow) | 0.773 (hbm VSTORE neg, slow) |
| xcmp | sg13_hv_pmos | pgood, pgoodb, vstore, vstore | 10.053 (hbm LB pos, tt) | 10.992 (hbm VSTORE pos, fast) | 11.630 (hbm LA pos, fast) |
| xcmp | sg13_hv_pmos | pgoodb, pgood, vstore, vstore | 11.630 (hbm LA pos, fast) | 10.992 (hbm VSTORE pos, fast) | 10.053 (hbm LB pos, tt) |
| xcmp | sg13_hv_pmos | pgoodb, xcmp_pgi, vstore, vstore | 13.138 (hbm VSTORE pos, tt) | 10.691 (hbm LA pos, fast) | 10.053 (hbm LB pos, tt) |
| xcmp | sg13_hv_pmos | vstore, xcmp_out2, vstore, vstore | 12.004 (hbm VSTORE pos, tt) | 12.004 (hbm VSTORE pos, tt) | 0.000 (hbm LA neg, fast) |
| xcmp | sg13_hv_pmos | xcmp_d1, xcmp_d1, vstore, vstore | 3.749 (hbm VSTORE neg, slow) | 0.000 (hbm LA neg, fast) | 3.749 (hbm VSTORE neg, slow) |
| xcmp | sg13_hv_pmos | xcmp_d2, xcmp_d2, vstore, vstore | 3.745 (hbm VSTORE neg, slow) | 0.000 (hbm LA neg, fast) | 3.745 (hbm VSTORE neg, slow) |
| xcmp | sg13_hv_pmos | xcmp_dn, xcmp_d1, vstore, vstore | 3.749 (hbm VSTORE neg, slow) | 10.184 (hbm LA pos, fast) | 11.939 (hbm VSTORE pos, tt) |
| xcmp | sg13_hv_pmos | xcmp_out2, xcmp_d2, vstore, vstore | 3.745 (hbm VSTORE neg, slow) | 10.164 (hbm VSTORE pos, fast) | 12.004 (hbm VSTORE pos, tt) |
| xcmp | sg13_hv_pmos | xcmp_pgi, xcmp_out2, vstore, vstore | 12.004 (hbm VSTORE pos, tt) | 9.209 (hbm LB pos, tt) | 13.138 (hbm VSTORE pos, tt) |
| xdiv | sg13_hv_nmos | xdiv_hys, pgoodb, vss, vss | 11.974 (hbm LA pos, fast) | 11.974 (hbm LA pos, fast) | 0.477 (surge20, fast) |
| xlim | sg13_hv_nmos | vss, xlim_s2, vss, vss | 11.565 (hbm VSTORE pos, slow) | 11.565 (hbm VSTORE pos, slow) | 0.000 (hbm LA neg, fast) |
| xlim | sg13_hv_nmos | vstore, gate, vss, vss | 15.870 (hbm VSTORE pos, slow) | 4.053 (hbm LA pos, slow) | 16.533 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_nmos | xlim_det, xlim_det, xlim_mid, vss | 2.870 (hbm VSTORE pos, slow) | 0.000 (hbm LA neg, fast) | 2.870 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_nmos | xlim_f1, trim1, vss, vss | 4.154 (hbm LB pos, slow) | 4.143 (hbm LB pos, slow) | 1.112 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_nmos | xlim_foot, trim0, xlim_f1, vss | 5.106 (hbm LB pos, slow) | 5.097 (hbm LB pos, slow) | 1.049 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_nmos | xlim_m3, xlim_n1, xlim_s2, vss | 8.541 (hbm VSTORE pos, slow) | 7.083 (hbm VSTORE pos, slow) | 2.795 (hbm LA pos, slow) |
| xlim | sg13_hv_pmos | gate, xlim_m3, vstore, vstore | 7.119 (hbm VSTORE pos, slow) | 6.659 (hbm VSTORE pos, slow) | 4.053 (hbm LA pos, slow) |
| xlim | sg13_hv_pmos | xlim_foot, xlim_foot, xlim_mid, xlim_mid | 3.406 (hbm VSTORE pos, slow) | 0.000 (hbm LA neg, fast) | 3.406 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_pmos | xlim_m3, xlim_m3, vstore, vstore | 7.119 (hbm VSTORE pos, slow) | 0.000 (hbm LA neg, fast) | 7.119 (hbm VSTORE pos, slow) |
| xlim | sg13_hv_pmos | xlim_n1, xlim_det, vstore, vstore | 12.203 (hbm VSTORE pos, slow) | 12.187 (hbm VSTORE pos, slow) | 2.992 (system, slow) |
| xpin | sg13_hv_nmos | la, vss, vss, vss | 0.000 (hbm LA neg, fast) | 22.228 (hbm LA pos, slow) | 22.228 (hbm LA pos, slow) |
| xpin | sg13_hv_nmos | lb, vss, vss, vss | 0.000 (hbm LA neg, fast) | 22.228 (hbm LB pos, slow) | 22.228 (hbm LB pos, slow) |
| xpin | sg13_hv_nmos | vstore, vss, vss, vss | 0.000 (hbm LA neg, fast) | 16.533 (hbm VSTORE pos, slow) | 16.533 (hbm VSTORE pos, slow) |
| xrect | sg13_hv_nmos | la, lb, vss, vss | 22.228 (hbm LB pos, slow) | 21.756 (hbm LB pos, slow) | 22.228 (hbm LA pos, slow) |
| xrect | sg13_hv_nmos | lb, la, vss, vss | 22.228 (hbm LA pos, slow) | 21.756 (hbm LB pos, slow) | 22.228 (hbm LB pos, slow) |
| xrect | sg13_hv_pmos | la, lb, vstore, vstore | 16.162 (hbm VSTORE pos, slow) | 21.756 (hbm LB pos, slow) | 15.835 (hbm LB pos, slow) |
| xrect | sg13_hv_pmos | lb, la, vstore, vstore | 15.835 (hbm LB pos, slow) | 21.756 (hbm LB pos, slow) | 16.162 (hbm VSTORE pos, slow) |
| xsw | sg13_hv_pmos | vload, pgoodb, vstore, vstore | 10.053 (hbm LB pos, tt) | 10.053 (hbm LB pos, tt) | 1.575 (negative_surge VSTORE, slow) |

## Power-good path

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Rise threshold, 100 samples | 1.333 V to 1.363 V | 1.337 V to 1.367 V | 1.330 V to 1.360 V | CI run of commit c57709a, thresholds, whole top cell extracted |
| Fall threshold, 100 samples | 1.039 V to 1.064 V | 1.033 V to 1.059 V | 1.044 V to 1.069 V | CI run of commit c57709a, thresholds, whole top cell extracted |
| Quiescent current of the whole IP | 413.2 nA | | 558.6 nA | CI run of commit c57709a, quiescent, whole top cell extracted |

With the leaves extracted one by one the thresholds were 1.336 V to 1.367 V rising and 1.034 V to 1.071 V falling over the three corners, and with only the limiter extracted they were 1.308 V to 1.350 V rising and 1.050 V to 1.086 V falling. The drawn comparator's wiring and its OUT2 capacitor slow the decision node, so both thresholds moved by about 15 mV in the direction of the ramp, and each keeps about 33 mV to its limit.

The divider is 31 equal rhigh units of 810 kOhm (25.1 MOhm), 14 above the tap, 12 below it and a 5-unit hysteresis section, so its DC thresholds are 1.300 V rising and 1.094 V falling. On the 5 mV/us ramp the thresholds of the first cut sat about 28 mV above 1.3 V and 30 mV below 1.1 V: about 10 mV to 13 mV from the tap lagging the rail (about 2.6 us) and 15 mV to 18 mV from comparator delay. Attempts to centre them, all rows being met:
1. A MIM capacitor from VSTORE to TAP (9, 12 and 15 um square): best 1.319 V and 1.072 V at tt, but the tap then ran ahead of the rail on fast ramps (56 mV at 5 V/us) and PGOOD rose early. Dropped.
2. An output mirror of 1:4 in place of 1:2: 1.320 V and 1.071 V, no gain. Reverted.
3. A 4.8-unit hysteresis section, for a DC fall at exactly 1.100 V: dropped, because a 1.1 V rail would then sit on the threshold.

From the power-good decks run while sizing (power-good path with stand-ins for the rectifier and limiter): the offset referred to the rail is 6.0 mV (rising) and 4.8 mV (falling) at one sigma; the switch drops 29 mV (tt), 37 mV (slow) and 25 mV (fast) at 100 uA from a 1.1 V rail with its gate held low; with 20 mV of overdrive the comparator decides correctly down to a 0.78 V rail at the slow corner.

### Late reference and bias

A reference and a bias powered from the rail come up after it. `benches/startup_late.sp` starts the whole circuit from a discharged rail through the coil at a 2.0 V peak, with VREF (behind its 10 kOhm) and IBIAS at zero until the rail first crosses 1.0 V. A bench-side timer counts from that crossing, and each source then rises from zero over 1 us, about the time a rail-powered reference core on a microamp takes to charge a picofarad. `bias_lead` sets the order: 6 us runs the bias first, -6 us the reference first. The rows take the rail and VREF at the first rise of PGOOD above half the rail plus 10 mV: the rail at least 1.2 V and VREF at least 0.3 V. The run stops 1 us after PGOOD holds above 1.2 V with both sources up.

Before the fix, with the bias 6 us ahead at tt (schematic), PGOOD rose at 4.27 us with VREF at 0.1 mV and the rail at 1.569 V. With the bias and no reference, the whole tail current flows on the TAP side, so the comparator reads a missing reference as a good rail. The first decision after the bias arrives takes about 4.1 us, so a lead of 1.5 us did not show the fault (PGOOD rose at 6.08 us, after VREF). In a weak field (coil peak 1.45 V, rail about 1.28 V) PGOOD rose at 5.47 us with VREF at 0.03 mV. Attempts (schematic):
1. An NMOS of 30/0.45 um with its gate on VREF in series with the PGOODB pull-down xm12. With a 2.0 V field and the bias first, PGOOD rose at 7.00 us with VREF at 0.553 V. At a 1.25 V coil peak (rail 1.13 V) it rose at 7.72 us with the rail at 1.126 V and fell about 4 us later, because the comparator had already decided "good" and the gate released it while VREF was still near TAP. Dropped.
2. An NMOS xmr of 20/0.45 um in two fingers under the tail device, gate on VREF (kept, now 26.6/0.6 um for the rating). With VREF absent the input pair has no current, so the comparator cannot decide at all. With VREF at 0.6 V it is common to both inputs and does not move the trip point. In the weak field (rail 1.13 V at tt, 1.145 V at slow, 1.068 V at fast) PGOOD never rose, and peaked at 0.158 V, 0.186 V and 0.122 V while the rail came up.

| Figure, nominal sample, schematic | tt | slow | fast |
|---|---|---|---|
| Rise threshold, before and after xmr | 1.3353 V, 1.3356 V | 1.3387 V, 1.3411 V | 1.3328 V, 1.3328 V |
| Fall threshold, before and after xmr | 1.0617 V, 1.0615 V | 1.0576 V, 1.0557 V | 1.065 V, 1.065 V |
| Quiescent current, before and after xmr | 412.6 nA, 410.9 nA | 340.2 nA, 323.2 nA | 558.2 nA, 557.9 nA |

xmr's gate sees only VREF, so its short length needs no rating. The drawn comparator grows from 169.2 um to 173.0 um. The startup bench now takes the flag at every rail, 10 mV above half the rail, because below about 10 ns on a 0 V rail the solver's nanovolt noise read as a rise. Below 1.2 V PGOOD stayed at least 0.12 V below half the rail (extracted, tt, from 0.1 us on).

### Static thresholds and delay

`make pg-figures` runs `benches/pg_static.sp` on the whole extracted top cell outside CI. It ramps the rail at 0.5 mV/us from 1.25 V to 1.37 V and back from 1.18 V to 1.04 V, then lets it fall at 0.1 V/us from 1.40 V to 0.98 V and hold. The delay is taken from the rail's crossing of the static fall threshold.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rise threshold at 0.5 mV/us | 1.3109 V | 1.3118 V | 1.3101 V |
| Fall threshold at 0.5 mV/us | 1.0857 V | 1.0843 V | 1.0858 V |
| PGOOD fall delay, rail falling at 0.1 V/us | 5.70 us | 7.48 us | 4.45 us |

On a rail that collapses at 0.1 V/us to 0.5 V (schematic), PGOOD fell only at a 0.68 V rail at tt and 0.78 V at fast, and at slow it never fell and followed the rail down. The comparator's 50 nA tail cannot slew OUT2 before the rail leaves its operating range, so the switch stays on through such a collapse. The delay ramp therefore stops at 0.98 V. This is stated in the datasheet.

## Layout of the other blocks and the top cell

Each block is drawn by its own script under `layout/` and signed off alone by its own configuration, with one row at tt, slow and fast on the extracted block. The scripts share `layout/draw.py`, which holds the kit's layer table and the drawing primitives (box, PCell placement, via stack and via fill, tap length, guard ring, pin label) and places no device of its own. The guard ring rounds its sides to whole contact pitches, because the contacts of two taps that meet at a corner otherwise come closer than 0.18 um, and ties to Metal2 by a via row on every side. Each script ties its rings to the net with 0.8 um Metal2 drops at both lower corners, and the divider and comparator at the left corner only, which keeps their pins where they were. Against the GDS drawn before the module, the converted blocks differ only in the rings' Metal2, Via1 and Via2, the rectifier's tracks by 0.1 um and the switch by 0.4 um of width. Figures from each configuration's `signoff run` while the blocks were redrawn (pin diodes with 30 um dpantennas, comparator before xmr for its row):

| Block | Size | Extracted wiring | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| limiter | 181.7 um x 118.5 um | 388.4 fF | step current, at most 1 uA | 0.622 uA | 0.604 uA | 0.718 uA |
| rectifier | 110.9 um x 85.7 um | 547.1 fF | rail at 100 uA, 2.0 V input, at least 1.5 V | 1.5543 V | 1.5581 V | 1.5510 V |
| pg_divider | 75.9 um x 264.3 um | 1041.8 fF | rise threshold 0.6 V / k, 1.2 V to 1.4 V | 1.2997 V | 1.2998 V | 1.2995 V |
| pg_comparator | 173.6 um x 38.0 um | 252.1 fF | offset on a 1 mV/us tap ramp, within 30 mV | 10.96 mV | 11.96 mV | 11.08 mV |
| pg_switch | 31.7 um x 23.4 um | 48.5 fF | drop at 100 uA from 1.1 V, at most 50 mV | 31.47 mV | 38.66 mV | 27.15 mV |
| pin_diodes | 234.0 um x 67.7 um | 469.7 fF | lowest LA with 10 mA drawn out, at least -1.0 V | -0.945 V | -0.977 V | -0.902 V |
| outlim | 350.9 um x 348.7 um | 3094.7 fF | 10 mA surge settled, at most 3.6 V | 3.231 V | 3.336 V | 3.199 V |

With xmr the comparator is 173.0 um x 34.6 um, and its own row read 11.83 mV at its worst corner (`signoff run signoff/pg_comparator.toml`). The pin diodes lie along the bottom edge of the top cell, mirrored so that their Metal3 tracks face the blocks above. The Metal5 coil straps drop onto their LA and LB tracks through via stacks of 228 cuts, a 9 um Metal4 feed joins VSTORE to the bottom of the rectifier's VSTORE column, and five 10 um Metal3 straps join their VSS track to the shunt's VSS surge track. One wide plate failed the Metal3 slit rule, so the straps stay 10 um. Placing them lifts every other block by 72.7 um, and the limiter is lifted further to keep its VSS surge track level with the rectifier's taller VSS pin, which leaves about 61 um of empty height between the pin diodes and the limiter.

The rectifier's pairs are each one PCell with twice the fingers, the drains alternating A B in the first half and mirrored in the second, so each pair is interdigitated about a common centroid, and each gate is contacted on the bar of its own cross-coupled net. The fingers are 20 um (NMOS, four a device) and 25 um (PMOS, eight a device), because the first draw in 5 um fingers extracted to 112 devices and made CI too slow. The first draw gave 1.5528 V, 1.5557 V and 1.5501 V on the row, so the wider fingers cost nothing there. Its LA, LB, VSTORE and VSS tracks are 10 um wide. The fingers are now drawn one by one, so that two neighbouring strips of one net share a drop sized for 10 mA continuous (section Pin protection). The drops were limited by the finger pitch to 0.56 um (NMOS) and 0.5 um (PMOS) before. The rectifier's unloaded rail, from its own bench with the load switched off, was 1.5636 V, 1.5673 V and 1.5606 V at tt, slow and fast on the first draw.

The divider's 31 units and two end dummies are one array in the order `-ULULUHLULULUHLU H ULHLULULUHLULUL-` (U upper leg, L lower leg, H hysteresis section), mirrored about the centre unit, so all three legs have their centroid on unit 16. Of its 1041.7 fF of extracted wiring, 1002.5 fF sits on the 33 rhigh bodies, which Magic extracts as floating nets that load nothing, so only 39.2 fF loads the chain. The limiter has the same effect on 137 fF of its 343 fF.

The comparator's input pair is `-ABBABAAB-` in 10 um single fingers between dummies, the PMOS loads and their copies share one row (xm7 xm3 xm4 xm5 xm7), and TAP and VREF run on neighbouring tracks of the same width. Its offset figure is mostly delay on the ramp: before the OUT2 capacitor was added, it fell from about 9 mV to 2.34 mV rising and 1.90 mV falling at 0.1 mV/us, extracted. The OUT2 capacitor (xmc) adds about 1.6 mV to the offset and about 10 mV to the rail thresholds of the whole path on the 5 mV/us ramp, because the decision node is slower.

The top cell is placed around the limiter, so that the rail pins sit on the shunt. The limiter lies at the left, above the pin diodes. The rectifier is turned by 270 degrees on its right, with its VSS and VSTORE pins level with the limiter's 10 um Metal3 surge tracks, and each pair is joined by a 4 um Metal3 bridge 10 um wide. The divider lies on its side above both, with its pins on its right end, and the comparator stands upright on the right with its TAP pin level with the divider's. The switch sits above the rectifier. The VSTORE and VSS pins are Metal5 boxes directly over the surge tracks, joined to them by via arrays across their whole width, so they are reached from above, and Metal4 rails run on from them to the other blocks. Every other port is at the bottom edge. `layout/outlim.py` computes every position from the leaves' frames and pins and stops if a pin is off its edge or out of order. It is 339.3 um by 345.7 um (117,286 um2) around 72,416 um2 of leaves, 1.62 times their area (`make gds` of the final tree). `signoff run signoff/outlim_top.toml` extracts it whole against `cells/outlim_top.spice`, which brings the leaf subcircuits, and `signoff/outlim.toml` lists it with its layout beside the leaves, so every bench that instantiates `outlim` simulates the whole extracted top cell.

The rail resistance from each pin to the shunt is a hand figure, because the extraction is capacitance only. It uses the kit's typical sheet resistance of 0.088 Ohm a square for Metal3 to Metal5 and 9 Ohm a cut for Via3 and Via4 (`libs.tech/parasitics/itf/sg13g2_typ.itf`); Magic's extraction rules give 0.103 Ohm a square and 20 Ohm a cut at the high corner, about 2.2 times the via figure. The via counts are those that `make gds` prints.

| Segment | VSTORE | VSS |
|---|---|---|
| Metal5 pin over the surge track | 54.9 um by 11.4 um, no run sideways | 54.9 um by 9.4 um, no run sideways |
| Via4 and Via3 arrays, pin to surge track | 3192 cuts each, 5.6 mOhm for both | 2622 cuts each, 6.9 mOhm for both |
| Pin to shunt, typical | 0.006 Ohm | 0.007 Ohm |
| From the far end of the pin, along Metal3 to Metal5 in parallel | at most 0.09 Ohm | at most 0.11 Ohm |
| Bridge on to the rectifier, Metal3 4 um by 10 um | 0.4 squares, 0.035 Ohm | 0.4 squares, 0.035 Ohm |

That is under 0.12 Ohm at the worst, against 1 Ohm, where the row of blocks had about 5.6 Ohm (185 um of 10 um Metal5 and the Metal4 columns, 56 mV at 10 mA).

In the row of blocks, TAP and VREF ran beside PGOODB along 544 um of Metal5 tracks 1 um apart, and power-good chattered as it rose on the whole extracted top cell (rise 1.3465 V, fall 1.3492 V at tt). Now TAP is one straight 34 um Metal3 run from the divider to the comparator with a VSS strip between it and the PGOODB stub. VREF, IBIAS and PGOOD run down a channel with a VSS track between each pair, and PGOODB, which must cross them once because of the pin order of the two blocks, crosses on Metal5 over a Metal4 VSS plate. DRIVE and GATE are joined inside the limiter's outline by a Metal5 run under its channel. Coupling between the power-good nets, from `signoff extract signoff/outlim_top.toml outlim` (whole top cell, capacitance only):

| Pair | Row of blocks | Now | Comparator alone |
|---|---|---|---|
| TAP to PGOODB | 28.89 fF | 0.029 fF | 0.029 fF |
| VREF to PGOODB | 28.61 fF | 0.104 fF | 0.033 fF |
| IBIAS to PGOOD | 28.60 fF | 0.033 fF | 0.033 fF |
| IBIAS to VREF | 29.04 fF | 0.454 fF | 0.328 fF |
| PGOOD to PGOODB | 10.91 fF | 10.74 fF | 10.70 fF |
| TAP to VREF | 1.67 fF | 1.46 fF | 1.46 fF |
| PGOOD to TAP, PGOOD to VREF | 0.25 fF, 0.24 fF | 0.042 fF, 0.033 fF | 0.042 fF, 0.033 fF |
| GATE to TAP, VREF, PGOOD and PGOODB | 0.22 fF to 0.55 fF | none extracted | |

What is left lies almost wholly inside the comparator, and the top-level wiring adds at most 0.13 fF to any of these pairs. These figures were taken with the 32 um shunt, and the redrawn limiter moves none of these nets. With the whole top cell extracted the nominal thresholds read 1.3471 V and 1.0523 V at tt, 1.3511 V and 1.0466 V at slow, and 1.3440 V and 1.0569 V at fast (`signoff sim signoff/outlim.toml thresholds --samples 0`, 32 um shunt).

Drawing the rectifier made every whole-circuit bench slower, because Magic extracts each finger as its own device. In 5 um fingers (112 devices) the thresholds bench went from about 5 s to 17 s of ngspice time a run at tt, and startup from 2 min 25 s to 7 min 53 s. In the final 20 um and 25 um fingers (24 devices) thresholds takes about 6.5 s and startup about 5.5 minutes.

## Model

The rail model (`model/outlim_rail.sv`) takes its parameters from the two parts of the model bench at each corner, and is compared only at points that set none of them.

| Parameter | Part and circuit | How it is simulated |
|---|---|---|
| V_10UA, V_1MA | `model`, extracted limiter | Rail of the limiter fed by 10 uA and 1 mA, loop closed, code 2'b10 |
| I_IDLE | `model`, extracted limiter | Limiter current at a forced 2.5 V rail, the knee bench's 2.5 V point |
| I_CEILING | `model`, extracted limiter | Limiter current at a forced 3.8 V rail, less the idle term's 1.52 I_IDLE |
| V_TRIM_STEP | `model`, extracted limiter | Half the difference of the rail at 10 uA between codes 2'b01 and 2'b11 |
| T_LAG | `model`, extracted limiter | tan(90 deg - PM) / (2 pi f_c) from the loop broken at the shunt gate at 1 mA, because the storage capacitor already gives the model's loop 90 degrees |
| V_PG_RISE, V_PG_FALL | `model_power_good`, whole extracted top cell | DC sweeps of a stiff rail up from 1.0 V and down from 1.5 V, where PGOOD crosses half the rail |
| T_PG_RISE, T_PG_FALL | `model_power_good`, whole extracted top cell | Delay of PGOOD after the rail is stepped through 100 Ohm from 1.0 V to 50 mV above the static rise threshold, and from 1.5 V to 50 mV below the static fall threshold |
| R_SWITCH | `model_power_good`, whole extracted top cell | Drop from VSTORE to VLOAD at 100 uA at a 1.5 V rail, over 100 uA |

The settled rail at 10 mA (the locked row), the settled rail at 20 mA and the thresholds on the thresholds bench's 5 mV/us ramp are predictions. The 50 mV of overdrive for the delays was set before the first comparison and is not tuned. Figures of both parts from the sign-off run of commit 6277cee:

| Figure | tt | slow | fast |
|---|---|---|---|
| Rail at 10 uA and at 1 mA | 3.0716 V, 3.1551 V | 3.2188 V, 3.2800 V | 2.9457 V, 3.0825 V |
| Current at 2.5 V and at a forced 3.8 V | 0.162 uA, 30.59 mA | 0.114 uA, 29.13 mA | 0.258 uA, 30.26 mA |
| Trim step at 10 uA | 37.5 mV | 43.4 mV | 30.3 mV |
| Crossover and phase margin at 1 mA, lag | 10.09 MHz, 62.4 deg, 8.25 ns | 10.85 MHz, 55.1 deg, 10.25 ns | 7.98 MHz, 79.3 deg, 3.75 ns |
| Settled rail at 10 mA, model and transistors | 3.2028 V, 3.2046 V | 3.3153 V, 3.3174 V | 3.1607 V, 3.1610 V |
| Settled rail at 20 mA, model and transistors | 3.2272 V, 3.2474 V | 3.3341 V, 3.3499 V | 3.2009 V, 3.2312 V |
| Onset peak at 10 mA, model and transistors | 3.2221 V, 3.2046 V | 3.3379 V, 3.3174 V | 3.1661 V, 3.1610 V |
| Static thresholds | 1.3005 V, 1.0945 V | 1.3005 V, 1.0945 V | 1.2995 V, 1.0945 V |
| Delays at 50 mV of overdrive | 9.38 us, 10.12 us | 11.79 us, 13.03 us | 7.85 us, 8.00 us |
| Switch at 100 uA from 1.5 V | 163 Ohm | 183 Ohm | 149 Ohm |
| Thresholds on the ramp, model and transistors | 1.3474 V and 1.0439 V, 1.3475 V and 1.0519 V | 1.3594 V and 1.0293 V, 1.3546 V and 1.0435 V | 1.3387 V and 1.0545 V, 1.3442 V and 1.0567 V |
| Transistor surge and model record, CPU time; speed ratio | 2.21 s, 0.37 s; 1709 | 2.23 s, 0.37 s; 1718 | 2.18 s, 0.37 s; 1675 |

The static thresholds come out the same at tt and slow to the 1 mV step of the sweeps, because they are the divider's ratio times VREF plus the comparator's offset of about 11 mV. The delays differ by corner, and the model follows the transistors on the ramp to 14.2 mV at worst.

Attempts on the model's form, each on the model bench's own comparisons:

1. Exponential through the rail at 10 uA and 1 mA, bent towards a current set by the limiter's slope at 1 mA, with no idle term (the form before this one). It read 7.8 mV, 6.9 mV and 10.1 mV low at 10 mA (CI run of commit ee2fc58), and its limiter current at 2.5 V was 5e-20 A. The limiter's curve is steeper at 1 mA than the exponential through both points at every corner, so the curve never bent. With the 32 um shunt it read 29.0 mV, 23.1 mV and 45.1 mV low, an exponential plus a fitted series resistance read 58 mV, 46 mV and 89 mV (the fitted resistance came out negative), and the plain exponential missed the narrow-shunt fault (3.25 V against 9.2 V for the transistors).
2. The same points, an idle conductance matched at 2.5 V, and a bend towards the current at a forced 3.8 V rail (this form). At tt it reads 1.7 mV at 10 mA and 20.3 mV at 20 mA (`signoff sim signoff/outlim.toml model --corner tt` while it was built). The shunt still gains current above 3.8 V, so the bend sets in a little early and the model reads low at 20 mA. The narrow-shunt fault gives a ceiling of a few milliamps, and the model's rail runs away to 14.9 V at tt.
3. Power-good flag on its static thresholds alone: on the ramp it would read 47.0 mV and 42.6 mV from the transistors at tt (figures of the same run), because the 50 nA comparator decides about 9 us after the crossing. With the delays of the steps at 50 mV of overdrive, it reads 0.1 mV and 8.0 mV at tt.

The limiter's trim step at the knee (37.5 mV at tt) is smaller than its step in the settled surge rail (41 mV to 42 mV at tt, `make trim`), because the trim units carry the detector's current, which grows with the rail. The model shifts its whole curve by the knee's step, so at a code other than 2'b10 its rail at 10 mA is a few millivolts off.

### Step and speed

The model first stepped the rail by forward Euler every 10 ps, with the lag stepped apart, which took 15 s of wall time for 100 us. The model now steps the rail and the lag together by backward Euler, one monotone equation in the new rail solved by Newton's method within a bracket, and the settled rail is the same from 0.1 ns to 50 ns steps at 10 mA, 20 mA and 40 mA. The onset peak is damped at coarse steps (3.222 V at 1 ns, 3.206 V at 20 ns for 10 mA at tt), which the datasheet states.

Attempts on the speed of the one-millisecond record (`model/tb_record.sv`, 1 ns steps, tt parameters), with the machine under load:

| Change | CPU time |
|---|---|
| Icarus, the step's sums in automatic tasks | 6.2 s per 200,000 steps |
| Icarus, static tasks | 5.1 s per 200,000 steps |
| Icarus, the whole step inline in one block | 3.8 s to 4.4 s per 200,000 steps, 16 s to 24 s for the record |
| Icarus, an empty block that adds one number every 1 ns | 0.75 s |
| Verilator 5.046, defaults | 0.83 s to 0.86 s |
| Verilator 5.046, `-O3 -CFLAGS -O2` | 0.59 s to 0.64 s |

The transistor surge of the model bench takes about 3.7 s to 4 s of CPU time for its 3.5 us, so a ratio of 1000 needs about 1.1 s per millisecond. Icarus spends 0.75 s on the events alone, so no 1 ns model reaches it there. The model bench builds the record with Verilator (not timed) and times its run, and Icarus runs every other testbench. Skipping steps while the rail is steady was not done, because it would flatter a constant-input record and not help a rectifier input that moves every coil cycle.

## Crossings

These come from `make crossings` at commit b5a08f6 (the circuit of this release), which runs the shortest benches once at the extra corners of `crossings/outlim.toml` on the nominal sample (no mismatch), outside CI. The surge, thresholds and startup benches simulate the whole extracted top cell, and the others the extracted limiter. Every run is kept in `build/crossings/`. A figure in bold misses the row it belongs to.

| Crossing | Idle at 2.6 V | Step | Surge settled, 10 mA | Surge peak, 20 mA | Thresholds | Loaded rail, power-good rise |
|---|---|---|---|---|---|---|
| ss, 70 C, wcs passives | 0.155 uA | 0.717 uA | 3.319 V | 3.427 V | 1.352 V, 1.047 V | 1.552 V, 7.78 us |
| ff, 0 C, bcs passives | 0.246 uA | 0.531 uA | 3.118 V | 3.152 V | 1.343 V, 1.057 V | 1.551 V, 6.02 us |
| tt, 27 C, bcs passives | 0.209 uA | 0.405 uA | 3.421 V | 3.464 V | 1.344 V, 1.055 V | 1.551 V, 5.96 us |
| tt, 27 C, wcs passives | 0.176 uA | **2.265 uA** | 3.058 V | 3.105 V | 1.351 V, 1.048 V | 1.551 V, 8.16 us |
| ss, 0 C, bcs passives | 0.168 uA | 0.327 uA | **3.672 V** (peak the same, within 3.8 V) | 3.709 V | 1.348 V, 1.051 V | 1.554 V, 6.89 us |
| ff, 70 C, wcs passives | **6.12 uA** | **4473 uA** | 2.772 V | 2.980 V | 1.350 V, 1.050 V | 1.548 V, 7.55 us |

With the rated lengths (section Device ratings), `signoff sim crossings/outlim.toml` with the leakage, step and surge benches at commit 33bd290 gave 1.977 uA of step current at tt with wcs, 3.694 V of surge at ss, 0 C with bcs, and 0.940 uA of idle and 3271 uA of step current at ff, 70 C with wcs, so the idle row there is now met by 60 nA. The other benches of `make crossings` were not rerun.

The run before the pin diodes and the comparator's xmr (the drawn top cell of the previous release) gave 2.152 uA and 4386 uA for the two step misses, and the other figures within 5 mV, 15 nA and 0.6 us of these.

With the 32 um shunt and only the limiter extracted, the same crossings gave 1.558 uA of step current at tt with wcs, 3.685 V of surge at ss, 0 C with bcs, and 6.04 uA of idle and 3350 uA of step current at ff, 70 C with wcs. The wider shunt raised the step current at tt with wcs, because the shunt holds the rail down harder through the bench's 10 Ohm source during the step, so DET starts its recovery later.

The first-cut limiter, on its schematic with estimated wire loads, gave 3.689 V of surge at tt with bcs passives, 1.156 uA of step current at tt with wcs, 3.941 V of surge at ss, 0 C with bcs, and 1.259 uA of idle and 59.2 uA of step current at ff, 70 C with wcs. The power-good path and the rectifier hold at every crossing.

Three crossings stay out of reach of this topology, and each is listed in `signoff/pending`:

- The knee holds three threshold voltages (the stack's NMOS and PMOS and MP1), which move together by about 0.53 V from ss to ff. The resistor corner adds 0.28 V to 0.36 V, because the strong-inversion stack follows the detector current that rhigh sets, and a stack in weaker inversion gives the same amount back as temperature drift. At the locked corners the two partly cancel. At ss, 0 C with bcs and ff, 70 C with wcs they add, and with the transition from 1 uA to 10 mA the span over the nine corners is 1.112 V. Meeting the surge row at ss, 0 C with bcs (10 mA point at or below 3.6 V) and the idle row at ff, 70 C with wcs (1 uA point at or above 2.6 V) together needs 1.0 V with no margin at all.
- The step row needs more than the idle row. The 1 uA point must lie about 0.4 V above 2.6 V for the limiter to let go within 200 ns (0.43 V at tt reads 0.59 uA, 0.31 V at tt with wcs reads 2.27 uA), so the step at ff, 70 C with wcs cannot be met by any knee that keeps ss, 0 C with bcs below 3.8 V.
- Raising the knee helps the wcs crossings and lowering it helps the bcs crossings. The knee is placed for the margins of the locked rows (slow surge 3.317 V, fast step 0.710 uA).

Attempts on the step at tt with wcs passives, each a capacitor added from VSTORE to DET in the extracted step, stability and surge decks:

| Capacitor | Step at tt, wcs | Step, tt / slow / fast | Phase margin at slow | Surge peak at slow |
|---|---|---|---|---|
| 20 fF | 1.167 uA | 0.484 / 0.375 / 0.713 uA | 55.4 deg | 3.329 V |
| 40 fF | 0.662 uA | 0.396 / 0.268 / 0.699 uA | 53.3 deg | 3.447 V |
| sg13_hv_pmos 5/5 as a capacitor, gate on DET | 0.631 uA | 0.388 / 0.251 / 0.719 uA | 52.1 deg | 3.485 V |

These three were run with the 32 um shunt. A capacitor of 40 fF met the crossing, but it took the phase margin at the locked slow corner from 60.2 to 53 degrees, as the VSTORE-to-DET capacitor did in the first cut, so it was not kept.

On the 60 um shunt the mend was drawn as an sg13_hv_pmos in the VSTORE n-well with its gate on DET, and run on the extracted limiter (`signoff sim crossings/outlim.toml step --corner tt_wcs` and `signoff sim signoff/outlim.toml step stability --corner tt,slow,fast`):

| Capacitor | Step at tt, wcs | Step, tt / slow / fast | Phase margin, tt / slow / fast |
|---|---|---|---|
| none (final) | 2.152 uA | 0.585 / 0.560 / 0.710 uA | 56.4 / 55.0 / 62.2 deg |
| 5/5 um | 0.622 uA | 0.397 / 0.236 / 0.744 uA | 50.0 / **44.75** / 59.5 deg |
| 3/3 um | 1.742 uA | 0.553 / 0.428 / 0.818 uA | 51.5 / 48.3 / 59.0 deg |
| 4/3 um | 1.384 uA | 0.522 / 0.386 / 0.822 uA | 50.9 / 47.3 / 58.9 deg |
| 5/4 um | 0.800 uA | 0.438 / 0.302 / 0.784 uA | 50.2 / 45.4 / 59.2 deg |

With 5/4 um the peak rows still held (10 mA surge peak 3.298 / 3.456 / 3.187 V, 20 mA surge peak 3.405 / 3.585 / 3.275 V, system peak at slow 3.649 V; the system bench was run at slow only), but the slow phase margin of 45.4 degrees sits 0.4 degrees above the locked limit and 10 degrees below the target, so the mend was not kept and the crossing stays listed. The attempts on the span itself are recorded in the Limiter section.

## Design failures

| Block | Failure | Cause | Fix |
|---|---|---|---|
| limiter | Step current of 1.5 uA to 3.8 uA | DET charges through the line's own capacitance after the shunt has conducted about 13 mA | Knee raised about 0.13 V and R_det capped at 2.3 MOhm |
| limiter | A failed crossover measure voided the stability run | The second crossing was measured as a figure | Replaced by a guard that the gain stays below 0 dB above the crossover |
| limiter | 5 degrees of phase margin lost when wire loads were added (2.7 degrees from N1) | Extra pole at N1 and the gate | Narrower shunt and shorter R1 |
| rectifier | The planned 40 um to 80 um switches chattered, 6 to 10 crossings per cycle | The latch flips on the coil's harmonic back-current near each source zero crossing | PMOS widened to 200 um and NMOS to 80 um, clean at every corner |
| rectifier | "timestep too small" with 1 GOhm on the floating coil nodes | The series-tuned network had almost no DC reference | 10 MOhm from the floating coil nodes to ground |
| rectifier | "timestep too small" at latch flips carrying 10 mA to 20 mA | Gear integration alone could not follow the flip | `trtol=3 rshunt=1e12` in the bench options |
| pg_comparator | Planned two-stage comparator slow, thresholds 1.368 V and 1.040 V at tt | Its first stage swung 0.7 V on a few nA into about 100 fF | Folded first stage, so that only the decision node is slow |
| pg_comparator | PGOOD could read high below 0.55 V | An output sink mirrored from IBIAS stays on where the pull-up cannot conduct | Output sink copies the tap-side current, which is zero while TAP is below VREF |
| pg_comparator | PGOOD pulsed to 0.9 V at a 1.0 V rail on a 1 V/us ramp | The decision node lagged the rail | Long first-inverter PMOS that ties the node to the rail and lowers the trip point |
| pg_switch bench | "timestep too small" when the switch turned on with VLOAD floating | No load on the switch drain | 10 pF of load decoupling on VLOAD in the benches |
| surge bench | Rail fell from 2.5 V to 1.48 V before the surge | The operating point left the bridge latch metastable with both coil terminals at 1.2 V, and it dumped the rail into the tuning capacitor when it resolved | Initial condition with the latch resolved, one coil terminal on the rail and the other on VSS |
| surge, system and startup benches | A guard did not stop the figure | `meas` prints its result under its own name, so a guarded figure was printed by the measure itself | Measures write to other names, and the figure is set and printed only inside the guard |
| startup bench | A flag glitch near a 0 V rail could be read as the power-good rise | Half the rail is near zero there | The flag counts only once the rail is above 1 V |
| measurement tests | ngspice crashed on a stand-in | An initial condition on a node driven by an ideal source, and a bias pin left floating | Stand-ins drive the rail through a small resistor and tie every pin |
| limiter | Step current of 1.2 uA to 1.3 uA once the trip current was lowered to about 1 uA | DET must rise further after the step before MP1 lets go, and the wire loads of the first extraction slowed it | R_det cut from eight units to seven |
| limiter | A lag network on N1 for more static gain held the shunt on after a rail step (180 uA at 200 ns) | The 10 mA burst during the step charges the slow node, which then holds N1 up for about 375 ns | Dropped, with the S2 bypass capacitor in its place |
| limiter layout | Fast step current of 1.17 uA on the first floorplan | DET carried 21 fF of wiring, much of it to VSS | DET end of R_det beside the PMOS group and the DET track beside VSTORE, 10.7 fF in all |
| limiter layout | 2 degrees of slow phase margin lost with the shunt wired for 10 mA | DRIVE and GATE picked up about 2.5 fF each | R2 from 5.5 kOhm to 5.0 kOhm |
| thresholds bench | "timestep too small" at node LA on one slow mismatch sample, so the sample gave no threshold | Long time steps on the slow ramp let the idle bridge flip within one step when PGOOD rose | Time step capped at 100 ns |
| model | The narrow-shunt fault left the model's settled rail at 3.25 V | An exponential through 10 uA and 1 mA cannot see a shunt running out of gate drive | Curve bent over towards a current set by the limiter's slope at 1 mA |
| model bench | The slope at 1 mA of an exact exponential stand-in read 1% high | Linear differences across 1 mA, and the default tolerance on a 1 mV difference | Slope taken in ln(i) from points 10% either side, with reltol of 1e-6 on the operating points |
| model bench | Middlebrook's current injection divided by zero on the stand-in | An ideal voltage source on DRIVE takes all the injected current | Stand-in given 1 kOhm of output resistance |
| fade bench | The whole run took 6.5 minutes at tt | The rail was charged from 0 V for 30 us before the fade | Rail started near its unloaded level (1.55 V), fade at 12 us |
| rectifier layout | Whole-circuit benches ran about 3.3 times longer (startup 7 min 53 s against 2 min 25 s at tt) | Magic extracts each finger as its own device, 112 in the rectifier against 4 in the schematic | Configurations in `make signoff` run all at once, so the short ones fill the idle cores |
| pg_comparator layout | PGOOD rose at 0.25 us and 0.31 us (tt, slow) as the rail came up, fell at about 1 us and rose for good at about 7 us, and the startup row read the glitch as the rise | The drawn comparator put about 18 fF of wiring on OUT2 towards VSS, DN and TAIL, so OUT2 lagged the fast rail and xm9 pulled PGI up before the bias was established | A 3/3 um PMOS gate capacitor from OUT2 to VSTORE (xmc), and the startup bench takes the rise only if the flag then holds until the load |
| rectifier layout | CI took 1990 s, over its 30 minute aim, with the system runs starting 19 minutes in | Magic extracts each finger as its own device, and the rows' run order puts the system bench last | Rectifier fingers of 20 um (NMOS, 4 a device) and 25 um (PMOS, 8 a device) in place of 5 um, 24 extracted devices in place of 112 |
| thresholds bench | One of 300 samples (tt, sample 50) stopped with "timestep too small" at node LB at 77.6 us, when PGOOD rose, once the rectifier was drawn in wide fingers | The idle bridge flipped within one step; a 50 ns step cap cleared that sample but left eight others crawling for over 15 minutes | Ramp started at 1.05 V and the bridge latch resolved by an initial condition, with the 100 ns cap kept; all 300 samples then ran in 6 s to 8 s each |
| layout build | The build of the detector_stack_short fault failed in CI with "No such file or directory: '/tmp/via_stack_code_pre.py'" | The kit's PCell library writes each preprocessed PCell module under a fixed name in the temporary folder at KLayout start-up and deletes it after loading, so KLayout runs that start together delete each other's files; 6 of 50 runs failed when started ten at a time | Each KLayout run in `make gds`, and each `signoff run` in `make signoff`, gets its own TMPDIR; 50 runs started ten at a time then all passed |
| top cell layout | On the whole extracted top cell PGOOD rose at 1.347 V, dropped and rose again, and the fall threshold read 1.349 V at tt | TAP and VREF coupled 28.9 fF and 28.6 fF into PGOODB along 544 um of neighbouring Metal5 tracks in the channel under the row of blocks, which the sign-off of the leaves alone could not see | Top cell listed whole in `signoff/outlim.toml`, and redrawn around the limiter with TAP short and every power-good signal between VSS tracks |
| limiter | A 20 mA surge took the rail to 4.28 V at tt, and 20 mA needed 4.46 V at slow | MP4 left saturation above 13 mA at slow, so the 32 um shunt's gate stopped 0.32 V below the rail | Shunt 60 um, MP3 and MP4 scaled together to 3/24 um at the same ratio, R2 4.2 kOhm |
| top cell layout | Every bench of the whole top cell stopped with "no such vector xdut.gate" once the limiter was widened | The row-of-blocks script took the limiter's rail drops at fixed x columns, which fell outside the wider surge tracks and shorted GATE to other nets | The floorplan computes every position from the leaves' frames and pins, and stops when a pin is off its edge |
| model bench | The bench stopped with OverflowError at fast on the narrow-shunt fault of the 60 um shunt, instead of failing its row | The search for the bend's slope tried a slope so small that expm1 overflowed | A trial slope that would overflow counts as far too steep, with a test on a gently bent curve |
| top cell layout | In the CI run of commit 2b3d345 the build of the detector_stack_short fault stopped with "rectifier: VSTORE pin is not level with the limiter's surge track", so the fault was not caught | The patched limiter has no MID net, so its channel has one track fewer and its VSTORE surge track is 1 um lower, while the top cell required the rectifier's whole VSTORE pin to face that track | Each rail bridge covers only the part of the rectifier's pin that faces its surge track, and at least 8 um of it must; the drawn top cell is unchanged |
| pin_diodes | 10 mA out of VSTORE: the rectifier's junctions carried 0.95 times the pin diodes' current with 30 um dpantennas (schematic, tt) | The rectifier's PMOS drain junctions conduct into the rail in parallel with the dpantenna, and the kit's model gives the dpantenna about 190 Ohm of series resistance | 100 um squares meet the row on the schematic, but fail the Metal1 slit rule and the floorplan; the row stays open with its attempts |
| pin_diodes layout | DRC Slt.c.M1 and an LVS short of every port to VSS with 100 um dpantennas | The dpantenna's Metal1 covers the diode whole, and the 374 um cell ran under the power-good channel's tracks | dpantennas kept at 30 um squares |
| negative-surge bench | "timestep too small" in a dantenna at 8.4 us while the rail recovered from a VSTORE surge | Default charge and current tolerances | `.option chgtol=1e-16 abstol=1e-13` in the deck |
| negative-surge bench | The run ended 2 us after the surge with PGOOD still low, so no return time was printed | Two conditions in one ngspice `stop` did not wait for the flag, and a stop on the flag alone fired at once | The run steps on in 0.5 us stops until the flag is high, then holds 2 us |
| HBM bench | "timestep too small" at the slow corner | reltol of 1e-3 | reltol of 1e-4 |
| pg_comparator | A bias arriving 6 us before the reference raised PGOOD with VREF at 0.1 mV | With VREF at 0 V the whole tail current flows on the TAP side, which reads as a good rail | xmr under the tail, gate on VREF |
| pg_comparator | A VREF-gated device in series with the PGOODB pull-down raised PGOOD at a 1.126 V rail in a weak field | The comparator had already decided "good" with no reference, and the gate let go while VREF was still near TAP | Dropped for xmr |
| startup bench | With the 1 V mask removed, the first 10 ns on a 0 V rail read as a rise | Nanovolt solver noise against half of a 0 V rail | The flag counts 10 mV above half the rail |
| comparator layout | The converted comparator came out 32.8 um high against 33.6 um | A loop variable reused the name of the track width | Variable renamed; the GDS comparison found it |
| top cell layout | DRC Slt.c.M3 on the VSS plate from the pin diodes to the shunt, twice | Metal3 wider than 30 um needs slits, and a strap count rounded up merged the straps into one plate | Five 10 um straps, counted by floor |
| rectifier layout | End drops of 0.56 um carried 1.25 mA against 1.12 mA | One finger's share of 10 mA at the row's ends | End drops widened outward to 0.76 um |
| quiescent bench | The quiescent row read 912.0 nA at tt on the first CI run with the pin diodes, against 413 nA before | The idle bridge latched with LB on the rail instead of LA, and the coil network's two 10 MOhm hold resistors, a solver aid of the benches, then drew 500 nA from the rail through the coil | The bench takes the hold resistors' current out of the figure, whichever way the bridge latches |
| model bench | The power-good part found no rail column in its DC sweeps | ngspice writes vector names in the deck's case, v(VSTORE) | Column names compared in lower case |
| pin-levels bench | The switch and flag figures were not printed, "find(AT): out of interval" | Each measure sat on the sweep's last point, which lay a rounding error short of it | Each sweep runs one step past its measured point |
| conditions | 0.47 nF of storage left the limiter loop 38.7 degrees at tt and 38.9 degrees at slow | The loop's crossover rises as the capacitor shrinks, to 51 MHz at 10 mA | Smallest rated capacitor 0.68 nF, 47.4 degrees at slow with 0.01 Ohm of ESR |
| conditions target | The first run stopped after the stability sweep | `signoff sim` exits non-zero when a row is missed off the rated conditions | The target runs every sweep, prints the row lines and fails at the end |
| model testbench | Two hysteresis checks failed on the first run | The edge counters counted the flag leaving X at time zero | Only rises of a low flag and falls of a high flag are counted |
| model testbench | The record printed 1,000,001 steps | longint'() rounds a real instead of truncating it, so the count took one step past the millisecond | The count runs over the record's millisecond exactly |
| model | A millisecond at 1 ns took 16 s to 24 s in Icarus, a speed ratio of about 50 | Icarus spends about 0.75 us on each event and about 15 us on each implicit step | The model bench runs the record in Verilator, 0.6 s to 0.9 s |
| LEF | Magic's abstract was 339.49 um by 345.78 um with its origin at (0.1, 0.1) | The kit's Magic set-up grows a p-well 0.1 um beyond the diffusion at the cell's edges | The LEF script sets the outline read from the GDS |
| symbol | The netlist of a schematic with the symbol held an empty `.subckt outlim` | xschem writes a subcircuit for a symbol with no schematic behind it | The symbol includes `cells/outlim_top.spice` in its place |
| limiter | The knee rose by 20 mV to 38 mV at the rated lengths, and the slow surge rail to 3.336 V | MP1's threshold is higher at 0.5 um with W/L kept, about 20 mV at tt | Left; the trim lowers the knee by about 40 mV a step, and about twice MP1's width would cost phase margin |
| limiter | The phase margin fell from 55.0 to 50.2 degrees at slow at the rated lengths | The mirror's gate area on M3 grew from 10.8 um2 to 16.9 um2, and MN2's on N1 | Left, within the 45 degree row; the 60 degree budget stays listed |
| field bench | A transient that stopped early at a strong field gave a 0 V rail, which the guard took as valid | A failed run leaves a measure at 0, and the guard looked only for negative values | The bench checks that each run reached its end before it keeps the point |
| negative-surge bench | With the rated lengths, the surge out of VSTORE at fast stopped at 2.434 us with "timestep too small" in the pin diodes' dantenna on VSTORE, as the rail crossed VSS, and the bench then resumed the aborted run without end, so the sign-off run of the commit before did not finish in 30 minutes | The deck's loop took any stop as progress; the tightened tolerances (chgtol 1e-16, abstol 1e-13) did not carry the diode through, and neither did the defaults, reltol 1e-3 alone, a 0.1 ns step, trtol 1 or 7, maxord 1, trap, itl4 100 or no rshunt (each stopped between 0.07 us and 2.55 us) | The loop ends when a resume does not move the run on, and the bench then writes no data, so the run fails; the tolerances are chgtol 1e-14, abstol 1e-10, reltol 1e-3 and gmin 1e-12, which run to the end at tt, slow and fast (junction ratio 2.56 at tt against 2.558 before) |
| stress bench | The stress run of the negative surge out of VSTORE at fast did not finish in 28 CPU minutes | The negative-surge deck's endless resume above | The run was stopped and the case is listed as missing in the stress table |
