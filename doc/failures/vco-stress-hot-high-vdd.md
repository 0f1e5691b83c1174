# vco: the varactor's top gate tap over-stresses at hot and high supply (open)

- Seen (doc/runs/vco-stress-hot-checks.txt, doc/runs/crossings-bias-vco.txt): stress_v 2.132 V at tt, 1.89 V,
  125 C; 2.214 V at ff, 1.89 V, 125 C; 2.087 V (2.245 V in mirror mode) at the crossing ff, 1.71 V, 125 C, res and
  cap low; always gp4 (top varactor gate) to vss. The three corners pass (1.845 / 1.902 / 1.915 V).
- Cause: t4 = vdd - 1.3 V_SG(MT) follows vdd one to one and rises about 2.4 mV/K; at 125 C the weak-inversion
  V_SG of MT falls to about 0.15 V, so t4 reaches vdd - 0.2 V (about 1.7 V at 1.89 V), and the gate adds
  0.49 x the differential swing. The slow corner (1.71 V, 125 C) needs t4 near 1.43 V for KVCO's flatness
  (doc/failures/vco-kvco-temperature.md), the 1.89 V / 125 C point needs t4 under about 1.5 V: no tap that
  follows vdd one to one does both. The first loop's vdd divider (vA) holds 1.896 V there but reads 17.6 % KVCO
  flatness at slow.
- Mend proposed, not built (time): a supply-independent t4 with about +0.5 mV/K (a V_EB + PTAT x R reference,
  the taps as fractions of it), which gives about 1.43 V at 125 C whatever the supply; or a smaller coupling
  capacitor on the top segment. Listed in the report as a crossing miss.
