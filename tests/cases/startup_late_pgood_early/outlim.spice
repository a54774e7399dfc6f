* Late-reference stand-in: power-good high at a 1.1 V rail with no reference

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail held at 1.1 V from 1 us to 4 us, then 1.6 V
vrail rail VSS pwl(0 0 1u 1.1 4u 1.1 5u 1.6)
rrail rail VSTORE 1

* flag high from 2 us on
vstate state VSS pwl(0 0 2u 0 2.01u 1)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

* tie the other pins
rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
