# vco: the varactor taps after the tank starts

- Seen: the osc bench read KVCO over the whole window 32.5 / 26.5 / 30.4 % at tt / slow / fast with its 8 ns
  start, and at band 0, tt, 125 C the first window point's gates sat 0.24 V off their operating point
  (doc/runs/osc-tstart-check.txt). Gate resistors of L=4 and L=2 in place of L=16 left that lag at -0.19 and
  -0.16 V and the figure at 27.8 and 23.3 % (doc/runs/vco-tap-settle.txt, part 1).
- Cause: the taps themselves move. As the tank starts, its common mode falls, and the twelve coupling MIMs carry
  that step through the gate resistors into t1..t6. The string (R2..R6 at W=1.41, about 25 kOhm) and the t6
  divider (about 30 kOhm against CT) gave the taps time constants of 15 to 25 ns: 5 ns after the start t1 sat
  190 mV low and t6 100 mV low, and 40 ns later t1 was still 20 mV low (part 2). The bench's vtune_eff takes out
  gp1's lag only, so every other segment's lag bent the measured curve, and the KVCO figures of the six-segment
  varactor (doc/failures/vco-kvco-whole-window.md) were read on taps that had not settled.
- Attempt 1: the string at 1/8 of its resistance. The follower MF could not source it (t5 0.786 V instead of
  1.35 V at 125 C).
- Attempt 2: the string at 1/4 with MS2 raised to 560, the t6 divider at 1/4 with MZ at W=2.4, gate resistors
  L=4. At 125 C the taps settled in about 10 ns and band 0 read 10.4 % (part 1), but the string now took most of
  MS2's PTAT current: at -40 C MF was starved and t5 sat 60 mV low, and QD was starved below 125 C, lifting t6
  47 mV at 27 C. The osc bench read 32.4 % at tt (-40 C) and 34.7 % at slow.
- Attempt 3: the string at 1/4 with MS2 and MF at four times (MF's share kept), the t6 divider at 1/4. The taps
  still took 30 to 40 ns: t5 rings through the follower (its large gate on the replica's node) and t6 follows QD's
  node, so the reference's own nodes, not the string, set the rest (part 2, x4).
- Fix (kept): the string at 1/2 (W=2.85) with MS2 and MF doubled, so MF keeps the string's old share of the
  current; the t6 divider at 1/2 (RA L=20, RB L=63) with MZ at W=3; gate resistors L=8 (about 10 kOhm: L=4 cost
  18 % more tail for the same swing, L=16 settled in about 15 ns). At the operating point every tap is within
  1.2 mV of the earlier design at -40, 27 and 125 C (part 3). After the start t1 is back within 4 mV in about
  40 ns (20 ns: 40 mV low at 125 C; before, 20 mV low at 40 ns), and t6 in about 45 ns (part 2). The osc bench now
  starts its staircase at 40 ns instead of 8 ns; by then the low taps, which set the window's first points, have
  settled, and t6, which sets its top, settles before the staircase reaches it.
- What the settled curve shows: KVCO over the whole window 24.9 / 24.9 / 26.5 % at tt / slow / fast, over the
  middle half 5.5 / 2.4 / 13.4 % (doc/runs/osc-tt-before-tracking.txt, osc-slow-before-tracking.txt, osc-fast-before-tracking.txt; 32.5 / 26.5 / 30.4 % and
  8.3 / 11.0 / 7.2 % with the 8 ns start, doc/runs/osc-*-8ns.txt). At -40 C the slope falls
  about 30 % from the window's bottom to its top; at 125 C it is flat and drops 15 % over the top intervals. The
  taps' temperature slope (+0.2 to +0.5 mV/K, proportional to each tap's level) does not follow the C-V steps
  (about +1.3 mV/K against the gate). With ideal taps that all rise at +1.3 mV/K the curve keeps one shape from
  -40 to 125 C (a U: band 0 188 to 144 to 165 MHz/V at -40 C, 179 to 147 to 154 at 125 C; part 4), so tracking
  taps plus a new weighting of the segments is the way left (doc/failures/vco-kvco-whole-window.md, attempt 7).
