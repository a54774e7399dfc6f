* Comparator stand-in: flag never rises

.subckt pg_comparator VSTORE TAP VREF IBIAS PGOOD PGOODB VSS

rpgood PGOOD VSS 1meg
rpgoodb VSTORE PGOODB 1meg

rtap TAP VSS 1g
rref VREF VSS 1g
rbias IBIAS VSS 1meg
.ends pg_comparator
