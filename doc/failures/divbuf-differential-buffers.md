# divbuf: differential CML-to-CMOS buffers (review finding L-7), duty over the corners and quadrature under mismatch

The review of the first loop found the four buffers single-ended: each phase came from its own inverter chain on
one latch output, so duty and quadrature carried each chain's own mismatch (design review, L-7). Each buffer now
takes both outputs of its latch: a resistor-loaded NMOS pair (ph180 and ph270: inputs swapped), whose output o is
AC-coupled into the self-biased inverter chain. Run records: `doc/runs/divbuf-attempts.txt` (design runs, one
block an attempt), `doc/runs/quad-tt.txt`, `quad-slow.txt`, `quad-fast.txt` (the committed schematic under
signoff, five mismatch samples a corner).

## Attempts

0. As found (single-ended; inv1 p8/n4.5 LVT from each latch output): quad bench at tt, seeds 1 to 5 one after the
   other: error 0.69 to 1.09 deg, duty 49.70 to 50.28 %. Its duty at slow and fast was not run.
1. Pair (250 uA, 2 kOhm loads) before each chain; CC 6x6, RF 50 kOhm, inv1 p5.5/n2.25 LVT. Nominal duty 49.87 % at
   tt, 52.03 % at slow, 49.32 % at fast. Cause: RF self-biases inv1 at its trip point, and since y swings rail to
   rail, the servo makes y's average (vdd x duty) equal that trip point; inv1's trip stays near 0.83 V while vdd
   goes from 1.71 to 1.89 V, so the duty follows trip/vdd: 2.7 % from slow to fast. With regular-n inv1 and the
   loop's wire loads in the bench (1b): 50.61, 52.40, 49.73 %.
2. A linear inv1 (RF ~5 kOhm, y unclipped, so y's dc is inv1's trip and the edge sits at the mean of the input),
   inv2 of the same device types: the duty spread fell to 1.6 to 2.2 % (inv1 p5.5/n2.25: nominal 49.18 / 50.80 /
   48.60 % at tt/slow/fast), but under mismatch the offset between inv1's and inv2's trip points now moves the edges
   directly: with inv1 p5.75/n2.25, signoff sim at tt, 5 samples: quadrature 3sigma 5.96 deg (limit 5), duty_min 3sigma 47.55 %.
   Rejected.
3. Back to the clipped self-bias (RF 50 kOhm), inv1 p4/n2.85 regular n (regular n moves trip/vdd less than LVT
   from slow to fast): tt seeds 1 to 5: error 1.56 to 2.87 deg.
4. inv1 p8/n5.7 and CC 8x8: 1.17 to 2.19 deg at tt; nominal duty 51.85 % at slow, 49.71 % at fast. LVT-n inv1
   (4b) spread the duty to 51.75 / 49.09 % at slow / fast. A larger inv2 (p8/n4, 4c) cut its share of the seed-5
   error from 1.0 to 0.73 deg but kicked z to 1.947 V at fast (stress limit 1.95 V): not kept.
5. Committed: pair 200 uA with 2.5 kOhm loads (power), CC 8x8, RF 50 kOhm, inv1 p7/n6.65 regular n, inv2 p4/n2 LVT,
   inv3 p16/n6 LVT, tap p2/n1 (divbuf-fbclk-tap-weak.md). Nominal duty 49.55 to 49.58 % (tt), 50.91 to 51.02 %
   (slow), 49.17 % (fast); tt seeds 1 to 5: error 1.34 to 2.47 deg, duty 48.94 to 50.11 %. The signoff figures at
   each corner are in quad-CORNER.txt.

## Under signoff (five samples a corner, doc/runs/quad-tt.txt, quad-slow.txt, quad-fast.txt)

Source: 0.75 V common mode and the smallest differential peak swing the osc bench reports at the corner (0.70, 0.75,
0.60 V at tt, slow, fast). 3sigma of five samples: quadrature 3.33 / 3.74 / 2.98 deg (limit 5); duty_min 48.36 /
49.33 / 48.19 % (at least 48); duty_max 50.44 / 51.73 / 49.96 % (at most 52). All met on five samples, duty_min at
fast and tt and duty_max at slow with little room: thirty samples may move them either way.

## What stands

- Duty is centred between slow and fast; its spread over the corners (about 1.9 %) is trip/vdd of a CMOS inverter,
  which no resistor network around the self-bias can remove (any average of rail-to-rail nodes gives the same
  target). At the crossings of the ranges divbuf's own bench reads 48.24 % (ss, 1.71 V, -40 C) and 51.59 % (ff,
  1.71 V, 125 C), nominal (doc/runs/crossings-divbuf-div16.txt): 0.24 and 0.41 % from the limits, against a 3sigma
  spread under mismatch of about 0.8 to 1.0 % at the corners (not run with mismatch at the crossings).
  A duty-cycle corrector (an integrator comparing each phase's average with vdd/2 and trimming x's bias) is the
  next step.
- The quadrature error under mismatch is about twice that of the single-ended buffers at tt (mean of five seeds
  1.9 deg against 0.94 deg). Per-stage timing of seed 5 (attempt 5): the latch itself up to 0.5 deg, the new pair up
  to 0.6 deg, inv1's stage up to 1.5 deg (through the duty servo: an offset or edge-shape mismatch of inv1 moves y's
  average and so both its edges), inv2 up to 1.25 deg (its delay into inv3's gate). It stays under the 5 deg limit
  in the runs listed; a larger inv2 needs a gentler kick into inv3 first (stress at fast).
- Power: divbuf 6.77 mW at tt (nominal run): the CML divider and replica about 2.06 mW (tail and replica currents
  at the operating point) and the four buffers about 4.7 mW, about 0.3 mW over their 4.4 mW share and inside the
  block's 8.0 mW (3.6 + 4.4).
