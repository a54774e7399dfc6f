* Static power-good stand-in: rises at a 1.33 V rail and never falls

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* flag high from 180 us on
vstate state VSS pwl(0 0 180u 0 180.01u 1)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

* tie the other pins
rla LA VSS 1meg
rlb LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
