* Start-up stand-in: coil voltage toggles three times a half-cycle

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail with coil-frequency ripple that whole cycles average out
vrail rail ripple pwl(0 0 1u 1.8 20.6u 1.8 21u 1.6)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1

* flag coupled up to under half of a low rail, then high from 3 us to 10 us and from 12 us on
vstate state VSS pwl(0 0 3u 0 3.01u 1 10u 1 10.01u 0 12u 0 12.01u 1)
vglitch glitch VSS pwl(0 0 0.2u 0.15 0.3u 0.15 0.4u 0)
bpgood PGOOD VSS v = max(v(glitch), v(VSTORE)*v(state))

* coil terminals on a resistor, six zero crossings a cycle
vcoil LA LB sin(0 1 40.68meg)
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
