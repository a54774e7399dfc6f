* Hierarchical top cell stand-in, as the schematic netlist is

.subckt bridge LA LB VSTORE VSS
xmn_a LA LB VSS VSS sg13_hv_nmos w=80u l=0.45u ng=4 $ low side
xmn_b LB LA VSS VSS sg13_hv_nmos
+ w=80u l=0.45u ng=4
xmp_a LA LB VSTORE VSTORE sg13_hv_pmos w=200u l=0.4u ng=8
xmp_b LB LA VSTORE VSTORE sg13_hv_pmos w=200u l=0.4u ng=8
.ends bridge

.subckt rectifier LA LB VSTORE VSS
xcore LA LB VSTORE VSS bridge
.ends rectifier

.subckt shunt VSTORE GATE VSS
xmsh VSTORE GATE VSS VSS sg13_hv_nmos w=60u l=0.6u ng=15
.ends shunt

.subckt limiter VSTORE DRIVE GATE VSS
xmp1 N1 DRIVE VSTORE VSTORE sg13_hv_pmos w=7u l=0.45u
xmn2 VSTORE N1 VSS VSS sg13_hv_nmos w=3u l=0.45u
xsh VSTORE GATE VSS shunt
.ends limiter

.subckt pin_diodes LA LB VSTORE VSS
* grounded-gate clamps
xmg_a LA VSS VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10
xmg_s VSTORE VSS VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10
xdn_b VSS LB dantenna w=20u l=20u
xdp_a LA VSTORE dpantenna w=30u l=30u
.ends pin_diodes

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
xrect LA LB VSTORE VSS rectifier
xlim VSTORE GATE GATE VSS limiter
xpin LA LB VSTORE VSS pin_diodes
.ends outlim
