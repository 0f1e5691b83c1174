* divbuf, behavioural: a master-slave pair of track-and-hold latches (switch, 5 fF, buffer) dividing the tank by 2;
* master and slave are 90 degrees apart at 1.6 GHz. ph0 = slave, ph90 = master, ph180/ph270 their complements;
* fbclk is ph0. Inputs load the tank with 30 fF each.
.subckt divbuf inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss
Rib ib vss 10k
Cip inp vss 30f
Cin inn vss 30f
* master tracks not(slave) while inp > inn; slave tracks master while inp < inn
Bm m vss I = -2m*(1+tanh(v(inp,inn)/0.002))/2*(vdd*(1-tanh((v(s,vss)-vdd/2)/0.05))/2-v(m,vss))
Cm m vss 5f
Rm m vss 1g
Bs s vss I = -2m*(1-tanh(v(inp,inn)/0.002))/2*(vdd*(1+tanh((v(m,vss)-vdd/2)/0.05))/2-v(s,vss))
Cs s vss 5f
Rs s vss 1g
Bph0 ph0 vss V = vdd*(1+tanh((v(s,vss)-vdd/2)/0.05))/2
Bph90 ph90 vss V = vdd*(1+tanh((v(m,vss)-vdd/2)/0.05))/2
Bph180 ph180 vss V = vdd*(1-tanh((v(s,vss)-vdd/2)/0.05))/2
Bph270 ph270 vss V = vdd*(1-tanh((v(m,vss)-vdd/2)/0.05))/2
Bfb fbclk vss V = vdd*(1+tanh((v(s,vss)-vdd/2)/0.05))/2
.ends divbuf
