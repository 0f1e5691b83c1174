# cp: dummy node and replica servo track a large vtune step slowly (open)

- First cut: a one-off design-aid deck (not kept as a record), tt, code 18, pump idle:
  vtune driven 0.4 -> 1.4 V in 10 ns at 20 ns and back at 220 ns. The dummy was off by -620 mV at the end of the
  ramp, overshot to +218 mV at 70 ns and was within 11 mV at 150 ns; the replica mid node lagged by up to 930 mV
  and was within its static -60 mV at about 100 ns. After the fall the dummy undershot to -313 mV at 300 ns and
  was still -55 mV off at 399 ns.
- Cause: both are slew-limited: 1 pF on the dummy against about 25 uA of buffer tail, 1 pF on the mid node
  against the servo's few uA.
- After the dummy buffer was rebuilt (two stages, cp-dummy-buffer-drive.md): the same step is now a design bench
  option, `CORNER=tt python3 benches/blocks/cp_check.py --step` (doc/runs/cp-step-tt.txt): the dummy comes within
  10 mV of its settled level 80.8 ns after the rising edge and 138.4 ns after the falling one (peak error 869 and
  916 mV), the mid node 72.0 and 152.4 ns. The buffer now holds the dummy with a whole pump current steered into
  it (DC), but a fast 1 V step still slews: its first stage (12.5 uA) into the 1.8 pF Miller capacitor, and the
  servo into the mid node's 1 pF.
- Status: open. In lock vtune moves by millivolts (the pump bench's figures are taken there); during pull-in the
  filter's R1 makes vtune jump by I_cp x R1 at each pulse anyway, so matching only matters once the loop is near
  lock, where vtune settles over hundreds of ns at the loop's 2.5 MHz bandwidth. Options: a larger first-stage tail
  with a smaller Miller capacitor (faster, at the cost of the loop's phase margin and power), a smaller mid
  capacitor with the servo's gain lowered (its loop stability not analysed yet).
