# osc bench: 40 core-minutes a corner, out of the sign-off

- Seen: the first loop's osc bench took about 40 core-minutes a corner (32 transients of 126.5 ns at 3 ps,
  107 s each), over the 15-minute budget of one bench run, so it stayed out of the sign-off.
- Cause: divbuf's netlist (the tank load the loop has) costs about four times the vco a time step
  (doc/failures/vco-bench-divbuf-slow.md), and several bands in one transient are not clean with it
  (doc/failures/vco-divbuf-later-runs.md).
- Changes, each measured (doc/runs/osc-step-check.txt): the step 3 -> 6 ps (T/52; trap's frequency error
  0.12 % calibrated out to 10 .. 13 ppm of the 3 ps run); the staircase starts at 0.4 V from the operating point
  (no 0 V point: it bears on no figure), settles 3 ns (4 ns to the vdd rail), windows 1.6 ns: 48 ns a
  transient, 28 s instead of 107 s; the frequencies are taken at vtune_eff (doc/failures/osc-staircase-settle.md).
- Now: 32 staircases, two AC start-up decks and one or two temperature-drift staircases a corner, two
  ngspice runs side by side: core_minutes 15.6 (tt, two drift runs), 14.3 (slow), 18.7 (fast), run_seconds
  495 / 474 / 644 (doc/runs/osc-tt-schematic.txt, osc-slow-schematic.txt, osc-fast-schematic.txt), on a machine running six to eight other
  ngspice processes; the same bench on the previous vco read 12.4 core-minutes at fast, and one band 8
  staircase side by side on the previous and the present vco took 28.7 and 26.5 s of CPU: the spread is the
  shared machine, not the circuit. Still at or over the
  15-minute mark: the next lever is fewer staircase points (the rail point) or a shorter start-up settle.
- CI's run of commit ba45138 (doc/runs/ci-ba45138-signoff.txt): the osc bench did not finish in its 20 minutes at
  any corner with fourteen processes on eight cores. signoff hands one core to each bench run and runs as many
  runs as it has cores; the lock and osc benches run two ngspice processes each. Fix: tests/run.sh gives the loop's
  configuration `-j` three quarters of the cores (6 on 8), so the processes outnumber the cores by at most half;
  divbuf's configuration, whose quad bench runs one process, keeps every core. Five eighths (5 on 8) was tried
  first: CI's run of commit c29db50 passed, the osc bench in 10 to 12.5 minutes a corner, but signoff divides the
  cores among the three planted faults (5 // 3 = one each), so the model-bench fault ran its nine points one at a
  time and the whole run took 102 minutes of the 120 (doc/runs/ci-c29db50-timing.txt). With 6 on 8 (CI's run of commit
  8ec8f47, doc/runs/ci-8ec8f47-timing.txt): 75 minutes in all, the osc bench 809 / 817 / 964 s at tt / slow / fast
  (4 minutes inside its 20 at fast), the lock bench at most 1870 s (of 40 minutes). On divbuf's extraction the bench took
  18.0 / 17.5 / 20.1 core-minutes at tt / slow / fast with eight to ten processes on the machine
  (doc/runs/osc-tt-fourseg.txt, osc-slow-fourseg.txt, osc-fast-fourseg.txt): still over the 15-minute budget (pending, osc-runtime).
- The architecture's budget for one bench run is now 30 minutes (the whole CI within 90 minutes on 8 cores). With
  the crossing runs (bands 0 and 15 in both modes at 1.71 V and 1.89 V, 125 C) and the whole-window runs at the
  other temperatures added, the bench on the amplitude-loop vco took 715 / 716 / 617 s at tt / slow / fast
  (16.5 to 17.3 core-minutes) with ten to thirteen ngspice processes on the machine (doc/runs/osc-tt-8ns.txt,
  osc-slow-8ns.txt, osc-fast-8ns.txt): inside the 30 minutes, so its time-out is now 30 minutes and osc-runtime is off the
  pending list.
