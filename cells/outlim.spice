* OUTLIM top cell

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rectifier
xrect LA LB VSTORE VSS rectifier

* limiter, loop closed at the shunt gate
xlim VSTORE GATE GATE TRIM1 TRIM0 VSS limiter

* power-good path
xdiv VSTORE TAP PGOODB VSS pg_divider
xcmp VSTORE TAP VREF IBIAS PGOOD PGOODB VSS pg_comparator
xsw VSTORE VLOAD PGOODB VSS pg_switch

* pin protection
xpin LA LB VSTORE VSS pin_diodes

.ends outlim
