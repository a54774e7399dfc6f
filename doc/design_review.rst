Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases through it by hand, with sketch simulations of some blocks. Each finding below was fixed in the plan, or left open with its reason. The covering run is the bench or check that shows the fix. Rows R1 to R14 come from the review of the first plan. Rows C1 to C3 come from a second reading of the plan, whose cases were then simulated on the first-cut circuit. Rows C4 to C6 come from running held-out cases on the first cut, rows C7 to C11 from a reading of the changed plan by hand, rows M1 to M3 from a reading of the changed model plan against the specification, with the model's equations integrated again outside Icarus. Rows D1 to D3, D6 and D9 come from a reading of the drawn version with the top cell extracted whole, rows V1 to V5 from a reading of the plan's second version by hand, rows D4, D5, D7 and D8 from the same reading of the drawn version, and rows E1 to E5 and E7 from a reading of the whole drawn circuit with its CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
   * - R1
     - The detector recovers too slowly after a rail step. An rppd R_det of 1.6 MOhm to 2.7 MOhm puts 140 fF to 170 fF on DET, so DET settles in 280 ns to 370 ns and the limiter still draws 5 uA to 10 uA 200 ns after the 1.0 V to 2.6 V step.
     - blocking
     - R_det is rhigh, with a fifth of rppd's capacitance per ohm, and no capacitor is added at DET. R_det times the capacitance at DET is budgeted at 100 ns.
     - ``step`` at tt, slow and fast (``spec:step_leakage``)
   * - R2
     - With 20 kOhm stage loads the rail-to-gate gain is 50 to 77, the crossover 100 MHz to 400 MHz and the shunt gate pole 20 MHz to 70 MHz, which leaves 4 to 36 degrees of phase margin.
     - blocking
     - The rail-to-gate gain is set by resistor ratios, the shunt is sized for a 2 V gate at the slow corner, R2 places the gate pole near 100 MHz, and the margin is computed at 1 mA and 10 mA.
     - ``stability`` and ``surge`` at tt, slow and fast
   * - R3
     - On the fast, worst sample with a 2.8 V knee, MP1 still conducts 0.5 uA to 1 uA at a 2.6 V rail, because the detector moves its gate by only 0.55 of the rail (about 190 mV per decade at 70 C).
     - blocking
     - The knee floor is 2.9 V on the worst fast sample, and the idle current is budgeted as detector plus MP1 with the rail-referred slope.
     - ``leakage``, 100 samples at tt, slow and fast (``spec:idle_leakage``)
   * - R4
     - A soft zero-coefficient stack still draws about 0.6 times its knee current at 2.5 V. A 0.6 uA knee current breaks the 500 nA quiescent limit, and so does a pull-up on PGOODB that conducts while PGOOD is high.
     - major
     - The knee current is budgeted at 0.25 uA at the typical corner, and the power-good start-up defaults are switched off once PGOOD is high.
     - ``quiescent`` at tt, stretch row at fast
   * - R5
     - The fully cross-coupled bridge conducts from VSTORE back into the coil, squares the input and caps the rail near pi/4 of the peak, about 1.48 V to 1.50 V at 100 uA by hand. A sketch toggled three times in a half-cycle.
     - major
     - Switches 40 um to 80 um wide, a 1.55 V budget, and the zero crossings of LA to LB counted in the start-up bench. Active diodes in place of the PMOS pair are the product target.
     - ``startup`` at tt, slow and fast (``zero_crossings_per_cycle``)
   * - R6
     - Breaking the loop with an ideal inductor and capacitor at the shunt gate drives the gate capacitance from the test source and reports 85 degrees for a loop with 44 degrees or less.
     - major
     - Tian's double injection at the shunt gate, with every load kept. The limiter brings DRIVE and GATE out as two pins that the top cell joins, so that the bench can break the loop there.
     - ``stability`` at tt, slow and fast
   * - R7
     - A layout fault aimed at LVS cannot run in a configuration of kind models, so it would fail CI on every landing.
     - blocking for CI
     - The drawn limiter gets its own configuration of kind analog, where DRC, LVS and extraction run and where the layout fault lives.
     - Faults of ``signoff/limiter.toml``: ``tests/faults/shunt_source_contact.patch``, caught by ``lvs``
   * - R8
     - A narrow-shunt fault moves the model and the transistors together, so the model agreement still passes.
     - major
     - The model bench also prints the model's own settled rail, held to 3.6 V in an unlocked row that the narrow-shunt fault must fail.
     - Not built yet. Covered by the model bench and its fault once the model exists (listed in ``signoff/pending``).
   * - R9
     - A guard of "rail back above 1.5 V after the surge" ties the main row to the rectifier's rail.
     - major
     - The system bench prints its figure only if PGOOD rose before the surge and stayed high through it, and the rail returned within 50 mV of its earlier value within 5 us.
     - ``system`` at tt (``spec:main_tt``) and at every corner (``spec:main``), with its stand-in cases in ``tests/test_surge.py``
   * - R10
     - The shunt, the power-good switch, the rectifier PMOS and the output inverters see 3.6 V to 3.8 V for up to 2 us, above the 3.3 V rating of the HV devices.
     - minor
     - Shunt L of at least 0.6 um, and the overstress stated in the datasheet.
     - README, section on ratings
   * - R11
     - The CPU budget was added up short.
     - minor
     - Restated as 85 to 115 CPU minutes, 11 to 15 minutes on 8 cores.
     - CI wall time in the README
   * - R12
     - An NMOS trim switch at the top of the stack, with its source near 2.2 V, never turns on below the knee.
     - minor
     - The trim segments sit between the foot of the stack and VSS.
     - ``make trim``: leakage and surge at each trim code, outside CI
   * - R13
     - The bridge draws 0.26 mA to 0.88 mA back from a rail held at 2.0 V to 3.5 V, which empties the 1 nF at up to 0.9 V/us when the field weakens. No locked row sees it.
     - major
     - Active diodes in place of the PMOS pair, and a fade bench that bounds the rail droop.
     - Not built yet. Covered by the fade bench that comes with the rectifier change (listed in ``signoff/pending``).
   * - R14
     - The knee window hides the binding span, the rail at 10 mA on the slow corner minus the rail at 1 uA on the fast corner, which sketches put at 0.90 V to 1.37 V against 1.0 V.
     - blocking
     - The budget is stated as that span (0.9 V), and the knee at the three corners is the first figure the limiter produces.
     - ``surge`` at slow and ``leakage`` at fast, with the span recorded in the design notes
   * - C1
     - Passives against transistors. With wcs rhigh at ff and 70 C the knee falls to about 2.77 V and MP1 alone draws about 1.3 uA at 2.6 V. With bcs rhigh at ss and 0 C the knee rises to about 3.48 V and the rail reaches about 3.63 V at 10 mA. The planned crossings paired bcs and wcs only with typical transistors.
     - major
     - The crossings now include ss, 0 C with bcs passives and ff, 70 C with wcs passives. The first-cut limiter misses its idle, step and surge rows there, because its knee relies on rhigh tracking the MOS corner. Open until the detector changes, and listed.
     - ``make crossings`` (corners ``slow_bcs`` and ``fast_wcs`` of ``crossings/outlim.toml``), recorded in the design notes
   * - C2
     - The system bench's 5 us return can be met only by a rectifier that drains the rail. After the surge the limiter pulls the rail only to its knee, and a 100 uA load alone needs about 12 us to bring it back to 1.6 V.
     - major
     - Held: the first-cut bridge returns the rail in 1.1 us to 1.5 us only through its 0.95 mA to 2.0 mA of back-conduction. The system bench now also requires the shunt gate below 0.2 V 5 us after the surge, so a limiter that does not release is caught on its own. The return window is revisited with the active-diode rectifier, which is listed as not built.
     - ``system`` guard, stand-in case ``system_latched`` in ``tests/test_surge.py``
   * - C3
     - A rail-to-gate gain of 8 to 10 at crossover cannot give the 0.15 V rise from knee to 10 mA, because DET follows the rail only at low frequency and the gate needs about 2 V at 10 mA on the slow corner.
     - minor
     - Held in part: the rise is 0.19 V, 0.14 V and 0.31 V at tt, slow and fast with crossovers of 22 MHz to 26 MHz at 10 mA, while the settled rail still meets 3.6 V at every corner (3.527 V at slow). A VSTORE-to-DET capacitor raised the slow surge peak to 3.61 V to 3.74 V and cut the slow phase margin to 40 degrees, so it was not kept. The 0.15 V budget stays open and listed.
     - ``knee`` (``knee_to_10ma_v``) and ``stability`` at tt, slow and fast
   * - C4
     - In a weak field the bridge carries the tank current into the rail during a surge. With the first-cut limiter the system bench at slow (2.0 V field, 10 mA bench surge) showed the rail between 3.37 V and 3.82 V and the shunt gate swinging at half the coil frequency, with 3.73 V peaks at tt and fast, while the settled average met its row.
     - major
     - The system bench prints the rail's peak during the surge (``surge_peak_v``) as an unjudged figure, and the datasheet states it. Active diodes, a later mode of the rectifier, would remove it.
     - ``system`` at tt, slow and fast (``surge_peak_v``), with the stand-in case ``system_good`` in ``tests/test_surge.py``
   * - C5
     - The rail follows the field down: with the field stepped from 2.0 V to 1.5 V and no load, the rail falls from 1.56 V to 1.40 V within 5 us.
     - major
     - The specification names a cross-coupled rectifier, so this version keeps it. A fade bench gives the droop as a datasheet figure. Active diodes are recorded in the design notes as a later mode.
     - ``fade`` at tt, slow and fast (``droop_mv``), a datasheet figure, with the stand-in cases ``fade_good`` and ``fade_pgood_drops``
   * - C6
     - One device comment was repeated 31 times in the divider.
     - minor
     - One comment above each group of units.
     - Reading of ``cells/pg_divider.spice``
   * - C7
     - A detector insensitive to rhigh would have to fit about 0.40 V of threshold spread from ss to ff plus temperature and mismatch into the locked window, and two weak-inversion stack devices reach only about 1.8 V.
     - blocking
     - The stack stays in strong inversion, so the resistor corner still opposes the MOS corner at the locked corners. The span was cut by a steeper transition from 1 uA to 10 mA (a trip current near 1 uA and a bypassed second stage), R1 built from R_det's own units, and an NMOS over PMOS stack. The crossings that remain out of reach are listed with their figures and the analysis.
     - ``make sensitivity`` and ``make crossings``, recorded in the design notes
   * - C8
     - Once the limiter is drawn, sign-off simulates its extracted netlist, so a fault that patches the subcircuit alone changes nothing.
     - blocking
     - ``tests/faults/detector_stack_short.patch`` patches the subcircuit and the layout script alike, and its ``build`` redraws the limiter with ``make gds``.
     - Faults of ``signoff/outlim.toml``: ``detector_stack_short.patch`` (``spec:step_leakage``) and ``narrow_shunt.patch`` (``spec:model_settled``), both patching the subcircuit and the layout script
   * - C9
     - Tian's injection needs the gate net cut, which it cannot be inside one extracted cell.
     - major
     - DRIVE and GATE are two labelled Metal3 ports of the drawn limiter, joined in the top cell.
     - ``stability`` at tt, slow and fast on the extracted limiter
   * - C10
     - A configuration that lists the leaves and the top hides the leaves' layouts, and one that lists the top needs the leaf subcircuits for LVS.
     - major
     - ``signoff/outlim_top.toml`` lists ``outlim`` alone, extracted whole against ``cells/outlim_top.spice``, which brings the leaf subcircuits, while ``signoff/outlim.toml`` lists leaves only.
     - DRC, LVS and ``surge`` at tt, slow and fast in ``signoff/outlim_top.toml``
   * - C11
     - rhigh puts about 0.044 fF per square on DET, so a 0.25 uA knee current gives 110 ns to 220 ns of recovery against a 100 ns budget, and a trip current of 2 uA from a larger R1 brings the N1 pole near the crossover.
     - major
     - The knee-current and R_det times C_DET budgets are replaced by the quiescent and step rows. The trip current was lowered to about 1 uA (R1 of 580 kOhm), and the phase lost at N1 is recovered by a MOS capacitor that bypasses the second stage's degeneration near the crossover. The margin is shown on the extracted limiter.
     - ``quiescent`` at tt, ``step`` and ``stability`` at tt, slow and fast on the extracted limiter
   * - M1
     - The bend of the model's curve never acts on the nominal limiter, whose slope at 1 mA is steeper than the exponential through its two points at every corner, while the transistor curve steepens above about 3 mA. The model reads 29, 23 and 45 mV low at tt, slow and fast, and at a 12 mA surge it would read at least 47 mV low at tt.
     - major
     - None in the model's parameters: a slope taken near 7 mA would sit within the steepening that the 10 mA figure belongs to, and the plan keeps every parameter at or below 1 mA so that the agreement stays a prediction. The datasheet gives the error at each corner and limits the model's use to 10 mA.
     - ``model`` at tt, slow and fast (``spec:model_agreement``), recorded in the design notes
   * - M2
     - A lag of 1/(2 pi f_c) counts the storage capacitor's pole twice, because the crossover is mostly set by the rail pole. The model's loop then has about 52 degrees at 1 mA and 18 degrees at 10 mA, and rings at the onset of a surge.
     - major
     - The lag takes the limiter's phase margin at 1 mA from the same injection run, tan(90 deg - PM) / (2 pi f_c), which gives 7.2 ns, 9.1 ns and 2.5 ns at tt, slow and fast.
     - ``model`` prints the model's and the transistors' peaks, and ``tests/test_model.py`` checks the lag on known crossovers and margins
   * - M3
     - A curve with no bend has an infinite I_MAX, which SystemVerilog cannot take as a literal.
     - minor
     - The bench passes 1e9 A, which the model's parameter list gives as the value for no bend.
     - ``tests/test_model.py`` runs the model on a curve with no bend
   * - D1
     - On the whole extracted top cell, TAP and VREF coupled 28.9 fF and 28.6 fF into PGOODB along 544 um of Metal5 tracks 1 um apart. PGOOD rose at 1.347 V, dropped and rose again, and the fall threshold read 1.349 V at tt against 1.0 V to 1.2 V. Sign-off extracted the leaves one by one and could not see it.
     - blocking
     - ``signoff/outlim.toml`` lists ``outlim`` with its layout beside the leaves, so that every bench that instantiates it simulates the whole extracted top cell. The top cell is redrawn around the limiter: TAP is one 34 um Metal3 run to the comparator with a VSS strip beside it, VREF, IBIAS and PGOOD run in a channel with a VSS track between each pair, and PGOODB crosses them once on Metal5 over a Metal4 VSS plate. TAP to PGOODB is now 0.029 fF and VREF to PGOODB 0.104 fF.
     - ``thresholds`` on the whole extracted top cell, 100 samples at tt, slow and fast (``spec:pg_rise_threshold``, ``spec:pg_fall_threshold``)
   * - D2
     - At the slow corner the mirror output MP4 left saturation above 13 mA and the shunt gate stopped 0.29 V below the rail. The rail reached 3.687 V at 15 mA and 4.46 V at 20 mA (4.28 V at tt in the 20 mA surge), and a 6 V open-circuit field at slow held it at 3.70 V on average.
     - blocking
     - Shunt widened from 32 um to 60 um (L still 0.6 um), MP3 and MP4 scaled together from 2/16 um to 3/24 um at the same 1:8 ratio, and R2 lowered from 5.0 kOhm to 4.2 kOhm. At 20 mA on the slow corner the gate sits 0.567 V below the rail with MP4 saturated. A 20 mA surge row (peak at most 3.8 V) is added, and the knee bench runs to 20 mA.
     - ``surge20`` at tt, slow and fast (``spec:surge_20ma_peak``), ``knee`` (``gate_headroom_20ma_v``), ``make field`` outside CI
   * - D3
     - In the system bench at slow the rail ran from 3.214 V to 3.744 V during the surge, above 3.6 V for 18 % of it, while the judged average read 3.424 V.
     - major
     - The rail's peak during the surge is a row of the project's own, at most 3.8 V. With the wider shunt the peak is 3.456 V, 3.529 V and 3.392 V at tt, slow and fast.
     - ``system`` at tt, slow and fast (``spec:system_peak``)
   * - D6
     - The rail between the pins and the shunt was about 5.6 Ohm of Metal5 and Metal4 (56 mV at 10 mA), which a capacitance-only extraction cannot see.
     - major
     - The VSTORE and VSS pins are Metal5 directly over the limiter's surge tracks, joined to them by via arrays across their whole width, and the rectifier's rail pins meet the same tracks through 4 um Metal3 bridges. By hand from the drawn tracks the pin-to-shunt resistance is about 0.01 Ohm through the via arrays, and at most 0.11 Ohm from the far end of the pin, against 1 Ohm.
     - Hand figure in the design notes, printed by ``layout/outlim.py`` in ``make gds``
   * - D9
     - At typical transistors with wcs passives the step row read 1.558 uA, and 40 fF from VSTORE to DET gave 0.662 uA with 53.3 degrees of phase margin at slow.
     - minor
     - Not taken. With the wider shunt the crossing reads 2.15 uA, and the drawn mend that meets it (a 5/4 um PMOS from DET to VSTORE, 0.800 uA) leaves 45.4 degrees of phase margin at slow, against the locked 45 and the 55 targeted. The crossing stays listed in ``signoff/pending`` with its attempts.
     - ``make crossings`` (``step`` at tt with wcs passives), recorded in the design notes
   * - V1
     - The step current 200 ns after the step is (1 + mirror ratio) times MN2's current, so a larger mirror for a wider shunt breaks the step row (a 1:15 mirror took the fast step from 0.81 uA to 1.28 uA).
     - major
     - The 1:8 ratio, MN2 and its degeneration stay. MP3 and MP4 were scaled together only as far as MP4's saturation at 20 mA needed, which cost about 0.1 uA of step current, and R2 fell only to 4.2 kOhm. The step reads 0.585 uA, 0.560 uA and 0.710 uA at tt, slow and fast, and the phase margin 56.4, 55.0 and 62.2 degrees.
     - ``step`` and ``stability`` at tt, slow and fast on the extracted limiter
   * - V2
     - The 40 fF crossing mend raised the slow surge peak from 3.329 V to 3.447 V, so it would eat most of the system peak's margin.
     - major
     - The mend was tried again on the wider shunt as a drawn PMOS capacitor. With 5/4 um the 20 mA surge peaked at 3.585 V and the system bench at 3.649 V at slow, within 3.8 V, but the slow phase margin fell to 45.4 degrees, so it was not kept.
     - ``surge20``, ``system`` and ``stability`` at slow with the mend, recorded in the design notes
   * - V5
     - The CPU budget was short: CI took 1238 s on one clone, the whole-top thresholds runs cost more than the leaves', and the new runs were not counted.
     - major
     - ``.ci/run`` prints the CPU time of the whole run beside its wall time, and the README gives both from the CI run. The field sweep and the crossings stay make targets outside CI.
     - CI wall and CPU time, printed by ``.ci/run``
   * - D4
     - In the system bench at slow LA reached 4.27 V, 0.68 V above the rail, and LB -0.40 V, and at a 6 V field LA to LB reached 4.85 V. Nothing but the rectifier's own drain junctions held the coil pins, beside the limiter's 2 MOhm DET node.
     - major
     - A new leaf, ``pin_diodes``, at the bottom edge of the top cell: a grounded-gate 200/0.6 um sg13_hv_nmos and a 20 um square dantenna on each of LA, LB and VSTORE, and a 30 um square dpantenna from each coil pin to the rail, each group in its own guard ring. The rectifier's rows have double guard rings and an n-well collector on VSTORE faces the limiter. The 10 mA negative surge is run out of each pin. Out of LA the pin stays above -0.67 V at every corner, and out of LB above -0.68 V at tt. Out of VSTORE the rectifier's PMOS junctions still carry about twice the pin diodes' current, which stays open in ``signoff/pending``.
     - ``negative_surge`` out of VSTORE at tt, slow and fast in CI, ``make negative-surge`` for LA and LB, ``signoff/pin_diodes.toml``
   * - D5
     - Every ring of the limiter and rectifier joined its net through one Via1 and a 0.2 um Metal2 drop, and the rectifier's drain drops were 0.50 um to 0.56 um, about 1 mA by the kit's DC density, against about 2.5 mA on an NMOS strip with 10 mA sunk continuously.
     - major
     - One guard-ring function in ``layout/draw.py`` for every block, tied by a via row on every side. The rectifier is drawn finger by finger so that neighbouring strips share drops of 1.63 um (NMOS) and 1.08 um (PMOS), 3.26 mA and 2.16 mA of capacity. The current per strip and per via row is tabulated in the design notes.
     - DRC and LVS of every block's configuration and of ``outlim_top``; the current table in the design notes
   * - D7
     - At 5 mV/us about 35 mV to 50 mV of each threshold figure is the comparator path's delay: 1.347 V and 1.052 V against 1.310 V and 1.086 V at 0.5 mV/us, nominal sample at tt.
     - minor
     - The row keeps its ramp. ``make pg-figures`` gives the static thresholds at 0.5 mV/us (1.3101 V to 1.3118 V rising, 1.0843 V to 1.0858 V falling) and the delay on a rail falling at 0.1 V/us (4.45 us to 7.48 us) at the three corners. A rail collapsing to 0.5 V at 0.1 V/us left PGOOD high at slow, which the datasheet states.
     - ``make pg-figures`` outside CI, recorded in the design notes
   * - D8
     - The fixtures held VREF and IBIAS from t = 0, and the startup bench ignored PGOOD below a 1 V rail.
     - major
     - ``startup_late`` starts from a discharged rail with VREF and IBIAS absent until the rail reaches 1.0 V, each rising over 1 us after it, the bias 6 us first or the reference 6 us first. Rows of the project's own: the rail at the first rise of PGOOD at least 1.2 V, and VREF then at least 0.3 V. The startup bench takes the flag at every rail, 10 mV above half of it.
     - ``startup_late`` at tt, slow and fast, both orders (``spec:pg_late_*``)
   * - V3
     - With TAP at 0.46 V and VREF at 0, a bias arriving first sends the tail current to the TAP side and raises PGOOD. On the schematic at tt with a 6 us lead, PGOOD rose at 4.27 us with VREF at 0.1 mV.
     - blocking
     - xmr, a 20/0.45 um NMOS under the comparator's tail with its gate on VREF, so that the pair has no current until the reference is present. A device in series with the PGOODB pull-down was tried first and raised PGOOD at a 1.126 V rail in a weak field.
     - ``startup_late`` with the bias first, every corner; thresholds and quiescent rows
   * - V4
     - Magic does not extract the kit's ESD diodes, so a path built from them would fail LVS or vanish from the extracted benches.
     - blocking
     - The path is built from devices that Magic extracts: grounded-gate sg13_hv_nmos, dantenna and dpantenna.
     - LVS in ``signoff/pin_diodes.toml`` and ``signoff/outlim_top.toml``
   * - E1
     - Devices whose gate sees the rail or a coil pin were shorter than the lengths for which the kit rates an HV gate at 3.3 V (0.6 um NMOS, 0.5 um PMOS): the rectifier (NMOS 0.45 um, PMOS 0.4 um), the power-good switch (PMOS 0.4 um) and the comparator's output inverters, while the rail settled at 3.317 V at slow in the 10 mA surge and peaked at 3.526 V in the system bench.
     - major
     - Every device whose gate can reach the rail or a coil pin, or whose gate-drain sees the whole rail at rest, is at its rated length, with W scaled to keep W/L: the rectifier (108/0.6 um and 250/0.5 um), the power-good switch (75/0.5 um), the comparator's output inverters and xmr, the divider's hysteresis switch, and the limiter's MP1, MN2, mirror and trim switches. A stress table from ``make stress`` gives every device's largest gate-source, gate-drain and drain-source voltage in the surge, surge20, system, negative-surge and HBM-style benches at every corner, and the datasheet's ratings name each device still above 3.3 V with its peak and its time there. No knee keeps the rail-side gates within 3.3 V at the rated surge at slow, so the overstress is stated, not removed.
     - ``make stress`` (design notes, section Device ratings); ``startup``, ``system``, ``stability`` and the rectifier's and power-good switch's own rows at every corner in the sign-off run
   * - E2
     - The strongest field was given only as a coil voltage (6.33 V to 6.60 V open-circuit peak), which a reader cannot compare with a field strength, and above it the unloaded rail rose to 4.2 V to 4.5 V at an 8 V peak.
     - major
     - The datasheet names a reference coil of 1.5 uH (four square turns, 43 mm outside, 6.261e-3 m2 of summed turn area, 0.948 V of coil peak per A/m) and gives, from ``make field``, the field at which the unloaded rail reaches 3.6 V on average, at which a pin pair reaches the 5.3 V drain-source breakdown, and at which the coil pins put 3.3 V across the rectifier's gates, with what the antenna or the pad ring must add above it.
     - ``make field`` at tt, slow and fast (``tests/test_field.py`` for its measurement)
   * - E3
     - 10 mA out of LA while running loaded: LA reached -0.603 / -0.607 / -0.646 V with no pin diodes, so a row of at least -1.0 V would pass without the part.
     - major
     - The row that guards the part compares currents from the devices themselves: the rectifier's forward junction current (its devices' bulk current) at most a tenth of what the pin diodes carry. With no pin diodes the bench prints no ratio and the row fails. Out of LA the rectifier's NMOS channel carries the surge, and its junctions carry at most 0.2 uA with or without the part (design notes, side by side). The rows run out of VSTORE in CI, where the ratio is missed and listed.
     - ``negative_surge`` with and without the pin diodes, recorded in the design notes
   * - E4
     - The review table gave the system peak of a sizing run, the README that of the CI run.
     - minor
     - Each figure in the review table, the design notes, the README and the datasheet names the run that made it.
     - reading
   * - E5
     - ``signoff/pending`` did not list the negative-surge path or the HBM-style bench that the specification names.
     - minor
     - Both are built. Whatever of them misses a row stays in ``signoff/pending`` with its figures and attempts.
     - the list that CI prints
   * - E7
     - In a surge with a weak field the rail ripples at half the carrier: its largest component is at 6.78 MHz, and the shunt gate swings about 1 V at 6.78 MHz, fully on every second coil cycle, which sets the system bench's peak.
     - major
     - Diagnosed with three benches outside CI: a stiff clamp in place of the limiter, the bridge alone with the rail held, and the limiter alone. The bridge sets it: once the rail is above about 1.3 times the coil's open-circuit peak, the back-conducting latch flips once per coil cycle, so the rail is charged every second cycle. The limiter makes no half-carrier component of its own but gives the rail a higher impedance at 6.78 MHz than a stiff clamp. The system bench prints the rail's components at 6.78 MHz, 13.56 MHz and 27.12 MHz, and the datasheet states the ripple. The active-diode mode removes the back-conduction.
     - ``make ripple``; ``system`` at every corner in the sign-off run (``surge_ripple_half_mv``); ``tests/test_ripple.py`` and ``tests/test_surge.py``
   * - D10
     - The model could not serve a chip simulation. Its limiter current at 2.5 V was 5e-20 A against 0.16 uA to 0.19 uA for the transistors, its bend towards the shunt's ceiling was never set, it had no PGOOD, switch or TRIM, and it stepped at a fixed 10 ps, 15 s of wall time for 100 us. At 20 mA it read 3.20 V where the first drawn limiter exceeded 4 V.
     - major
     - The model gains an idle conductance from the limiter's current at a forced 2.5 V rail, a ceiling from a forced 3.8 V rail, the trim step from the knee at codes 2'b01 and 2'b11, and the power-good flag with its static thresholds, delays and switch from the whole extracted top cell. The rail and the lag are stepped together by backward Euler every 1 ns. The model bench prints the agreement at 20 mA and on the thresholds bench's ramp as rows of the project's own, and the speed ratio against the transistor surge.
     - ``model`` and ``model_power_good`` at tt, slow and fast in the sign-off run of commit 6277cee (``spec:model_agreement``, ``model_agreement_20ma``, ``model_pg_rise``, ``model_pg_fall``, speed ratio 1675 to 1718); ``tests/test_model.py`` runs the model's testbench and its eleven planted bugs
   * - D11
     - The documents lagged the design. The design notes still called the rectifier and power-good blocks schematics, several figures and the CI wall time predated the last run, the README said the rail stays below 3.6 V where its peak was 3.744 V, and the layout pictures dated from before the last redraw.
     - minor
     - Every figure in the README and the datasheet names the run that made it, the plots and layout pictures name their commit and run, and attempt lists, targets and planted faults stay in the design notes.
     - Reading of the README, the datasheet and the design notes against the sign-off run of commit 6277cee and the ``make plots``, ``make conditions``, ``make crossings``, ``make trim``, ``make field``, ``make pg-figures`` and ``make negative-surge`` runs they name
