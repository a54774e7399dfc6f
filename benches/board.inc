* OUTLIM on its board, without its reference and bias

.include ../cells/outlim.spice

xdut LA LB VSTORE VLOAD PGOOD VREF IBIAS TRIM1 TRIM0 0 outlim

* trim pins referred to the rail, code 2'b10 unless swept
.param trim1=1 trim0=0
etrim1 TRIM1 0 VSTORE 0 {trim1}
etrim0 TRIM0 0 VSTORE 0 {trim0}

* storage capacitor
.param cstore=1n
cstore VSTORE 0 {cstore}

* coil, series tuned, with its solver options
.include coil.inc

* next-stage input on the flag, decoupling on the load pin
cpgood PGOOD 0 20f
cvload VLOAD 0 10p
