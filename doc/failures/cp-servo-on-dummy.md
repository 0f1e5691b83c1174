# cp: replica servo referenced to the dummy node

- Tried: the servo amplifier compared the replica's mid node with the dummy node (held at vtune by the unity-gain
  buffer), to keep its gates off vtune.
- Run: `CORNER=tt python3 benches/blocks/cp_check.py --quick` (first cut; the run was overwritten by later
  runs and not kept as a record).
- Figure: with only UP steered into vtune, the whole DN current is drawn from the dummy, and with only DN steered,
  the whole UP current is pushed into it. The buffer reaches only about 25 uA, so the dummy railed at 1.76 to
  1.78 V; the servo then matched against the rail: UP 93.5 uA against DN 109.3 uA at vtune = 0.4 V (-16%),
  94.0 / 113.2 uA at 0.9 V, 92.2 / 113.7 uA at 1.4 V.
- Cause: the dummy equals vtune only while the buffer can carry the imbalance; a one-sided pulse exceeds it.
- Fix: the servo's reference input is vtune itself (two more small gates on vtune, counted in the pump's vtune
  capacitance). After: UP/DN within 0.8% from 0.4 to 1.4 V at tt (same bench, --quick --scan).
- Still open: the dummy buffer still cannot hold the dummy during a long one-sided pulse (acquisition); see the
  cp report.
