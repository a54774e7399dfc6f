* Comparator stand-in: flag follows the rail

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS
rflag VSTORE PGOOD 1k
rflagb PGOODB VSS 1k
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends pg_comparator
