# pfd and cp: the dead-zone and gain rows (detector_deadzone, detector_gain)

The project's reset_min row (a reset pulse of at least 150 ps, to keep margin against a dead zone) is replaced by
rows on the dead zone itself. The pump bench runs two cycles with fb 5 ps early and 5 ps late at each vtune point
(0.4 V, vdd/2, vdd - 0.4 V), fb with div16's own edge and ref with 40 ps edges. detector_deadzone asks a negative
net charge at -5 ps and a positive one at +5 ps at all three points. detector_gain asks the charge difference
over the two cycles' skew difference, divided by the pump's DC current at the code, within 0.9 to 1.1 (the
point farthest from 1 is printed). reset_max (200 ps) stays, judged on the widest of the three points, and the
narrowest is printed as reset_narrow_ps.

## First reading

| Corner | q at -5 ps / +5 ps, 0.4 V (fC) | vdd/2 (fC) | vdd - 0.4 V (fC) | gain at the three points | reset narrowest / widest (ps) | record |
|---|---|---|---|---|---|---|
| tt | -0.361 / +0.770 | +0.106 / +1.330 | +0.532 / +1.881 | 1.249 / 1.302 / 1.423 | 154.48 / 154.70 | doc/runs/pump-fbdiv16-tt.txt |
| slow | -0.065 / +0.842 | +0.514 / +1.457 | +1.137 / +2.088 | 1.310 / 1.320 / 1.323 | 192.82 / 192.88 | doc/runs/pump-fbdiv16-slow.txt |
| fast | -0.860 / +0.672 | -0.497 / +1.143 | -0.269 / +1.709 | 1.309 / 1.338 / 1.597 | 117.19 / 117.55 | doc/runs/pump-fbdiv16-fast.txt |

detector_deadzone is met at fast and missed at tt and slow, and detector_gain is missed at every corner
(1.42 / 1.32 / 1.60 at tt / slow / fast). reset_max is met at every corner.

## Why the dead-zone row misses at tt and slow

The net charge grows with the skew at every point and corner (q at +5 ps is always above q at -5 ps), so there is
no flat region. The row misses because the zero-charge skew itself lies below -5 ps at vdd/2 and vdd - 0.4 V at
tt (-5.7 and -8.8 ps) and at slow (-10.4 and -16.8 ps), so fb 5 ps early still gives a positive charge
there. That is the static phase error of attempt 5 in pump-static-phase.md: what is left of
fb's slower edge (84 / 102 ps against ref's 40 ps) and the pump's own charge error. The row is judged on the
nominal run. A smaller offset needs fb's edge closer to ref's, or ref's stated edge closer to fb's.

## Why the gain misses

The charge per picosecond of skew near zero runs 25 to 60 % above the pump's DC current, the more so at
vdd - 0.4 V and at fast, where the reset pulse is shortest (117 ps). The detector alone, into 15 fF loads, gives
a net up-minus-dn width of +5.37 / -5.48 ps for +5 / -5 ps at tt and +5.48 / -5.58 ps at fast (net_p5_ps and
net_m5_ps in doc/runs/pfd-tt-inbuf.txt and pfd-fast-inbuf.txt), a gain near 1.09, so most of the excess is in
the pump (attempts below). model-detector-gain.md saw the same curvature in the loop.

- Attempt 1 (design aid, a netlist only): the pump's switch gate drivers MG1 to MG4 at twice their widths. The
  gain at tt read 1.229 / 1.281 / 1.182 at the three points against 1.249 / 1.302 / 1.423
  (doc/runs/pump-gates2x-tt.txt). Not enough, and not kept.
- Attempt 2 (design aid, a netlist only): the detector's output drivers (MU10, MU11, MU14, MU15 and the DN
  copies) at twice their widths. The gain at tt read 1.177 / 1.257 / 1.337, but the reset grew to 177.09 ps at
  tt, since the drivers load the reset loop, which would take slow past 200 ps (doc/runs/pump-pfddrv2x-tt.txt).
  Not kept.
- Attempts 3 and 4 (design aids, netlists only): the pump's steering switches MUA, MUB, MDA, MDB at twice and at
  half their widths (the replica's switches unchanged). The gain at tt read 1.527 / 1.512 / 1.639 at twice and
  1.177 / 1.233 / 1.159 at half (doc/runs/pump-switch2x-tt.txt, pump-switchhalf-tt.txt). Not kept: half-size
  switches alone leave the gain above 1.1, and the replica, the servo and the headroom at the window's ends
  would have to follow.
- Cause, as far as these show: the excess grows with the steering switches' size, so it lies in their gate
  charge (the charge their gate edges couple into vtune and the source nodes sp and sn) rather than in the
  detector's widths, and it grows as the reset pulse shortens (fast) and toward vdd - 0.4 V. Levers not tried
  for lack of time: smaller switches with a scaled replica, dummy switches that cancel the gate charge, less
  capacitance on sp and sn (bit switches above the arrays), and a longer reset at fast (reset_max caps slow at
  200 ps, slow reads 193 ps).

The row stays missed after four recorded attempts, with the kept design's 1.42 / 1.32 / 1.60 at tt / slow /
fast.
