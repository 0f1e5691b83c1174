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
- Cause: the vco's own settling after the kick that starts it (time constant about 30 ns, about 1 MHz at tt),
  which a 33 ns calibration run cannot see, plus the kick on vtune (the varactors' mean charge moves as the
  swing builds up; vtune on C2 then creeps back through R1, about 40 ns).
- Fix so far: the calibration fits each run's per-cycle frequency with f_inf + A exp(-t/tau) from 14 ns and
  takes its mean over the span the loop measures (fb's second edge to 110 ns after it); vtune and C1 are held
  through the start-up in the calibration and the loop alike (12 ns). The warm-up snapshot was dropped (2 minutes
  a corner for little change). Not removed: the rest of the drift; a longer lead-in before the hand-over would
  cost about 4 s a simulated ns of the whole loop. For the osc bench's owner: the self-biased tank's frequency
  takes about 100 ns to settle within 0.1 MHz after start-up.
