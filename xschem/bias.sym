v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=ib_vco dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ib_cp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ib_div dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {en} -55 -67 0 0 0.2 0.2 {}
T {ib_vco} 55 -47 0 1 0.2 0.2 {}
T {ib_cp} 55 -7 0 1 0.2 0.2 {}
T {ib_div} 55 33 0 1 0.2 0.2 {}
T {vdd} -55 33 0 0 0.2 0.2 {}
T {vss} -55 53 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
