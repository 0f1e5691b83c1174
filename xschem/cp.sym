v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=up dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=upb dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=dn dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=dnb dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=icp4 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=icp3 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=icp2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=icp1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=icp0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=ib dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vtune dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vt_hi dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vt_lo dir=out}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} -20 -230 0 0 0.2 0.2 {}
