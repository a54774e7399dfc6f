* Rectifier stand-in: rail current still growing by 2 mA a microsecond

.subckt rectifier LA LB VSTORE VSS
brect VSTORE VSS i = 20m + 2e3*time + 9m*cos(2*pi*13.56e6*time + 0.3)
.ends rectifier
