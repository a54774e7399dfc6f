v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path outlim.sym]]/../cells/outlim_top.spice])"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 120 0 140 {}
L 4 -80 -10 -20 -10 {dash=4}
B 5 -102.5 -102.5 -97.5 -97.5 {name=LA dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=LB dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSTORE dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VLOAD dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=PGOOD dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM0 dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {LA} -75 -107 0 0 0.2 0.2 {}
T {LB} -75 -87 0 0 0.2 0.2 {}
T {VSTORE} -75 -47 0 0 0.2 0.2 {}
T {VLOAD} 75 -107 0 1 0.2 0.2 {}
T {PGOOD} 75 -67 0 1 0.2 0.2 {}
T {VREF} -75 13 0 0 0.2 0.2 {}
T {IBIAS} -75 33 0 0 0.2 0.2 {}
T {TRIM1} -75 53 0 0 0.2 0.2 {}
T {TRIM0} -75 73 0 0 0.2 0.2 {}
T {VSS} 0 98 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -150 0 0 0.3 0.3 {}
T {@name} 80 -146 0 1 0.25 0.25 {}
