* Limiter stand-in with a device of no known model

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS
xshunt VSTORE GATE VSS VSS no_such_device w=32u l=0.6u
rdrive DRIVE GATE 1
.ends limiter
