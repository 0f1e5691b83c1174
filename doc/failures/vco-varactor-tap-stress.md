# vco: varactor gate tap at 7/9 of vdd over-stressed the gate at fast (L-3)

- Cause: the gates of the varactor segments are AC-coupled to the tank and DC-biased from taps of a vdd
  divider (0.44 .. 0.78 of vdd). At fast the top tap sits at 1.47 V and the coupled swing adds about 0.52 V:
  gp4 to vss (the segment's diffusions) read 1.989 V in the first loop's fast run (stand-in load, not
  recorded), 1.978 V in this step's staircase with divbuf's netlist (band 0, sb = 1; doc/runs/vco-tap-attempts.txt,
  v0). Limit 1.95 V.
- Attempt 1 (v1): taps lowered to 0.40 .. 0.73 of vdd. Fast: gp4 under 1.89 V (the worst pair became sb to
  vss, i.e. vdd), but KVCO's flat part moved out of the window's middle half: 10.4 % at tt, 24.5 % at slow
  (band 8; doc/failures/vco-kvco-temperature.md).
- Attempt 2 (v4, v8, v9): top tap t4 = vdd - 1.3 V_SG of a weak-inversion pfet_01v8_lvt (a V_SG multiplier,
  about 1.38 V at tt, 1.40 V at fast, 1.43 V at slow), string below it at 1 / 0.84 / 0.68 / 0.52 of t4. Fast band 0
  gp4 1.878 .. 1.900 V in the attempts; with ib_vco made PTAT (doc/failures/vco-mirror-slow.md) the self-biased swing at fast
  falls to 0.81 .. 0.87 V and the worst pair at fast is vdd itself (1.89 V) or the b3 switch's gate to its
  inner node (1.905 V, band 15).
- Fix: attempt 2 (xschem/vco.sch: MT, RTA, RTB, R2 .. R5). Stress at every corner: doc/runs/osc-tt.txt,
  osc-slow.txt, osc-fast.txt (stress_v, both modes, every band, every point but the start-up's).
