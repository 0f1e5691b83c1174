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
- Fix left: the settled hand-over of the lock bench (design review C-1): the ten cycles start only after five
  time constants of the slowest node, with the calibration made on tank runs of the same length. Until then
  lock_corners and lock_period stand in signoff/pending at fast.
