OUTLIM quiescent current

.param coil_peak=0
.include fixture.inc
.csparam rhold = {rhold}

* raise the rail to vdd in 25 us through 100 Ohm and hold it
vsup SUP 0 pwl(0 0 25u {vdd} 400u {vdd})
rsup SUP VSTORE 100


.control
save vstore pgood vsup#branch coil_src coil_tune
tran 0.1u 400u

* average the supply current over the settled window
let supply_avg = 1
let pgood_min = -1
let rail_min = -1
meas tran supply_avg avg i(vsup) from=300u to=400u

* Take out the coil network's hold resistors, which stand in for no part of a real coil.
* With the bridge latched LB high they draw 500 nA from the rail through the coil.
let source_avg = -1
let tune_avg = -1
meas tran source_avg avg v(coil_src) from=300u to=400u
meas tran tune_avg avg v(coil_tune) from=300u to=400u
let supply_avg = supply_avg + (source_avg + tune_avg) / rhold
meas tran pgood_min min v(pgood) from=300u to=400u
meas tran rail_min min v(vstore) from=300u to=400u

* print only with PGOOD high through the window and a valid average
if pgood_min > 0.9*rail_min and supply_avg < 0 and source_avg > -0.1 and tune_avg > -0.1
  let rail_na = -supply_avg*1e9
  print rail_na
end
.endc

.end
