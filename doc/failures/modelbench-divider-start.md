# model bench: the divider count misses divbuf's slow start at ss, 1.71 V, -40 C

- Seen: with the amplitude-loop vco the model bench at slow, -40 C stopped with "divbuf dead or miscounting: 33
  fbclk edges, 37 expected" (doc/runs/model-slow-ampvco-first.txt, with
  fbclk's edges from its divider deck). fbclk rises once at 1.9 ns, then not until 5.5 ns,
  then every 620 to 624 ps to the end of the steady window: no edge is lost once the divide-by-2 runs.
- Cause: the tank now holds 0.66 V of differential swing at that corner (the amplitude loop), against 0.76 to
  0.92 V before; from a sine that starts at full swing at t = 0 the CML latch pair takes about 3.6 ns to start at
  ss, 1.71 V, -40 C. The count began at 3.2 ns, inside that start.
- Attempt 1 (commit 569de0d): every reading of the divider deck started at 8 ns. CI's run of that commit
  (doc/runs/ci-569de0d-signoff.txt) then stopped the model bench at tt, slow and fast at 125 C with "div16 dead: 1 fb
  edges in 26 ns": from 8 to 26 ns only one fb edge (100 MHz) falls in the window when the first lies just before
  8 ns, and div16's check needs two.
- Fix: only fbclk's count starts at 8 ns (benches/measure.py, DIV_COUNT_FROM); it must still match f0/2 within
  10 % from there to the end of the steady window at 26 ns. The fb edges, ph0's swing and the delays are read as
  before, from DIV_T0 + 3 ns (the offset from 18 ns). The loop's own start-up waits AMP_WAIT before any count
  (doc/pll_ctrl.md).
- Run with the fix: tt, slow and fast at 125 C and slow at -40 C give their figures, the same as before the first
  attempt where both ran (doc/runs/model-125-fix.txt).
