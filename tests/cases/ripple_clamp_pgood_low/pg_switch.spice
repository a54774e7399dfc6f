* Switch stand-in

.subckt pg_switch VSTORE VLOAD PGOODB VSS
rswitch VSTORE VLOAD 10
.ends pg_switch
