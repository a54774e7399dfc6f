* Pin diodes stand-in: LA clamped to VSS by 80 Ohm, so 9.911 mA holds it at -0.7929 V

.subckt pin_diodes LA LB VSTORE VSS
rclamp LA VSS 80
rlb LB VSS 80
rrail VSTORE VSS 10k
.ends pin_diodes
