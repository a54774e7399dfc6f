* OUTLIM stand-in whose flag never rises

* The flag is held low through 2 kOhm. IBIAS, VREF and the switch are as in pin_levels_good.

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* flag held low
bstate STATE VSS v = 0
rstate STATE VSS 1meg
bflag VSS PGOOD i = (v(STATE, VSS) > 0.5) ? (v(VSTORE, VSS) - v(PGOOD, VSS)) / 5k : -v(PGOOD, VSS) / 2k

* pins
ribias IBIAS VSS 10meg
rvref VREF VSS 1g
rswitch VSTORE VLOAD 300
rla LA VSS 10meg
rlb LB VSS 10meg
rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
.ends outlim
