# pfd and cp: the dead-zone and gain rows (detector_deadzone, detector_gain)

The loop's small-signal gain is the detector and pump's net charge a picosecond of skew about the skew of zero
net charge s0, and the model carries it against the pump's DC current. The pump bench (benches/pump.py) measures
it at vtune = 0.4 V, vdd/2 and vdd - 0.4 V with fb from div16's own edge. A first transient a point gives s0 (the
line through -20, -5, +5 and +20 ps), and a second one, in the nominal run only, gives the net charge at s0,
s0 +- 2 ps and s0 +- 5 ps. Both run at the lock band's pump code and at the lowest code KCAL chooses at the
corner (13 / 12 / 13 at tt / slow / fast, the least kcal_code_bNN in doc/runs/signoff/model-*.txt).

| Row | Figure | Limit |
|---|---|---|
| detector_gain | (q(s0 + 2) - q(s0 - 2)) over the skews read back, against the DC current at the code, the value farthest from 1 over three points and two codes | 0.9 to 1.1 |
| detector_deadzone | q < 0 at s0 - 2 and s0 - 5 ps, q > 0 at s0 + 2 and s0 + 5 ps, every point and both codes | 1 |
| reset_max | the detector's reset pulse, widest of the three points | 200 ps |

`gain_at(c, code, vtune, folder)` in benches/pump.py runs the same method at one point and code for the model
bench. benches/blocks/pump_gain.py runs it while designing, also on variant netlists.

## Why the gain is above 1

The slope dQ/ds is the current of the pulse that grows, taken at its end, so any turn-on transient of the steering
switches that has not settled within the detector's pulse (117 to 193 ps) shows as gain. Three parts were found.

- The DN switches. At vdd - 0.4 V, MDA works as a source follower, and sn held the 124 drains of the main array.
  The break in the steering (dneb falls before dne rises) dipped sn, and MDA then drew more than the DC current
  while sn recovered through MDA's own transconductance.
- The UP switches. At 0.4 V, MUA is the follower, and sp rises while both gates cross near mid level. The excess
  on sp drains through MUA after the crossing. At vdd - 0.4 V, MUA is in triode and its current rose slowly
  because upe (a NOR with series PMOS) was slow to turn MUB off.
- The detector. Its net up-minus-dn width grows up to 1.116 times faster than the skew near the lock point
  (benches/blocks/pump_sweep.py, width_slope, doc/runs/pfd-gain-attempts.txt). The flop set later resets sooner
  because its node Y is not yet settled low when the reset arrives. The excess is largest where s0 lies near
  zero, so the gain depends on where s0 falls.

## Attempts

Attempts 1 to 4 were measured with the earlier method (the +-5 ps slope about aligned edges). From attempt 5 on,
each figure is the gain about s0 at tt and code 15, at 0.4 V / vdd/2 / vdd - 0.4 V (a dash where that point was
not run), from `CORNER=tt python3 benches/blocks/pump_gain.py --points ... --codes lock --cp VARIANT` on the
netlists that benches/blocks/cp_variants.py builds from the cp netlist of commit 9460a92
(doc/runs/pump-gain-attempts-tt.txt). The design before them read 1.262 / 1.369 / 1.461.

- Attempt 1 (design aid): the pump's switch gate drivers MG1 to MG4 at twice their widths. The gain at tt read
  1.229 / 1.281 / 1.182 against 1.249 / 1.302 / 1.423 (doc/runs/pump-gates2x-tt.txt). Not kept alone.
- Attempt 2 (design aid): the detector's output drivers at twice their widths. The gain at tt read
  1.177 / 1.257 / 1.337, but the reset grew to 177.09 ps at tt (doc/runs/pump-pfddrv2x-tt.txt). Not kept.
- Attempts 3 and 4 (design aids): the steering switches MUA, MUB, MDA, MDB at twice and at half their widths.
  The gain at tt read 1.527 / 1.512 / 1.639 and 1.177 / 1.233 / 1.159 (doc/runs/pump-switch2x-tt.txt,
  pump-switchhalf-tt.txt). Not kept.

| Attempt | Variant | What changed | Gain at tt, code 15 | Kept |
|---|---|---|---|---|
| 5 | v1 | each switch pair from one edge: NAND(up, ena) and AOI(kcal, dn ena) split into two inverters against a transmission gate and an inverter, weak cross-coupled inverters on the mid nodes | 1.860 / - / 1.824 | no |
| 6 | v3 | as v1, smaller transmission gates, no cross-coupled inverters | 1.474 / - / 1.409 | no |
| 7 | v2 | as v3, final inverters skewed so that each switch turns on before its partner turns off | 1.182 / - / failed (the bench's slope check read 2.008) | no |
| 8 | v7 | the old gates, an NMOS cascode (4 x W=4) between sn and the main array and one between n2 and the replica array | 1.245 / - / 1.213 (I_cp 83.5 / 86.9 uA) | no |
| 9 | v8 | as v7, cascode 8 x W=4, bias diode L=2 | 1.205 / - / 1.197 (I_cp 89.3 / 89.9 uA) | no |
| 10 | v4 | v3's drivers with v7's cascode | 1.486 / - / 1.299 | no |
| 11 | vC | v8, the steering gates MG1 to MG4 at twice their widths, the PMOS units MPU, MPR, MPD folded (nf=2) | 1.179 / - / 1.066 | no |
| 12 | vD | as vC, the UP gates' pull-ups at 1x and pull-downs at 3x (the PMOS pair overlaps) | 1.097 / - / 1.198 | no |
| 13 | vH | vC, the ib diode under its own cascode and the replica cascode at the main one's density, so the arrays copy ib at the same drain voltage (I_cp 93.4 uA at vdd/2 as before) | 1.162 / 1.173 / 1.077 | yes |
| 14 | vI | vH, UP gates' pull-ups 1.5x and pull-downs 2.5x | 1.110 / 1.109 / 1.185 | no |
| 15 | vJ | vH, UP gates 1x / 3x and the dummy buffer's designed offsets removed (MBA1 W=8, MBB1 W=16) | 1.121 / 1.103 / 1.251 | no |

The one-edge drivers of attempts 5 to 7 added a long delay and broke before they made (upe rose before upeb
fell, so sp rose). Skewing the UP gates (attempts 12, 14, 15) trades 0.4 V against
vdd - 0.4 V: the overlap helps where MUA is a follower and hurts where it is in triode, because there the
current splits between vtune and the dummy node, which the buffer holds a few mV apart. Bypass capacitors on
vbp (2 pF to vdd) and on the cascode bias vcn (0.5 pF) left the slope against skew unchanged, and a pulse
stretcher inside the pump (attempt not listed) failed the bench's slope check, so neither has a record.

For the detector, the width slope near the lock point (the largest of the 5 ps steps within +-15 ps) and the
reset at tt, 0.4 V, with vH's pump, from `CORNER=tt python3 benches/blocks/pump_sweep.py --cp VARIANT
--pfd-variant NAME` (doc/runs/pfd-gain-attempts.txt):

| Variant | Change in pfd.sch | Width slope | Reset (ps) |
|---|---|---|---|
| as before | | 1.116 | 152.1 |
| pB | MU5, MU6, MD5, MD6 W=6 | 1.058 | 170.8 |
| pC | the same at W=10 | 1.046 | 192.6 |
| pG | pB, MU3 / MD3 W=5.2, MR9 W=8 | 1.075 | 163.2 |
| pI (kept) | MU5 / MD5 W=6, MU6 / MD6 W=4, MU3 / MD3 W=5.2, MR9 W=8 | 1.098 | 158.2 |

Wider pull-downs on Y settle it sooner but load X in the reset loop, and the reset grows by about 1.25 from tt to
slow (193.3 ps and a width slope of 1.107 at slow with pI), so pI is as far as reset_max allows.

The detector alone (benches/blocks/pfd_check.py, 15 fF loads) with pI reads:

| Corner | Reset (ps) | Net width at -5 / +5 ps | Power (uW) | Before (reset, net width, power) | Record |
|---|---|---|---|---|---|
| tt | 158.2 | -5.436 / +5.310 | 111.9 | 152.1, -5.483 / +5.370, 98.7 | doc/runs/pfd-gain-tt.txt |
| slow | 200.0 | -5.438 / +5.291 | 104.5 | 192.8, -5.518 / +5.378, 92.2 | doc/runs/pfd-gain-slow.txt |
| fast | 117.5 | -5.567 / +5.446 | 119.8 | 114.4, -5.576 / +5.476, 105.8 | doc/runs/pfd-gain-fast.txt |
| slow and cold (ss, 1.71 V, -40 C) | 207.3 | | | 198.0 | doc/runs/pfd-gain-slowcold.txt |

The block check's own 150 to 200 ps window now fails at slow (200.0 ps) as it already did at fast. reset_max,
judged in the pump bench with the pump's load, reads 197.61 ps at slow. Note that slow and cold, outside the
sign-off corners, goes over 200 ps with pI (207.3 ps in the block check against 198.0 ps before). Reverting
pfd.sch to its state before this change restores that margin and costs about 0.03 of gain (the vH row of the
attempts against the kept design at tt).

## Attempts 16 to 19

These start from the netlists of commit 54995ad. benches/blocks/pump_levers.py writes the variants, and each
figure is at 0.4 V and the lock band's code unless the table says otherwise (doc/runs/pump-levers-attempts.txt).
Attempt 17's figures come from benches/blocks/pfd_ref_current.py.

| Attempt | What changed | Figures | Kept |
|---|---|---|---|
| 16 | MR9 at W=2 and at W=1, so r rises later and the reset grows | gain at fast 1.163 (W=2) and 1.121 (W=1) against 1.272; with W=2 the reset reads 159.4 ps at fast, 243.9 ps at slow and 267.3 ps at slow and cold, and the width slope at fast 1.021 against 1.131 | no |
| 17 | a constant-gm cell (res_xhigh_po, NMOS pair 1:4) as the current of a starved reset delay | 2.19 / 2.18 / 2.46 / 1.57 uA at tt / fast / slow / slow and cold | not built into the pfd |
| 18 | a PMOS cascode MCU (8 x W=4, L=0.35, low-Vt) between MPU and sp, its quarter MCUR in the replica, gate vcp from a diode MVP (W=2, L=2) fed by one ib unit MVN | the sign-off simulations below | no |
| 19 | up = NOR(ut, r) and dn = NOR(dt, r), so that both pulses end on r, and r = NAND(n1 behind two inverters, rstb) | width slope and reset at fast: 1.058 and 142.7 ps (e1), 1.032 and 158.4 ps (e4), 1.064 and 137.1 ps (e5), 1.002 and 215.5 ps (e2); e1 at slow 1.054 and 224.0 ps | no |

Attempt 16 shows where most of the excess at fast comes from. Once Y has settled before r arrives, the detector's
width slope falls from 1.13 to 1.02, and the longer pulse lets the switches settle. A reset lengthened in the gates
grows 1.53 times from fast to slow, though, so reset_max fails at slow long before the gain is met at fast.

A delay set by a current stays flat only if the current falls where the gates are fast. The constant-gm cell of
attempt 17 holds its current within 13 % over tt, fast and slow, but at slow and cold (ss, 1.71 V, -40 C, high
resistance) it drops to 0.72 of its value at fast. That is where the loop's own gates are slowest (207.3 ps), so a
stage starved from this cell would add the most delay where the reset is already over 200 ps. The cell was not put
into the detector.

Attempt 18 was run through the sign-off simulation (30 mismatch samples and the nominal run, records
doc/runs/pump-cascode-fast.txt, pump-cascode-slow.txt, pump-cascode-tt.txt):

| Corner | gain, lock band's code, 0.4 V / vdd/2 / vdd - 0.4 V | gain, lowest code | s0 at vdd - 0.4 V (ps) | static_phase (ps) | pump_matching (%) |
|---|---|---|---|---|---|
| tt | 1.108 / 1.069 / 1.047 (15) | 1.114 / 1.058 / 1.061 (13) | -21.3 (-17.5 before) | -36.4 (-31.9 before) | -1.22 (-0.138 before) |
| slow | 1.138 / 1.170 / 1.081 (14) | 1.163 / 1.153 / 1.114 (12) | -22.7 (-19.4 before) | -40.9 (-36.5 before) | -0.902 (-0.022 before) |
| fast | 1.252 / 1.217 / 1.060 (15) | 1.252 / 1.201 / 1.037 (13) | -28.5 (-24.3 before) | -41.0 (-36.2 before) | -1.264 (-0.34 before) |

The worst gain falls from 1.272 to 1.252 at fast and from 1.189 to 1.170 at slow, and every other row stays met.
The cascode takes MPU's headroom at vdd - 0.4 V, though, so s0 moves there and static_phase and pump_matching lose
a third and a half of their margins at fast. The gain row stays missed either way, so the cascode was not kept.

Attempt 19 takes Y's state out of the end of the pulses only if r arrives well before Y's own reset edge. The
delay ahead of r that this needs lengthens the pulse as in attempt 16, and at a pulse that could fit reset_max at
slow the width slope stays near 1.06 (e1: 142.7 ps at fast, already 224.0 ps at slow).

## The kept design

xschem/cp.sch: the NMOS cascodes MCN (8 x W=4, low-Vt), MCNR (its quarter) and MCI (the ib diode's), biased by
MCP and MCB; MPU, MPR and MPD with nf=2; MG1 to MG4 at twice their widths. xschem/pfd.sch: pI. The sign-off
simulations of the row (30 mismatch samples and the nominal run):

| Corner | s0 at the three points, code of the lock band (ps) | gain, lock band's code | gain, lowest code | deadzone_ok | reset narrow / widest (ps) | static_phase, mean +- 3 sigma (ps) | record |
|---|---|---|---|---|---|---|---|
| tt | -6.2 / -6.5 / -17.5 | 1.131 / 1.118 / 1.064 (15) | 1.147 / 1.094 / 1.035 (13) | 1 | 158.19 / 158.28 | -31.9 to -1.3 | doc/runs/pump-gain-tt.txt |
| slow | -10.2 / -10.3 / -19.4 | 1.178 / 1.143 / 1.131 (14) | 1.189 / 1.158 / 1.066 (12) | 1 | 197.45 / 197.61 | -36.5 to -0.5 | doc/runs/pump-gain-slow.txt |
| fast | -0.9 / -3.7 / -24.3 | 1.272 / 1.224 / 1.064 (15) | 1.272 / 1.211 / 1.033 (13) | 1 | 118.05 / 118.21 | -36.2 to -11.2 | doc/runs/pump-gain-fast.txt |

detector_gain stays missed after the attempts above, with the kept design's 1.147 / 1.189 / 1.272 at tt / slow /
fast (1.461 / 1.39 / 1.63 before). detector_deadzone, reset_max, static_phase, pump_matching, dummy_held,
window_on_vtune and pump_icp_r1 are met at every corner. reset_max has 2.4 ps of margin at slow. The spur bench
at slow reads vtune's line at 0.679 mV and the spur at -69.0 dBc (doc/runs/spur-gain-slow.txt; 0.567 mV and
-72.2 dBc before, doc/runs/spur-slow-fbdiv16.txt). The largest excess is
at 0.4 V and vdd/2, where MUA works as a follower and sp still carries the folded MPU's drains and the two switches'
sources. The cascode of attempt 18 lowered it by 0.02 at fast and slow at the cost above. The lever still untried
is a steering drive whose crossing level follows vtune.
