* OUTLIM top cell

.subckt outlim LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 VSS

* rectifier
xrect LA LB VSTORE VSS rectifier

* pin diodes
xpin LA LB VSTORE VSS pin_diodes

* limiter, loop closed at the shunt gate
xlim VSTORE GATE GATE TRIM1 TRIM0 VSS limiter

* power-good path
xdiv VSTORE TAP PGOODB VSS pg_divider
xcmp VSTORE TAP VREF IBIAS PGOOD PGOODB VSS pg_comparator
xsw VSTORE VLOAD PGOODB VSS pg_switch

.ends outlim
