* Power-good divider

.subckt pg_divider VSTORE TAP PGOODB VSS

* form the upper leg, 14 units
* Every unit is the same 810 kOhm rhigh, so the ratio is set by the unit count.
xru01 VSTORE nu01 VSS rhigh w=0.5u l=250u
xru02 nu01 nu02 VSS rhigh w=0.5u l=250u
xru03 nu02 nu03 VSS rhigh w=0.5u l=250u
xru04 nu03 nu04 VSS rhigh w=0.5u l=250u
xru05 nu04 nu05 VSS rhigh w=0.5u l=250u
xru06 nu05 nu06 VSS rhigh w=0.5u l=250u
xru07 nu06 nu07 VSS rhigh w=0.5u l=250u
xru08 nu07 nu08 VSS rhigh w=0.5u l=250u
xru09 nu08 nu09 VSS rhigh w=0.5u l=250u
xru10 nu09 nu10 VSS rhigh w=0.5u l=250u
xru11 nu10 nu11 VSS rhigh w=0.5u l=250u
xru12 nu11 nu12 VSS rhigh w=0.5u l=250u
xru13 nu12 nu13 VSS rhigh w=0.5u l=250u
xru14 nu13 TAP VSS rhigh w=0.5u l=250u

* form the lower leg, 12 units
xrl01 TAP nl01 VSS rhigh w=0.5u l=250u
xrl02 nl01 nl02 VSS rhigh w=0.5u l=250u
xrl03 nl02 nl03 VSS rhigh w=0.5u l=250u
xrl04 nl03 nl04 VSS rhigh w=0.5u l=250u
xrl05 nl04 nl05 VSS rhigh w=0.5u l=250u
xrl06 nl05 nl06 VSS rhigh w=0.5u l=250u
xrl07 nl06 nl07 VSS rhigh w=0.5u l=250u
xrl08 nl07 nl08 VSS rhigh w=0.5u l=250u
xrl09 nl08 nl09 VSS rhigh w=0.5u l=250u
xrl10 nl09 nl10 VSS rhigh w=0.5u l=250u
xrl11 nl10 nl11 VSS rhigh w=0.5u l=250u
xrl12 nl11 HYS VSS rhigh w=0.5u l=250u

* form the hysteresis section, 5 units
xrh01 HYS nh01 VSS rhigh w=0.5u l=250u
xrh02 nh01 nh02 VSS rhigh w=0.5u l=250u
xrh03 nh02 nh03 VSS rhigh w=0.5u l=250u
xrh04 nh03 nh04 VSS rhigh w=0.5u l=250u
xrh05 nh04 VSS VSS rhigh w=0.5u l=250u

* short the section while PGOOD is low
xmh HYS PGOODB VSS VSS sg13_hv_nmos w=1.33u l=0.6u $ 8 kOhm against 4 MOhm at a 1 V rail, slow corner

.ends pg_divider
