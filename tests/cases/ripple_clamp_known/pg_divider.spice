* Divider stand-in

.subckt pg_divider VSTORE TAP PGOODB VSS
rupper VSTORE TAP 1meg
rlower TAP VSS 1meg
.ends pg_divider
