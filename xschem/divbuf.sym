v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=ph0 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ph90 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ph180 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ph270 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=fbclk dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
T {inp} -75 -107 0 0 0.15 0.15 {}
T {inn} -75 -87 0 0 0.15 0.15 {}
T {ph0} 50 -107 0 0 0.15 0.15 {}
T {ph90} 45 -67 0 0 0.15 0.15 {}
T {ph180} 40 -27 0 0 0.15 0.15 {}
T {ph270} 40 13 0 0 0.15 0.15 {}
T {fbclk} 40 53 0 0 0.15 0.15 {}
T {en} -75 -7 0 0 0.15 0.15 {}
T {ib} -75 33 0 0 0.15 0.15 {}
T {vdd} -75 73 0 0 0.15 0.15 {}
T {vss} -75 93 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 -140 0 0 0.2 0.2 {}
