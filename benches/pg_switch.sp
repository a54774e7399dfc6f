Power-good switch drop at the low end of the rail

.include ../cells/pg_switch.spice

xdut VSTORE VLOAD PGOODB 0 pg_switch

* rail at 1.1 V, switch on, 100 uA drawn from the load pin
vstore VSTORE 0 1.1
vgate PGOODB 0 0
iload VLOAD 0 pwl(0 0 0.1u 100u)

.save v(VSTORE) v(VLOAD)

.control
tran 1n 1u

* drop once the load current has settled
let drop = v(VSTORE) - v(VLOAD)
let drop_v = -1
let drop_min = 1
let drop_max = -1
meas tran drop_v avg drop from=0.5u to=1u
meas tran drop_min min drop from=0.5u to=1u
meas tran drop_max max drop from=0.5u to=1u
let drop_spread = drop_max - drop_min

* A load pin below ground or a drop that wanders means the switch did not carry the current.
if drop_v > 0 & drop_v < 0.5 & drop_spread >= 0 & drop_spread < 1e-3
  let drop_mv = drop_v * 1e3
  print drop_mv
else
  echo "switch drop missing or unsteady; drop_mv not printed"
end
.endc
.end
