# vco: swing 1.0 V at the architecture's tail current

- Tried: pair W=46.2 um, 110 x the 0.42 um sensing device: the self-bias loop sets about 2.75 mA.
- Runs: run folder vco-try2 (not kept) and vco-try3. Figure: 1.02 to 1.05 V differential peak at band 0 and 0.81 V at band
  15 with 2.6 to 3.5 mA; the varactor gate gp4 then reached 1.96 V against vss (stress above 1.95 V).
- Cause: the loaded tank's R_p is higher than the architecture's 440 Ohm estimate (about 580 Ohm at band 0 from
  V = (2/pi) I R_p).
- Fix: pair W=36 um (ratio 85.7, about 2.1 mA at rest; the sb = 0 replica scaled to match). The architecture's
  "2.5 to 3 mA for 0.70 V" does not hold for this tank.
