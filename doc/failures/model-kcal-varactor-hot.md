# Model: KCAL's code at 125 C

## What was seen

The model bench was switched from ICP_TABLE's pump code to KCAL's, with KCAL_NUM = 1037 (the architecture's
rule, 1620 / 1.5625 MHz/V a count). The cold and room points stayed inside the loop rows (2.25 to 3.18 MHz), but
every 125 C point ran over the upper bound: 3.68 MHz at tt, 3.71 MHz with 1.33 dB of peaking at slow and 3.72 MHz
at fast (run record model-kcal-1037-first.txt).

## Cause

At 125 C the varactor's slope rises across the vtune span where the bands lock. At slow 125 C, band 4's local
KVCO is 93 MHz/V at 0.65 V and 126 MHz/V at 1.05 V, and its lock points cover that whole span. KCAL counts at
vdd/2 and vdd/2 - dV (0.61 and 0.86 V), so it reads 96 MHz/V, near the bottom of that range. One code a band
can't follow a slope that moves by a third over the band's own lock points.

The share is plain when you take the code without quantisation (model-kcal-spread.txt). Set from the same two-level
secant, the bandwidth inside one 125 C point spans 1.38 to 1.44 : 1 (1.13 to 1.18 : 1 at 27 and -40 C). Set from
the local slope at each lock point, it would span 1.01 to 1.05 : 1. The count's phase (delta can move by one), the
code's rounding and the reference's ±2.5 % widen each point's span by a further 4 to 12 %. Level B's place moves
with I_unit R1 (0.241 to 0.255 V over the nine points), but this cancels in the loop gain, because the code scales
as 1 / (KVCO I_unit R_hold) and the hold divider is the same res_high_po as R1.

## Fix

KCAL_NUM was swept from 900 to 1040 over the nine parameter sets of the first run (model-kcal-num-sweep.txt).
Every loop row holds from 935 to 970, and 945 leaves the widest margin to both bandwidth bounds (2.07 and
3.34 MHz on those sets) with the lowest peaking (1.04 dB). KCAL_NUM is therefore 945, and the logic must use the
same constant. Run again with it, the nine points read 2.07 to 3.34 MHz and at most 1.04 dB of peaking
(model-kcal-<corner>_temp_<T>.txt).

This meets the rows, not the tighter aim of 2.2 to 3.2 MHz and at most 1 dB. The nine points span about 1.6 : 1
against the aim's 1.45 : 1, and a different KCAL_NUM only shifts that span. Even an unquantised code from the
secant would leave 2.10 to 3.19 MHz over the nine points, or 1.52 : 1. Closing the gap needs a flatter
varactor slope at 125 C from about 0.6 to 1.1 V, which is the oscillator's tap network.

## On the vco with settled taps

The taps were then made to settle after the tank starts, and the osc bench now reads each curve on settled taps
(doc/failures/vco-tap-settle.md). The slope no longer rises at 125 C across the lock points as above; instead it
falls at -40 C from the window's bottom to its top. With KCAL_NUM 945 the nine model points read 1.86 to 2.83 MHz:
bw_low missed at fast -40 C (1.86 MHz), tt -40 C (1.94 MHz) and fast 27 C (1.93 MHz), peaking at most 1.10 dB
(signoff sim ... model at each point). The sweep over those nine parameter sets
(doc/runs/model-kcal-num-sweep-settled.txt) meets every loop row from 1000 to 1140, and 1060 to 1070 reads 2.18 to
3.14 MHz with at most 1.01 dB. KCAL_NUM is now 1065, in the logic and the model alike (tests/model/test_kcal.py
holds them equal).
