* Top cell stand-in cut off before its end

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
X0 LA LB VSS VSS sg13_hv_nmos w=20u l=0.45u
X1 LB LA VSS VSS sg13_hv_nmos w=20u l=0.45u
X2 LA LB VSTORE
