# vco: KVCO over the whole tuning window

KVCO should stay within 10 % of its mean over the whole window (0.4 V to vdd - 0.4 V) at every corner and
temperature. The figure below is the worst |k_i - kbar| / kbar over the eight window slopes, kbar the secant
slope, band 8 unless named. Every run is in doc/runs/vco-window-attempts.txt unless named.

- Seen: the design of 0113446 (four segments a side on 0.52 .. 1 of t4 = 1.38 V) read 18.7 % to 44.4 % (base). The
  slope falls at the window's top at 125 C and at its bottom at -40 C.
- Cause: a segment's C-V step sits about 0.19 V below its gate bias at 27 C and moves about -1.3 mV/K (0.10 V
  below at -40 C, 0.32 V below at 125 C). The top of the window (1.31 to 1.49 V) needs a gate near vdd, while a
  gate above about 1.43 V with source/drain on vss over-stresses the gate oxide at 125 C with the mirror mode's
  swing. No tap of the supply-independent reference can cover the top.
- Attempt 1 (a1, a2): six segments, five on reference taps and a sixth on a tap near vdd with its source/drain
  and its resistor's body on vtune (its gate then sees only vtune, and only inside the window). Ideal taps: 8.4
  to 22 % (a1), 6.0 to 15 % (a2). The cold points were worst.
- Attempt 2 (b1 .. b6): the same on a real reference and string (reference pfets at L=2, so MS1 stays saturated at
  1.71 V), the top tap a vdd divider (flat in temperature). Worst 14.5 % (b1) to 18.8 % (b2). Moving weight
  between the low and high segments only traded the cold points against the hot ones, because the flat top tap's
  step moves 0.2 V with temperature relative to the window's top.
- Attempt 3 (b7 .. b13, ideal top tap): the top tap lowered to vdd - 0.19 V with a rising temperature slope.
  +0.6 mV/K held every point under 9.7 % (b11). The pnp-based tap that can be built gives +0.28 mV/K, which read
  up to 12.4 % (b13).
- Attempt 4 (b14, b15): the reference taps at +1.1 mV/K (a shunt resistor from rfs to vss). Cold got worse
  (13.5 %, 14.0 %), so the reference stays near +0.3 mV/K.
- Attempt 5 (c1 .. c3): the top tap built as vdd less a quarter of a pnp's V_EB. Without decoupling it read up
  to 14.2 % (c1). The gates' 2f ripple then sat on the 30 kOhm tap. CT (0.8 pF) brought fast to 10.9 % (c2).
- Attempt 6 (c4, c5): reweighting gave 2.1 to 12.9 % over bands 0, 8 and 15. Raising t1 from 0.39 to 0.43 V for
  the gate-to-well pair at the vdd rail (1.971 V with a 1.05 V mirror swing, doc/runs/vco-window-stress.txt)
  strengthened the bottom at -40 C, and fast band 15 read 14.9 % (c5).
- Left (c6, committed, doc/runs/vco-window-c6.txt): 2.2 to 13.5 % over bands 0, 8 and 15 (table below). The
  fast corner at -40 C and the 125 C points stay above 10 % at the window's top, because a top tap whose slope
  matches the C-V's (about +1 mV/K) needs a CTAT source, and the reference taps cannot rise faster without
  over-stressing the fifth segment at 125 C.

| Process, vdd | -40 C (band 0 / 8 / 15) | 27 C | 125 C |
|---|---|---|---|
| tt, 1.8 V | 5.1 / 5.8 / 8.1 % | 6.2 / 5.6 / 4.5 % | 10.7 / 10.0 / 8.8 % |
| ss, 1.71 V | 6.9 / 5.9 / 4.2 % | 10.3 / 9.4 / 8.8 % | 11.2 / 9.8 / 8.1 % |
| ff, 1.89 V | 12.4 / 12.1 / 13.5 % | 2.2 / 3.3 / 4.0 % | 10.5 / 11.6 / 11.6 % |

The bank unit then grew from 5.5 to 5.75 um and C3/C4 shrank from 13.6 to 13.38 um (doc/runs/vco-window-bank.txt),
so fast's lowest band reaches 3.073 GHz instead of 3.092 GHz with band 8 still at 3.19 GHz at tt. On every band the
osc bench then reads, self-biased, 4.3 to 6.3 % at tt, 8.0 to 11.6 % at slow and 11.6 to 15.2 % at fast
(doc/runs/osc-tt-varactor.txt, osc-slow-varactor.txt, osc-fast-varactor.txt).
- With the amplitude loop merged in (the schematic as committed), the osc bench reads 10.3 % over every band at
  tt, 27 C, but 32.5 % at band 0, tt, 125 C, 26.5 % at slow and 30.4 % at fast with its other temperatures
  (doc/runs/osc-tt-8ns.txt, osc-slow-8ns.txt, osc-fast-8ns.txt). The amplitude loop starts the tank near 4 mA of tail, and the
  larger start-up swing pulls the varactor gates' bias, which comes back over tens of ns: at band 0, tt, 125 C the
  first window point's gates sit 0.24 V off with the staircase's 8 ns start and 0.11 V off with 30 ns, and the
  figure reads 33.0 % and 14.2 % (doc/runs/osc-tstart-check.txt, benches/blocks/osc_start_settle.py). What is left
  is both the bench's start (it must wait out the gates) and the top tap's temperature slope.
- Attempt 7 (doc/failures/vco-tap-settle.md): the taps themselves were found to move after the start, so every
  figure above was read on taps that had not settled. With the tap network made faster and the staircase started
  at 40 ns, the osc bench reads the settled curve: 24.9 / 24.9 / 26.5 % at tt / slow / fast (doc/runs/osc-tt-before-tracking.txt,
  osc-slow-before-tracking.txt, osc-fast-before-tracking.txt). At -40 C the slope falls about 30 % from the window's bottom to its top, and at
  125 C it drops 15 % over the top intervals: the taps rise +0.2 to +0.5 mV/K (in proportion to their level)
  while the C-V steps move +1.3 mV/K against the gate. Ideal taps that all rise +1.3 mV/K (or +0.9 mV/K) give
  one shape from -40 to 125 C, a U with the bottom about 20 % high and the middle 7 % low (doc/runs/vco-tap-settle.txt,
  part 4). The earlier conclusion that a faster-rising reference made the cold points worse (attempt 4) was read
  on unsettled taps and does not stand. Left: taps that all track at about +1 to +1.3 mV/K (the string between a
  PTAT node and that node plus a temperature-flat voltage, and t6 as vdd less a slope-matched drop), then a new
  weighting of the segments.
- Attempt 8 (doc/failures/vco-kvco-tracking-taps.md): with ideal taps that track the C-V in temperature (t1 +0.97
  to t5 +1.46 mV/K, t6 = vdd - 0.181 V + 1.64 mV/K) and follow part of the supply, and the segments reweighted,
  the staircase reads 6.7 % at worst over bands 0, 8 and 15 at the three corners and -40, 27 and 125 C. A
  reference of that form in netlist only (not in the schematic yet) reads 7.6 % or less with an ideal t6; its own
  t6 reads up to 9.8 % and reaches 1.950 V at ff, 1.89 V, 125 C. Left: t6 with a lower resistance and a straight
  curve, the variant drawn into the schematic, and the osc bench's rows at the three corners. Note that taps
  following the supply depart from the architecture's supply-independent reference; without that (temperature
  tracking alone) the fast corner read 10.1 %.
- Attempt 9 (doc/failures/vco-kvco-tracking-taps.md, "The reference in the schematic"): the tracking-tap
  reference drawn into the schematic, with t6 from a CTAT-less-PTAT current sunk through a 2.5 kOhm RA6. The osc
  bench reads KVCO over the whole window 5.6 / 9.8 / 7.6 % and over the middle half 2.4 / 0.9 / 6.4 % at tt /
  slow / fast (doc/runs/osc-tt.txt, osc-slow.txt, osc-fast.txt). The worst point is slow, -40 C, band 15.
