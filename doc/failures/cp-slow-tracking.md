# cp: dummy buffer and replica servo track a large vtune step slowly (open)

- Tried: a one-off design-aid deck, build/runs/cp-check-tt/step.sp (step.log, step.txt), tt, code 18, pump
  idle: vtune driven 0.4 -> 1.4 V in 10 ns at 20 ns and back at 220 ns.
- Figure: after the rise the dummy is off by -620 mV at the end of the ramp, overshoots to +218 mV at 70 ns and is
  within 11 mV at 150 ns; the replica mid node lags by up to 930 mV and is within its static -60 mV at about
  100 ns. After the fall the dummy undershoots to -313 mV at 300 ns and is still -55 mV off at 399 ns (mid node
  -8 mV then).
- Cause: both are slew-limited: 1 pF on the dummy against about 25 uA of buffer tail, 1 pF on the mid node
  against the servo's few uA; the buffer's two halves hand over across the range.
- Status: not fixed. In lock vtune moves by millivolts and the pulse bench shows the dummy within 5 to 12 mV; a
  fast, large vtune move (acquisition) leaves up/down matching and the dummy off for 100 to 200 ns. Options:
  a smaller dummy capacitor with a class-AB buffer output, a larger buffer tail (power), a smaller mid capacitor
  with the servo's gain lowered to keep its phase margin. The servo's loop stability has not been analysed (no
  loop-gain run); this step is the only large-signal check of it.
