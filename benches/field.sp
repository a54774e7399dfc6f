OUTLIM rail against field strength

.param coil_peak=3
.include fixture.inc

* Start every field near the clamp, the bridge latched, so that the rail settles within a few microseconds.
.ic v(VSTORE)=3.3 v(LA)=3.3 v(LB)=0
.save v(VSTORE)

.control
* average the unloaded rail over the last 20 coil cycles at each open-circuit peak
let fields = vector(6) + 3
let rails = vector(6) * 0 - 1
let index = 0
while index < length(fields)
  let peak = fields[index]
  alterparam coil_peak = $&peak
  reset
  tran 0.5n 8u 0 0.5n
  let rail = -1
  meas tran rail avg v(VSTORE) from=6.525u to=8u
  let rails[index] = rail
  echo "field: open-circuit peak $&peak V, rail $&rail V"
  let index = index + 1
end

* highest field whose average rail stays at or below 3.6 V, interpolated between sweep points
let valid = 1
let index = 0
while index < length(fields)
  if rails[index] < 0
    let valid = 0
  end
  let index = index + 1
end
let found = 0
let index = 0
while index < length(fields) - 1
  if found = 0 & rails[index] <= 3.6 & rails[index + 1] > 3.6
    let step = fields[index + 1] - fields[index]
    let max_field_v = fields[index] + step * (3.6 - rails[index]) / (rails[index + 1] - rails[index])
    let found = 1
  end
  let index = index + 1
end
if valid = 1 & found = 1
  print max_field_v
else
  echo "field: a field gave no rail, or the rail does not cross 3.6 V within the sweep; no figure"
end
let rail_6v_v = rails[3]
if rail_6v_v > 0
  print rail_6v_v
end
.endc
.end
