* Top cell stand-in: three MOS and a junction diode on nets driven to known voltages

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
rclamp VSTORE VSS 10
rla LA VSS 1meg
rlb LB VSS 1meg

* drain 0 V to 6 V in 100 ns at 1 us, held 1 us, gate at -1 V, source at 0 V
vdrain xlim_d VSS pwl(0 0 1u 0 1.1u 6 2.1u 6 2.2u 0)
vgate xlim_g VSS -1
vsource xlim_s VSS 0
X0 xlim_d xlim_g xlim_s VSS sg13_hv_nmos w=1u l=0.6u

* gate 0 V to -8 V in 100 ns at 1.5 us, held 0.3 us, drain and source on VSS
vpulse xcmp_h VSS pwl(0 0 1.5u 0 1.6u -8 1.9u -8 2u 0)
X1 VSS xcmp_h VSS VSS sg13_hv_pmos w=1u l=0.4u

* cathode 0 V to 12 V at 1 us, held 1 us, then 0.3 V forward
vcathode xpin_k VSS pwl(0 0 1u 0 1.1u 12 2.1u 12 2.2u 0 2.5u 0 2.6u -0.3)
X2 VSS xpin_k dantenna w=1u l=1u

* gate 0 V to 4 V in 100 ns at 3 us, held to the end of the run
vhold xcmp_j VSS pwl(0 0 3u 0 3.1u 4)
X3 VSS xcmp_j VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends
