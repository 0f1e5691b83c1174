# vco: the vdd-referenced top tap over-stressed the varactor at hot and high supply

- Seen (doc/runs/vco-stress-hot-checks.txt, doc/runs/vco-crossings-v13.txt): with t4 = vdd - 1.3 V_SG (attempt 2 of
  doc/failures/vco-varactor-tap-stress.md) stress_v read 2.132 V at tt, 1.89 V, 125 C; 2.214 V at ff, 1.89 V,
  125 C; 2.087 V at ff, 1.71 V, 125 C (2.245 V in mirror mode); gp4 to vss each time, while the three corners passed.
- Cause: t4 followed vdd one to one and rose about 2.4 mV/K (the weak-inversion V_SG falls to about 0.15 V at
  125 C): about 1.7 V at 1.89 V, 125 C. The slow corner (1.71 V, 125 C) wants t4 near 1.4 V for KVCO's
  flatness, 1.89 V at 125 C wants it under about 1.5 V: no tap that follows vdd one to one does both; the first
  loop's vdd divider holds 1.896 V there but reads 17.6 % flatness at slow (vA).
- Fix: a supply-independent t4 (rfs = V_EB + I1 x RX, +0.5 mV/K, through a replica-matched pfet follower):
  1.895 V and 1.915 V at the two 1.89 V, 125 C points; KVCO flatness there 11.0 % and 10.6 % (the window widens
  with vdd while the taps stay), the three corners in doc/runs/osc-*-fourseg.txt.
- Left: at the crossing ff, 1.71 V, 125 C the self-biased stress is 1.889 V, but the mirror (debug) mode's swing
  of 1.2 to 1.3 V puts gp4 at 2.057 V (doc/runs/crossings-bias-vco.txt); binding rows apply in self-biased mode.
- Six-segment varactor (doc/failures/vco-kvco-whole-window.md): the binding pair moved to the lowest segment's gate
  against its well with vtune at the vdd rail. Self-biased it reads at most 1.812 V on a varactor device at the two
  125 C crossings. With the mirror tail scaled for a 0.9 V swing it reads 1.900 V (gp1 to vtune, ff, 1.89 V,
  125 C). The unregulated mirror swing of 1.2 to 1.4 V still gives 2.069 V there (doc/runs/vco-window-stress.txt).
