# lock bench: the first whole-transistor calibration run never oscillated

- Tried: the tank started by `.ic v(outp)=1.15 v(outn)=0.45` (0.7 V differential), the whole loop deck with the pump
  off as the calibration deck.
- Run: `CORNER=tt python3 benches/lock.py` (second version), folder run folder lock-tt-s7/cal00 (not kept) (removed since).
  Figure: "band 8, vtune 0.90 V: 6.962 GHz": outp swung -1.2 to 4.2 V in the first 2 ns, then both tank nets sat
  at 0.53 V and crept up to 0.91 V with no oscillation; the zero crossings counted were numerical noise.
- Cause: the large forced difference at the operating point, with the coil's current not set, gave a violent first
  step that left the self-biased tail's gate and the bank's inner nodes far from their running values.
- Fix: a 0.3 V kick (0.95 / 0.65 V) as the oscillator's own bench uses, and calibration on the loaded tank alone
  (pll_tank). Next run: 3.169 / 3.213 / 3.254 GHz at 0.5 / 0.9 / 1.3 V in band 7 (run folder lock-tt-full (not kept)).
