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
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rstb dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=fb dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {clk} -55 -70 0 0 0.2 0.2 {}
T {rstb} -55 -30 0 0 0.2 0.2 {}
T {vdd} -55 10 0 0 0.2 0.2 {}
T {vss} -55 50 0 0 0.2 0.2 {}
T {fb} 30 -70 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} -20 -100 0 0 0.2 0.2 {}
