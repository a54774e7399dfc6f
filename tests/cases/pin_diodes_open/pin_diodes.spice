* Pin diodes stand-in: LA left open, so the source's own 10 kOhm takes the current

.subckt pin_diodes LA LB VSTORE VSS
rclamp LA VSS 1g
rlb LB VSS 80
rrail VSTORE VSS 10k
.ends pin_diodes
