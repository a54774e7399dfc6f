* Power-good comparator

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS

* mirror the bias
xmb IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u $ long channel so the copies track, takes the 50 nA bias
xmt TAIL IBIAS TAILS VSS sg13_hv_nmos w=4u l=4u $ tail, 1:1 with xmb
xmr TAILS VREF VSS VSS sg13_hv_nmos w=26.6u l=0.6u ng=2 $ gated by VREF, so that a missing reference leaves the pair unbiased; a few mV at 0.6 V and 50 nA, slow corner; rated L because VREF may be driven to the rail

* compare tap and reference
xm1 D1 TAP TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 $ W/L 20 keeps it in weak inversion, 80 um2 for low offset
xm2 D2 VREF TAIL VSS sg13_hv_nmos w=40u l=2u ng=4 $ matches xm1

* load the pair
xm3 D1 D1 VSTORE VSTORE sg13_hv_pmos w=5u l=5u $ 25 um2 against offset
xm4 D2 D2 VSTORE VSTORE sg13_hv_pmos w=5u l=5u $ matches xm3

* fold the tap side down
xm5 DN D1 VSTORE VSTORE sg13_hv_pmos w=5u l=5u $ 1:1 copy of xm3
xm6 DN DN VSS VSS sg13_hv_nmos w=4u l=4u $ 16 um2 against offset

* drive the decision node
xm7 OUT2 D2 VSTORE VSTORE sg13_hv_pmos w=10u l=5u ng=2 $ 1:2 copy of xm4, pulls up while the reference side leads
xm8 OUT2 DN VSS VSS sg13_hv_nmos w=8u l=4u ng=2 $ 1:2 copy of xm6, pulls down while the tap side leads

* buffer the decision
xm9 PGI OUT2 VSTORE VSTORE sg13_hv_pmos w=1u l=2u $ long gate couples OUT2 to the rail on fast ramps and lowers the trip point
xm10 PGI OUT2 VSS VSS sg13_hv_nmos w=1.33u l=0.6u $ stronger than xm9, trips at about 0.45 of the rail
xm11 PGOODB PGI VSTORE VSTORE sg13_hv_pmos w=5u l=0.5u $ turns the 75 um switch off quickly
xm12 PGOODB PGI VSS VSS sg13_hv_nmos w=2.67u l=0.6u $ turns the switch on
xm13 PGOOD PGOODB VSTORE VSTORE sg13_hv_pmos w=2.5u l=0.5u $ drives the pin load
xm14 PGOOD PGOODB VSS VSS sg13_hv_nmos w=1.33u l=0.6u $ pulls the pin low

* hold off during start-up
xm15 PGI PGOODB VSS VSS sg13_hv_nmos w=0.3u l=10u $ weak, so xm9 overrides it once OUT2 falls
xm16 PGOODB PGOOD VSTORE VSTORE sg13_hv_pmos w=0.3u l=10u $ weak, so xm12 overrides it
xmc VSTORE OUT2 VSTORE VSTORE sg13_hv_pmos w=3u l=3u $ gate capacitor that holds OUT2 at the rail on a fast ramp, against about 18 fF of wiring to VSS and DN

.ends pg_comparator
