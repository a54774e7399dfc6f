OUTLIM start-up through the coil

.param coil_peak=2.0
.include fixture.inc

* load, switched on after power-good
* 15 kOhm draws 100 uA at 1.5 V and more above it.
vload_on load_gate 0 pwl(0 0 20.5u 0 20.6u 1)
sload VLOAD load_node load_gate 0 load_switch
rload load_node 0 15k
.model load_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.ic v(VSTORE)=0
.save v(VSTORE) v(PGOOD) v(LA) v(LB)

.control
tran 0.5n 28u 0 0.5n

* power-good rise
* Take the flag as high 10 mV above half the rail, at every rail. The offset keeps nanovolt solver
* noise on a 0 V rail from reading as a rise.
let pg_margin = v(PGOOD) - 0.5*v(VSTORE) - 0.01
meas tran pg_rise_s when pg_margin=0 rise=1
let pg_rise_us = pg_rise_s*1e6

* flag held from its rise to the load, so that a start-up glitch is not taken as the rise
let pg_hold_from = pg_rise_s + 0.1u
meas tran pg_hold_margin min pg_margin from=$&pg_hold_from to=20.5u

* loaded rail over 27 coil cycles
meas tran loaded_rail avg v(VSTORE) from=26.0u to=27.9912u
meas tran pg_low_margin min pg_margin from=20.5u to=28u

* zero crossings over the last ten coil cycles
let coil = v(LA) - v(LB)
let positive = coil gt 0
let points = length(positive)
let flip = abs(positive[1,points-1] - positive[0,points-2])
let late = time[1,points-1] gt 27.2626u
let in_window = late * flip
let zero_crossings_per_cycle = mean(in_window)*length(in_window)/10

print zero_crossings_per_cycle
if pg_hold_margin > 0
  print pg_rise_us
else
  echo "power-good fell again before the load; pg_rise_us not printed"
end
if pg_rise_us < 20.5 & pg_hold_margin > 0 & pg_low_margin > 0
  let loaded_rail_v = loaded_rail
  print loaded_rail_v
else
  echo "power-good did not rise and hold before the load, or fell under it; loaded_rail_v not printed"
end

* write the rail and flag for the datasheet plot
set wr_singlescale
wrdata startup_rail.txt v(VSTORE) v(PGOOD)
.endc
.end
