# divbuf: the fbclk tap did not reach the rails with the loop's load

- Found by: the quad bench (`benches/quad.py`), which checks every phase and fbclk for a rail-to-rail swing and
  loads fbclk as the loop does (div16 plus the 15 fF route of `spice/pll.spice`).
- Figure: with the tap inverter p1/n0.5, fbclk swung 0.010 to 1.525 V at tt, 0.089 to 1.342 V at slow and
  -0.012 to 1.683 V at fast (nominal runs on the first differential-buffer cut; the bench failed them). The
  block bench had loaded fbclk with 8 fF only, so it never saw it. div16 still counted, but its first stage got
  a slow, partial clock.
- Fix: tap p2/n1 (n LVT, as before), and the dummy taps on ph90, ph180 and ph270 load a 3.5x3.5 um MIM (~25 fF,
  div16's first stage and the route) instead of 2x2 um, so the four phases stay alike. fbclk now swings rail to
  rail at tt, slow and fast (doc/runs/quad-tt.txt, quad-slow.txt, quad-fast.txt: the bench passes its swing
  check on fbclk in every sample).
