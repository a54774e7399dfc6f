* Field stand-in: the rail follows the rectified coil voltage, averaging 2/pi of the coil voltage across a 1 kOhm load

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS i = (v(VSTORE, VSS) - abs(v(LA, LB))) / 100
rcoil LA LB 1k
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
rpgood PGOOD VSS 1meg
.ends outlim
