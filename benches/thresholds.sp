OUTLIM power-good thresholds

.param coil_peak=0
.include fixture.inc

* ramp the rail 1.05 to 1.5 V and back to 0.95 V at 5 mV/us, through 100 Ohm
vsup SUP 0 pwl(0 1.05 5u 1.05 95u 1.5 100u 1.5 210u 0.95 215u 0.95)
rsup SUP VSTORE 100

* Start the idle bridge latched, one coil terminal on the rail and the other on VSS, as the surge
* bench does, so that the operating point never leaves the latch undecided.
.ic v(LA)=1.05 v(LB)=0


.control
save vstore pgood
* Cap the step at 100 ns, because longer steps on the slow ramp let the idle bridge
* flip in one step and stopped one mismatch sample with "timestep too small".
tran 0.1u 215u 0 100n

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
