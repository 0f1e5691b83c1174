# lock bench: the hand-over's static offset misses the transistor loop's own

The transistor loop starts with fb placed at the offset that the behavioural settle (pfd + cp + lpf on
transistors, behavioural oscillator and dividers) left. When that offset is off, the loop pulls in after the
hand-over and the twenty settling cycles are not enough. Attempts:

1. Behavioural fb edge of about 30 ps (a smooth step): settled offsets tt -16.8, slow -22.5, fast -13.4 ps.
   Run: sign-off run started 09:19 (build/signoff/kul-strobe-pll/spec/lock/*/command.log, overwritten). Slow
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
Status: open (pending row `lock-handover`). Next to try: take the hand-over offset from the transistor loop
itself (a first short closed-loop run, or the pump bench's zero-charge skew once it exists) rather than from the
behavioural settle.
