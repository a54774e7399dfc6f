* Pin stand-in: LA to LB as a 13.56 MHz square wave, two crossings per coil cycle

.subckt pin_diodes LA LB VSTORE VSS
vla LA VSS pulse(-1 1 10n 1n 1n 35.8731n 73.7463n)
rlb LB VSS 1m
.ends pin_diodes
