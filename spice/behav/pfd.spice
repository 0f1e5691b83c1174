* pfd, behavioural: two set-reset state nodes set by the rising edges of ref and fb, reset together
* after a delay of about 170 ps once both are set; rst holds both reset.
.subckt pfd ref fb rst up upb dn dnb vdd vss
.param tau=30p
* rising-edge pulses: the input high while its RC-delayed copy is still low
Rr ref rd 1k
Cr rd vss {tau/1k}
Rf fb fd 1k
Cf fd vss {tau/1k}
Bpr pr vss V = vdd*(1+tanh((v(ref,vss)-vdd/2)/0.05))/2*(1-tanh((v(rd,vss)-vdd/2)/0.05))/2
Bpf pf vss V = vdd*(1+tanh((v(fb,vss)-vdd/2)/0.05))/2*(1-tanh((v(fd,vss)-vdd/2)/0.05))/2
* state: a 10 fF node set to vdd by the pulse, cleared by the delayed reset
Bsu su vss I = -1m*(1+tanh((v(pr,vss)-vdd/2)/0.05))/2*(vdd-v(su,vss)) + 1m*(1+tanh((v(rsd,vss)-vdd/2)/0.05))/2*v(su,vss)
Csu su vss 10f
Rsu su vss 1g
Bsd sd vss I = -1m*(1+tanh((v(pf,vss)-vdd/2)/0.05))/2*(vdd-v(sd,vss)) + 1m*(1+tanh((v(rsd,vss)-vdd/2)/0.05))/2*v(sd,vss)
Csd sd vss 10f
Rsd sd vss 1g
* reset: both set, or rst; delayed by an RC of 120 ps (about 170 ps reset pulse with the set time)
Brs rs vss V = vdd*max((1+tanh((v(su,vss)-vdd/2)/0.05))/2*(1+tanh((v(sd,vss)-vdd/2)/0.05))/2, (1+tanh((v(rst,vss)-vdd/2)/0.05))/2)
Rrs rs rsd 1k
Crs rsd vss 120f
Bup up vss V = vdd*(1+tanh((v(su,vss)-vdd/2)/0.05))/2
Bupb upb vss V = vdd*(1-tanh((v(su,vss)-vdd/2)/0.05))/2
Bdn dn vss V = vdd*(1+tanh((v(sd,vss)-vdd/2)/0.05))/2
Bdnb dnb vss V = vdd*(1-tanh((v(sd,vss)-vdd/2)/0.05))/2
.ends pfd
