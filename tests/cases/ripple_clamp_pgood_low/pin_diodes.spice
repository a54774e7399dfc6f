* Pin stand-in: rail held with 20 mV at 6.78 MHz and 10 mV at 27.12 MHz, latch flipped once a coil cycle

.subckt pin_diodes LA LB VSTORE VSS

* rail from power-up, held through the surge
vrail rail half pwl(0 0 1u 1.8 25u 1.8 25.2u 3.2)
vhalf half double sin(0 20m 6.78meg 0 0 30)
vdouble double VSS sin(0 10m 27.12meg 0 0 75)
rrail rail VSTORE 1m

* LA to LB as a 6.78 MHz square wave, two crossings per 6.78 MHz cycle
vla LA VSS pulse(-1 1 10n 1n 1n 72.7463n 147.4926n)
rlb LB VSS 1
.ends pin_diodes
