* OUTLIM overvoltage limiter

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS

* detector resistor, eight equal rhigh segments
* The line is split so that its distributed capacitance shows up in the step and loop benches.
xrdet1 VSTORE D1 VSS rhigh w=0.5u l=90u $ 1/8 of R_det, 2.3 MOhm in all, the most the 200 ns step recovery allows
xrdet2 D1 D2 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet3 D2 D3 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet4 D3 D4 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet5 D4 D5 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet6 D5 D6 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet7 D6 D7 VSS rhigh w=0.5u l=90u $ 1/8 of R_det
xrdet8 D7 DET VSS rhigh w=0.5u l=90u $ 1/8 of R_det

* reference stack
xmst1 DET DET MID VSS sg13_hv_nmos w=0.3u l=11.3u $ long for matching, 0.31 uA at the knee is below the pair's 0.49 uA zero-TC point
xmst2 MID MID FOOT VSS sg13_hv_nmos w=0.3u l=11.3u $ matched to xmst1

* trim ladder at the stack foot, code 2'b10 leaves one unit in
xrtrim0 FOOT F1 VSS rhigh w=0.5u l=34u $ one unit, 110 kOhm, 50 mV of knee with the stack's body effect
xrtrim1a F1 F2 VSS rhigh w=0.5u l=34u $ two units in series for the MSB
xrtrim1b F2 VSS VSS rhigh w=0.5u l=34u $ second MSB unit
xmtrim0 FOOT TRIM0 F1 VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum switch, a few kOhm against 110 kOhm
xmtrim1 F1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum switch

* first stage
xmp1 N1 DET VSTORE VSTORE sg13_hv_pmos w=7u l=0.45u $ short, and small to keep DET light, 0.66 V source-gate at the knee
xr1 N1 VSS VSS rhigh w=0.5u l=34u $ 110 kOhm, MN2 turns on near 6 uA of MP1 current

* second stage
xmn2 M3 N1 S2 VSS sg13_hv_nmos w=2u l=0.45u $ carries up to 60 uA in a surge
xrs2 S2 VSS VSS rhigh w=0.5u l=3.4u $ 11 kOhm degeneration
xmp3 M3 M3 VSTORE VSTORE sg13_hv_pmos w=2u l=0.4u $ mirror input
xmp4 DRIVE M3 VSTORE VSTORE sg13_hv_pmos w=20u l=0.4u ng=10 $ mirror output, ratio 10
xr2 DRIVE VSS VSS rhigh w=0.5u l=1.7u $ 5.5 kOhm, gate pole above 100 MHz, holds the gate low at rest

* shunt
xmsh VSTORE GATE VSS VSS sg13_hv_nmos w=44u l=0.6u ng=11 $ 10 mA at 2.2 V gate on the slow corner, L for the 3.8 V rating

.ends limiter
