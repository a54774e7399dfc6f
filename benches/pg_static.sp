OUTLIM static power-good thresholds and fall delay

.param coil_peak=0
.include fixture.inc

* sweep the rail through 100 Ohm
* 1. Hold 1.25 V, then rise to 1.37 V at 0.5 mV/us for the static rise threshold.
* 2. Drop quickly to 1.18 V, inside the hysteresis, then fall to 1.04 V at 0.5 mV/us for the static fall threshold.
* 3. Return to 1.40 V and hold until the flag is high, then fall to 0.98 V at 0.1 V/us for the delay.
*    The rail stops about 0.1 V below the fall threshold, because below 0.7 V the flag can no longer be pulled low.
vsup SUP 0 pwl(0 1.25 20u 1.25 260u 1.37 270u 1.18 280u 1.18 560u 1.04 580u 1.40 620u 1.40 624.2u 0.98 645u 0.98)
rsup SUP VSTORE 100

* Start the idle bridge latched, as the thresholds bench does.
.ic v(LA)=1.25 v(LB)=0

.control
save vstore pgood
* Cap the step at 100 ns, as the thresholds bench does for the idle bridge.
tran 0.1u 645u 0 100n

* find the half-rail crossings of PGOOD in each segment
let margin = v(pgood) - 0.5*v(vstore)
let up_rail = -1
let down_rail = -1
let fast_down_s = -1
let fast_rail_s = -1
meas tran up_rail find v(vstore) when margin=0 rise=1 from=20u to=270u
meas tran down_rail find v(vstore) when margin=0 fall=1 from=280u to=580u
meas tran fast_down_s when margin=0 fall=1 from=620u to=645u

* print each threshold only if its crossing was found
if up_rail > 0
  let static_rise_v = up_rail
  print static_rise_v
end
if down_rail > 0
  let static_fall_v = down_rail
  print static_fall_v
end

* time the fall from the rail's crossing of the static fall threshold
if down_rail > 0 & fast_down_s > 0
  meas tran fast_rail_s when v(vstore)=$&down_rail fall=1 from=620u to=645u
  if fast_rail_s > 0
    let fall_delay_us = (fast_down_s - fast_rail_s)*1e6
    print fall_delay_us
  end
end
.endc

.end
