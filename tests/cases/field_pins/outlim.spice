* Field stand-in with known pin voltages: LB held at VSS, the rail 0.7 of the coil voltage at every instant

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS i = (v(VSTORE, VSS) - 0.7 * abs(v(LA, LB))) / 0.01
rcoil LA LB 1k
rground LB VSS 1
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
rpgood PGOOD VSS 1meg
.ends outlim
