* Quiescent stand-in: 400 nA at 2.5 V, flag high, bridge latched with LB on the rail

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* 6.25 MOhm draws 400 nA at 2.5 V, and the bench's 50 nA bias adds to it.
rrail VSTORE VSS 6.25meg
bpgood PGOOD VSS v = v(VSTORE)

* LB on the rail, so that the coil network's two hold resistors draw 500 nA
rcoil LA VSS 100
rlatch VSTORE LB 100
rload VLOAD VSS 1g
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
