* Divider stand-in: upper leg open, so the tap sits at 0 V in both states

.subckt pg_divider VSTORE TAP PGOODB VSS
rrail VSTORE VSS 1meg
rlower TAP HYS 1meg
rsection HYS VSS 1meg
bshort HYS VSS i = v(HYS)*v(PGOODB)
.ends pg_divider
