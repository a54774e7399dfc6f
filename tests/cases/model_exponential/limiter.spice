* Limiter stand-in: 10 uA at 3.0 V, 1 mA at 3.1 V, exponential

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS

* follow the rail, with an output resistance so that the current injection sees two finite sides
esense SENSE VSS VSTORE VSS 1
rdrive SENSE DRIVE 1k
rgate GATE VSS 1g

* sink 10 uA times exp((v - 3.0) / 21.715 mV), the exponential through both points
bshunt VSTORE VSS i = 10u * exp((v(GATE, VSS) - 3.0) / 0.0217147)

rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
.ends limiter
