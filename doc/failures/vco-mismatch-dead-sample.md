# vco: under mismatch the self-biased tail spreads, and one sample at tt does not oscillate (C-2)

- Seen: the new vco_mm bench (benches/vco_mm.py: the lock band at vdd/2, both modes, one tank run a mode, every
  band's start-up margin) on the vco as it stood, 11 mismatch samples at tt, divbuf extracted
  (doc/runs/vco-mm-tt-before.txt): sample 6 settles at a tail of 0.88 mA and a swing of 0.09 V in self-biased
  mode (its mirror mode runs at 2.73 mA, 0.82 V); the other ten read a tail of 2.08 to 2.87 mA (sigma 11 % of
  the mean) and a swing of 0.61 to 0.86 V.
- Cause: the loop holds the sensing pair (nfet W 0.42 L 0.15, its gates on the tank) at a fixed current, and the
  tail follows only as the pair's replica: a threshold offset between the 0.42 um sensing devices and the pair's
  2 um fingers, or in the 2/0.5 pfet mirror, scales the tail directly. The loop senses the pair's current, not
  the swing, so nothing pulls a sample whose offset asks for a low tail back to oscillation: sample 6 sits at
  0.88 mA, under what the tank needs to start.
- Fix: the self-bias made an amplitude loop with sensing devices of the pair's own finger and a long mirror
  (doc/failures/vco-selfbias-amplitude.md has its attempts and figures).
