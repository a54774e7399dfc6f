* Rectifier stand-in: 20 mA drawn from the rail with 6 mA at 6.78 MHz, 9 mA at 13.56 MHz and 4 mA at 27.12 MHz

.subckt rectifier LA LB VSTORE VSS
brect VSTORE VSS i = 20m + 6m*cos(2*pi*6.78e6*time + 1.1) + 9m*cos(2*pi*13.56e6*time + 0.3) + 4m*cos(2*pi*27.12e6*time + 2.5)
.ends rectifier
