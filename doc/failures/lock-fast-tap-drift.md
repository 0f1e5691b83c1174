# lock bench: the tank drifts over the ten cycles at fast after the tap change

- Seen: in CI's sign-off run of commit d2a2927 the lock bench read, at fast, fb_offset 337.27 ps (lock_corners,
  at most 200 ps), period error 1.079 ps (lock_period, at most 1 ps), dj_pp 170.9 ps and freq_error_ppm -1717
  over the ten transistor cycles; at tt and slow 88.56 / 83.56 ps and +691 / +243 ppm (doc/runs/signoff/lock-*.txt).
  On the vco before the tap change the same bench read 47.49 ps and +843 ppm at fast.
- Cause: the ten cycles start 31 ns after the tank starts. The faster tap network returns its taps in about 40 ns,
  but not monotonically: t5 rings through its follower and t6 rises past its operating point until about 50 ns
  (doc/runs/vco-tap-settle.txt, part 2), so the varactor moves the tank's frequency inside the measured span.
  The fb offset is the phase that this drift integrates, not a loop error: the pump's correction of the known
  error cycle is met at fast (correction_ok 1).
- Fix: the settled hand-over of the lock bench (design review C-1). The transistor run keeps vtune and C1 held
  and the pump off while the slow nodes settle, corrects the held vtune twice from ph0's frequency measured in
  the run, and closes the loop on the next fb edge. Its open twin (the tank deck through the same lead-in)
  prints tank_drift_ps, judged by the project row tank_drift (at most 1 ps). Attempts, each on the blocks'
  schematics with LOCK_JOBS=2:
  1. Lead-in to 75 ns at tt and fast and 105 ns at slow, corrections there and 22 ns later
     (doc/runs/lock-*-settled-lead.txt): dj_pp 1.99 / 4.48 / 0.80 ps at tt / slow / fast, tank_drift 0.78 /
     0.79 / 1.57 ps, correction_ok 1 at all three. The loop ran at -20 / -44 / -8 ppm, because every cycle
     carried -0.3 to -0.7 fC of net charge: the hand-over run (no tank, so no 2f ripple on the pump's output)
     puts the zero-charge skew a few ps from the loop's own, and that charge through R1 offsets vtune.
  2. The in-loop hand-over added: the net charge of the first whole cycle after closing, over the hand-over's
     charge slope, moves every later reference edge (doc/runs/lock-*-settled-inloop.txt). The moves were
     3.38 / 7.48 / 3.63 ps, the loop then ran at +4.7 / +0.5 / +26.6 ppm, and dj_pp read 0.68 / 0.12 / 2.64 ps.
     tank_drift read 0.81 / 0.88 / 1.63 ps: at fast the tank still drifts after a hand-over at 100 ns (the twin
     at -16.4 ppm over the span).
  3. The lead-in to 105 ns at every corner, the hand-over at about 131 ns, under `signoff sim` with divbuf
     extracted (doc/runs/lock-settled-105-signoff.txt): det_jitter, lock_corners, lock_correction and
     lock_period met (dj_pp 1.09 / 2.51 / 1.82 ps), but tank_drift 3.89 / 2.07 / 2.81 ps. The cause was not
     the tank: held at one vtune from the start, it is settled to within 2 to 4 ppm by 50 ns at tt and 100 ns at
     fast (doc/runs/lock-tank-settle-tt.txt, -fast.txt). The calibration's estimate was 1560 ppm off at tt (its
     runs ended at 33 ns, released the hold at 12 ns and fitted the start-up with a fixed 15 ns), so the first
     correction stepped the held vtune by 40 mV, and that step's kick through the varactors returned over the
     next 100 ns.
  4. The calibration runs hold vtune to 62 ns, as the warm-up does, and take the fit's settled frequency; the
     lead-in's first correction comes at 70 ns and the hand-over at about 101 ns
     (doc/runs/lock-settled-70-signoff.txt). The corrections are now 0.1 to 1.4 mV. tank_drift reads 0.017 ps at
     tt and 0.342 ps at fast, dj_pp 1.09 / 3.59 / 3.39 ps, but at slow the twin still rises +70 ppm over the
     span (6.95 ps): there the held tank keeps settling upward past 90 ns (+6 ppm over 50 to 70 ns, +56 over
     76 to 92 ns after a -4 ppm correction).
  5. At slow the held tank rises 158 ppm from 50 ns on with a 46 ns time constant and is within 3 ppm of its end
     by 250 ns (doc/runs/lock-tank-settle-slow.txt), so the corrections there come at 150 and 252 ns, the
     hand-over at 261 ns (tt and fast keep 70 and 92 ns). At slow: tank_drift 0.040 ps, dj_pp 0.867 ps,
     freq_error -8.6 ppm, correction_ok 1, 1079 s (doc/runs/lock-settled-slow-signoff.txt). Every lock row is
     met at the three corners in these runs; CI's sign-off record is the final word.
