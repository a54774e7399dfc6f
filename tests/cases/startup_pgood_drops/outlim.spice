* Start-up stand-in: power-good falls under the load at 22 us

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail with coil-frequency ripple that whole cycles average out
vrail rail ripple pwl(0 0 1u 1.8 20.6u 1.8 21u 1.6)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1

* flag coupled up to under half of a low rail, high from 3 us to 22 us
vstate state VSS pwl(0 0 3u 0 3.01u 1 22u 1 22.01u 0)
vglitch glitch VSS pwl(0 0 0.2u 0.15 0.3u 0.15 0.4u 0)
bpgood PGOOD VSS v = max(v(glitch), v(VSTORE)*v(state))

* coil terminals on a resistor, two zero crossings a cycle
rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
