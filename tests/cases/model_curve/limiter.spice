* Limiter stand-in on the model's own curve

* 1/i = A exp(-(v - 3.1)/20 mV) + 1/30 mA with A = 1/1 mA - 1/30 mA, plus 80 nS of idle conductance
* (0.2 uA at 2.5 V); each step up of the trim code lowers the knee by 40 mV from code 2'b10.

.subckt limiter VSTORE DRIVE GATE TRIM1 TRIM0 VSS

* follow the rail, with an output resistance so that the current injection sees two finite sides
esense SENSE VSS VSTORE VSS 1
rdrive SENSE DRIVE 1k
rgate GATE VSS 1g

* decode the trim pins, which the benches refer to the rail
btrim CODE VSS v = 2 * (v(TRIM1, VSS) > 0.5 * v(VSTORE, VSS)) + (v(TRIM0, VSS) > 0.5 * v(VSTORE, VSS))
rcode CODE VSS 1meg

* sink the curve
bshunt VSTORE VSS i = 80n * v(VSTORE, VSS) + 1 / (966.6667 * exp(-(v(GATE, VSS) - 3.1 + 0.04 * (v(CODE, VSS) - 2)) / 0.02) + 33.33333)

rtrim1 TRIM1 VSS 1meg
rtrim0 TRIM0 VSS 1meg
.ends limiter
