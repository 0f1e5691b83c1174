# Lock bench: the settling run at slow takes 3.01 us with the tracking-tap vco

The project row lock_settle_time (at most 3 us from the loop's closing until fb - ref stays within 10 ps of its
settled value) reads 3.01 us at slow with the tracking-tap vco, against 2.07 us on the vco before
(doc/runs/lock-slow-tracking.txt; doc/runs/signoff/lock-slow.txt). tt and fast read 2.58 and 1.20 us
(doc/runs/lock-tt-tracking.txt, lock-fast-tracking.txt). The band (4), the pump code (14) and the local KVCO
(123 MHz/V) are the same as before.

## Cause

The settling run starts with vtune at vdd/2 (0.855 V at slow) and the band's lock point at 1.037 V, so the loop
first acquires about 22 MHz. What is left after that is the slow tail of the filter's zero (R1 C1 about 1.1 us). In
this run the offset creeps from 46 ps at cycle 230 to 17 ps at cycle 290, then falls through the 10 ps band in
about ten cycles while vtune steps up 2 mV (cycles 296 to 301) and settles at -5.3 ps. The behavioural oscillator's
curve is a quadratic through the calibration points, and the new varactor's curve between vdd/2 and the lock
point is shaped differently from the old one's, so the acquisition leaves a different tail. The cause of the
2 mV step near cycle 296 has not been traced.

With the pump's folded servo, the detector's input buffers and div16's sharper fb driver merged, the same row
reads 3.12 us at slow, 2.45 us at tt and 1.62 us at fast (doc/runs/lock-*-servo.txt).

## Attempts

1. A higher pump code at slow, on the present detector and pump (band 4, code 14 from the table, gain about 1.3).
   benches/blocks/lock_settle_code.py runs the bench's own settling run from the calibration points, vtune
   capacitance and fb rise time that a lock bench run printed, with the code changed and nothing else
   (doc/runs/lock-settle-code-slow.txt, from the points of doc/runs/signoff/lock-slow.txt):

   | Pump code | settle_us | Settled at cycle | Settled offset (ps) |
   |---|---|---|---|
   | 14 (the table's) | 3.120 | 346 | 10.34 |
   | 15 | 3.110 | 371 | 6.15 |
   | 16 | 3.040 | 361 | 6.27 |

   Code 14 gives the bench's own 3.120 us, so the script runs the bench's settling run. Two steps more current
   (+14 %) take only 0.08 us off, and the row is still missed. The slow tail is the filter's zero, which a
   higher current barely shortens, so the pump code is not the fix. It would also move the loop's bandwidth,
   which the model bench's rows judge with KCAL's code.

The bench's calibration runs now hold vtune through 3 kOhm (doc/failures/lock-handover-kick.md), which moves
the calibration points by a few tens of ppm. With them the row reads 3.19 us at slow (settled at cycle 378,
offset 5.87 ps, doc/runs/lock-slow-handover.txt) 2.51 us at tt (doc/runs/lock-tt-handover.txt) and 1.17 us at fast (doc/runs/lock-fast-handover.txt).

The detector and pump are being redesigned for a small-signal gain of about 1.0 instead of 1.3. The lower gain
lowers the loop gain by about a quarter, which is expected to lengthen this tail, so measure the row again on that circuit
before you make another attempt. The row stays pending with 3.19 us.
