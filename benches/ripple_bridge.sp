OUTLIM bridge and coil with the rail held at the surge level

.include ../cells/rectifier.spice
.include ../cells/pin_diodes.spice

* bridge and pin diodes, rail current sensed on the bridge's branch
xrect LA LB rect_rail 0 rectifier
vrect VSTORE rect_rail 0
xpin LA LB VSTORE 0 pin_diodes

* rail held by a stiff source beside the storage capacitor
.param rail_level=3.2 rail_r=0.1
vhold hold 0 {rail_level}
rhold hold VSTORE {rail_r}
cstore VSTORE 0 1n

* coil, series tuned, 2.0 V peak
.param coil_peak=2.0
.include coil.inc

* Start with the bridge latched and the rail at its level, so that only the tank has to settle.
.ic v(VSTORE)={rail_level} v(LA)={rail_level} v(LB)=0
.save v(VSTORE) v(LA) v(LB) i(vrect) i(vcoil)

.control
tran 0.5n 8u 0 0.5n

* rail current and coil current over the last four 6.78 MHz cycles
* The window spans exactly eight coil cycles, so a projection onto each component's sine and
* cosine is exact and the other components cancel in it.
let rect_current = -i(vrect)
let rect_avg = 1e30
let early_avg = 1e30
meas tran rect_avg avg rect_current from=7.410029u to=8u
meas tran early_avg avg rect_current from=6.820059u to=7.410029u
let rect_ac = rect_current - rect_avg
let coil_ac = i(vcoil)
let window = 8e-6 - 7.410029e-6

* components at 6.78, 13.56, 20.34 and 27.12 MHz
let rect_parts = vector(4)*0 - 1
let coil_parts = vector(4)*0 - 1
let harmonic = 1
while harmonic le 4
  let phase = harmonic*2*pi*6.78e6*time
  let rect_cos = rect_ac*cos(phase)
  let rect_sin = rect_ac*sin(phase)
  let coil_cos = coil_ac*cos(phase)
  let coil_sin = coil_ac*sin(phase)
  let parts = vector(4)*0 + 1e30
  let part = 1e30
  meas tran part integ rect_cos from=7.410029u to=8u
  let parts[0] = part
  let part = 1e30
  meas tran part integ rect_sin from=7.410029u to=8u
  let parts[1] = part
  let part = 1e30
  meas tran part integ coil_cos from=7.410029u to=8u
  let parts[2] = part
  let part = 1e30
  meas tran part integ coil_sin from=7.410029u to=8u
  let parts[3] = part
  if abs(parts[0]) < 1e29 & abs(parts[1]) < 1e29
    let rect_parts[harmonic - 1] = 2*sqrt(parts[0]^2 + parts[1]^2)/window
  end
  if abs(parts[2]) < 1e29 & abs(parts[3]) < 1e29
    let coil_parts[harmonic - 1] = 2*sqrt(parts[2]^2 + parts[3]^2)/window
  end
  let harmonic = harmonic + 1
end

* latch flips, as zero crossings of LA to LB per coil cycle
let positive = (v(LA) - v(LB)) gt 0
let points = length(positive)
let flip = abs(positive[1,points-1] - positive[0,points-2])
let in_window = (time[1,points-1] gt 7.410029u) * (time[1,points-1] le 8u)
let flips = mean(flip*in_window)*length(flip)

* The tank has settled when the average rail current moves by less than 0.5 mA between the
* last two windows.
let valid = (abs(rect_avg) lt 1) and (abs(rect_avg - early_avg) lt 0.5m)
let valid = valid and (vecmin(rect_parts) ge 0) and (vecmin(coil_parts) ge 0)
if valid
  let bridge_rect_avg_ma = rect_avg*1000
  let bridge_rect_half_ma = rect_parts[0]*1000
  let bridge_rect_carrier_ma = rect_parts[1]*1000
  let bridge_rect_third_ma = rect_parts[2]*1000
  let bridge_rect_double_ma = rect_parts[3]*1000
  let bridge_coil_half_ma = coil_parts[0]*1000
  let bridge_coil_carrier_ma = coil_parts[1]*1000
  let bridge_flips_per_cycle = flips/8
  print bridge_rect_avg_ma
  print bridge_rect_half_ma bridge_rect_carrier_ma bridge_rect_third_ma bridge_rect_double_ma
  print bridge_coil_half_ma bridge_coil_carrier_ma bridge_flips_per_cycle
else
  echo "rail current missing or still moving in the window; no bridge figures"
end

* write the waveforms for the design notes
set wr_singlescale
wrdata ripple_bridge.txt v(LA) v(LB) rect_current i(vcoil)
.endc
.end
