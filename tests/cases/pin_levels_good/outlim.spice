* OUTLIM stand-in with known pin levels

* The flag rises above 1.3 V and falls below 1.1 V, with 5 kOhm of output resistance when high and
* 2 kOhm when low. IBIAS sits on 10 MOhm (0.5 V at 50 nA), VREF on 1 GOhm, and the switch is 300 Ohm.

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* hysteretic flag, its state read back from its own output
bstate STATE VSS v = v(VSTORE, VSS) > (1.3 - 0.2 * (v(PGOOD, VSS) > 0.5 * v(VSTORE, VSS)))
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
