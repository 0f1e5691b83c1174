# model bench: the divider count misses divbuf's slow start at ss, 1.71 V, -40 C

- Seen: with the amplitude-loop vco the model bench at slow, -40 C stopped with "divbuf dead or miscounting: 33
  fbclk edges, 37 expected" (doc/runs/model-slow-ampvco-first.txt, with
  fbclk's edges from its divider deck). fbclk rises once at 1.9 ns, then not until 5.5 ns,
  then every 620 to 624 ps to the end of the steady window: no edge is lost once the divide-by-2 runs.
- Cause: the tank now holds 0.66 V of differential swing at that corner (the amplitude loop), against 0.76 to
  0.92 V before; from a sine that starts at full swing at t = 0 the CML latch pair takes about 3.6 ns to start at
  ss, 1.71 V, -40 C. The count began at 3.2 ns, inside that start.
- Fix: the bench counts fbclk's edges from 8 ns (benches/measure.py, DIV_COUNT_FROM), after the start, to the end
  of the steady window at 26 ns; the count must still match f0/2 within 10 % there, and the offset is read from
  18 ns as before. The loop's own start-up waits AMP_WAIT before any count (doc/pll_ctrl.md).
