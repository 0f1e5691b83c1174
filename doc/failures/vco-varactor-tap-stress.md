# vco: varactor gate tap at 7/9 of vdd over-stressed the gate at fast (L-3)

- Cause: the gates of the varactor segments are AC-coupled to the tank and DC-biased from taps; the top gate
  gp4 reaches its tap plus about 0.49 x the differential swing against vss (the segment's diffusions). With taps
  at 0.44 .. 0.78 of vdd the top tap sits at 1.47 V at fast: 1.989 V in the first loop's fast run (stand-in
  load, not recorded), 1.978 V in this step's staircase with divbuf's netlist (band 0, sb = 1;
  doc/runs/vco-tap-attempts.txt, v0). Limit 1.95 V.
- Attempt 1 (v1): taps lowered to 0.40 .. 0.73 of vdd: fast under 1.89 V, but KVCO's flat part left the window's
  middle half at slow (24.5 %; doc/failures/vco-kvco-temperature.md).
- Attempt 2 (v8, v9, taken for a while): t4 = vdd - 1.3 V_SG of a weak-inversion lvt pfet (+2.4 mV/K): the three
  corners passed (1.845 / 1.902 / 1.915 V with the tail of doc/failures/vco-mirror-slow.md), but t4 follows vdd
  one to one and V_SG collapses at 125 C: 2.132 V at tt, 1.89 V, 125 C; 2.214 V at ff, 1.89 V, 125 C; 2.087 V at
  the crossing ff, 1.71 V, 125 C (doc/runs/vco-stress-hot-checks.txt, doc/runs/vco-crossings-v13.txt).
- Attempt 3 (vB3, the design): t4 from a supply-independent reference, rfs = V_EB + I1 x RX (+0.5 mV/K), copied
  by a pfet source follower with a replica diode (xschem/vco.sch MRN .. MF, RX, QR); the W=1.41 string below it
  gives the other taps. 1.895 V at tt, 1.89 V, 125 C and 1.915 V at ff, 1.89 V, 125 C (doc/runs/vco-tap-attempts.txt).
- Now stress_v 1.838 V (tt), 1.857 V (slow), 1.915 V (fast, the b3 switch's gate to its inner node in mirror
  mode; 1.909 V self-biased). Stress at every corner and crossing: doc/runs/osc-tt-schematic.txt, osc-slow-schematic.txt, osc-fast-schematic.txt (stress_v, both modes,
  every band, every point but the start-up's) and doc/runs/crossings-bias-vco.txt.
