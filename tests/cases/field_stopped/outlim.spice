* Field stand-in whose transient stops early from an 8 V peak on: a voltage source on the rail fights the bench's initial condition

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS
bfollow VSTORE VSS v = 0.5 * abs(v(LA, LB))
rcoil LA LB 1k
rground LB VSS 1
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
rpgood PGOOD VSS 1meg
.ends outlim
