* Limiter stand-in: knee drifting up by 20 mV a microsecond

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS
vknee knee VSS pwl(0 3.1 4u 3.18)
rshunt VSTORE knee 10
vgate GATE VSS 1
rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
.ends limiter
