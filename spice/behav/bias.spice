* bias, behavioural: the three nominal currents, sourced from vdd into the consumers, gated by en.
.subckt bias en ib_vco ib_cp ib_div vdd vss
Bvco vdd ib_vco I = 50u*(1+tanh((v(en,vss)-vdd/2)/0.05))/2
Bcp  vdd ib_cp  I = 6.25u*(1+tanh((v(en,vss)-vdd/2)/0.05))/2
Bdiv vdd ib_div I = 100u*(1+tanh((v(en,vss)-vdd/2)/0.05))/2
.ends bias
