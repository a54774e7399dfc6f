* Top cell stand-in without pin diodes

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
X0 LA LB VSS VSS sg13_hv_nmos w=20u l=0.45u
X1 LB LA VSS VSS sg13_hv_nmos w=20u l=0.45u
X2 LA LB VSTORE VSTORE sg13_hv_pmos w=25u l=0.4u
X3 LB LA VSTORE VSTORE sg13_hv_pmos w=25u l=0.4u
X4 VSTORE net_1 VSS VSS sg13_hv_nmos w=60u l=0.6u
.ends
