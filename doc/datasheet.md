# OUTLIM datasheet

OUTLIM rectifies a 13.56 MHz coil voltage onto a storage rail, keeps that rail below 3.6 V while it sinks a 10 mA surge, and connects a load once the rail is high enough to run it. It is built on IHP SG13G2 from sg13_hv MOS devices and rhigh resistors only, and it needs an external coil with its tuning capacitor, a 1 nF storage capacitor, a 0.6 V reference and a 50 nA bias current.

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

The limiter is a static-triggered clamp. A detector made of a 2.0 MOhm rhigh resistor over a stack of two long diode-connected devices draws under 0.2 uA below its knee. Above the knee, a two-stage amplifier drives the gate of a 32 um NMOS shunt, which sinks the surge current from VSTORE to VSS. The limiter has no latch, so the shunt turns off as soon as the rail falls back below the knee. The trim pins move the knee in steps and are held at code 2'b10 at every corner.

The power-good path compares a tap of an rhigh divider with VREF. PGOOD rises when the rail crosses 1.3 V, and then a hysteresis section of the divider is switched in, so PGOOD falls only when the rail drops below 1.1 V. While PGOOD is high, the power-good switch connects VLOAD to VSTORE.

## Pins

| Pin | Direction | Description |
|---|---|---|
| LA, LB | inout | Coil terminals, series-tuned coil (1.5 uH, Q of 20, 91.8 pF) |
| VSTORE | inout | Storage rail, external 1 nF to VSS |
| VLOAD | output | Switched rail for the load |
| PGOOD | output | Power-good flag, CMOS level referred to VSTORE |
| VREF | input | 0.6 V reference, through 10 kOhm or less |
| IBIAS | input | 50 nA bias, sourced from VSTORE into the pin |
| TRIM1, TRIM0 | input | Limiter trim, static, referred to VSTORE; tie to code 2'b10 (TRIM1 to VSTORE, TRIM0 to VSS) |
| VSS | ground | Ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Rail VSTORE in operation | 1.0 | | 2.5 | V |
| Coil open-circuit peak at 13.56 MHz | 2.0 | | | V |
| Temperature | 0 | 27 | 70 | C |
| Storage capacitor |  | 1 | | nF |
| Load on VLOAD | | 100 | | uA |
| Surge current into VSTORE | | | 10 | mA for 2 us |

## Electrical characteristics

Every row is judged by `signoff run` at three corners: tt (27 C, typical passives), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs passives). The figures below come from the sign-off run of commit df1042b (`make test` in `.ci/run` on a clean clone). Transistor figures are simulated on the extracted layout of every block (capacitance only). The model row compares the SystemVerilog model with the extracted limiter.

| Row | Bench | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| Rail peak, 10 mA surge with 10 ns rise for 2 us from 2.5 V | surge | extracted | at most 3.8 V | 3.221 V | 3.329 V | 3.191 V |
| Rail settled at the end of that surge | surge | extracted | at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |
| Same, top cell extracted whole | surge (`outlim_top`) | extracted | at most 3.6 V | 3.221 V | 3.329 V | 3.191 V |
| Limiter current at 2.6 V, untrimmed, worst of 100 samples | leakage | extracted | at most 1 uA | 0.191 uA | 0.135 uA | 0.351 uA |
| Limiter current 200 ns after a 1.0 V to 2.6 V step in 5 ns | step | extracted | at most 1 uA | 0.526 uA | 0.504 uA | 0.652 uA |
| Power-good rise from a discharged rail, 2.0 V open-circuit peak | startup | extracted | at most 20 us | 6.96 us | 8.63 us | 5.41 us |
| Rail with the 100 uA load on after power-good | startup | extracted | at least 1.5 V | 1.554 V | 1.558 V | 1.551 V |
| Power-good rise threshold on a 5 mV/us ramp, 100 samples | thresholds | extracted | 1.2 V to 1.4 V | 1.336 V to 1.363 V | 1.340 V to 1.367 V | 1.333 V to 1.360 V |
| Power-good fall threshold on that ramp, 100 samples | thresholds | extracted | 1.0 V to 1.2 V | 1.040 V to 1.067 V | 1.034 V to 1.061 V | 1.045 V to 1.071 V |
| Quiescent current at 2.5 V, power-good high, no load | quiescent | extracted | at most 500 nA (tt only) | 413.2 nA | not a row | |
| Same, stretch row | quiescent | extracted | at most 1000 nA (fast only) | | not a row | 558.6 nA |
| Rail settled under a 10 mA surge through the coil, loaded | system | extracted | at most 3.6 V | 3.333 V | 3.423 V | 3.309 V |
| Limiter loop phase margin, worst of 1 mA and 10 mA | stability | extracted | at least 45 deg | 67.3 deg | 60.2 deg | 83.7 deg |
| Model against transistors, settled rail at 10 mA | model | model and extracted limiter | at most 50 mV | 29.0 mV | 23.1 mV | 45.1 mV |
| Model's own settled rail at 10 mA (unlocked) | model | model | at most 3.6 V | 3.192 V | 3.306 V | 3.146 V |

Unjudged figures of the same sign-off run (system) and of the `make plots` run of the fade bench (fade), every block extracted:

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Rail peak during the surge through the coil | system | 3.660 V | 3.744 V | 3.633 V |
| Rail ripple at the end of that surge, peak to peak | system | 533 mV | 530 mV | 532 mV |
| Unloaded rail at a 2.0 V open-circuit peak | fade | 1.565 V | 1.569 V | 1.562 V |
| Rail droop 5 us after the field falls from 2.0 V to 1.5 V, unloaded | fade | 194 mV | 284 mV | 186 mV |

The surge rows are met with margin at every locked corner. The quiescent row misses its 400 nA design target (it meets the specification's 500 nA). The span of the limiter over process, temperature and resistor corner is its weak point, covered in the next section.

## Crossings of the corner ranges

The three corners above pair the slow MOS corner with wcs passives and the fast MOS corner with bcs passives. The limiter's detector is a resistor over a MOS stack, so the resistor corner partly cancels the MOS corner there. At the crossings, where the two add, the limiter misses rows. These runs are made by `make crossings` outside CI, with only the limiter extracted, and were not repeated after the other blocks were drawn.

| Crossing | Row missed | Figure | Limit |
|---|---|---|---|
| tt, 27 C, wcs passives | step | 1.558 uA | 1 uA |
| ss, 0 C, bcs passives | surge settled | 3.685 V | 3.6 V |
| ff, 70 C, wcs passives | idle and step | 6.04 uA and 3350 uA | 1 uA |

Every other bench passes at all six crossings. If your product can see ff transistors with wcs rhigh at 70 C, the limiter conducts at 2.6 V, so you must trim it towards code 2'b00 or keep the rail lower. Each step of the code moves the knee by about 41 mV at tt (`make trim`), and 2'b00 sets it highest. The analysis and the attempts to close these are in the design notes.

## Typical curves

![Limiter current against rail](limiter-iv.png)

The limiter draws under 1 uA up to about 2.85 V at every locked corner and reaches 10 mA between 3.19 V and 3.33 V.

![Surge transient](surge.png)

A 10 mA surge from 2.5 V settles within about 0.5 us with no overshoot. The dashed lines are the real-number model on the parameters of the same corner.

![Power-good thresholds](thresholds.png)

![Start-up through the coil](startup.png)

![Loop gain and phase](loop.png)

![Rail when the field fades](fade.png)

## Rectifier behaviour

The bridge is fully cross-coupled, so with no load the rail settles just below pi/4 of the coil's open-circuit peak: 1.565 V at a 2.0 V peak at tt, against 1.571 V. A cross-coupled bridge also conducts backwards while the coil voltage is below the rail. When the field fades from 2.0 V to 1.5 V with no load, the rail follows it down by 194 mV within 5 us at tt, 284 mV at slow and 186 mV at fast (fade bench), towards pi/4 of the new peak. If your load must ride through a fading field, size the storage for that droop, not for the load current alone.

In a weak field (2.0 V peak) the tank current keeps flowing through the bridge into the rail while the limiter sinks a 10 mA surge. The settled rail then carries a ripple at the coil frequency of about 530 mV peak to peak, and its peak reaches 3.63 V to 3.74 V (system bench, unjudged). The settled average is the judged figure.

## Ratings

During a 10 mA surge the shunt, the power-good switch, the rectifier PMOS and the power-good output inverters see 3.6 V to 3.8 V for up to 2 us. This is above the 3.3 V rating of the kit's HV devices. The shunt uses L of 0.6 um, for which the gate-source rating is stated. Limit the surge energy to the rows above, 10 mA for 2 us at most, and do not apply a surge more often than the rail can recover (about 5 us). The rectifier's drain strips carry up to about 10 mA at the peak of a latch flip on 0.5 um to 0.56 um of Metal2, above the kit's DC current-density guide of about 1 mA per um. Their lifetime under that current was not analysed. A negative-surge path is not part of this version, so LA, LB and VSTORE must not be driven below VSS.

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
| V_10UA | Rail at 10 uA of limiter current | 3.0718 V | 3.2190 V | 2.9461 V |
| V_1MA | Rail at 1 mA | 3.1519 V | 3.2770 V | 3.0794 V |
| I_MAX | Current the curve bends towards, from its slope at 1 mA (14.70, 10.54, 24.97 Ohm) | none (1e9 A) | none (1e9 A) | none (1e9 A) |
| T_LAG | From f_c and PM at 1 mA (9.22 MHz and 67.3 deg, 10.01 MHz and 60.2 deg, 7.14 MHz and 83.7 deg) | 7.22 ns | 9.09 ns | 2.47 ns |
| C_STORE | Storage capacitor | 1 nF | 1 nF | 1 nF |

Instantiate it with the parameters of the corner you want, for example tt:

```systemverilog
outlim_rail #(
  .V_10UA(3.0718), .V_1MA(3.1519), .T_LAG(7.22e-9),
  .I_QUIESCENT(250e-9), .V_START(0.0)
) rail (.i_in(i_rectifier), .i_load(i_load), .v_rail(vstore), .i_limit(i_limit));
```

I_QUIESCENT is the draw of everything but the limiter, which the static curve already holds. About 250 nA at tt is the quiescent row's figure less the limiter's own current at 2.5 V. The model's settled rail at 10 mA is a prediction: the 10 mA point is never one of its parameters. It reads 29.0 mV, 23.1 mV and 45.1 mV below the transistors at tt, slow and fast, because the limiter's curve steepens above about 3 mA as its gate drive nears its limit, and the exponential does not. The model's peak at the onset of a surge is not a compared figure. It lies within 42 mV of the transistors' peak at the three corners. Use the model for the rail's energy balance and its settled level. Use the transistors for anything that depends on the limiter's behaviour above 10 mA.

`model/tb_outlim_rail.sv` is the model's self-checking testbench (`iverilog -g2012 model/outlim_rail.sv model/tb_outlim_rail.sv`). It checks the charge and discharge slopes, the quiescent draw, the clamped rail at 10 mA on a known curve, the bend and the lag, and fails on any output that is not a finite number.

## Layout

Every block is drawn by one KLayout Python script under `layout/` from the kit's PCells, and the top cell `outlim` places the five blocks in a row and joins their pins on Metal4 drops to a Metal5 channel beneath them. `make gds` writes every GDS under `build/gds/`.

| Block | Script | Size | Extracted wiring | Pins, left to right on its bottom edge (Metal3) |
|---|---|---|---|---|
| outlim | `layout/outlim.py` | 544.4 um x 330.3 um | 2819 fF | LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS on Metal5, at the left end of the channel |
| rectifier | `layout/rectifier.py` | 86.6 um x 75.0 um | 409 fF | LA LB VSTORE VSS, 10 um wide |
| limiter | `layout/limiter.py` | 154.8 um x 118.5 um | 343 fF | DRIVE, TRIM0, TRIM1, GATE on track ends, VSTORE and VSS 10 um wide under the shunt |
| pg_divider | `layout/pg_divider.py` | 75.9 um x 264.3 um | 1042 fF | VSTORE TAP PGOODB VSS |
| pg_comparator | `layout/pg_comparator.py` | 169.2 um x 33.6 um | 228 fF | VSTORE TAP VREF IBIAS PGOOD PGOODB VSS |
| pg_switch | `layout/pg_switch.py` | 29.9 um x 22.0 um | 46 fF | VSTORE VLOAD PGOODB VSS |

Every block and the top cell give zero DRC errors in the kit's KLayout deck and an LVS match in their own configurations. The extracted wiring includes the rhigh bodies, which Magic extracts as floating nets that load nothing (1002 fF of the divider's figure).

The top cell's pins are labelled on Metal5 at the left end of their channel tracks. LA, LB, VSTORE and VSS are 10 um wide tracks, because the coil current at a latch flip and the 10 mA surge run through them. Metal5 above the blocks is free, so you can route over OUTLIM on Metal5 only outside the channel, and on TopMetal1 and TopMetal2 anywhere.

![Top cell](layout-outlim.png)

![Rectifier](layout-rectifier.png)

![Limiter](layout-limiter.png)

![Power-good divider](layout-pg_divider.png)

![Power-good comparator](layout-pg_comparator.png)

![Power-good switch](layout-pg_switch.png)
