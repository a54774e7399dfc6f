* Field stand-in with a garbled device line

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS i = (v(VSTORE, VSS) - 0.5 * abs(v(LA, LB)) / 0.01
rcoil LA LB 1k
.ends outlim
