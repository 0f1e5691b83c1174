# Model: the transistor loop recovers from a phase step faster than the edge model

The agree bench compares the transistor loop's response to a 100 ps reference step with the edge model's
(doc/runs/agree-tt.txt, agree-slow.txt, agree-fast.txt, the tracking-tap vco). The transistor loop recovers faster
at every corner.

| Corner | step_error | Time to 50 %, transistors / model | Zero crossing, transistors / model | Against the model with I_cp × 0.8 / × 1.2 |
|---|---|---|---|---|
| tt | 7.0 % | 73.7 / 78.9 ns | 159.7 / 185.8 ns | 18.6 / 4.0 % |
| slow | 14.2 % | 72.2 / 83.5 ns | 142.6 / 182.7 ns | 26.3 / 4.5 % |
| fast | 4.9 % | 68.2 / 71.5 ns | 157.6 / 177.1 ns | 16.1 / 5.5 % |

These runs have the pump's folded servo, the detector's input buffers and div16's sharper fb driver. The row (at
most 20 %) is met at every corner, and the response agrees best with a model whose pump current is about 10 to
15 % higher. On the tracking-tap vco with the pump and detector before, the figures were 11.8 / 11.8 / 3.3 %, and
on the vco before the tracking taps 14.8 / 11.0 / 5.4 %.

## What was looked at

- The tank. Its KVCO in the agree bench's deck, from two held runs 20 mV apart, reads 105.6 MHz/V against the
  model's 107.4 MHz/V at the same point (dev run on the schematics, tt).
- The filter. Scaling the vco's vtune capacitance or C2 in the model by 0.5 to 1.5 moves the tt figure between
  14.0 and 18.5 %, never closer.
- The detector and pump. The charge a cycle that the step adds, over the phase error it adds, read from the two
  runs' pump current (cycle windows on ph0 edges, as the lock bench reads them), averaged 87.7 µA over the first
  ten cycles at tt with the pump and detector before, the same as the model's 87.8 µA (KCAL's code 14), and
  80.3 µA with the new ones. Cycle by cycle it is not constant. It rose from 78 µA with the whole 100 ps error to
  about 125 µA at 12 ps before, and rises from 74 µA to about 99 µA at 8 ps now. So each cycle's charge also depends on the
  cycles before it. Two things could give that. vtune differs between the two runs, and the pump's up/down
  mismatch moves with vtune. The pump's inner nodes could also carry charge from one cycle into the next. Neither
  has been measured on its own. The lock bench's hand-over run shows the same curvature with div16's own fb edge
  (93 µA between +40 and 0 ps, 120 µA between -40 and -80 ps).

## Fix

Not made, because the row is met. The model's pump is linear, with one current and one mismatch. It should take
the detector's measured charge against skew about the loop's offset, and the mismatch against vtune. The margins
step takes up the detector's gain and offset rows.
