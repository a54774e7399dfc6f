OUTLIM rail droop when the field fades

.param coil_peak=2.0
.include fixture.inc

* Start the rail near its unloaded level, about pi/4 of the peak for a cross-coupled bridge.
.ic v(VSTORE)=1.55 v(LA)=1.55 v(LB)=0
.save v(VSTORE) v(PGOOD)

.control
* settle the rail unloaded at 2.0 V, then drop the field to 1.5 V at 12 us
stop when time > 12u
tran 0.5n 18u 0 0.5n
delete all
alter @vcoil[sin] = [ 0 1.5 13.56meg ]
resume

* rail over the last microsecond before the fade and 5 us after it
meas tran rail_before avg v(VSTORE) from=11u to=12u
meas tran rail_after avg v(VSTORE) from=16.9u to=17.1u
meas tran pg_low min v(PGOOD) from=11u to=18u
let unloaded_rail_v = rail_before
print unloaded_rail_v
if pg_low > 0.5 * rail_after
  let droop_mv = (rail_before - rail_after) * 1000
  let faded_rail_v = rail_after
  print droop_mv faded_rail_v
else
  echo "power-good fell during the fade; droop not printed"
end

* write the rail for the datasheet plot
set wr_singlescale
wrdata fade_rail.txt v(VSTORE)
.endc
.end
