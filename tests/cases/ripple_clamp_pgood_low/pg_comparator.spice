* Comparator stand-in: flag held low

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS
rflag PGOOD VSS 1k
rflagb PGOODB VSS 1k
rbias IBIAS VSS 1meg
rref VREF VSS 1g
.ends pg_comparator
