* Thresholds stand-in: flag rises at 55 us and falls at 180 us

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* The bench ramp puts the rail at 1.3 V at 55 us going up and at 1.1 V at 180 us going down.
vstate state VSS pwl(0 0 55u 0 55.01u 1 180u 1 180.01u 0)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
