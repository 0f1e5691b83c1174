# cp: net charge with lock-like pulses (up and dn both high 200 ps every 10 ns)

- Bench: `CORNER=tt python3 benches/blocks/cp_check.py --pulse` (design aid: AC and pulse parts only), first-cut
  runs in the bench's own run folder, overwritten each try and not kept as records (nor are the earlier tries'
  schematics). Figures are net charge into vtune a cycle, code 18
  (112.5 uA), vtune held at 0.4 / 0.9 / 1.4 V; 1 fC is 8.9 ps of static phase offset.
- Try 1 (cp.sch.iter1): standard-Vt steering switches (pfet W=8, nfet W=4, L=0.15), minimum NAND/NOR drivers:
  +3.7 / +3.9 / +2.7 fC (33 / 35 / 24 ps). Cause: the DN switches' source sits near vtune and their threshold
  with body effect is about 0.83 V, so they turn on only near the top of a slow gate edge (and the UP switches
  near its bottom); the currents are handed over at different times.
- Try 2 (cp.sch.iter2): nfet_01v8_lvt DN steering switches, drivers twice as wide: +3.5 / +0.38 / -1.1 fC.
- Try 3 (cp.sch.iter3): pfet_01v8_lvt UP steering switches too (W=12, L=0.35): +3.4 / +0.035 / -0.39 fC. The
  0.4 V figure was a steady error: the dummy buffer's systematic offset (+21.7 mV at 0.4 V, -2.6 mV at 0.9 V,
  -15.6 mV at 1.4 V, op in the same folder, dbg3.sp) moves sp and sn by that much at each hand-over, and their
  capacitance (about 100 fF each) carries the difference into vtune.
- Fix (current schematic): buffer pairs L=1 (W doubled) and load mirrors L=3 (W tripled): offsets +5.7 / -1.7 /
  -10 mV; net charge +0.70 / +0.15 / +0.23 fC a cycle (6.2 / 1.3 / 2.0 ps). Cost: the pump's capacitance on vtune
  rose from 35 to 47 fF.
