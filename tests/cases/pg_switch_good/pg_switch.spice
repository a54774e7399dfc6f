* Switch stand-in: 370 Ohm on, 37 mV at 100 uA

.subckt pg_switch VSTORE VLOAD PGOODB VSS
rswitch VSTORE VLOAD 370
rgate PGOODB VSS 1meg
.ends pg_switch
