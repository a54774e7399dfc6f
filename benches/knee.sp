Limiter current against rail voltage

.include ../cells/limiter.spice

* rail swept by a stiff source, limiter with the loop closed
vrail rail 0 {vdd}
.include trim.inc
xlim rail gate gate trim1_pin trim0_pin 0 limiter

.option method=gear reltol=1e-4

.control
echo "knee: rail swept 2.0 V to 5.0 V"
dc vrail 2.0 5.0 2m
let ilim = -i(vrail)

* rail at 1 uA, at the 10 uA knee, at 1 mA, 10 mA and 20 mA
meas dc rail_1ua when ilim=1u rise=1
meas dc rail_10ua when ilim=10u rise=1
meas dc rail_1ma when ilim=1m rise=1
meas dc rail_10ma when ilim=10m rise=1
meas dc rail_20ma when ilim=20m rise=1
meas dc gate_20ma find v(gate) when ilim=20m rise=1
let one_ua_v = rail_1ua
let knee_v = rail_10ua
let rail_1ma_v = rail_1ma
let rail_10ma_v = rail_10ma
let knee_to_10ma_v = rail_10ma - rail_10ua
print one_ua_v
print knee_v
print rail_1ma_v
print rail_10ma_v
print knee_to_10ma_v

* shunt gate headroom below the rail at twice the rated surge
let rail_20ma_v = rail_20ma
let gate_headroom_20ma_v = rail_20ma - gate_20ma
print rail_20ma_v
print gate_headroom_20ma_v

* write the curve for the datasheet plot
set wr_singlescale
wrdata knee_iv.txt ilim
.endc

.end
