Rectifier alone through the coil

.include ../cells/rectifier.spice

xdut LA LB VSTORE 0 rectifier

* storage capacitor
cstore VSTORE 0 1n

* coil, series tuned, 2.0 V peak
.param coil_peak=2.0
.include coil.inc

* 100 uA load from the start, removed at 28 us for the unloaded rail
* 15 kOhm draws 100 uA at 1.5 V.
vload_on load_gate 0 pwl(0 1 28u 1 28.01u 0)
sload VSTORE load_node load_gate 0 load_switch
rload load_node 0 15k
.model load_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.ic v(VSTORE)=0
.save v(VSTORE)

.control
tran 0.5n 34u 0 0.5n

* rail over the last 27 coil cycles of each phase, and over the 27 before them
let loaded_rail = -1
let early_rail = -1
let unloaded_rail = -1
meas tran early_rail avg v(VSTORE) from=24.0u to=25.9912u
meas tran loaded_rail avg v(VSTORE) from=26.0u to=27.9912u
meas tran unloaded_rail avg v(VSTORE) from=32.0u to=33.9912u

* A rail that still moves by more than 20 mV from one window to the next has not settled.
if loaded_rail > 0 & early_rail > 0 & abs(loaded_rail - early_rail) < 0.02
  let loaded_rail_v = loaded_rail
  print loaded_rail_v
else
  echo "rail missing or still moving; loaded_rail_v not printed"
end
if unloaded_rail > 0
  let unloaded_rail_v = unloaded_rail
  print unloaded_rail_v
end
.endc
.end
