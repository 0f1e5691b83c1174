# pfd: first cut's reset pulse far too long (341 ps at tt)

- Tried: TSPC flops, n1 = NAND(ui, di), two inverters of delay (pfet 1 um, nfet 0.5 um), r = NAND(n3, rstb),
  output drivers 3/1.5 um behind a 1 um pass gate.
- Run: `CORNER=tt python3 benches/blocks/pfd_check.py` (first run, overwritten by the later runs and not
  kept as a record). Figure: reset_width_ps = 340.7 (limit 150 to 200); rst_to_up_low_ps = 361.
- Cause: seven transitions in the reset loop (ui, n1, n2, n3, r, X, Y) at 33 to 70 ps each; the Y node also carried
  the up driver's gate through the pass gate, so its rise after X fell took 70 ps.
- Fix: no delay inverters (r = NAND(n1, rstb), a five-transition loop ui, n1, r, X, Y), stronger loop devices
  (NAND nfets 3 um, r pull-up 4 um, X pull-down 2 um, Y pull-up 6 um). tt went 199 ps, then 175 ps.
