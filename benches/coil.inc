* Coil network on LA and LB, with the solver options that its latch flips need

* coil, series tuned
vcoil coil_src LB sin(0 {coil_peak} 13.56meg)
lcoil coil_src coil_mid 1.5u
rcoil coil_mid coil_tune 6.39
ctune coil_tune LA 91.8p

* Hold the floating coil nodes with 10 MOhm, because 1 GOhm stalled the solver at latch flips.
.param rhold=10meg
rfloat_source coil_src 0 {rhold}
rfloat_tune coil_tune 0 {rhold}

* Add a 1 pS shunt on every node and tighten trtol, because gear alone stopped with
* "timestep too small" at latch flips carrying 10 mA to 20 mA of coil current.
.option method=gear reltol=1e-4 trtol=3 rshunt=1e12
