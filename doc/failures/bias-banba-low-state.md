# bias: first cut (resistor across each pnp inside the loop) started into a slow low-current state

- Tried: a single self-biased loop, Banba style: R2 from x and from y to vss, so each branch carries
  V_EB/R2 + VT ln8/R0 (temperature-flat within +-1.1% at tt in the prototype).
- Run: run folder bias-check-tt (not kept), first run of benches/blocks/bias_check.py (tt; folder since reused).
- Figure: t_settle 4.7 us; the transient sat at ib_cp 2.8 to 3.3 uA, creeping, against 6.25 uA at the
  DC point. Supply: +-1.8% for vdd +-5% with L=2 mirrors.
- Cause: below pnp turn-on both branches are the same resistor, so the loop gain is ~1 from zero up to
  x ~0.5 to 0.65 V; a start-up released by a current threshold leaves the loop there. No current threshold
  fits all corners (the region ends at 50 to 65% of nominal).
- Fix: PTAT loop without R2 (gain well above 1 from zero up to the operating point) plus a CTAT branch
  (M8 copies x onto R2 from the same gate ng), the outputs summing a PTAT and a CTAT mirror; L=4 mirrors.
  The bench now also fails a transient whose end differs by more than 1% from the DC point.
