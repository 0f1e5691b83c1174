# vco: the self-bias as an amplitude loop

The loop that replaced the current-holding self-bias compares the mean current of a sensing pair, whose gates are
AC-coupled to the tank and biased below threshold, with ib on the tail gate tg. The attempts below led to the
schematic's version. Every figure is in doc/runs/vco-selfbias-attempts.txt under the attempt's tag, or in the file
named beside it (band 7, tt unless said; swing is the differential peak swing, the first of the ten staircase
points being the start-up's).

- Tag a1. Tried: sensing pair 2 x (W=4 nf=2 L=0.15), gate bias vb = 0.65 x the replica's V_GS from a 160 kOhm
  divider, gate resistors of about 53 kOhm, 20/1 mirror, no clamp. Figure: the swing fell from 1.49 V to 0.89 V
  over the whole staircase at tt and never settled (0.98 to 1.32 V at slow). Cause: with no sensing current at
  the operating point, tg sat at 0 V and the tail started at 13.4 mA; the 2.2 V start-up swing pulled the sensing
  gates' mean and vb about 0.2 V low, and the 53 kOhm and 160 kOhm paths took tens of ns to restore them (a probe
  of the same deck, not kept, showed vb at 0.29 V after 4 ns against 0.50 V at rest).
- Tags b0.70, b0.73, b0.76. Changed: divider 40 kOhm, gate resistors about 21 kOhm, divider ratio stepped.
  Figure: the settled swing 0.742, 0.685, 0.627 V for the three ratios, and within 1 % over tt, slow, fast and
  band 15 at 0.73 (0.686 / 0.672 / 0.682 V), but the first measured point still read 0.817 V at tt and 0.948 V at
  slow. Cause: the same start-up overshoot.
- Tag d1. Changed: a clamp on tg (an nfet follower from a level-shifted 1/133 tail replica at 0.75 x ib), so the
  tail starts near 4 mA. Figure: the self-biased swing settled by the second point at tt and fast; the mirror
  mode was dead (tail 0.65 mA). Cause: the clamp's leakage into tg flowed through the fallback's 300 kOhm filter
  resistor and lifted tg. Fix: the clamp is switched off in sb = 0 (tag d2).
- Tag e1. Tried: a 1:2 sensing mirror against 2 x ib to speed the loop. Figure: the start-up overshoot grew
  (0.943 V at the first point, 0.770 V at the second, tt). Cause: the clamp must then source twice the current,
  which moves its level down. Kept at 1:1.
- Tag e2. Changed: gate resistors about 5 kOhm and the divider 20 kOhm. Figure: settled from the second point at
  every corner (slow band 0: 0.725 V against 0.859 V in d2).
- Tags f1 (a first schematic draft) and g2: at ss, 1.71 V, -40 C, res high, the mirror tail was 0.79 mA and band
  15 did not start (start-up margin 0.77). Cause: the pfet switch between the filtered node and tg cannot pass
  0.41 V at that corner, and the V_GS stack of the flat current ran out of headroom (the follower's drain sat on
  the tail replica's gate at 0.41 V). Fix: an nfet switch driven by an inverter, lvt devices in the stack and the
  follower, the follower's current brought to the replica through an lvt pfet and an nfet mirror (tag h3).
- Tag h3. The lvt sensing mirror lifted the sensing drains from about 0.54 V to about 1 V, which lowered the
  swing to 0.62 V at a divider ratio of 0.71 (tag i0.71); 0.68 gave 0.675 V, 0.65 gave 0.724 V.
- Tag j1 (ratio 0.66, the first committed schematic). Figure: every band and window point inside the aim at tt,
  slow and fast, but band 15 read 0.661 V against 0.735 V for band 0 at slow, which leaves no room for three
  sigma of mismatch (about 0.016 V at tt, 11 seeds). Likely cause, not isolated by a run: the reference does not
  follow the band; at the high bands the clamp is closer to the tail's gate and its leakage takes part of the
  reference. Fix: b3 and b2 add 0.2 x ib and 0.05 x ib to the reference, ratio 0.67 (tags k1, k2: 0.695 to 0.716
  V at slow).
- Tag fin (commit 466937c), mirror mode at ff, 125 C, res low, cap low: band 15 drew 4.73 mA at 1.71 V and 5.12
  mA at 1.89 V, and the top varactor gate reached 1.974 V and 2.088 V (doc/runs/vco-selfbias-crossings.txt).
  Cause: the fallback's band weighting came from ib, which is PTAT. Fix: the b3 and b2 sinks copy the flat
  current instead (tag m1: 4.18 mA and 1.924 V at 1.71 V, 4.57 mA and 2.040 V at 1.89 V, band 15 at slow still
  starts with a margin of 1.28).
- Mirror mode at ff, 1.89 V, 125 C, res low, cap low stayed above 1.95 V before the six-segment varactor was merged in: 1.998 V at band 0 and
  2.040 V at band 15, both on the top varactor gate, whose tap is not lowered here. The fallback tail there is
  2.62 mA at band 0; the figure is met only together with the lower tap.
- Open, mismatch at fast (doc/runs/vco-selfbias-mismatch-fast.txt, band 7, seeds 1 to 30): the lowest window
  point of each sample has a mean of 0.667 V and a sigma of 0.016 V, so mean - 3 sigma is 0.619 V, below 0.63 V.
  tt and slow pass (0.641 / 0.753 V and 0.652 / 0.761 V). Cause: the swing sits about 2 % lower at fast than at
  tt, and the second staircase point still dips after the start-up at fast (0.669 V against 0.686 V settled,
  doc/runs/vco-selfbias-fast.txt). Raising the divider ratio's target would push slow's mean + 3 sigma past 0.77
  V; the loop's small positive temperature coefficient is the part to remove.
- Stress at fast in mirror mode (doc/runs/vco-selfbias-signoff-fast.txt): bands 12 and 13 reach 1.968 V and 1.958
  V on the top varactor gate and 1.962 V and 1.954 V from a sensing gate (g1) to sp. Cause: in sb = 0 the sensing
  mirror carries no current, so sp floats to vdd while the AC-coupled sensing gates still swing below vss; and
  the fallback's band weighting (0.8 and 0.4 x the flat current on b3 and b2) gives bands 12 and 13, whose R_p is
  still high, the largest mirror swing (1.2 V). The varactor part needs the lower tap. Fix: the b2 sink halved
  (tag n1, commit 5cbbd20: 1.935 V and 1.926 V at bands 12 and 13, both from g1 to sp; band 15 at slow starts
  with a margin of 1.25). The sensing gates' swing against a floating sp stays the next limit in mirror mode.
- Merged with the six-segment varactor (doc/runs/osc-fast-mirror-b3.txt): at fast the fallback's bands 8 to 15
  swung 1.13 to 1.20 V at 3.8 to 4.15 mA, and the lowest varactor gate reached 2.037 V from its well with vtune
  at the vdd rail. Tried (doc/runs/vco-fallback-tail.txt): the b3 sink at 0.4 and 0.5 x the flat current alone
  (1.961 and 1.984 V: bands 0 to 3 swing 1.0 V at fast with no band weighting at all); then the b3 sink at 0.4
  and the fallback's replica M11 from W 1.8 to 1.96 (the tail at 1/122 of the sink): 1.930 to 1.934 V at fast,
  start-up margin at slow band 15 1.11 (against 1.2, a stretch row). Committed (50b5d64): osc record at fast
  1.931 V (doc/runs/osc-fast-8ns.txt).
- The fallback does not start in the model bench's tank deck at slow: doc/failures/vco-fallback-slow-isf.md.
