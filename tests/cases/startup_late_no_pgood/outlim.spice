* Late-reference stand-in: rail 1.6 V, power-good coupled up to a quarter of the rail and never high

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail through 1.0 V at 1.25 us
vrail rail VSS pwl(0 0 2u 1.6)
rrail rail VSTORE 1

* flag at a quarter of the rail
bpgood PGOOD VSS v = 0.25*v(VSTORE)

* tie the other pins
rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
