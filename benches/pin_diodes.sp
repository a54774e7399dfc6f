Pin diodes alone, 10 mA drawn out of LA

.include ../cells/pin_diodes.spice

xdut LA LB VSTORE 0 pin_diodes

* rail held at 1.55 V, LB idle at VSS
vrail rail 0 1.55
rrail rail VSTORE 1
rlb LB 0 1k

* 10 mA drawn out of LA with 10 ns edges for 2 us, 10 kOhm across the source, 10 Ohm of wiring
isurge src 0 pwl(0 0 1u 0 1.01u 10m 3.01u 10m 3.02u 0)
rsource src 0 10k
rwire mid src 10
vsense LA mid 0

.save v(LA) i(vsense)

.control
tran 0.5n 3.5u 0 1n

* pin before and at its lowest, and the current it gave
let la_before = 1
let la_low = 1
let drawn = 0
meas tran la_before avg v(LA) from=0.8u to=1u
meas tran la_low min v(LA) from=1u to=3.02u
meas tran drawn avg i(vsense) from=2.5u to=3u

* guard that the pin rested at VSS and that the surge was drawn through it
if abs(la_before) < 0.05 & abs(drawn - 10m) < 0.5m & la_low < la_before
  let la_min_v = la_low
  print la_min_v
else
  echo "pin not at rest or surge not drawn out of LA; la_min_v not printed"
end
.endc
.end
