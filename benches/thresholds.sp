OUTLIM power-good thresholds

.param coil_peak=0
.include fixture.inc

* ramp the rail 1.0 to 1.5 V and back to 0.95 V at 5 mV/us, through 100 Ohm
vsup SUP 0 pwl(0 1.0 10u 1.0 110u 1.5 120u 1.5 230u 0.95 240u 0.95)
rsup SUP VSTORE 100


.control
save vstore pgood
* Cap the step at 100 ns, because longer steps on the slow ramp let the idle bridge
* flip in one step and stopped one mismatch sample with "timestep too small".
tran 0.1u 240u 0 100n

* find the half-rail crossings of PGOOD
let margin = v(pgood) - 0.5*v(vstore)
let up_rail = -1
let down_rail = -1
meas tran up_rail find v(vstore) when margin=0 rise=1
meas tran down_rail find v(vstore) when margin=0 fall=1

* print each threshold only if its crossing was found
if up_rail > 0
  let rise_v = up_rail
  print rise_v
end
if down_rail > 0
  let fall_v = down_rail
  print fall_v
end

* write the flag against the rail for the datasheet plot
set wr_singlescale
wrdata thresholds_ramp.txt v(vstore) v(pgood)
.endc

.end
