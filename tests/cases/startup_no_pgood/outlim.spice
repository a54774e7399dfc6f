* Start-up stand-in: power-good never rises

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail with coil-frequency ripple that whole cycles average out
vrail rail ripple pwl(0 0 1u 1.8 20.6u 1.8 21u 1.6)
vripple ripple VSS sin(0 20m 13.56meg)
rrail rail VSTORE 1

* flag coupled up to under half of a low rail, and never high
vstate state VSS 0
vglitch glitch VSS pwl(0 0 0.2u 0.15 0.3u 0.15 0.4u 0)
bpgood PGOOD VSS v = max(v(glitch), v(VSTORE)*v(state))

* coil terminals on a resistor, two zero crossings a cycle
rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
