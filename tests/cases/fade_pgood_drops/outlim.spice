* Fade stand-in: as fade_good, with the flag falling at 14 us

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail
vrail rail VSS pwl(0 1.6 12u 1.6 16.5u 1.45 18u 1.45)
rrail rail VSTORE 1m

* flag, lost during the fade
vflag PGOOD VSS pwl(0 1.6 14u 1.6 14.1u 0)

rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
