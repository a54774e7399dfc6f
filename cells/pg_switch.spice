* Power-good switch

.subckt pg_switch VSTORE VLOAD PGOODB VSS

* connect the load
xmsw VLOAD PGOODB VSTORE VSTORE sg13_hv_pmos w=75u l=0.5u ng=12 $ rated L for a gate that swings to the rail, W scaled with it for under 50 mV at 100 uA from a 1.1 V rail, slow corner

.ends pg_switch
