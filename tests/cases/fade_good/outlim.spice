* Fade stand-in: rail at 1.6 V falls to 1.45 V within 4.5 us of the fade at 12 us

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail
vrail rail VSS pwl(0 1.6 12u 1.6 16.5u 1.45 18u 1.45)
rrail rail VSTORE 1m

* flag, high throughout
eflag PGOOD VSS VSTORE VSS 1

rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
