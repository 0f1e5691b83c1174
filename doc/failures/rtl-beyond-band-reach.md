# rtl: "10 MHz beyond band 15" was inside band 15's reach

**Seen.** The first version of test_beyond_band15 put the target 10 MHz below band 15's frequency at vtune = 0 V
(tt set: 2.932 GHz, so a reference of 91.32 MHz) and expected NO_BAND. The logic instead kept band 15 (25.8 MHz, 9
counts of 2.85 MHz, off at vdd/2: inside TOL), closed the loop and locked with vtune inside the window (a
development run, not kept).

**Cause.** The test's idea of the band's lowest frequency. The plant's tuning curve (`model/linear.py`,
tuning_curve: PCHIP through the osc bench's points, extrapolated beyond them) is not monotonic below the first
point of the tt table (0.49 V): f(0 V) = 2.932 GHz lies above f(0.49 V) = 2.916 GHz, and the curve's lowest point
is 2.911 GHz near 0.3 V, so the target was reachable and the lock was right. The osc bench reads its curves as
monotonic from 0 V to vdd (monotonic_rails = 1); the fold is the extrapolation's, below the points the set holds.

**Fix.** The tests take a band's reach as the lowest and highest frequency of the plant's curve over vtune 0 to vdd
(harness.reach), so "beyond" means beyond what the plant can produce (band 15: 2.911 GHz, target 2.901 GHz);
test_beyond_band15 then ends in NO_BAND as it should (`doc/runs/rtl.txt`). The extrapolation itself is left to the
model.
