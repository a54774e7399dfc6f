* Field stand-in whose rail never reaches 3.6 V: a quarter of the rectified coil voltage

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS i = (v(VSTORE, VSS) - 0.25 * abs(v(LA, LB))) / 100
rcoil LA LB 1k
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
rpgood PGOOD VSS 1meg
.ends outlim
