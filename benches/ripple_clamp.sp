OUTLIM surge through the coil with a stiff clamp in place of the limiter

.include ../cells/rectifier.spice
.include ../cells/pin_diodes.spice
.include ../cells/pg_divider.spice
.include ../cells/pg_comparator.spice
.include ../cells/pg_switch.spice

* blocks of the top cell without the limiter
* The rectifier's rail current is sensed on its own branch.
xrect LA LB rect_rail 0 rectifier
vrect VSTORE rect_rail 0
xpin LA LB VSTORE 0 pin_diodes
xdiv VSTORE TAP PGOODB 0 pg_divider
xcmp VSTORE TAP VREF IBIAS PGOOD PGOODB 0 pg_comparator
xsw VSTORE VLOAD PGOODB 0 pg_switch

* stiff clamp at the limiter's level
* The clamp is a test fixture and no part of the IP. Its knee is 5 mV wide with 0.5 Ohm above it,
* so the rail is held with no loop and no recovery of its own. The rail settles about 30 mV below
* clamp_level, so 3.24 V, 3.35 V and 3.19 V match the limiter's settled rail at tt, slow and fast.
.param clamp_level=3.2 clamp_r=0.5
bclamp VSTORE 0 i = 0.005/{clamp_r}*ln(1 + exp((v(VSTORE) - {clamp_level})/0.005))

* board, reference and bias
.param coil_peak=2.0
.param cstore=1n
cstore VSTORE 0 {cstore}
cpgood PGOOD 0 20f
cvload VLOAD 0 10p
vref vref_source 0 {vref}
rref vref_source VREF 10k
ibias VSTORE IBIAS {ibias}
.include coil.inc

* load, switched on after power-good
vload_on load_gate 0 pwl(0 0 20.5u 0 20.6u 1)
sload VLOAD load_node load_gate 0 load_switch
rload load_node 0 15k
.model load_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 10 mA surge, 10 ns edges, held 2 us
isurge 0 VSTORE pwl(0 0 25u 0 25.01u 10m 27.01u 10m 27.02u 0)

.ic v(VSTORE)=0
.save v(VSTORE) v(PGOOD) v(LA) v(LB) i(vrect) i(vcoil)

.control
tran 0.5n 27.01u 0 0.5n

* rail and currents over the last two 6.78 MHz cycles of the surge
* The window spans exactly four coil cycles, so a projection onto each component's sine and
* cosine is exact and the other components cancel in it.
let first_avg = -1
let second_avg = -1
let pg_level = -1
meas tran first_avg avg v(VSTORE) from=26.715015u to=26.862507u
meas tran second_avg avg v(VSTORE) from=26.862507u to=27.01u
meas tran pg_level min v(PGOOD) from=26.715015u to=27.01u
let rect_current = -i(vrect)
let rect_avg = 1e30
meas tran rect_avg avg rect_current from=26.715015u to=27.01u
let rail_ac = v(VSTORE) - (first_avg + second_avg)/2
let rect_ac = rect_current - rect_avg
let coil_ac = i(vcoil)
let window = 27.01e-6 - 26.715015e-6

* components at 6.78, 13.56, 20.34 and 27.12 MHz
let rail_parts = vector(4)*0 - 1
let rect_parts = vector(4)*0 - 1
let coil_parts = vector(4)*0 - 1
let harmonic = 1
while harmonic le 4
  let phase = harmonic*2*pi*6.78e6*time
  let rail_cos = rail_ac*cos(phase)
  let rail_sin = rail_ac*sin(phase)
  let rect_cos = rect_ac*cos(phase)
  let rect_sin = rect_ac*sin(phase)
  let coil_cos = coil_ac*cos(phase)
  let coil_sin = coil_ac*sin(phase)
  let parts = vector(6)*0 + 1e30
  let part = 1e30
  meas tran part integ rail_cos from=26.715015u to=27.01u
  let parts[0] = part
  let part = 1e30
  meas tran part integ rail_sin from=26.715015u to=27.01u
  let parts[1] = part
  let part = 1e30
  meas tran part integ rect_cos from=26.715015u to=27.01u
  let parts[2] = part
  let part = 1e30
  meas tran part integ rect_sin from=26.715015u to=27.01u
  let parts[3] = part
  let part = 1e30
  meas tran part integ coil_cos from=26.715015u to=27.01u
  let parts[4] = part
  let part = 1e30
  meas tran part integ coil_sin from=26.715015u to=27.01u
  let parts[5] = part
  if abs(parts[0]) < 1e29 & abs(parts[1]) < 1e29
    let rail_parts[harmonic - 1] = 2*sqrt(parts[0]^2 + parts[1]^2)/window
  end
  if abs(parts[2]) < 1e29 & abs(parts[3]) < 1e29
    let rect_parts[harmonic - 1] = 2*sqrt(parts[2]^2 + parts[3]^2)/window
  end
  if abs(parts[4]) < 1e29 & abs(parts[5]) < 1e29
    let coil_parts[harmonic - 1] = 2*sqrt(parts[4]^2 + parts[5]^2)/window
  end
  let harmonic = harmonic + 1
end

* latch flips, as zero crossings of LA to LB per coil cycle
let positive = (v(LA) - v(LB)) gt 0
let points = length(positive)
let flip = abs(positive[1,points-1] - positive[0,points-2])
let in_window = (time[1,points-1] gt 26.715015u) * (time[1,points-1] le 27.01u)
let flips = mean(flip*in_window)*length(flip)

* A rail that moves by more than 20 mV from one 6.78 MHz cycle to the next has not settled.
let valid = (first_avg gt 0) and (second_avg gt 0) and (abs(first_avg - second_avg) lt 0.02)
let valid = valid and (pg_level gt 1.0) and (abs(rect_avg) lt 1)
let valid = valid and (vecmin(rail_parts) ge 0) and (vecmin(rect_parts) ge 0) and (vecmin(coil_parts) ge 0)
if valid
  let clamp_rail_v = (first_avg + second_avg)/2
  let clamp_rect_avg_ma = rect_avg*1000
  let clamp_half_mv = rail_parts[0]*1000
  let clamp_carrier_mv = rail_parts[1]*1000
  let clamp_third_mv = rail_parts[2]*1000
  let clamp_double_mv = rail_parts[3]*1000
  let clamp_rect_half_ma = rect_parts[0]*1000
  let clamp_rect_carrier_ma = rect_parts[1]*1000
  let clamp_rect_double_ma = rect_parts[3]*1000
  let clamp_coil_half_ma = coil_parts[0]*1000
  let clamp_coil_carrier_ma = coil_parts[1]*1000
  let clamp_flips_per_cycle = flips/4
  print clamp_rail_v clamp_rect_avg_ma
  print clamp_half_mv clamp_carrier_mv clamp_third_mv clamp_double_mv
  print clamp_rect_half_ma clamp_rect_carrier_ma clamp_rect_double_ma
  print clamp_coil_half_ma clamp_coil_carrier_ma clamp_flips_per_cycle
else
  echo "power-good low, rail missing or still moving in the window; no clamp figures"
end

* write the window's waveforms for the design notes
set wr_singlescale
wrdata ripple_clamp.txt v(VSTORE) v(LA) v(LB) rect_current i(vcoil)
.endc
.end
