# pll_ctrl: the description it is to be built to (not built yet)

The logic follows the architecture's "Logic: pll_ctrl" section, with these rules added by the second review of
the plan (`doc/design_review.rst`); each is on `signoff/pending` until its cocotb case exists.

- **NO_BAND and TOL** (case 1): the miss limit that declares NO_BAND, and TOL of the band search, are half the
  largest band step at any corner plus the count error: about 30 MHz of VCO (with the oscillator's first cut, the
  step is up to 45 MHz at slow). A target between two bands is never rejected; the vtune window comparators
  (vt_hi, vt_lo) and LOCK_TIMEOUT reject what no band can hold. The cocotb bench sweeps the reference over
  97.5 to 102.5 MHz with the slow corner's band table.
- **Temperature drift after lock** (case 3): the band chosen at one temperature extreme must hold lock at the other
  (vtune between vt_lo and vt_hi); an osc figure is to show it, and the lock point's drift budget follows from it.
- **Pull-in** (case 4): CLOSE does not align fb to ref, so vtune may run to a rail during pull-in; the oscillator
  keeps one sign of tuning slope from 0 to vdd (osc.monotonic_rails), so the loop cannot latch at a rail.
- **BIAS_WAIT** at least 2 µs: the bias block settles in 1.17 µs at worst (benches/blocks/bias_check.py).
