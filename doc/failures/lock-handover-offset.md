# lock bench: the hand-over's static offset misses the transistor loop's own

The transistor loop starts with fb placed at the offset that the behavioural settle (pfd + cp + lpf on
transistors, behavioural oscillator and dividers) left. When that offset is off, the loop pulls in after the
hand-over and the twenty settling cycles are not enough. Attempts:

1. Behavioural fb edge of about 30 ps (a smooth step): settled offsets tt -16.8, slow -22.5, fast -13.4 ps.
   Run: sign-off run started 09:19 (run folder kul-strobe-pll/spec/lock (not kept)*/command.log, overwritten). Slow
   started at -16.1 ps and wandered to -6 and back past -24 ps; the drift test met 0.5 ps a cycle on a turning
   point (cycle 4), and the ten cycles read 17.7 ps of TIE and 172 ppm. tt and fast did not settle in 20 cycles
   (that bench version then stopped with an error).
2. The behavioural fb edge given fb's own 10-90% rise time from the calibration run (an RC), and the bench reading
   DR-5's "at most 20 cycles" as: measure the ten after cycle 20 when unsettled, printing settled = 0.
   Run: sign-off run started 09:47, report 10:19 UTC (README's results). Settled offsets tt -52.4, slow -70.2,
   fast -37.3 ps; the transistor loop's own came out near +37 (tt), -22 (slow) and +65 ps (fast). Slow settled at
   cycle 11 (dj_pp_ps 1.69, 3.8 ppm); tt (2.30 ps, 1.3 ppm) and fast (6.30 ps, 50 ppm) were still pulling in at
   cycle 20.

Cause: the offset the pump and detector leave depends on the transistor fb and ref edges at the detector's own
switching points and on the pump's charge-sharing, which a behavioural fb edge does not carry; the RC edge made it
worse at tt and fast.

3. The hand-over taken from the transistor detector and pump (benches/lock.py, hand-over run): bias + pll_pd (pfd
   and cp as spice/pll.spice wires them) + lpf + the vco's vtune capacitance measured at the calibrated band and
   vtune, vtune precharged to the calibrated value; fb is the calibration run's own fb waveform (its edge shape,
   repeated every 10 ns), ref a 20 ps edge; the skew fb - ref steps through +40, 0, -40, -80 ps (four cycles
   each, the last two measured) and the zero of the net charge a cycle (through the 0 V source at the pump's
   output) is interpolated between the two skews that bracket it. The transistor loop's reference edges are
   placed on the calibration's fb edges less that skew; the loop is no longer settled in the transistor run,
   which measures ten cycles from the hand-over (the settling is the settling run's job).
   - First try (scratch run of the hand-over deck alone, not kept): fb started high at t = 0, so the detector
     began with dn on; vtune fell from 0.90 to 0.32 V in the first 10 ns and the charges were read while it
     recovered (+15.1, +4.1, -0.01 fC at +30, 0, -30 ps: no straight line). Fix: fb starts low (the template from
     its low part), two more warm cycles at the first skew.
   - Development run doc/runs/lock-tt-dev1.txt (tt, band 7, pump code 15): +6.85, +3.46, -0.61, -4.67 fC a cycle
     at +40, 0, -40, -80 ps, slope 101.6 uA, zero-charge skew -33.96 ps. The settling run of the same bench
     settled at -26.57 ps (7.4 ps from it). The transistor loop read -18.0 ps at its first measured edge, 16 ps
     later than placed: the fb edge in the loop also drives the detector's input and the calibration run's fb
     does not; the loop then drifted 0.8 ps a cycle later (the vco's own start-up drift,
     doc/failures/lock-vco-start-drift.md).
   - With the detector's input loading fb in the calibration runs too (so that the calibration's fb edge is the
     loop's): doc/runs/lock-tt.txt: zero-charge skew -29.23 ps (slope 106.2 uA); the loop's first measured
     offset -23.37 ps (6 ps from it), the second -23.33 ps; after that the vco's start-up drift moves fb later
     (lock-vco-start-drift.md). The settling run of the same bench settled at -35.18 ps (6 ps the other side).
Status: the hand-over itself is within about 6 ps of the transistor detector and pump's own zero; what the loop
still shows over its ten cycles is the tank's start-up drift, not the hand-over.

## Against the pump bench

The lock bench's hand-over skew read -26.2 / -31.5 / -18.9 ps at tt / slow / fast, and the pump bench's
nominal zero-charge skew -5.7 / -10.4 / -1.7 ps at vdd/2 and -8.8 / -16.8 / -3.7 ps at vdd - 0.4 V
(doc/runs/signoff/lock-*.txt, doc/runs/pump-fbdiv16-*.txt). The two benches differ in five ways, and
benches/blocks/lock_handover_trace.py runs the hand-over deck at tt with each of them changed alone, then all of
them, then the pump bench's own deck at the lock's vtune (doc/runs/lock-handover-trace-tt.txt: band 8, code 15,
vtune 1.07545 V):

| Run | Changed from the lock bench's hand-over | Zero-charge skew (ps) | Slope (uA) |
|---|---|---|---|
| A | nothing (fb from the loop's calibration run, ref 20 ps 0-100 %, vtune free on the filter, +40 / 0 / -40 / -80 ps, four cycles each) | -26.22 | 117.6 |
| B | ref with the pump bench's 40 ps (10-90 %) edge | -20.57 | 118.5 |
| C | vtune held by the pump bench's 1 nF | -20.61 | 126.3 |
| D | fb from div16 alone, clocked by an ideal 1.6 GHz clock (the pump bench's) | -26.40 | 117.8 |
| E | the pump bench's program (0, then one cycle each at -20, -5, +5, +20 ps, a straight line) | -25.44 | 104.2 |
| G | steady segments 10 ps apart (-30 to 0 ps, eight cycles each) | -23.75 | 121.7 |
| F | B, C, D and E together | -15.76 | 119.5 |
| - | the pump bench's own deck at 1.07545 V | -15.85 | 119.2 |

The findings:

- The pump bench's two points miss the lock point. Its own deck reads -15.85 ps at the lock's vtune (1.075 V at
  tt), against -5.7 ps at vdd/2 and -8.8 ps at vdd - 0.4 V. So the 15 to 21 ps that the review compared are
  mostly the vtune at which the pump bench reads. The fair comparison is -26.2 against -15.9 ps at tt.
- Of the 10.4 ps left, the fb edge is not a cause (D: div16's own edge is the loop's, 83.9 against 83.4 ps).
  The reference's edge rate and the filter on vtune each move the zero by about 5.6 ps (B, C): the detector's
  zero depends on the reference's edge rate, and the pulses' ripple on the free filter (C2 and the vco's
  0.54 pF) shifts it against a stiff 1 nF. Both are properties of the circuit under the loop's conditions, which
  the lock bench has and the pump bench does not.
- The lock bench's own method put its zero 2.5 ps too far out: the charge is not linear across the 40 ps
  between its two bracketing skews (A against G). The loop itself settles near G: its first measured offset was
  -23.4 ps with -0.1 fC a cycle (doc/runs/signoff/lock-tt.txt).

Fix: the hand-over run now steps -40, -30, -20, -10 and 0 ps, six cycles each (the last three read), after two
warm cycles, and takes the zero between the two neighbouring skews. That brings the lock bench within 10 ps of
the pump bench's deck at the same vtune (about -23.8 against -15.9 ps at tt). The remaining 8 ps are the edge
rate and the filter, which are the loop's and stay. The pump bench would need a point at the lock's vtune to
compare like with like.

With that program the bench reads -16.41 ps at fast (doc/runs/lock-fast-handover.txt, -18.92 ps before) and
-28.20 ps at slow (doc/runs/lock-slow-handover.txt, -31.53 ps before). The trace was run at tt only, so the pump
bench's deck at the lock's vtune is not known at slow and fast.
