v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {outlim.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=coil_a}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=coil_b}
C {iopin.sym} -100 -40 0 1 {name=p3 lab=rail}
C {opin.sym} 100 -100 0 0 {name=p4 lab=load}
C {opin.sym} 100 -60 0 0 {name=p5 lab=power_good}
C {ipin.sym} -100 20 0 0 {name=p6 lab=reference}
C {ipin.sym} -100 40 0 0 {name=p7 lab=bias}
C {ipin.sym} -100 60 0 0 {name=p8 lab=trim_high}
C {ipin.sym} -100 80 0 0 {name=p9 lab=trim_low}
C {iopin.sym} 0 140 1 0 {name=p10 lab=ground}
