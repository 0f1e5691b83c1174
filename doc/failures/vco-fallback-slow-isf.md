# vco: the fallback tank does not start in the model bench's tank deck at slow

- Seen: the model bench at slow, -40 / 27 / 125 C: the mirror-mode (sb = 0) ISF run of the kept band (band 3)
  decays to a differential peak of 0.047 / 0.094 / 0.181 V (doc/runs/model-slow-ampvco-first.txt); the osc
  bench's staircase of the same band at ss, 1.71 V, 27 C, high, high runs at 0.48 to 0.55 V with a start-up
  margin of 1.46 (doc/runs/vco-fallback-isf-check.txt). The fallback before its tail was cut (1/133, b3 0.8)
  decays too in that deck, more slowly (0.161 to 0.133 V over 18 ns).
- What differs: the operating point. In the ISF deck (the loop's tank, spice/pll.spice's pll_tank body with
  divbuf's stand-in) the tail gate tg and the filtered node rf sit at 0.587 V while the fallback's diode node rg
  is at 0.501 V, so about 0.29 uA flows through the 300 kOhm filter resistor and the tail loses about 86 mV of
  V_SG; in the osc deck tg = rf = rg = 0.502 V. The deck's header, ib_div's load and vtune do not move it; a pfet
  that ties the sensing mirror's node sp to vdd in sb = 0 (tried, not kept) did not either. The source of the
  0.29 uA is not traced.
- Status: the model bench now goes on past a dead fallback tank, leaving the mirror's figures unprinted, so the
  self-biased rows are judged at slow; the stretch row fallback_rj stays unmeasured there (pending
  fallback-isf-slow). The fix left: find the leak into tg in sb = 0, or a filter resistor low enough that a
  leak of that size cannot move the tail.

The cause was the isf deck itself: its stand-in for divbuf left dvp and dvn floating (isf-standin-floating.md). With that fixed, fallback_rj is measured at every slow point, and the pending row is closed.
