# cp: the calibration hold level

With hold = 1 and en = 1 the pump steers its DN current (code x ib) into vtune against the hold divider, so vtune
sits code x ib x 5 kOhm below vdd/2 (level B); with en = 0 it stays at vdd/2 (level A). The detector is held reset
by hold, so dn = 0 and dnb = 1 throughout, and the DN drivers (dne = NOR(dnb, enab), dneb = NAND(dn, ena)) keep
the current in the dummy whatever the enable is. A change of the enable decode alone cannot steer it.

## Steering the DN current in calibration

The pump bench at tt (`CORNER=tt python3 benches/pump.py`, code 15) read 5.39 / 3.26 / 1.14 ps at vtune = 0.4 /
0.9 / 1.4 V before the change (the nominal row of the committed tt record). Each try below was one such run; only
the last is kept as a record.

| Try | Circuit | Phase error at 0.4 / 0.9 / 1.4 V (ps) |
| --- | --- | --- |
| 1 | An NMOS switch (gate kcalb) between the DN array's drains and sn, and a switch from the array's drains to vtune (gate kcal); its 1/4 copy in the replica leg | 0.06 / -7.80 / -10.33 |
| 2 | A switch in series with each DN steering switch's drain (MDA always on, MDB's off in calibration), the array left on sn, a switch from sn to vtune (gate kcal) | 4.60 / -4.01 / -16.85 |
| 3 | Footer (W=8) under dne's pull-down and header (W=16) over dneb's pull-up, off in calibration; a W=1 device pulls each gate to its calibration level | 6.25 / 1.93 / -2.28 |
| 3a | As 3, footer W=4, header W=8 | 7.37 / 2.68 / -1.50 |
| 3b | As 3, footer W=16, header W=32 | 5.75 / 1.58 / -2.64 |
| 4 | As 3, the two pulling devices at the minimum width (0.42) | 6.36 / 3.04 / -0.15 |

Try 1 took the DN array's drain capacitance off sn behind 80 Ohm, so sn swung further at each hand-over and
the recharge was split differently between vtune and the dummy. Try 2 left a node between each steering switch
and vtune; near vdd - 0.4 V the always-on series switch works as a cascode and that node swings at each pulse.
Both changed the charge that the buffer's designed offsets cancel. Try 4 is the schematic: the footer and header
are static (gates at a rail outside calibration) and the steering currents take the same path as before. The
shift left is +1.0 / -0.2 / -1.3 ps. The UP and DN currents and their mismatch are unchanged (doc/runs/pump-tt-kcal.txt).

## dV over the corners

The hold bench (`python3 benches/blocks/cp_hold_level.py`, doc/runs/cp-hold-level.txt) reads dV = 251.8 mV at
tt, 27 C, code 8. At slow it reads 242.3 mV at -40 C (-3.75 %) and 246.0 mV at 125 C (-2.27 %), so both lie outside the
+-2 % aimed at for dV (KCAL's budget is +-2.5 % on KVCO). Every other point is within -1.8 % and +1.6 %. The bench prints the parts of dV = I_dn x R_th.

| Part | tt 27 C | slow -40 C | fast -40 C |
| --- | --- | --- | --- |
| ib_cp x R_hold (one 10 kOhm leg), mV | 62.03 | 60.27 (-2.84 %) | 63.09 (+1.71 %) |
| I_dn / (code x ib_cp) - 1 | -0.46 % | -1.32 % | -0.40 % |
| R_th / (R_hold / 2) - 1 (switches) | +1.9 % | +1.8 % | +1.8 % |

Most of the spread is the bias block's ib_cp x R product, which falls 2.8 % at slow and -40 C (1.71 V) and rises
1.7 % at fast and -40 C (1.89 V). The hold switches were widened (MHP W=8 to 16, MHN W=3 to 6), so their share of
R_th is 1.9 % with a spread of about 0.2 %. The mirror error comes from the DN array's drain at level B (about
0.6 V at slow) against its diode (0.73 V at slow and -40 C). The remaining miss can't be closed inside the pump
without a compensation fitted to the bias block's supply dependence. It stays open as a listed miss (pending row cp-hold-level).
