# lock bench: the pump's charge a cycle read the tank's ripple

- Tried: the net pump charge of each reference cycle as the integral of i(Vicp) (the 0 V source between the pump's
  output and vtune in spice/pll.spice) over a fixed 6 ns window about the reference edge.
- Run: doc/runs/lock-tt-dev1.txt (first development run). Figures: charges 3.06 to 4.54 fC a measured cycle,
  4.17 fC in the known-error cycle (fb 42.6 ps later than the cycle before), so q_correction_fc 0.32 and
  correction_ok = 0 on a working loop.
- Cause: the pump's output carries the tank's 2f common-mode current (about +-55 uA at 6.4 GHz, through the
  varactors' wells on vtune and the pump's output capacitance). A window that cuts it at an arbitrary phase adds
  up to about +-3 fC, as much as the 4 fC a 40 ps error gives.
- Fix: each window starts and ends on a ph0 rising edge (a whole number of tank cycles, over which the ripple
  cancels), and the known-error cycle is compared with the last measured cycle, not the mean of the ten. The same
  run's waveforms read again: 0.45 to 2.07 fC a measured cycle (rising as fb drifted late), 5.39 fC in the
  known-error cycle, +3.3 fC over the last measured cycle against 4.1 fC expected (hand-over slope 101.6 uA x
  40 ps).
