* System stand-in: surge settles at 3.4 V with 30 mV at 6.78 MHz, 20 mV at 13.56 MHz and 10 mV at 27.12 MHz

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rail with ripple at half, once and twice the carrier, none of them in phase with the window
vrail rail half pwl(0 0 1u 1.8 20.6u 1.8 21u 1.6 25u 1.6 25.2u 3.4 27.01u 3.4 28u 1.6)
vhalf half carrier sin(0 30m 6.78meg 0 0 40)
vcarrier carrier double sin(0 20m 13.56meg 0 0 110)
vdouble double VSS sin(0 10m 27.12meg 0 0 200)
rrail rail VSTORE 1m

* power-good from 3 us on
vstate state VSS pwl(0 0 3u 0 3.01u 1)
bpgood PGOOD VSS v = v(VSTORE)*v(state)

* shunt gate, on through the surge
vgate gate VSS pwl(0 0 25u 0 25.1u 1.5 27.01u 1.5 27.5u 0)

rcoil LA LB 100
rground LB VSS 1meg
rload VLOAD VSS 1meg
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends outlim
