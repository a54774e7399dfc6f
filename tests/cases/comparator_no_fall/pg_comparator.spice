* Comparator stand-in: flag rises at 85 us and stays high

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS

vstate state VSS pwl(0 0 85u 0 85.01u 1)
bpgood PGOOD VSS v = v(VSTORE)*v(state)
bpgoodb PGOODB VSS v = v(VSTORE)*(1 - v(state))

rtap TAP VSS 1g
rref VREF VSS 1g
rbias IBIAS VSS 1meg
.ends pg_comparator
