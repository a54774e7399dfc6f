* Divider stand-in: three 1 MOhm sections, the lowest shorted by PGOODB

.subckt pg_divider VSTORE TAP PGOODB VSS
rupper VSTORE TAP 1meg
rlower TAP HYS 1meg
rsection HYS VSS 1meg

* A conductance of V(PGOODB) siemens shorts the section with PGOODB high, so k is 1/2 and then 2/3.
bshort HYS VSS i = v(HYS)*v(PGOODB)
.ends pg_divider
