* System stand-in: rail still rising at the end of the surge

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail with coil-frequency ripple that whole cycles average out
vrail rail ripple pwl(0 0 1u 1.8 20.6u 1.8 21u 1.6 25u 1.6 25.2u 3.3 26.6u 3.3 27.01u 3.5 28u 1.6)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1m

* power-good from 3 us on
vstate state VSS pwl(0 0 3u 0 3.01u 1)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

* shunt gate, on through the surge
vgate gate VSS pwl(0 0 25u 0 25.1u 1.5 27.01u 1.5 27.5u 0)

rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
