# osc bench: .ic kicks only the first transient of a deck

- Tried: the tank kicked by `.ic v(outp)=0.95 v(outn)=0.65`, 32 transients (bands x modes) in one deck.
- Run: run folder vco-tt-standin (not kept) (full tt sweep, stand-in load). Figure: stress_v = 2.45 V (vss to the b3 cell's
  inner node, band 1, sb = 1) and, at vtune = 0 of every run after the first, swing and tail current above their
  settled values (band 1: 1.06 V and 2.79 mA against 0.92 V and 2.49 mA). The same band alone in a deck
  (run folder vco-diag-stress (not kept)) read 1.90 V worst and a settled first point.
- Cause: ngspice applies .ic to the first transient only; the later runs started from the balanced operating
  point and grew from numerical noise, late, so their start-up overlapped the measurement and stress windows.
- Fix: a 2 mA, 150 ps differential current pulse between outn and outp at the start of every transient (a bench
  source). Rerun: run folder vco-tt-standin2 (not kept) (stress 1.92 V).
