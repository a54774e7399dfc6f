OUTLIM limiter alone fed with the rectifier's current waveform

.include ../cells/limiter.spice

* limiter with its loop closed at the shunt gate
xlim VSTORE gate gate TRIM1 TRIM0 0 limiter
.param trim1=1 trim0=0
etrim1 TRIM1 0 VSTORE 0 {trim1}
etrim0 TRIM0 0 VSTORE 0 {trim0}
cstore VSTORE 0 1n

* feed at the carrier and twice the carrier on an average current, nothing at 6.78 MHz unless set
* The defaults follow the surge and the rectifier's rail current in the clamp bench at tt.
.param feed_avg=8.4m feed_half=0 feed_carrier=6.2m feed_double=2.6m
bfeed 0 VSTORE i = {feed_avg} + {feed_half}*cos(2*pi*6.78e6*time) + {feed_carrier}*cos(2*pi*13.56e6*time)
+ + {feed_double}*cos(2*pi*27.12e6*time)

.ic v(VSTORE)=3.2
.save v(VSTORE) v(gate)

.control
* one run with the waveform, one with its average alone
let index = 0
while index < 2
  if index = 1
    alterparam feed_half = 0
    alterparam feed_carrier = 0
    alterparam feed_double = 0
    reset
  end
  tran 0.5n 4u 0 0.5n

  * rail and shunt gate over the last four 6.78 MHz cycles
  * The window spans exactly eight coil cycles, so a projection onto each component's sine and
  * cosine is exact and the other components cancel in it.
  let early_avg = -1
  let rail_avg = -1
  meas tran early_avg avg v(VSTORE) from=2.820059u to=3.410029u
  meas tran rail_avg avg v(VSTORE) from=3.410029u to=4u
  let rail_ac = v(VSTORE) - rail_avg
  let gate_ac = v(gate)
  let window = 4e-6 - 3.410029e-6

  * components at 6.78, 13.56, 20.34 and 27.12 MHz
  let rail_parts = vector(4)*0 - 1
  let gate_parts = vector(4)*0 - 1
  let harmonic = 1
  while harmonic le 4
    let phase = harmonic*2*pi*6.78e6*time
    let rail_cos = rail_ac*cos(phase)
    let rail_sin = rail_ac*sin(phase)
    let gate_cos = gate_ac*cos(phase)
    let gate_sin = gate_ac*sin(phase)
    let parts = vector(4)*0 + 1e30
    let part = 1e30
    meas tran part integ rail_cos from=3.410029u to=4u
    let parts[0] = part
    let part = 1e30
    meas tran part integ rail_sin from=3.410029u to=4u
    let parts[1] = part
    let part = 1e30
    meas tran part integ gate_cos from=3.410029u to=4u
    let parts[2] = part
    let part = 1e30
    meas tran part integ gate_sin from=3.410029u to=4u
    let parts[3] = part
    if abs(parts[0]) < 1e29 & abs(parts[1]) < 1e29
      let rail_parts[harmonic - 1] = 2*sqrt(parts[0]^2 + parts[1]^2)/window
    end
    if abs(parts[2]) < 1e29 & abs(parts[3]) < 1e29
      let gate_parts[harmonic - 1] = 2*sqrt(parts[2]^2 + parts[3]^2)/window
    end
    let harmonic = harmonic + 1
  end

  * A rail that moves by more than 5 mV from one window to the next has not settled.
  let valid = (rail_avg gt 0) and (early_avg gt 0) and (abs(rail_avg - early_avg) lt 5m)
  let valid = valid and (vecmin(rail_parts) ge 0) and (vecmin(gate_parts) ge 0)
  if valid & index = 0
    let wave_rail_v = rail_avg
    let wave_half_mv = rail_parts[0]*1000
    let wave_carrier_mv = rail_parts[1]*1000
    let wave_third_mv = rail_parts[2]*1000
    let wave_double_mv = rail_parts[3]*1000
    let wave_gate_half_mv = gate_parts[0]*1000
    let wave_gate_carrier_mv = gate_parts[1]*1000
    let wave_gate_double_mv = gate_parts[3]*1000
    print wave_rail_v wave_half_mv wave_carrier_mv wave_third_mv wave_double_mv
    print wave_gate_half_mv wave_gate_carrier_mv wave_gate_double_mv
    set wr_singlescale
    wrdata ripple_limiter.txt v(VSTORE) v(gate)
  end
  if valid & index = 1
    let steady_rail_v = rail_avg
    let steady_half_mv = rail_parts[0]*1000
    let steady_carrier_mv = rail_parts[1]*1000
    let steady_double_mv = rail_parts[3]*1000
    let steady_gate_half_mv = gate_parts[0]*1000
    print steady_rail_v steady_half_mv steady_carrier_mv steady_double_mv steady_gate_half_mv
  end
  if not valid
    echo "rail missing or still moving in the window; no figures for this feed"
  end
  let index = index + 1
end
.endc
.end
