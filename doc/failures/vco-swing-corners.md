# vco: self-biased swing spreads over bands and corners (stretch rows swing_low, swing_high: 0.70 V +-10 %)

- Cause: the self-bias loop holds the pair's mean current (85.7 x the tg sink), not the swing, so the swing
  goes as I_tail x R_p: R_p falls about 1.5x from band 0 to band 15 (coil loss rising with the bank's
  capacitance, the switches' resistance), and I_tail followed ib_vco (V/R) down 12 % at slow.
- Attempt 1 (first loop): 0.65 .. 0.96 V at tt, 0.46 V at slow band 15 (doc/runs/osc-tt-tuning.txt,
  doc/runs/osc-slow-first-loop.txt).
- Attempt 2: ib_vco from PTAT units alone (doc/failures/vco-mirror-slow.md): slow 0.691 .. 1.098 V, and band 0's
  1.1 V put the varactor gate at 1.973 V (doc/runs/osc-slow-attempt-ptat.txt).
- Attempt 3 (the design now): tg sink cut to 0.4 x ib and weighted by band (b3 +30 %, b2 +15 %, xschem/vco.sch
  M15 .. M18; with the final varactor taps): tt 0.696 .. 0.794 V, slow 0.758 .. 0.925 V, fast 0.602 .. 0.726 V (doc/runs/osc-tt-schematic.txt,
  osc-slow-schematic.txt, osc-fast-schematic.txt, swing_v_min / swing_v_max; swing_v prints the one farthest from 0.70 V).
- Status: missed (stretch): 0.602 V at fast, 0.925 V at slow, against 0.63 .. 0.77 V. What is left is the
  corner spread of I_tail x R_p (PTAT current against a temperature- and corner-dependent R_p); holding the
  swing itself needs an amplitude loop (a peak detector against a reference), which this tail does not have.
