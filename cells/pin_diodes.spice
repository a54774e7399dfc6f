* Pin diodes

.subckt pin_diodes LA LB VSTORE VSS

* clamp each pin below VSS
* A pin below VSS turns the grounded-gate NMOS on with the pin as its source, and forward-biases its drain.
xmg_a LA VSS VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10 $ about 8 mA at -1.0 V on the slow corner, L for the 3.8 V gate-drain rating
xmg_b LB VSS VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10 $ matches xmg_a
xmg_s VSTORE VSS VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10 $ matches xmg_a
xdn_a VSS LA dantenna w=20u l=20u $ junction beside the clamp, limited by the model's 550 Ohm series resistance
xdn_b VSS LB dantenna w=20u l=20u $ matches xdn_a
xdn_s VSS VSTORE dantenna w=20u l=20u $ matches xdn_a

* clamp the coil pins above the rail
* The rectifier's PMOS drain junctions share this path while a surge pulls the rail down.
xdp_a LA VSTORE dpantenna w=30u l=30u $ the widest diode whose Metal1 needs no slit; a rail surge wants 100 um squares (design notes)
xdp_b LB VSTORE dpantenna w=30u l=30u $ matches xdp_a

.ends pin_diodes
