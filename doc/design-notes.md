# OUTLIM design notes

These notes record the figures used for sizing, the limiter's corner spread, and each design failure with its cause and fix. Every figure comes from the schematic (no block is drawn yet). The run that made it is named beside it. "Sign-off run" means `signoff run signoff/outlim.toml` on this tree, whose per-corner values land in `build/signoff/outlim/spec/values.csv`.

## Kit figures used for sizing

These come from a DC sweep of each device, diode-connected, at the size used in the limiter, run with the kit's corner libraries while the limiter was sized. That characterisation deck is not kept in the project. The threshold is the gate voltage at 100 nA times W/L, and the slope is the subthreshold slope in mV per decade.

| Device | tt, 27 C | slow (ss, 0 C) | fast (ff, 70 C) |
|---|---|---|---|
| sg13_hv_nmos 0.3/11.3 (stack) | 0.579 V, 80 mV/dec | 0.655 V, 72 mV/dec | 0.478 V, 92 mV/dec |
| sg13_hv_nmos 2/0.45 (MN2) | 0.585 V, 81 mV/dec | 0.672 V, 73 mV/dec | 0.483 V, 95 mV/dec |
| sg13_hv_nmos 44/0.6 (shunt) | 0.616 V, 78 mV/dec | 0.689 V, 71 mV/dec | 0.525 V, 91 mV/dec |
| sg13_hv_pmos 7/0.45 (MP1) | 0.637 V, 89 mV/dec | 0.729 V, 81 mV/dec | 0.525 V, 103 mV/dec |
| sg13_hv_pmos 2/0.4 (mirror) | 0.620 V, 88 mV/dec | 0.718 V, 80 mV/dec | 0.501 V, 101 mV/dec |

The zero-temperature-coefficient point of the two-device stack, where the 0 C and 70 C curves of the same process corner cross, is 464 nA at 2.74 V (tt), 451 nA at 2.86 V (ss) and 482 nA at 2.62 V (ff). A single stack device crosses at 495 nA and 1.24 V (tt).

## Limiter

The knee and the other points below come from `signoff sim signoff/outlim.toml knee --corner tt,slow,fast` (benches/knee.sp, limiter alone, code 2'b10, DC sweep of the rail, nominal sample).

| Point | tt | slow | fast |
|---|---|---|---|
| Rail at 1 uA | 3.013 V | 3.201 V | 2.808 V |
| Knee, rail at 10 uA | 3.245 V | 3.386 V | 3.133 V |
| Rail at 1 mA | 3.362 V | 3.469 V | 3.329 V |
| Rail at 10 mA | 3.437 V | 3.527 V | 3.445 V |
| Rise from knee to 10 mA | 0.192 V | 0.141 V | 0.313 V |

The span of review row R14, the rail at 10 mA on the slow corner minus the rail at 1 uA on the fast corner, is 3.527 V minus 2.808 V, 0.719 V, against a 1.0 V limit and a 0.9 V budget. It is taken on the nominal sample. The knee bench has no mismatch run, so the worst fast sample's 1 uA point was not measured; the worst of 100 fast samples draws 0.40 uA at 2.6 V in the sign-off run, so its 1 uA point lies above 2.6 V.

The detector is 2.3 MOhm of rhigh in eight segments with two 0.3/11.3 NMOS. The next three figures come from limiter-only decks run while sizing, which are not kept in the project. The resistor is split into segments because the single-device model hid the line's distributed capacitance and overstated the slow phase margin by about 10 degrees (62.6 against 52.8 degrees). R_det times the capacitance at DET is 117 ns from the kit's lumped terminal capacitance of a single 720 um device, and about 92 ns from the segmented line at 1 MHz. The knee moves about -0.8 mV/K at tt (3.267 V at 0 C, 3.209 V at 70 C). The trim switches sit at the foot of the stack and every code acts. `make trim` at tt gives a surge settled rail of 3.551 V, 3.495 V, 3.437 V and 3.381 V for codes 00, 01, 10 and 11 (about 57 mV a step), and an idle current at 2.6 V of 0.157 uA, 0.163 uA, 0.170 uA and 0.178 uA.

Sign-off run figures for the limiter:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Idle current at 2.6 V, worst of 100 samples | 0.176 uA | 0.121 uA | 0.401 uA | 1 uA |
| Current 200 ns after the 1.0 V to 2.6 V step | 0.455 uA | 0.427 uA | 0.648 uA | 1 uA |
| Phase margin, worst of 1 mA and 10 mA | 59.9 deg | 55.4 deg | 68.2 deg | 45 deg |
| Surge peak and settled rail | 3.437 V | 3.527 V | 3.445 V | 3.8 V and 3.6 V |

The stability bench also prints the crossover: 10.9 MHz (1 mA) and 24.6 MHz (10 mA) at tt, 12.7 MHz and 25.6 MHz at slow, 7.4 MHz and 21.8 MHz at fast. The surge rail rises with no overshoot and settles within about 1 us, so the peak equals the settled rail.

### Budgets of the plan that the first cut misses

The locked rows are met at the three corners. These intermediate budgets are not, and each stays in `signoff/pending`.

- Detector current at the knee is 0.31 uA at tt against 0.25 uA. A 0.25 uA knee current with about 0.66 V across R_det needs 2.6 MOhm, whose own terminal capacitance already gives 110 ns. R_det of 2.4 MOhm raised the step current to 0.89 uA and 2.5 MOhm to 1.23 uA, so 2.3 MOhm is the most the step allows.
- R_det times C_DET is 117 ns against 100 ns, for the same reason.
- The stack runs below its zero-coefficient point (0.31 uA against 0.46 uA), not above it. A zero-coefficient knee would sit near 3.45 V at tt, too high for the slow surge limit.
- The slow knee is 3.386 V against 3.35 V. It was moved up on purpose to give the fast idle and step currents margin; the slow 10 mA point still leaves 73 mV below 3.6 V.
- The rise from knee to 10 mA is 0.19 V, 0.14 V and 0.31 V against 0.15 V. Attempts to raise the gain, each judged by the slow phase margin:
  1. Mirror ratio 15 with R2 of 3.4 kOhm: span 0.04 V smaller, phase margin 10 degrees lower.
  2. R1 of 150 kOhm: span 0.09 V smaller, phase margin 46 degrees (7 degrees lower).
  3. Mirror ratio 20 with R1 of 150 kOhm: phase margin 47.4 degrees.
  The gain that holds the phase margin was kept, because the span already closes at 0.72 V.
- The 60 degree phase margin target is missed at slow (55.4 degrees). Attempts:
  1. Shunt width 60 um, then 50 um, then 44 um: 7 degrees gained.
  2. R1 shortened from 41 um to 34 um: 3 degrees gained.
  3. A 10 fF capacitor from DET to VSS: 5 degrees gained, but the step current rose by 0.1 uA to 0.2 uA, so it was removed.

A capacitor from VSTORE to DET, to equalise static and crossover gain, was tried and not kept: 55 fF raised the slow surge peak to 3.61 V and 70 fF to 3.74 V, and the added detector lag near crossover took the slow phase margin to 40 to 41 degrees. Degeneration in MP1 (30 kOhm) collapsed the gain and pushed the 10 mA point past 3.8 V, so MP1 has none.

## Rectifier

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Rail at 100 uA from a 2.0 V input | 1.553 V | 1.557 V | 1.551 V | sign-off run, startup |
| Zero crossings of LA to LB per coil cycle, last 10 cycles | 2 | 2 | 2 | sign-off run, startup |
| Power-good rise from a discharged rail | 5.96 us | 7.49 us | 4.44 us | sign-off run, startup |
| Rail before and 5 us after the 10 mA surge | 1.5535 V, 1.5535 V | 1.5566 V, 1.5567 V | 1.5507 V, 1.5507 V | sign-off run, system |

The bridge is 80 um NMOS and 200 um PMOS switches, wider than the planned 40 um to 80 um. The fast loaded rail clears the 1.55 V budget by 1 mV. A fully cross-coupled bridge cannot give much more, because the clean rail is capped just below pi/4 times 2.0 V (1.571 V) and the rest is lost to harmonic current through the switch resistance. Loaded-rail attempts at the fast corner, from a rectifier-only deck with a 100 uA current load while sizing:
1. The planned 40 um to 80 um: 1.62 V to 1.84 V, but only by chattering at 6 to 10 crossings per cycle, so counted as failed.
2. 60 um to 100 um NMOS with 160 um to 240 um PMOS: clean, 1.5504 V to 1.5513 V.
3. 120/300 um to 200/500 um: 1.5514 V, 1.5503 V and 1.5485 V, no gain over 80/200 um.

From the same rectifier-only decks: the rail falls from 3.2 V back to within 50 mV of its loaded value in 1.1 us (tt), 1.5 us (slow) and 1.1 us (fast). With the 2.0 V input running, the bridge draws 2.00 mA, 1.18 mA and 1.48 mA back from a rail held at 2.0 V, and 1.45 mA, 0.95 mA and 1.44 mA from a rail held at 3.5 V (tt, slow, fast). This back-current is what returns the rail within 5 us after a surge, and it is the defect that active diodes remove.

### Later mode: active diodes

The specification names a cross-coupled rectifier, and every row is met with it, so this version keeps the bridge. A later mode replaces the PMOS pair with active diodes: comparator-driven PMOS switches that conduct only while the coil terminal is above the rail. They would lift the unloaded rail from about pi/4 of the peak towards the peak and stop the back-draw from the rail into the coil. With them the rail no longer returns after a surge through back-conduction, so the system bench's 5 us return guard must then be revisited, because today the rail returns only through the bridge's 0.95 mA to 2.0 mA of back-current.

## Power-good path

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Rise threshold, 100 samples | 1.316 V to 1.340 V | 1.320 V to 1.344 V | 1.312 V to 1.337 V | sign-off run, thresholds |
| Fall threshold, 100 samples | 1.058 V to 1.076 V | 1.053 V to 1.071 V | 1.062 V to 1.080 V | sign-off run, thresholds |
| Quiescent current of the whole IP | 397 nA | | 563 nA | sign-off run, quiescent |

The divider is 31 equal rhigh units of 810 kOhm (25.1 MOhm), 14 above the tap, 12 below it and a 5-unit hysteresis section, so its DC thresholds are 1.300 V rising and 1.094 V falling. On the 5 mV/us ramp the thresholds sit about 28 mV above 1.3 V and 30 mV below 1.1 V: about 10 mV to 13 mV from the tap lagging the rail (about 2.6 us) and 15 mV to 18 mV from comparator delay. Attempts to centre them, all rows being met:
1. A MIM capacitor from VSTORE to TAP (9, 12 and 15 um square): best 1.319 V and 1.072 V at tt, but the tap then ran ahead of the rail on fast ramps (56 mV at 5 V/us) and PGOOD rose early. Dropped.
2. An output mirror of 1:4 in place of 1:2: 1.320 V and 1.071 V, no gain. Reverted.
3. A 4.8-unit hysteresis section, for a DC fall at exactly 1.100 V: dropped, because a 1.1 V rail would then sit on the threshold.

From the power-good decks run while sizing (power-good path with stand-ins for the rectifier and limiter): the offset referred to the rail is 6.0 mV (rising) and 4.8 mV (falling) at one sigma; the switch drops 29 mV (tt), 37 mV (slow) and 25 mV (fast) at 100 uA from a 1.1 V rail with its gate held low; with 20 mV of overdrive the comparator decides correctly down to a 0.78 V rail at the slow corner.

## Crossings

These come from `make crossings`, which runs the shortest benches once at the extra corners of `crossings/outlim.toml` on the nominal sample (no mismatch), outside CI. Every run is kept in `build/crossings/`. A figure in bold misses the row it belongs to.

| Crossing | Idle at 2.6 V | Step | Surge settled | Thresholds | Loaded rail, power-good rise |
|---|---|---|---|---|---|
| ss, 70 C, wcs passives | 0.148 uA | 0.544 uA | 3.543 V | 1.331 V, 1.064 V | 1.556 V, 6.47 us |
| ff, 0 C, bcs passives | 0.217 uA | 0.422 uA | 3.373 V | 1.325 V, 1.071 V | 1.553 V, 5.09 us |
| tt, 27 C, bcs passives | 0.190 uA | 0.350 uA | **3.689 V** | 1.326 V, 1.071 V | 1.553 V, 4.99 us |
| tt, 27 C, wcs passives | 0.163 uA | **1.156 uA** | 3.266 V | 1.332 V, 1.064 V | 1.554 V, 6.92 us |
| ss, 0 C, bcs passives | 0.150 uA | 0.292 uA | **3.941 V** (peak too) | 1.326 V, 1.070 V | 1.557 V, 5.43 us |
| ff, 70 C, wcs passives | **1.259 uA** | **59.2 uA** | 2.990 V | 1.331 V, 1.065 V | 1.551 V, 6.19 us |

The power-good path and the rectifier hold at every crossing. The limiter does not. Its knee follows the rhigh corner more than the MOS corner: the detector current is about MP1's source-gate voltage over R_det, and the 0.3/11.3 stack devices run near strong inversion (0.31 uA at a W/L of 0.027, about 12 uA per square), where the stack voltage grows with the square root of that current. The stack was put there for its small temperature coefficient, and the cost is that bcs rhigh lifts the 10 mA point by about 0.25 V at tt and wcs lowers it by about 0.17 V. With bcs passives the rail at 10 mA then passes 3.6 V, and with wcs passives the knee falls so close to 2.6 V that the idle and step currents exceed 1 uA. Each of these crossings stays on the list of open items until the detector is changed so that its current no longer follows the resistor corner.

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
