* div16, behavioural: four track-and-hold divide-by-2 stages in a ripple chain; rstb low clears every stage.
.subckt div16 clk rstb fb vdd vss
Bm1 m1 vss I = -2m*(1+tanh((v(clk,vss)-vdd/2)/0.05))/2*(vdd*(1-tanh((v(s1,vss)-vdd/2)/0.05))/2-v(m1,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(m1,vss)
Bs1 s1 vss I = -2m*(1-tanh((v(clk,vss)-vdd/2)/0.05))/2*(vdd*(1+tanh((v(m1,vss)-vdd/2)/0.05))/2-v(s1,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(s1,vss)
Cm1 m1 vss 5f
Rm1 m1 vss 1g
Cs1 s1 vss 5f
Rs1 s1 vss 1g
Bm2 m2 vss I = -2m*(1-tanh((v(s1,vss)-vdd/2)/0.05))/2*(vdd*(1-tanh((v(s2,vss)-vdd/2)/0.05))/2-v(m2,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(m2,vss)
Bs2 s2 vss I = -2m*(1+tanh((v(s1,vss)-vdd/2)/0.05))/2*(vdd*(1+tanh((v(m2,vss)-vdd/2)/0.05))/2-v(s2,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(s2,vss)
Cm2 m2 vss 5f
Rm2 m2 vss 1g
Cs2 s2 vss 5f
Rs2 s2 vss 1g
Bm3 m3 vss I = -2m*(1-tanh((v(s2,vss)-vdd/2)/0.05))/2*(vdd*(1-tanh((v(s3,vss)-vdd/2)/0.05))/2-v(m3,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(m3,vss)
Bs3 s3 vss I = -2m*(1+tanh((v(s2,vss)-vdd/2)/0.05))/2*(vdd*(1+tanh((v(m3,vss)-vdd/2)/0.05))/2-v(s3,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(s3,vss)
Cm3 m3 vss 5f
Rm3 m3 vss 1g
Cs3 s3 vss 5f
Rs3 s3 vss 1g
Bm4 m4 vss I = -2m*(1-tanh((v(s3,vss)-vdd/2)/0.05))/2*(vdd*(1-tanh((v(s4,vss)-vdd/2)/0.05))/2-v(m4,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(m4,vss)
Bs4 s4 vss I = -2m*(1+tanh((v(s3,vss)-vdd/2)/0.05))/2*(vdd*(1+tanh((v(m4,vss)-vdd/2)/0.05))/2-v(s4,vss)) + 2m*(1-tanh((v(rstb,vss)-vdd/2)/0.05))/2*v(s4,vss)
Cm4 m4 vss 5f
Rm4 m4 vss 1g
Cs4 s4 vss 5f
Rs4 s4 vss 1g
Bfb fb vss V = vdd*(1+tanh((v(s4,vss)-vdd/2)/0.05))/2
.ends div16
