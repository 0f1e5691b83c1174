# vco: KVCO's flat part moves with temperature; flatness missed at slow (DR-8)

- Seen: the first loop's osc run at slow read kvco_flat_pct 11.9 % (doc/runs/osc-slow-first-loop.txt;
  DR-8 asks +-10 % over the window's middle half). With the taps lowered for stress (v1) it read 24.5 % at slow
  and 24.6 % at tt, 1.8 V, 125 C alone (doc/runs/vco-tap-attempts.txt): temperature, not process or supply.
- Cause: the pfet varactor's accumulation-to-depletion edge moves to lower vtune as the temperature rises,
  about -1.5 mV/K (the curve's peak slope moves about 0.15 V between 27 and 125 C, at tt). Taps proportional
  to vdd do not follow it.
- Attempt 1 (v4): t4 from vdd less the V_SG of a weak-inversion pfet diode (+1.75 mV/K at the tap):
  slow band 8 10.1 %, fast band 0 9.4 %.
- Attempt 2 (v6, v7): taps spread wider (0.84 .. 0.52 and 0.82 .. 0.46 of t4): slow 9.6 / 9.2 %, band 0 at slow
  10.1 %, and the span of a band fell 8 % (band 8 at tt 81 against 88 MHz), which the overlap row cannot spare.
- Attempt 3 (v8, v9): the diode made a V_SG multiplier (V_SD = 1.3 V_SG: +2.4 mV/K at t4), string 1 / 0.84 /
  0.68 / 0.52 of t4: slow band 0 6.3 %, fast band 0 7.0 %, tt bands 0 and 15 3.7 / 3.5 %.
- Attempt 3 held the corners but over-stressed the gate at 1.89 V and 125 C (doc/failures/vco-stress-hot-high-vdd.md).
- Fix (vB3): t4 from a supply-independent reference with +0.5 mV/K (V_EB + PTAT x R through a follower),
  string 1 / 0.84 / 0.68 / 0.52 of t4: slow 7.8 .. 8.0 %, tt 3.4 %, fast 6.4 % in the variant runs; every band at every
  corner: kvco_flat_pct in doc/runs/osc-CORNER-fourseg.txt. At 1.89 V and 125 C (not a corner) 10.6 .. 11.0 %.
- Over the whole window (not only its middle half) the four-segment design read 19 to 44 %; the six-segment design
  that replaced it is described in doc/failures/vco-kvco-whole-window.md.
