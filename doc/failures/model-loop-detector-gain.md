# Model: the loop rows took the pump's DC current as the detector's gain

The linear and edge models took the detector and pump's gain as the pump's DC current, I_cp / 2 pi. On
transistors the net pump charge a cycle rises faster than that about the skew of zero net charge s0 (1.387 times
I_cp at tt 27 °C in the run below). The extra charge comes from the pump's steering switches, which do not
settle within the detector's pulses, and it fades only at skews far from s0. With the DC current alone, the model
underestimated the loop gain by the factor g. The bandwidth rows therefore passed in the model, while the same
loop with the measured gain misses bw_high (the run below).

## Fix

The detector's gain g is now a parameter of every loop set (`detector_gain` in model/params.py). A set without
it, or with a gain that is not a finite number above zero, is refused, and no value is assumed.

| Where | How g enters |
|---|---|
| model/linear.py | K_d = g I_cp / 2 pi, so G(s) = g I_cp KVCO Z(s) D(s) / (N s); every transfer function needs `gain=` |
| model/noise.py | the same G shapes every source |
| model/edge.py | the pump current is scaled by g, so the charge a cycle has the slope g I_cp about the lock point and its zero stays where the mismatch puts it |
| model/kcal.py | not at all, because the code counts frequency alone |

The pump code is never divided by g. The excess charge comes from the steering pair that all five code bits
share, so it does not scale with the code. A code divided by a fixed g would widen the loop gain's spread
instead of narrowing it.

The model bench measures g at each corner and temperature with the pump bench's method (benches/pump.py,
`gain_at`). It uses the kept band's lock point (the vtune where that band runs at 3.2 GHz) and KCAL's final code.
It prints detector_gain_lock, detector_s0_ps, detector_gain_code and detector_gain_vtune_v, and the bandwidth
and peaking rows are judged with that g. This adds two short pump transients, about 25 s at tt.

## Run

The circuit was run as it stands, before the detector and pump redesign (doc/runs/model-gain-tt.txt).

| Corner | g | s0 | Code, vtune | bw_min .. bw_max | Peaking |
|---|---|---|---|---|---|
| tt 27 °C | 1.387 | −16.26 ps | 14, 1.086 V | 3.459 .. 4.174 MHz | 1.31 dB |

The bw_high row (at most 3.5 MHz) is missed with the measured gain, as expected before the redesign. The
bandwidth and peaking rows can only be met once the detector and pump bring g within 0.9 to 1.1.

## Still open

- g is taken at one code and one vtune point, and every reachable band's rows use it. Because the excess
  charge does not scale with the code, g is largest at KCAL's lowest code. On the present circuit g also
  changes across the window. Once the redesigned circuit holds g within 0.9 to 1.1, this spread is small against
  the loop-gain budget.
- The edge model applies the small-signal g at every skew. A large phase error is therefore corrected somewhat
  too fast, and the cold-start lock time reads slightly short.
