* Switch stand-in: left open, so the load pulls its pin far below ground

.subckt pg_switch VSTORE VLOAD PGOODB VSS
rswitch VSTORE VLOAD 1meg
rgate PGOODB VSS 1meg
.ends pg_switch
