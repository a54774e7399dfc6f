OUTLIM pin levels for the datasheet

.param coil_peak=0
.include fixture.inc

* stiff rail, test currents on the flag and the load pin
vrail VSTORE 0 dc 2.5
ipg PGOOD 0 dc 0
iload VLOAD 0 dc 0

* Start the idle bridge latched, as the thresholds bench does.
.nodeset v(LA)=2.5 v(LB)=0

.control
* IBIAS pin and VREF current with the rail coming down from 2.5 V to 1.0 V
dc vrail 2.5 1.0 -0.01
let vref_in = (v(vref_source) - v(VREF)) / 10k
meas dc ibias_pin_lo min v(IBIAS)
meas dc ibias_pin_hi max v(IBIAS)
meas dc vref_in_hi max vref_in
meas dc vref_in_lo min vref_in
meas dc pg_at_1v2 find v(PGOOD) at=1.2
if ibias_pin_lo > 0 & ibias_pin_hi < 2.5 & pg_at_1v2 > 0.6
  let ibias_pin_min_v = ibias_pin_lo
  let ibias_pin_max_v = ibias_pin_hi
  let vref_current_max_pa = max(abs(vref_in_hi), abs(vref_in_lo)) * 1e12
  print ibias_pin_min_v ibias_pin_max_v vref_current_max_pa
else
  echo "pin_levels: power-good not high down to 1.2 V; pin figures not printed"
end

* switch drop at 100 uA, rail coming down with power-good held high
alter iload dc = 100u
dc vrail 2.5 1.14 -0.01
let drop = v(VSTORE) - v(VLOAD)
meas dc drop_2v5 find drop at=2.5
meas dc drop_1v15 find drop at=1.15
meas dc pg_at_1v15 find v(PGOOD) at=1.15
if pg_at_1v15 > 0.575
  let switch_drop_2v5_mv = drop_2v5 * 1000
  let switch_drop_1v15_mv = drop_1v15 * 1000
  print switch_drop_2v5_mv switch_drop_1v15_mv
else
  echo "pin_levels: power-good fell before 1.15 V; switch figures not printed"
end
alter iload dc = 0

* 1 uA drawn out of the high flag at a 1.5 V rail
alter ipg dc = 1u
dc vrail 2.5 1.49 -0.01
let high_drop = v(VSTORE) - v(PGOOD)
meas dc pg_high_drop find high_drop at=1.5
if pg_high_drop < 0.75
  let pgood_high_kohm = pg_high_drop / 1u / 1000
  print pgood_high_kohm
else
  echo "pin_levels: flag not high at 1.5 V; high-side figure not printed"
end

* 1 uA pushed into the low flag at a 1.2 V rail, rail coming up from 1.0 V
alter ipg dc = -1u
dc vrail 1.0 1.21 0.01
meas dc pg_low_rise find v(PGOOD) at=1.2
if pg_low_rise < 0.6
  let pgood_low_kohm = pg_low_rise / 1u / 1000
  print pgood_low_kohm
else
  echo "pin_levels: flag not low at 1.2 V; low-side figure not printed"
end
.endc

.end
