* Surge from a 2.5 V rail, of surge_current set by the deck that includes this

.param coil_peak=0
.include fixture.inc

* surge, 10 ns edges, held 2 us
isurge 0 VSTORE pwl(0 0 1u 0 1.01u {surge_current} 3.01u {surge_current} 3.02u 0)

* The bridge sits latched at rest, one coil terminal on the rail and the other on VSS.
.ic v(VSTORE)={vdd} v(LA)={vdd} v(LB)=0
.save v(VSTORE) v(xdut.gate)

.control
tran 0.2n 3.5u 0 1n

* rail before, at its peak and at the end of the surge
meas tran rail_before_v avg v(VSTORE) from=0.8u to=1u
meas tran peak_rail max v(VSTORE) from=1u to=3.01u
meas tran settled_rail avg v(VSTORE) from=2.91u to=3.01u
meas tran gate_end_v find v(xdut.gate) at=3.01u

* guard that the rail started at 2.5 V
if abs(rail_before_v - 2.5) < 0.05
  let peak_v = peak_rail
  let settled_v = settled_rail
  print peak_v settled_v gate_end_v
else
  echo "rail did not start at 2.5 V; surge figures not printed"
end

* write the rail and shunt gate for the datasheet plot
set wr_singlescale
wrdata surge_rail.txt v(VSTORE) v(xdut.gate)
.endc
