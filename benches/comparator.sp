Power-good comparator offset on a slow tap ramp

.include ../cells/pg_comparator.spice

.param rail = 1.3
.csparam reference = {vref}

* rail, reference and bias
vrail VSTORE 0 {rail}
vref VREF 0 {vref}
ibias VSTORE IBIAS {ibias}

* tap 0.55 V to 0.65 V and back at 1 mV/us
vtap TAP 0 pwl(0 0.55 20u 0.55 120u 0.65 140u 0.65 240u 0.55 260u 0.55)

xcmp VSTORE TAP VREF IBIAS PGOOD PGOODB 0 pg_comparator

* next-stage input on the flag, switch gate and hysteresis device on PGOODB
cpgood PGOOD 0 20f
cpgoodb PGOODB 0 100f

.option method=gear reltol=1e-4
.save v(VSTORE) v(TAP) v(PGOOD)

.control
tran 0.1u 260u 0 100n

* find the half-rail crossings of PGOOD on each ramp
let margin = v(pgood) - 0.5*v(vstore)
let tap_rise = -1
let tap_fall = -1
meas tran tap_rise find v(tap) when margin=0 rise=1
meas tran tap_fall find v(tap) when margin=0 fall=1

* print each offset only if its crossing was found
if tap_rise > 0
  let offset_mv = (tap_rise - reference)*1e3
  print offset_mv
else
  echo "comparator: PGOOD never rose, no offset"
end
if tap_fall > 0
  let offset_fall_mv = (tap_fall - reference)*1e3
  print offset_fall_mv
else
  echo "comparator: PGOOD never fell, no falling offset"
end
.endc

.end
