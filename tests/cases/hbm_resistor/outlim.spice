* Top cell stand-in: 10 Ohm from the rail to VSS beside one idle NMOS

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
rclamp VSTORE VSS 10
rla LA VSS 1meg
rlb LB VSS 1meg
X0 VSTORE VSS VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 LA LB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
