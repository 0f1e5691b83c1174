# vco: swing below 0.70 V at the low bands; bank switch size

- Tried: bank switch W=8 um a unit (nf=2, L=0.15).
- Run: run folder vco-tt-standin (not kept) (stand-in load, tt). Figure: self-biased swing 0.95 V at band 0 falling to
  0.61 V at band 15; mirror mode (tail 1.9 to 2.0 mA) 0.78 V falling to 0.33 V.
- Tried W=24: run folder vco-try7 (not kept): band 15 swing 0.69 V (sb = 1) and 0.42 V (sb = 0), but band 0 at vtune 1.4 V
  fell from 3.56 to 3.48 GHz (the off cells' junction capacitance).
- Cause: mostly the coil (series loss, R_p falls about as f^2 from band 0 to band 15); the switches' on
  resistance adds to it.
- Now: W=16 with a larger unit MIM (63.9 fF) and a smaller fixed capacitor (run folder vco-tt-standin2 (not kept)):
  self-biased swing_v 0.66 V (band 15), mirror 0.39 V. Open: the mirror mode's tail (85.7 x ib/2, about 1.9 mA)
  is lower than the self-biased loop's 2.4 to 2.9 mA; a larger replica ratio for sb = 0 would even them.
