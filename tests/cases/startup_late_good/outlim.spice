* Late-reference stand-in: rail 1.6 V, power-good as soon as VREF passes 0.3 V

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail through 1.0 V at 1.25 us
vrail rail VSS pwl(0 0 2u 1.6)
rrail rail VSTORE 1

* flag on the reference alone, so that the order of the sources shows
* The flag turns on over 20 mV of VREF, because a step stops the solver.
bpgood PGOOD VSS v = v(VSTORE)*min(max((v(VREF) - 0.29)/0.02, 0), 1)

* tie the other pins
rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
