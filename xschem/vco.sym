v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 77.5 -122.5 82.5 -117.5 {name=outp dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=outn dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=ct dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vtune dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b3 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=b2 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
T {outp} 70 -125 0 1 0.2 0.2 {}
T {outn} 70 -105 0 1 0.2 0.2 {}
T {ct} 70 -85 0 1 0.2 0.2 {}
T {vtune} -70 -125 0 0 0.2 0.2 {}
T {b3} -70 -105 0 0 0.2 0.2 {}
T {b2} -70 -85 0 0 0.2 0.2 {}
T {b1} -70 -65 0 0 0.2 0.2 {}
T {b0} -70 -45 0 0 0.2 0.2 {}
T {sb} -70 -25 0 0 0.2 0.2 {}
T {en} -70 -5 0 0 0.2 0.2 {}
T {ib} -70 15 0 0 0.2 0.2 {}
T {vdd} -70 95 0 0 0.2 0.2 {}
T {vss} -70 115 0 0 0.2 0.2 {}
T {@symname} -30 40 0 0 0.3 0.3 {}
T {@name} -30 -160 0 0 0.2 0.2 {}
