# lock bench: the tank is still settling during the ten measured cycles

- Tried: calibration runs of the loaded tank of 33 ns (div16's reset released at 20 ns), their frequency taken
  as the mean over the run's last 13 ns; the transistor loop handed over at fb's second edge (about 31 ns).
- Run: doc/runs/lock-tt-dev1.txt. Figures: calibration 3.199990 GHz (-10.5 kHz), but in the loop ph0 x 2 read
  3.200115 GHz over 40 to 50 ns falling steadily to 3.199143 GHz over 120 to 130 ns; fb drifted 0.8 ps a cycle
  later (offsets -18.0 to -10.2 ps), dj_pp_ps 11.54, freq_error_ppm -108.8.
- Scratch checks (tt, band 7, decks copied from that run, not kept): the open-loop tank run for 130 ns read
  3.2058 GHz at 30 to 40 ns and 3.2043 GHz at 120 to 130 ns (the vco netlist had changed since, so the absolute
  values differ); starting the vco's slow nodes (bank inner nodes, varactor gates, tail gate) from the end of a
  200 ns warm-up run left 1.1 MHz of drift between 15 and 75 ns; adding switches that hold vtune and C1 at the
  calibrated value through the start-up (released at 12 ns) left 0.8 MHz between 15 and 65 ns, with vtune
  itself moving only 2 mV after 25 ns (0.24 MHz of it at 120 MHz/V).
- Run with the fitted calibration and the hold: doc/runs/lock-tt-dev2.txt. Calibration 3.200000 GHz (-0.27 kHz)
  at 0.75768 V by the fit (the run's last 8 ns read 3.2014 GHz); in the loop ph0 x 2 read 3.2004 GHz at 30 to
  35 ns, 3.1985 GHz at 75 ns and 3.1986 to 3.1991 GHz after, with vtune's mean 0.770 to 0.772 V throughout:
  fb drifted 4.4 ps a cycle late (offsets -9.3 to +21.6 ps), dj_pp_ps 35.56, freq_error_ppm -353.5; the pump
  answered (net charge 1.2 rising to 4.0 fC a cycle, correction_ok 1).
- Which nodes (scratch open-loop run of 120 ns at a 5 ps step, tt, band 7, 0.7577 V, all nodes saved, not kept):
  the bank's off cell (b3 = 0 in band 7) inner nodes moved from 0.707 / 0.862 V (25 to 35 ns) to 0.756 / 0.799 V
  (105 to 119 ns), its sink's source s3 from 0.315 to 0.361 V, the varactor gates gp1/gn1 by about +20 mV; the
  bias block's nodes did not move.
- Cause: the vco's own settling after the kick that starts it: the bank's off-state bias (100 kOhm to ct on each
  inner node, with the cell's MIM: about 50 ns for the 8-unit cell) and the varactor gates follow the swing
  slowly, moving the tank by 1 to 3 MHz over the first 100 ns at tt, which a 33 ns calibration run cannot see, plus the kick on vtune (the varactors' mean charge moves as the
  swing builds up; vtune on C2 then creeps back through R1, about 40 ns).
- Fix so far: the calibration fits each run's per-cycle frequency with f_inf + A exp(-t/tau) from 14 ns and
  takes its mean over the span the loop measures (fb's second edge to 110 ns after it). With tau free the fit
  failed on some runs (at slow, one run of a pair fell back to its last 8 ns, and the secant steps went astray:
  a slow run at 14:21 UTC, stopped, not kept); tau is now fixed at 15 ns, the value whose prediction for the
  confirming run of doc/runs/lock-tt.txt (-1.37 MHz from its 3.200000 GHz) matches the mean frequency the loop
  then ran at (freq_error_ppm -488.9, -1.56 MHz, of which about 0.2 MHz the pump's pull over the ten cycles);
  tau 10, 20, 25 ns would have predicted -0.13, -2.48, -3.46 MHz. This centres the calibration on the loop's
  span; it does not remove the ramp within it. vtune and C1 are held
  through the start-up in the calibration and the loop alike (12 ns). The warm-up snapshot was dropped (2 minutes
  a corner for little change). Not removed: the rest of the drift; a longer lead-in before the hand-over would
  cost about 4 s a simulated ns of the whole loop. For the osc bench's owner: the self-biased tank's frequency
  takes about 100 ns to settle within 0.1 MHz after start-up.
- Final run of this step: doc/runs/lock-tt.txt: calibration 3.200000 GHz at 0.75781 V (+0.12 kHz by the fit),
  offsets -23.4 ps at the first measured edge rising to +19.6 ps at the tenth, dj_pp_ps 48.83,
  freq_error_ppm -488.9; the pump answered every cycle (net charge -0.25 rising to 3.54 fC, the known-error
  cycle 6.49 fC, correction_ok 1).
Status: open: det_jitter (5 ps) is missed at tt by this bench; the figure is the vco's start-up drift seen
through a loop handed over at 31 ns, not the loop's ripple in a settled lock. Next to try: start the vco's slow
nodes (the bank's off cells, s2/s3, the varactor gates) from the values they reach in lock (one warm-up run of
the loaded tank a corner, about 200 ns at a coarse step), checked by the open-loop drift over 30 to 130 ns; or a
faster off-state bias in the vco (100 kOhm x the cell's MIM), which is the osc part's.
- At slow with tau fixed at 15 ns (doc/runs/lock-slow.txt, band 3): calibration -26.5 kHz by the fit, the loop
  ran at freq_error_ppm -596.5, dj_pp_ps 59.36 (offsets in the log); the tt-matched tau does not carry to slow,
  so the calibration cannot stand in for the missing settling.
