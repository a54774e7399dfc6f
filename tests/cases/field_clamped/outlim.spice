* Field stand-in whose coil pins swing about VSS: 4 Ohm across the coil, centred by 1 kOhm from each pin, the rail a tenth of the coil voltage

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS i = (v(VSTORE, VSS) - 0.1 * abs(v(LA, LB))) / 0.01
rcoil LA LB 4
rcentre_a LA VSS 1k
rcentre_b LB VSS 1k
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
rpgood PGOOD VSS 1meg
.ends outlim
