v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ref dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=up dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=upb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=dn dir=out}
B 5 77.5 77.5 82.5 82.5 {name=dnb dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {ref} -55 -90 0 0 0.2 0.2 {}
T {fb} -55 -50 0 0 0.2 0.2 {}
T {rst} -55 -10 0 0 0.2 0.2 {}
T {vdd} -55 30 0 0 0.2 0.2 {}
T {vss} -55 70 0 0 0.2 0.2 {}
T {up} 30 -90 0 0 0.2 0.2 {}
T {upb} 25 -50 0 0 0.2 0.2 {}
T {dn} 30 30 0 0 0.2 0.2 {}
T {dnb} 25 70 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} -20 -120 0 0 0.2 0.2 {}
