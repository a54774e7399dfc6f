* Rectifier stand-in: rail still rising at the end of the loaded run

.subckt rectifier LA LB VSTORE VSS

* rail rising at 45 mV/us, with coil-frequency ripple
vrail rail ripple pwl(0 0 40u 1.8)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1

* coil terminals on a resistor
rcoil LA LB 100
rground LB VSS 1meg
.ends rectifier
