* Power-good switch

.subckt pg_switch VSTORE VLOAD PGOODB VSS

* connect the load
xmsw VLOAD PGOODB VSTORE VSTORE sg13_hv_pmos w=60u l=0.4u ng=12 $ 37 mV at 100 uA from a 1.1 V rail, slow corner

.ends pg_switch
