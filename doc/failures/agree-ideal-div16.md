# agree bench: div16 was an ideal delay, and the 100 ps step hid the detector's small-signal gain

The agree bench compares the loop's response to a reference phase step on transistors with the edge model's.
Its first version ran div16 as an ideal delay: ngspice stopped at each 16th rising edge of fbclk and placed fb's
edge, a 200 ps PWL ramp, at div16's measured delay after it. The specification allows no ideal delay in or
between the IP's blocks in a transistor run. Its 100 ps step also reached well outside the detector's
small-signal region, where the pump bench reads a gain of 1.25 to 1.60 times the pump's current about aligned
edges (doc/runs/pump-fbdiv16-*.txt), so an error of the model's small-signal gain could pass unseen.

## Fix

The bench now runs the project's own top, `pll` of spice/pll.spice, so div16 runs on transistors from divbuf's
fbclk and drives fb through its 20 fF route into the detector. The reference's edges are placed from the warm-up's
last fb edge, and the hold and the pump are released 1 ns after the first one. The next cycle's net pump charge,
over 1.2 times the pump's current, moves every later reference edge towards the loop's own zero-charge skew
(an in-loop hand-over, the same in both runs). Two more cycles follow, then the second run's reference comes
10 ps late for 25 cycles. The step is read from `AGREE_STEP_PS` (default 10), and `make agree-100` runs the
same bench with 100 ps and writes its record.

| Corner | step_error_pct | Time to 50 %, transistors / model | Zero crossing, transistors / model | Against I_cp x 0.8 / x 1.2 | Loop runs / whole bench | Record |
|---|---|---|---|---|---|---|
| tt | 7.86 % | 73.4 / 78.9 ns | 157.1 / 185.8 ns | 19.4 / 3.7 % | 287 / 519 s | doc/runs/agree-10ps-tt.txt |
| slow | 16.12 % | 71.2 / 83.6 ns | 138.6 / 182.9 ns | 28.2 / 6.1 % | 300 / 524 s | doc/runs/agree-10ps-slow.txt |
| fast | 8.20 % | 66.8 / 71.6 ns | 147.3 / 177.4 ns | 19.4 / 4.0 % | 382 / 643 s | doc/runs/agree-10ps-fast.txt |

The 100 ps step, through `make agree-100`, reads almost the same as the 10 ps step at tt and slow, so there the
loop's response is close to linear between the two steps on the present detector and pump. At fast the 100 ps
response crosses zero 7 ns earlier than the 10 ps one and reads 10.7 % against 8.2 %.

| Corner | step_error_pct | Time to 50 %, transistors / model | Zero crossing, transistors / model | Against I_cp x 0.8 / x 1.2 | Gain in the loop | Loop runs / whole bench | Record |
|---|---|---|---|---|---|---|---|
| tt | 7.86 % | 72.3 / 78.9 ns | 157.5 / 185.8 ns | 19.5 / 2.7 % | 83.9 µA | 348 / 590 s | doc/runs/agree-100ps-tt.txt |
| slow | 15.77 % | 72.4 / 83.5 ns | 139.2 / 182.7 ns | 27.8 / 6.1 % | 75.5 µA | 333 / 562 s | doc/runs/agree-100ps-slow.txt |
| fast | 10.70 % | 64.9 / 71.5 ns | 140.0 / 177.1 ns | 22.0 / 3.0 % | 113.4 µA | 313 / 573 s | doc/runs/agree-100ps-fast.txt |

## Run time

The whole loop with divbuf extracted runs at 0.87 to 1.18 s a simulated ns on one thread at the 3 ps step (two
runs side by side, 314 to 324 ns a run, on the shared machine), so a corner takes 519 to 643 s in all, of which the
model bench's measurements take 223 to 260 s. The bench's 20-minute time-out has room for about twice that.

## Numerical noise

A step of 0.01 ps against the same base run shows what the simulator adds
(doc/runs/agree-noise-floor-tt.txt, a design aid on divbuf's schematic). Its difference follows the 10 ps
response scaled by 1/1000 for six cycles and then moves by about 0.006 ps at once, so the residual peaks at
0.0099 ps. That is 0.1 % of the 10 ps response's peak, so the 10 ps response stands well clear of the noise.
Steps below 0.01 ps are lost, because the reference's PWL times are written with seven significant digits.

## What stays open

The transistor loop still recovers faster than the model at every corner, as it did with the 100 ps step
(doc/failures/model-detector-gain.md). It crosses zero 30 to 44 ns earlier, and slow is left with 3.9 % of margin
against the row's 20 %. The response agrees best with a model whose pump current is about 20 % higher, while the
detector and pump's gain in the loop does not show it. That gain is the extra charge a cycle over the extra phase
error, over the first ten cycles after the step.

| Corner | Gain in the loop | Model's pump current |
|---|---|---|
| tt | 81.3 µA | 87.8 µA |
| slow | 76.6 µA | 71.4 µA |
| fast | 109.9 µA | 114.9 µA |

At 10 ps the loop therefore does not show the gain that the pump bench measures about aligned edges.
In the base run fb leads the reference by 23 to 37 ps through the measured cycles, so the 10 ps response is taken
about that point. The bench does not separate the loop's own static offset there from the warm-up's residual drift.
These figures are for the present detector and pump.
