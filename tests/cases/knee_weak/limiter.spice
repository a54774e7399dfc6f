* Knee stand-in: a clamp too weak to reach 10 mA below 4.5 V

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS
bclamp VSTORE VSS i = 1u * pow(10, (v(VSTORE, VSS) - 3.0) / 0.6)
rgate GATE VSS 1meg
.ends limiter
