* Rectifier stand-in: 10 mA into the rail with 5 mA at 6.78 MHz and 8 mA at 13.56 MHz

.subckt rectifier LA LB VSTORE VSS
brect VSS VSTORE i = 10m + 5m*sin(2*pi*6.78e6*time + 0.7) + 8m*sin(2*pi*13.56e6*time + 2.0)
.ends rectifier
