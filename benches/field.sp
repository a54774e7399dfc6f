OUTLIM rail against field strength

.param coil_peak=3
.include fixture.inc

* reference coil of 1.5 uH: four square turns of 42.5, 40.5, 38.5 and 36.5 mm on a side, their areas summed
* A field of H A/m (rms) at 13.56 MHz induces sqrt(2)*2*pi*f*mu0*area*H volts of open-circuit peak.
.param coil_area=6.261e-3
.csparam coil_area={coil_area}

* Start every field near the clamp, the bridge latched, so that the rail settles within a few microseconds.
.ic v(VSTORE)=3.3 v(LA)=3.3 v(LB)=0
.save v(VSTORE) v(LA) v(LB) i(vcoil)

.control
* average the unloaded rail over the last 20 coil cycles at each open-circuit peak, and take the largest
* voltage between the pins that a drain and source can span (the rail, LA and LB to VSS, the rail to LA
* and LB) and, for the gates, those with the coil pins' difference added
let fields = vector(7) + 3
let rails = vector(7) * 0 - 1
let pins = vector(7) * 0 - 1
let gates = vector(7) * 0 - 1
let index = 0
while index < length(fields)
  let peak = fields[index]
  alterparam coil_peak = $&peak
  reset
  tran 0.5n 8u 0 0.5n

  * take a run that stopped early as no rail
  let finished = time[length(time) - 1] gt 7.999u
  let rail = -1
  meas tran rail avg v(VSTORE) from=6.525u to=8u
  if finished
    let rails[index] = rail
  end
  let coil_pins = v(LA) - v(LB)
  let rail_la = v(VSTORE) - v(LA)
  let rail_lb = v(VSTORE) - v(LB)
  let drain_peak = 0
  let valid_pins = 1
  foreach expression v(VSTORE) v(LA) v(LB) rail_la rail_lb
    let highest = -1
    let lowest = 1
    meas tran highest max $expression from=6.525u to=8u
    meas tran lowest min $expression from=6.525u to=8u
    if highest < lowest
      let valid_pins = 0
    end
    if highest > drain_peak
      let drain_peak = highest
    end
    if -lowest > drain_peak
      let drain_peak = -lowest
    end
  end
  let highest = -1
  let lowest = 1
  meas tran highest max coil_pins from=6.525u to=8u
  meas tran lowest min coil_pins from=6.525u to=8u
  if highest < lowest
    let valid_pins = 0
  end
  let gate_peak = drain_peak
  if highest > gate_peak
    let gate_peak = highest
  end
  if -lowest > gate_peak
    let gate_peak = -lowest
  end
  if valid_pins = 1 & finished
    let pins[index] = drain_peak
    let gates[index] = gate_peak
  end
  let current = -1
  meas tran current pp i(vcoil) from=6.525u to=8u
  echo "field: open-circuit peak $&peak V, rail $&rail V, largest drain-source $&drain_peak V, largest gate $&gate_peak V, coil current $&current A peak to peak"
  let index = index + 1
end

* open-circuit peak per A/m of field, for the reference coil
let volts_per_apm = sqrt(2) * 2 * pi * 13.56e6 * 4e-7 * pi * coil_area

* fields at which the average rail reaches 3.6 V, a drain-source pair the 5.3 V breakdown and a gate pair
* the 3.3 V rating, interpolated between sweep points
let valid = 1
let index = 0
while index < length(fields)
  if rails[index] < 0 | pins[index] < 0 | gates[index] < 0
    let valid = 0
  end
  let index = index + 1
end
let found_rail = 0
let found_pins = 0
let found_gates = 0
let index = 0
while index < length(fields) - 1
  let step = fields[index + 1] - fields[index]
  if found_rail = 0 & rails[index] <= 3.6 & rails[index + 1] > 3.6
    let max_field_v = fields[index] + step * (3.6 - rails[index]) / (rails[index + 1] - rails[index])
    let found_rail = 1
  end
  if found_pins = 0 & pins[index] <= 5.3 & pins[index + 1] > 5.3
    let breakdown_field_v = fields[index] + step * (5.3 - pins[index]) / (pins[index + 1] - pins[index])
    let found_pins = 1
  end
  if found_gates = 0 & gates[index] <= 3.3 & gates[index + 1] > 3.3
    let gate_rating_field_v = fields[index] + step * (3.3 - gates[index]) / (gates[index + 1] - gates[index])
    let found_gates = 1
  end
  let index = index + 1
end
if valid = 1 & found_rail = 1
  let max_field_apm = max_field_v / volts_per_apm
  print max_field_v max_field_apm
else
  echo "field: a field gave no rail, or the rail does not cross 3.6 V within the sweep; no rail figure"
end
if valid = 1 & found_pins = 1
  let breakdown_field_apm = breakdown_field_v / volts_per_apm
  print breakdown_field_v breakdown_field_apm
else
  echo "field: a field gave no pin voltage, or none crosses 5.3 V within the sweep; no breakdown figure"
end
if valid = 1 & found_gates = 1
  let gate_rating_field_apm = gate_rating_field_v / volts_per_apm
  print gate_rating_field_v gate_rating_field_apm
else
  echo "field: a field gave no pin voltage, or none crosses 3.3 V within the sweep; no gate figure"
end
let rail_6v_v = rails[3]
if rail_6v_v > 0
  print rail_6v_v
end
.endc
.end
