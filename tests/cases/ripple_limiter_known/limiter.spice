* Limiter stand-in: 10 Ohm to 3.1 V, gate with 300 mV at 6.78 MHz and 100 mV at 13.56 MHz

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS
vknee knee VSS 3.1
rshunt VSTORE knee 10
vgate GATE half sin(1 300m 6.78meg 0 0 60)
vhalf half VSS sin(0 100m 13.56meg 0 0 10)
rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
.ends limiter
