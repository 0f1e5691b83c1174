# bias: start-up pull-down at L = 20 um misbehaves at ss, 125 C

- Tried: start-up pull-down MSN as nfet_01v8 W=0.42 L=20 (meant as a ~1 uA current).
- Run: run folder bias-proto (not kept) (tc.py at CORNER=slow, then a device check dev2.sp at tt/slow/fast).
- Figure: at slow (ss, 125 C) the op had s = 0.77 V, the kick left on, x - y = -37 mV and ib_cp x R1 +50%
  above 95 C. The device alone: W=0.42 L=20 sinks 121 uA at ss 125 C (2.6 uA at tt); L=8 sinks 3.6 uA.
- Cause: the kit model at W=0.42 L=20 at ss and 125 C (a model or binning effect, not physics).
- Fix: L=8 (3.6 to 11 uA over the corners) and 8 sense units on the start-up comparison.
