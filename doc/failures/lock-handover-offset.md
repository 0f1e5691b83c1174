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
