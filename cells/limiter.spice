* OUTLIM overvoltage limiter

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS

* detector resistor, seven equal rhigh units
* The line is split so that its distributed capacitance shows up in the step and loop benches.
xrdet1 VSTORE D1 VSS rhigh w=0.5u l=90u $ 1/7 of R_det, 2.0 MOhm in all, short enough for the 200 ns step recovery
xrdet2 D1 D2 VSS rhigh w=0.5u l=90u $ 1/7 of R_det
xrdet3 D2 D3 VSS rhigh w=0.5u l=90u $ 1/7 of R_det
xrdet4 D3 D4 VSS rhigh w=0.5u l=90u $ 1/7 of R_det
xrdet5 D4 D5 VSS rhigh w=0.5u l=90u $ 1/7 of R_det
xrdet6 D5 D6 VSS rhigh w=0.5u l=90u $ 1/7 of R_det
xrdet7 D6 DET VSS rhigh w=0.5u l=90u $ 1/7 of R_det

* reference stack
* The lower device is a PMOS in its own n-well on MID, so it has no body effect, and its junction to
* the substrate sits on MID rather than on DET, where it would slow the step recovery.
xmst1 DET DET MID VSS sg13_hv_nmos w=0.3u l=5.4u $ strong inversion, L sets the knee
xmst2 FOOT FOOT MID MID sg13_hv_pmos w=0.3u l=6u $ rises with temperature above its zero-TC current, against the NMOS drift

* trim ladder at the stack foot, code 2'b10 leaves one unit in
xrtrim0 FOOT F1 VSS rhigh w=0.5u l=34u $ one unit, 110 kOhm, about 45 mV of knee
xrtrim1a F1 F2 VSS rhigh w=0.5u l=34u $ two units in series for the MSB
xrtrim1b F2 VSS VSS rhigh w=0.5u l=34u $ second MSB unit
xmtrim0 FOOT TRIM0 F1 VSS sg13_hv_nmos w=0.4u l=0.6u $ smallest switch at the rated L, a few kOhm against 110 kOhm
xmtrim1 F1 TRIM1 VSS VSS sg13_hv_nmos w=0.4u l=0.6u $ matches xmtrim0

* first stage
* R1 is two R_det units, so the trip current tracks the detector current over the resistor corner.
xmp1 N1 DET VSTORE VSTORE sg13_hv_pmos w=7.78u l=0.5u $ rated L, W/L of 7u/0.45u for the knee, small to keep DET light
xr1a N1 R1M VSS rhigh w=0.5u l=90u $ 580 kOhm in all, trips near 1 uA so MP1 stays in weak inversion
xr1b R1M VSS VSS rhigh w=0.5u l=90u $ second R1 unit

* second stage
xmn2 M3 N1 S2 VSS sg13_hv_nmos w=4u l=0.6u $ carries up to 60 uA in a surge
xrs2 S2 VSS VSS rhigh w=0.5u l=3u $ 9.7 kOhm degeneration, sets the static gain
xmcs2 VSS S2 VSS VSS sg13_hv_nmos w=15u l=20u $ about 0.37 pF, bypasses xrs2 near 40 MHz for phase at the 10 mA crossover of the wider shunt
xmp3 M3 M3 VSTORE VSTORE sg13_hv_pmos w=3.75u l=0.5u $ mirror input, one of MP4's 3.75 um fingers
xmp4 DRIVE M3 VSTORE VSTORE sg13_hv_pmos w=30u l=0.5u ng=8 $ mirror output, ratio 8, wide enough to stay saturated 0.5 V below the rail at 20 mA, its off-current counts in the step row
xr2 DRIVE VSS VSS rhigh w=0.5u l=1.2u $ 4.2 kOhm, gate pole near 200 MHz with the 60 um shunt, holds the gate low at rest

* shunt
xmsh VSTORE GATE VSS VSS sg13_hv_nmos w=60u l=0.6u ng=15 $ 20 mA with the gate 0.56 V below the rail on the slow corner, L for the 3.8 V rating

.ends limiter
