* Flat top cell stand-in, numbered as an extraction is

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
X0 LA LB VSS VSS sg13_hv_nmos w=20u l=0.45u
X1 VSS LA LB VSS sg13_hv_nmos w=20u l=0.45u
X2 LA LB VSTORE VSTORE sg13_hv_pmos w=25u l=0.4u
X3 VSTORE LA LB VSTORE sg13_hv_pmos w=25u l=0.4u
X4 VSS VSS LA VSS sg13_hv_nmos w=50u l=0.6u
X5 VSTORE VSS VSS VSS sg13_hv_nmos w=50u l=0.6u
X6 VSS LB dantenna w=10u l=10u
X7 LA VSTORE dpantenna w=10u l=10u
X8 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u
X9 VSS net_8_25 VSTORE VSS sg13_hv_nmos w=4u l=0.6u
X10 VSTORE net_8_25 VSS VSS sg13_hv_nmos w=4u l=0.6u
X11 VSTORE net_3_1 VSS VSS sg13_hv_nmos w=6u l=0.6u
X12 VSTORE PGOOD LA VSTORE sg13_hv_pmos w=2u l=0.4u
X13 net_8_25 VSS VSS rhigh l=1.2u w=0.5u b=0
C0 LA VSS 1f
.ends
