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

## Fix

Not made. The row stands on the pending list with this figure. A higher pump code at slow would shorten the tail
but moves the loop's bandwidth, which the model bench's rows judge with KCAL's code.
