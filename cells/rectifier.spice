* Cross-coupled bridge rectifier

.subckt rectifier LA LB VSTORE VSS

* low-side switches
xmn_a LA LB VSS VSS sg13_hv_nmos w=108u l=0.6u ng=4 $ 80 um at 0.45 um scaled to the rated L: 40 um chatters at slow, past 80 um the rail stops rising; 27 um fingers keep the extracted device count low
xmn_b LB LA VSS VSS sg13_hv_nmos w=108u l=0.6u ng=4 $ matches xmn_a

* high-side switches
* The high side is sized well past the low side because the latch must not flip on the harmonic
* back-current of the coil (several flips per half-cycle below 140 um at slow).
xmp_a LA LB VSTORE VSTORE sg13_hv_pmos w=250u l=0.5u ng=8 $ 200 um at 0.4 um scaled to the rated L, 120 um at 0.4 um chatters at slow; 31.25 um fingers for the same reason
xmp_b LB LA VSTORE VSTORE sg13_hv_pmos w=250u l=0.5u ng=8 $ matches xmp_a

.ends rectifier
