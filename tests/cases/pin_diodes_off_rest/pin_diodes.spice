* Pin diodes stand-in: LA clamped by 80 Ohm but resting at 0.3 V, pulled up from the rail

.subckt pin_diodes LA LB VSTORE VSS
rclamp LA VSS 80
rleak VSTORE LA 333.33
rlb LB VSS 80
.ends pin_diodes
