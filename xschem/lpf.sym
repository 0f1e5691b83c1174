v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vtune dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vtune} -35 -25 0 0 0.15 0.15 {}
T {vss} -35 15 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
