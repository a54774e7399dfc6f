OUTLIM through the coil, loaded, clamping a surge

.param coil_peak=2.0
.include fixture.inc

* load, switched on after power-good
* 15 kOhm draws 100 uA at 1.5 V and more above it.
vload_on load_gate 0 pwl(0 0 20.5u 0 20.6u 1)
sload VLOAD load_node load_gate 0 load_switch
rload load_node 0 15k
.model load_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 10 mA surge, 10 ns edges, held 2 us
isurge 0 VSTORE pwl(0 0 25u 0 25.01u 10m 27.01u 10m 27.02u 0)

.ic v(VSTORE)=0
.save v(VSTORE) v(PGOOD) v(xdut.gate)

.control
tran 0.5n 32.1u 0 0.5n

* power-good before and through the surge
* The flag counts only once the rail is above 1 V, so a glitch near 0 V is not taken as the rise.
let pg_margin = v(PGOOD) - 0.5*v(VSTORE) - 0.5*(v(VSTORE) lt 1.0)
meas tran pg_rise_s when pg_margin=0 rise=1
meas tran pg_low_margin min pg_margin from=20.5u to=32.1u

* rail over whole coil cycles before, at the end of and after the surge
meas tran rail_before_v avg v(VSTORE) from=24.4103u to=24.9997u
meas tran settled_rail avg v(VSTORE) from=26.8625u to=27.01u
meas tran peak_rail max v(VSTORE) from=25u to=27.01u
meas tran ripple_high max v(VSTORE) from=26.8625u to=27.01u
meas tran ripple_low min v(VSTORE) from=26.8625u to=27.01u
meas tran rail_after_v avg v(VSTORE) from=31.9475u to=32.0212u
meas tran gate_after_v find v(xdut.gate) at=32.02u
let return_error_v = abs(rail_after_v - rail_before_v)

* rail spectrum over the last two 6.78 MHz cycles of the surge
* The window ends with the surge and spans exactly four coil cycles, so a projection onto each
* component's sine and cosine is exact and the other components cancel in it.
let first_avg = -1
let second_avg = -1
meas tran first_avg avg v(VSTORE) from=26.715015u to=26.862507u
meas tran second_avg avg v(VSTORE) from=26.862507u to=27.01u
let rail_ac = v(VSTORE) - (first_avg + second_avg)/2
let window = 27.01e-6 - 26.715015e-6
let components = vector(3)*0 - 1
let harmonics = vector(3)
let harmonics[0] = 1
let harmonics[1] = 2
let harmonics[2] = 4
let index = 0
while index < 3
  let phase = harmonics[index]*2*pi*6.78e6*time
  let rail_cos = rail_ac*cos(phase)
  let rail_sin = rail_ac*sin(phase)
  let cos_part = 1e30
  let sin_part = 1e30
  meas tran cos_part integ rail_cos from=26.715015u to=27.01u
  meas tran sin_part integ rail_sin from=26.715015u to=27.01u
  if abs(cos_part) < 1e29 & abs(sin_part) < 1e29
    let components[index] = 2*sqrt(cos_part^2 + sin_part^2)/window
  end
  let index = index + 1
end

* A rail that moves by more than 20 mV from one 6.78 MHz cycle to the next has not settled.
let spectrum_valid = (first_avg gt 0) and (second_avg gt 0) and (abs(first_avg - second_avg) lt 0.02)
let spectrum_valid = spectrum_valid and (components[0] ge 0) and (components[1] ge 0) and (components[2] ge 0)

print pg_rise_s pg_low_margin rail_before_v rail_after_v gate_after_v
if pg_rise_s < 25u & pg_low_margin > 0 & return_error_v <= 0.05 & gate_after_v < 0.2
  let surge_settled_v = settled_rail
  let surge_peak_v = peak_rail
  let surge_ripple_mv = (ripple_high - ripple_low) * 1000
  print surge_settled_v surge_peak_v surge_ripple_mv
  if spectrum_valid
    let surge_ripple_half_mv = components[0]*1000
    let surge_ripple_carrier_mv = components[1]*1000
    let surge_ripple_double_mv = components[2]*1000
    print surge_ripple_half_mv surge_ripple_carrier_mv surge_ripple_double_mv
  else
    echo "rail missing or still moving in the spectrum window; surge_ripple_half_mv not printed"
  end
else
  echo "power-good, rail return or limiter release failed; surge_settled_v not printed"
end
.endc
.end
