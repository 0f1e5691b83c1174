* cp, behavioural: I_cp = code x ib (ib read as 6.25 uA a unit) into vtune while up, out while dn; en gates it;
* hold ties vtune to vdd/2 through 1 kOhm; window comparators at vdd-0.5 V and 0.5 V. ib sinks 1 MOhm to vss.
.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ib vtune vt_hi vt_lo vdd vss
Rib ib vss 100k
Bcode code vss V = 16*(1+tanh((v(icp4,vss)-vdd/2)/0.05))/2 + 8*(1+tanh((v(icp3,vss)-vdd/2)/0.05))/2
+ + 4*(1+tanh((v(icp2,vss)-vdd/2)/0.05))/2 + 2*(1+tanh((v(icp1,vss)-vdd/2)/0.05))/2 + (1+tanh((v(icp0,vss)-vdd/2)/0.05))/2
Bpump vss vtune I = 6.25u*v(code,vss)*(1+tanh((v(en,vss)-vdd/2)/0.05))/2*(1-tanh((v(hold,vss)-vdd/2)/0.05))/2
+ *((1+tanh((v(up,vss)-vdd/2)/0.05))/2 - (1+tanh((v(dn,vss)-vdd/2)/0.05))/2)
Bhold vtune vss I = (v(vtune,vss)-vdd/2)/1k*(1+tanh((v(hold,vss)-vdd/2)/0.05))/2
Bhi vt_hi vss V = vdd*(1+tanh((v(vtune,vss)-(vdd-0.5))/0.01))/2
Blo vt_lo vss V = vdd*(1+tanh((0.5-v(vtune,vss))/0.01))/2
.ends cp
