* Comparator stand-in: flag rises at 85 us and falls at 200 us

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS

* The bench ramp puts the tap at 0.615 V at 85 us going up and at 0.59 V at 200 us going down.
vstate state VSS pwl(0 0 85u 0 85.01u 1 200u 1 200.01u 0)
bpgood PGOOD VSS v = v(VSTORE)*v(state)
bpgoodb PGOODB VSS v = v(VSTORE)*(1 - v(state))

rtap TAP VSS 1g
rref VREF VSS 1g
rbias IBIAS VSS 1meg
.ends pg_comparator
