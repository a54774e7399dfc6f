* Rectifier stand-in: rail settles at 1.6 V loaded, steps to 1.65 V once the load is off

.subckt rectifier LA LB VSTORE VSS

* rail with coil-frequency ripple that whole cycles average out
vrail rail ripple pwl(0 0 10u 1.6 28.5u 1.6 29u 1.65)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1

* coil terminals on a resistor
rcoil LA LB 100
rground LB VSS 1meg
.ends rectifier
