# OUTLIM datasheet

OUTLIM rectifies a 13.56 MHz coil voltage onto a storage rail, keeps that rail below 3.6 V while it sinks a 10 mA surge (3.35 V at most for a 20 mA surge), and connects a load once the rail is high enough to run it. It is built on IHP SG13G2 from sg13_hv MOS devices and rhigh resistors only, and it needs an external coil with its tuning capacitor, a 1 nF storage capacitor, a 0.6 V reference and a 50 nA bias current. Its pins carry a negative-surge path of their own, but it needs the chip's pad ring for ESD.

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

The limiter is a static-triggered clamp. A detector made of a 2.0 MOhm rhigh resistor over a stack of two long diode-connected devices draws under 0.2 uA below its knee. Above the knee, a two-stage amplifier drives the gate of a 60 um NMOS shunt, which sinks the surge current from VSTORE to VSS. The limiter has no latch, so the shunt turns off as soon as the rail falls back below the knee. The trim pins move the knee in steps and are held at code 2'b10 at every corner.

The power-good path compares a tap of an rhigh divider with VREF. PGOOD rises when the rail crosses 1.3 V, and then a hysteresis section of the divider is switched in, so PGOOD falls only when the rail drops below 1.1 V. While PGOOD is high, the power-good switch connects VLOAD to VSTORE. The comparator's tail current flows only while VREF is present, so PGOOD stays low until the reference has come up, whether the bias arrives before it or after it.

The pin diodes hold LA, LB and VSTORE when they are pulled below VSS: each pin has a grounded-gate NMOS clamp and a junction diode to VSS, and each coil pin a junction diode to VSTORE. Out of a coil pin, the rectifier's own low-side switch carries most of a negative surge, and the pin stays above -0.7 V at 10 mA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| LA, LB | inout | Coil terminals, series-tuned coil (1.5 uH, Q of 20, 91.8 pF) |
| VSTORE | inout | Storage rail, external 1 nF to VSS |
| VLOAD | output | Switched rail for the load |
| PGOOD | output | Power-good flag, CMOS level referred to VSTORE, low until VREF is present |
| VREF | input | 0.6 V reference, through 10 kOhm or less |
| IBIAS | input | 50 nA bias, sourced from VSTORE into the pin |
| TRIM1, TRIM0 | input | Limiter trim, static, referred to VSTORE; tie to code 2'b10 (TRIM1 to VSTORE, TRIM0 to VSS) |
| VSS | ground | Ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Rail VSTORE in operation | 1.0 | | 2.5 | V |
| Coil open-circuit peak at 13.56 MHz | 2.0 | | 6.37 | V |
| Temperature | 0 | 27 | 70 | C |
| Storage capacitor |  | 1 | | nF |
| Load on VLOAD | | 100 | | uA |
| Surge current into VSTORE | | | 10 | mA for 2 us (20 mA held within the 3.8 V peak) |
| Current drawn out of LA, LB or VSTORE below VSS | | | 10 | mA for 2 us |
| VREF and IBIAS after the rail | any order | | | |

## Electrical characteristics

Every row is judged by `signoff run` at three corners: tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives). The figures below come from the sign-off run of commit ee2fc58 (`make test` in `.ci/run` on a clean clone). Transistor figures are simulated on extracted layouts (capacitance only): the whole top cell for the benches that instantiate it, the limiter alone for leakage, step and stability. The model rows compare the SystemVerilog model with the extracted limiter. Rows marked "own row" are the project's, beyond the specification. The row marked open misses its limit and is listed in `signoff/pending` (section Ratings).

| Row | Bench | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| Rail peak, 10 mA surge with 10 ns rise for 2 us from 2.5 V | surge | extracted top cell | at most 3.8 V | 3.204 V | 3.317 V | 3.161 V |
| Rail settled at the end of that surge | surge | extracted top cell | at most 3.6 V | 3.204 V | 3.317 V | 3.161 V |
| Rail peak, 20 mA surge with 10 ns rise for 2 us from 2.5 V (own row) | surge20 | extracted top cell | at most 3.8 V | 3.247 V | 3.350 V | 3.231 V |
| Limiter current at 2.6 V, untrimmed, worst of 100 samples | leakage | extracted limiter | at most 1 uA | 0.191 uA | 0.136 uA | 0.345 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step in 5 ns | step | extracted limiter | at most 1 uA | 0.592 uA | 0.567 uA | 0.717 uA |
| Power-good rise from a discharged rail, 2.0 V open-circuit peak | startup | extracted top cell | at most 20 us | 7.06 us | 9.20 us | 5.47 us |
| Rail with the 100 uA load on after power-good | startup | extracted top cell | at least 1.5 V | 1.551 V | 1.554 V | 1.548 V |
| Power-good rise threshold on a 5 mV/us ramp, 100 samples | thresholds | extracted top cell | 1.2 V to 1.4 V | 1.328 V to 1.362 V | 1.335 V to 1.369 V | 1.325 V to 1.358 V |
| Power-good fall threshold on that ramp, 100 samples | thresholds | extracted top cell | 1.0 V to 1.2 V | 1.036 V to 1.061 V | 1.027 V to 1.053 V | 1.041 V to 1.066 V |
| Quiescent current at 2.5 V, power-good high, no load | quiescent | extracted top cell | at most 500 nA (tt only) | 412.0 nA | not a row | |
| Same, stretch row | quiescent | extracted top cell | at most 1000 nA (fast only) | | not a row | 559.9 nA |
| Rail settled under a 10 mA surge through the coil, loaded | system | extracted top cell | at most 3.6 V | 3.205 V | 3.319 V | 3.161 V |
| Rail peak during that surge (own row) | system | extracted top cell | at most 3.8 V | 3.424 V | 3.528 V | 3.393 V |
| Limiter loop phase margin, worst of 1 mA and 10 mA | stability | extracted limiter | at least 45 deg | 56.4 deg | 55.0 deg | 62.1 deg |
| Model against transistors, settled rail at 10 mA | model | model and extracted limiter | at most 50 mV | 7.8 mV | 6.9 mV | 10.1 mV |
| Model's own settled rail at 10 mA (own row) | model | model | at most 3.6 V | 3.197 V | 3.311 V | 3.151 V |
| Rail at the first rise of power-good, bias 6 us before the reference (own row) | startup_late | extracted top cell | at least 1.2 V | 1.563 V | 1.568 V | 1.553 V |
| VREF at that rise (own row) | startup_late | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Rail at the first rise of power-good, reference 6 us first (own row) | startup_late | extracted top cell | at least 1.2 V | 1.555 V | 1.565 V | 1.551 V |
| VREF at that rise (own row) | startup_late | extracted top cell | at least 0.3 V | 0.600 V | 0.600 V | 0.600 V |
| Lowest VSTORE, 10 mA for 2 us drawn out of it, running loaded (own row) | negative_surge | extracted top cell | at least -1.0 V | -0.042 V | -0.204 V | +0.084 V |
| Rectifier's junction current over the pin diodes' in that surge (own row, open) | negative_surge | extracted top cell | at most 0.1 | 1.97 | 3.26 | 2.19 |
| Limiter shunt current after that surge (own row) | negative_surge | extracted top cell | at most 1 uA | 0.5 pA | 0.02 pA | 45 pA |
| Power-good high again after that surge (own row) | negative_surge | extracted top cell | at most 20 us | 5.03 us | 6.19 us | 4.40 us |
| Largest MOS drain-source voltage, +1 kV HBM-style into VSTORE, unpowered (stretch) | hbm | extracted top cell | at most 5.3 V | 15.6 V | 16.5 V | 14.7 V |
| The same, -1 kV (stretch) | hbm | extracted top cell | at most 5.3 V | 4.75 V | 4.84 V | 4.69 V |

Unjudged figures of the same sign-off run (system), of the knee bench on the extracted limiter (knee, `signoff sim signoff/outlim.toml knee --corner tt,slow,fast`), of `make field` (field, whole top cell extracted) and of the `make plots` run of the fade bench (fade, whole top cell extracted):

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Rail ripple at the end of the surge through the coil, peak to peak | system | 332 mV | 324 mV | 343 mV |
| Rail with 20 mA in the limiter | knee | 3.248 V | 3.350 V | 3.231 V |
| Shunt gate below the rail at 20 mA | knee | 0.558 V | 0.567 V | 0.571 V |
| Unloaded rail at a 6 V open-circuit coil peak | field | 3.360 V | 3.377 V | 3.416 V |
| Highest open-circuit coil peak with the unloaded rail at or below 3.6 V on average | field | 6.50 V | 6.63 V | 6.37 V |
| Unloaded rail at a 2.0 V open-circuit peak | fade | 1.565 V | 1.569 V | 1.561 V |
| Rail droop 5 us after the field falls from 2.0 V to 1.5 V, unloaded | fade | 184 mV | 279 mV | 179 mV |

The surge rows are met with margin at every locked corner, and the shunt holds twice the rated surge with its gate more than 0.5 V below the rail. The quiescent row misses its 400 nA design target (it meets the specification's 500 nA). The span of the limiter over process, temperature and resistor corner is its weak point, covered in the next section.

## Crossings of the corner ranges

The three corners above pair the slow MOS corner with wcs passives and the fast MOS corner with bcs passives. The limiter's detector is a resistor over a MOS stack, so the resistor corner partly cancels the MOS corner there. At the crossings, where the two add, the limiter misses rows. These runs are made by `make crossings` outside CI, with the whole top cell extracted for the surge, thresholds and startup benches.

| Crossing | Row missed | Figure | Limit |
|---|---|---|---|
| tt, 27 C, wcs passives | step | 2.152 uA | 1 uA |
| ss, 0 C, bcs passives | surge settled | 3.672 V | 3.6 V |
| ff, 70 C, wcs passives | idle and step | 6.12 uA and 4386 uA | 1 uA |

Every other bench passes at all six crossings, and the 20 mA surge peaks at 3.709 V at most (ss, 0 C, bcs passives). If your product can see ff transistors with wcs rhigh at 70 C, the limiter conducts at 2.6 V, so you must trim it towards code 2'b00 or keep the rail lower. Each step of the code moves the knee by about 41 mV at tt (`make trim`), and 2'b00 sets it highest. The analysis and the attempts to close these are in the design notes.

## Typical curves

![Limiter current against rail](limiter-iv.png)

The limiter draws under 1 uA up to about 2.85 V at every locked corner, reaches 10 mA between 3.16 V and 3.32 V and 20 mA between 3.23 V and 3.35 V. Above about 25 mA the shunt saturates, so the curve flattens: a forced rail of 3.6 V draws 27.9 mA, 26.7 mA and 27.5 mA at tt, slow and fast, and 3.8 V draws 30.6 mA, 29.1 mA and 30.3 mA. A surge above about 26 mA is therefore not held at 3.6 V, and one above about 29 mA not within 3.8 V (knee bench of the `make plots` run, extracted limiter).

![Surge transient](surge.png)

A 10 mA surge from 2.5 V settles within about 0.5 us with no overshoot. The dashed lines are the real-number model on the parameters of the same corner.

![Power-good thresholds](thresholds.png)

![Start-up through the coil](startup.png)

![Loop gain and phase](loop.png)

![Rail when the field fades](fade.png)

## Power-good behaviour

The thresholds in the table above are taken on a 5 mV/us ramp, so they include the comparator's delay. On a 0.5 mV/us ramp PGOOD rises at 1.3101 V to 1.3118 V and falls at 1.0843 V to 1.0858 V over the three corners, and on a rail falling at 0.1 V/us it falls 5.70 us (tt), 7.48 us (slow) and 4.45 us (fast) after the rail crosses the fall threshold (`make pg-figures`, whole top cell extracted, nominal sample).

The comparator runs on 50 nA, so it cannot follow a rail that collapses quickly below its operating range. On a rail falling at 0.1 V/us to 0.5 V, PGOOD fell only at a 0.68 V rail at tt and 0.78 V at fast, and at slow it stayed high and followed the rail down (schematic). If your load can pull the rail down that fast, do not rely on PGOOD to disconnect it.

With VREF and IBIAS absent until the rail reaches 1.0 V and each rising over 1 us after it, PGOOD rises only once VREF is present, in either order (`startup_late`, rows below). VREF and IBIAS may therefore come from circuits powered by the rail itself.

## Rectifier behaviour

The bridge is fully cross-coupled, so with no load the rail settles just below pi/4 of the coil's open-circuit peak: 1.565 V at a 2.0 V peak at tt, against 1.571 V. A cross-coupled bridge also conducts backwards while the coil voltage is below the rail. When the field fades from 2.0 V to 1.5 V with no load, the rail follows it down by 184 mV within 5 us at tt, 279 mV at slow and 179 mV at fast (fade bench of the `make plots` run, whole top cell extracted), towards pi/4 of the new peak. If your load must ride through a fading field, size the storage for that droop, not for the load current alone.

In a weak field (2.0 V peak) the tank current keeps flowing through the bridge into the rail while the limiter sinks a 10 mA surge. The settled rail then carries a ripple at the coil frequency of 324 mV to 343 mV peak to peak, and its peak reaches 3.39 V to 3.53 V (system bench). Both the settled average and the peak are judged. A strong field drives the limiter by itself: the unloaded rail stays at or below 3.6 V on average up to an open-circuit coil peak of 6.37 V at the worst corner (`make field`).

## Ratings

During a surge the shunt, the power-good switch, the rectifier PMOS and the power-good output inverters see up to 3.53 V at the locked corners and 3.71 V at the worst crossing for up to 2 us. This is above the 3.3 V rating of the kit's HV devices. The shunt uses L of 0.6 um, for which the gate-source rating is stated. Limit the surge energy to the rows above, 10 mA for 2 us rated and 20 mA at most, and do not apply a surge more often than the rail can recover (about 5 us). The rectifier's and the shunt's strips, drops and via rows carry 10 mA continuous within the kit's DC current density, as do the pin diodes' tracks (design notes, section Pin protection).

### Negative surges and ESD

Drawing 10 mA for 2 us out of LA or LB while the circuit runs loaded leaves the pin above -0.67 V, and PGOOD does not fall. The rectifier's low-side switch carries the surge, and the rectifier's junctions carry less than 0.2 uA. Out of VSTORE, the storage capacitor empties within about 0.2 us, PGOOD falls and the rail stays above -0.21 V, because the coil then feeds the rail through the bridge. PGOOD is high again 4.4 us to 6.2 us after the surge (negative-surge rows above). In that case the rectifier's PMOS drain junctions, inside their double guard rings, carry about twice the current of the pin diodes, against a tenth planned, so that row is open. Do not rely on the IP to keep VSTORE's substrate injection low when the rail is pulled below VSS.

The IP is not an ESD protection on its own. In an HBM-style discharge (100 pF through 1.5 kOhm, unpowered) it holds -250 V on every pin with every MOS within its ratings, and no positive level: at +250 V a coil pin reaches about 10 V and VSTORE about 9 V (schematic, tt). At 1 kV into VSTORE the extracted circuit reaches +16.5 V and -4.8 V at slow. The models have no snapback or MOS breakdown, so these are only a bound on what the IP alone can hold. The chip's pad ring must add a clamp from VSTORE to VSS that carries amperes, because the limiter sinks tens of milliamps, and low-resistance diodes from each coil pin to VSS and to VSTORE. The kit's ESD diodes (diodevss_2kv, diodevdd_2kv) serve there, outside this IP.

## Why an NMOS shunt

The limiter comes from the static-triggered clamp of Bourgeat et al., "Local ESD protection structure based on Silicon Controlled Rectifier achieving very low overshoot voltage", section II, where a detector and an amplifier trigger a silicon-controlled rectifier. OUTLIM keeps the detector and the amplifier and replaces the SCR with an sg13_hv NMOS shunt, for two reasons. The kit has no SCR model, so an SCR could not be simulated or signed off. An SCR also latches, and on a harvested rail it would hold VSTORE near its holding voltage after the surge has passed, with the coil unable to lift it again. The NMOS shunt conducts only while the amplifier drives it, so the limiter is non-latching.

## Real-number model

`model/outlim_rail.sv` is a SystemVerilog real-number model of the rail for your chip-level simulations. The 1 nF storage capacitor integrates the current you feed in minus the limiter current, the load and the quiescent draw:

    C_STORE dv_rail/dt = i_in - i_limit - i_load - i_quiescent

The limiter current follows a static curve through a first-order lag:

    T_LAG di_limit/dt = i_static(v_rail) - i_limit
    1 / i_static(v) = A exp(-(v - V_1MA) / V_SLOPE) + 1 / I_MAX

The static curve is the exponential through the limiter's rail voltages at 10 uA and at 1 mA, bent over towards I_MAX when the limiter's slope at 1 mA shows its shunt running out of gate drive. T_LAG gives the model's loop the crossover f_c and phase margin PM of the limiter's loop at 1 mA, tan(90 deg - PM) / (2 pi f_c), because the storage capacitor already supplies 90 degrees of it. The model does not contain the rectifier: you supply the rectified current as i_in.

| Port | Direction | Unit | Description |
|---|---|---|---|
| i_in | input real | A | Current into the rail (rectifier, surge) |
| i_load | input real | A | Current drawn through the power-good switch |
| v_rail | output real | V | Storage rail |
| i_limit | output real | A | Limiter current |

The model bench (`signoff sim signoff/outlim.toml model --corner CORNER`) simulates these parameters on the extracted limiter at each corner:

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| V_10UA | Rail at 10 uA of limiter current | 3.0716 V | 3.2188 V | 2.9457 V |
| V_1MA | Rail at 1 mA | 3.1551 V | 3.2800 V | 3.0825 V |
| I_MAX | Current the curve bends towards, from its slope at 1 mA (13.03, 9.25, 22.42 Ohm) | none (1e9 A) | none (1e9 A) | none (1e9 A) |
| T_LAG | From f_c and PM at 1 mA (10.07 MHz and 62.4 deg, 10.82 MHz and 55.0 deg, 7.97 MHz and 79.4 deg) | 8.27 ns | 10.28 ns | 3.75 ns |
| C_STORE | Storage capacitor | 1 nF | 1 nF | 1 nF |

Instantiate it with the parameters of the corner you want, for example tt:

```systemverilog
outlim_rail #(
  .V_10UA(3.0716), .V_1MA(3.1551), .T_LAG(8.27e-9),
  .I_QUIESCENT(250e-9), .V_START(0.0)
) rail (.i_in(i_rectifier), .i_load(i_load), .v_rail(vstore), .i_limit(i_limit));
```

I_QUIESCENT is the draw of everything but the limiter, which the static curve already holds. About 250 nA at tt is the quiescent row's figure less the limiter's own current at 2.5 V. The model's settled rail at 10 mA is a prediction: the 10 mA point is never one of its parameters. It reads 7.8 mV, 6.9 mV and 10.1 mV below the transistors at tt, slow and fast, because the limiter's curve is a little steeper than the exponential up to 10 mA. The model's peak at the onset of a surge is not a compared figure. It lies within 13 mV of the transistors' peak at the three corners. Use the model for the rail's energy balance and its settled level up to 10 mA. Use the transistors for anything that depends on the limiter's behaviour above 10 mA.

`model/tb_outlim_rail.sv` is the model's self-checking testbench (`iverilog -g2012 model/outlim_rail.sv model/tb_outlim_rail.sv`). It checks the charge and discharge slopes, the quiescent draw, the clamped rail at 10 mA on a known curve, the bend and the lag, and fails on any output that is not a finite number.

## Layout

Every block is drawn by one KLayout Python script under `layout/` from the kit's PCells, with the drawing primitives shared in `layout/draw.py`, and the top cell `outlim` places the six blocks around the limiter, with the pin diodes along its bottom edge. `make gds` writes every GDS under `build/gds/`. Sizes come from `make gds` of this tree and extracted wiring from each block's own configuration while it was redrawn.

| Block | Script | Size | Extracted wiring | Pins |
|---|---|---|---|---|
| outlim | `layout/outlim.py` | 339.3 um x 345.7 um | 3103 fF | VSTORE and VSS on Metal5 over the shunt, the others on the bottom edge |
| rectifier | `layout/rectifier.py` | 107.8 um x 79.2 um | 577 fF | LA LB VSTORE VSS on Metal3, 10 um wide, left to right on its bottom edge |
| limiter | `layout/limiter.py` | 180.0 um x 118.5 um | 386 fF | DRIVE, TRIM0, TRIM1, GATE on Metal3 track ends, VSTORE and VSS 10 um wide under the shunt |
| pg_divider | `layout/pg_divider.py` | 75.9 um x 264.3 um | 1042 fF | VSTORE TAP PGOODB VSS on Metal3, on its bottom edge |
| pg_comparator | `layout/pg_comparator.py` | 173.0 um x 34.6 um | 236 fF before xmr | VSTORE TAP VREF IBIAS PGOOD PGOODB VSS on Metal3, on its bottom edge |
| pg_switch | `layout/pg_switch.py` | 30.3 um x 22.0 um | 50 fF | VSTORE VLOAD PGOODB VSS on Metal3, on its bottom edge |
| pin_diodes | `layout/pin_diodes.py` | 234.0 um x 67.7 um | 470 fF | LA LB VSTORE VSS on Metal3 tracks, 6 um wide |

Every block and the top cell give zero DRC errors in the kit's KLayout deck and an LVS match in their own configurations. The extracted wiring includes the rhigh bodies, which Magic extracts as floating nets that load nothing (1002 fF of the divider's figure).

The top cell's VSTORE and VSS pins are Metal5 boxes, 54.9 um long and 11.4 um and 9.4 um wide, that lie over the limiter's shunt inside the cell, centred at x = 152.3 um and y = 150.9 um and 139.2 um. Connect your rail and ground to them from above, on Metal5 or the top metals, and place the storage capacitor's connection there, because the shunt's current flows through them: the drawn resistance from each pin to the shunt is about 0.01 Ohm. The other pins sit on the bottom edge. Their centres, from the cell's lower left corner in `build/gds/outlim.gds`:

| Pin | Layer | Width | Centre x |
|---|---|---|---|
| TRIM0 | Metal4 | 0.6 um | 82.4 um |
| TRIM1 | Metal4 | 0.6 um | 85.0 um |
| LB | Metal5 | 10 um | 192.0 um |
| LA | Metal5 | 10 um | 204.0 um |
| VLOAD | Metal3 | 1 um | 269.7 um |
| VREF | Metal3 | 1 um | 281.7 um |
| IBIAS | Metal3 | 1 um | 287.7 um |
| PGOOD | Metal3 | 1 um | 293.7 um |

VREF, IBIAS and PGOOD have a VSS track between each pair. Route your own fast signals away from VREF and IBIAS, and keep Metal4 and Metal5 free over the power-good channel, where PGOODB crosses it. TopMetal1 and TopMetal2 are free over the whole cell.

The layout pictures below were rendered before the pin diodes, the double rings and the finger-by-finger rectifier were drawn.

![Top cell](layout-outlim.png)

![Rectifier](layout-rectifier.png)

![Limiter](layout-limiter.png)

![Power-good divider](layout-pg_divider.png)

![Power-good comparator](layout-pg_comparator.png)

![Power-good switch](layout-pg_switch.png)
