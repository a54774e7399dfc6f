* Static power-good stand-in: rises at a 1.33 V rail, falls at 1.12 V, 3.1 us late on the fast fall

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* flag high from 180 us to 400 us and from 590 us to 626 us
vstate state VSS pwl(0 0 180u 0 180.01u 1 400u 1 400.01u 0 590u 0 590.01u 1 626u 1 626.01u 0)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

* tie the other pins
rla LA VSS 1meg
rlb LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
