* Blocks of the top cell stand-in

.subckt clamp P VSS
xmc P VSS VSS VSS sg13_hv_nmos w=20u l=0.6u
.ends clamp

.subckt switch P Q VSS
xms Q P VSS VSS sg13_hv_nmos w=2u l=0.45u
xmi N P VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends switch

.subckt outlim P Q VSS
xcl P VSS clamp
xsw P Q VSS switch
.ends outlim
