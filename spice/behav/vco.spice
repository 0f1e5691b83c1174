* vco, behavioural: outp/outn = cm +- 0.35 V cos(2 pi phi), phi integrated from f(band, vtune) as an excess phase
* against 3.2 GHz (so the phase node stays small). f = 3.52 GHz - 38 MHz x band + 100 MHz/V x (vtune - 0.9 V).
* Driven through 50 Ohm; ct left to the coil (its centre tap settles at the outputs' common mode).
.subckt vco outp outn ct vtune b3 b2 b1 b0 sb en ib vdd vss
Rib ib vss 10k
Bband band vss V = 8*(1+tanh((v(b3,vss)-vdd/2)/0.05))/2 + 4*(1+tanh((v(b2,vss)-vdd/2)/0.05))/2
+ + 2*(1+tanh((v(b1,vss)-vdd/2)/0.05))/2 + (1+tanh((v(b0,vss)-vdd/2)/0.05))/2
* excess phase in cycles: d(phx)/dt = f - 3.2 GHz, on a 1 F node scaled by 1e-9 (so volts = cycles)
Bphx vss phx I = (3.52e9 - 38e6*v(band,vss) + 100e6*(v(vtune,vss)-0.9) - 3.2e9)*1e-9
Cphx phx vss 1e-9
Rphx phx vss 1e12
Bop op vss V = 0.8 + 0.35*cos(2*pi*(3.2e9*time + v(phx,vss)))*(1+tanh((v(en,vss)-vdd/2)/0.05))/2
Bon on vss V = 0.8 - 0.35*cos(2*pi*(3.2e9*time + v(phx,vss)))*(1+tanh((v(en,vss)-vdd/2)/0.05))/2
Rop op outp 50
Ron on outn 50
Rct ct vss 1meg
.ends vco
