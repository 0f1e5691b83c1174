# cp: replica servo out of range at low vtune (rows pump_mismatch, pump_matching)

The replica servo sets the UP arrays' gate vbp so that the replica's UP current equals its DN current with the
replica's mid node at vtune. It is an NMOS and a PMOS OTA side by side, their outputs joined on vbp, with the
diode MPD as the load. The rows ask UP and DN within +-2 % from 0.4 V to vdd - 0.4 V at codes 12 to 18, at every
corner and at -40, 27 and 125 C.

You can reproduce every figure below with the servo scan, which runs bias + cp as the model bench's pump deck
does and prints, for each code and vtune in 0.1 V steps, UP alone, DN alone, the net current with both on, the
idle current into vtune, and the mid node against vtune:

    CORNER=ff,1.89,125,low,low python3 benches/blocks/cp_servo.py --codes 12-18 --step 0.1

## The first cut

At ff, 1.89 V, 125 C the mid node sat 200 mV and more above vtune at 0.4 V, and the mismatch was +2.93 % with
both on and +3.79 % UP alone minus DN alone at code 17, +3.69 % and +4.90 % at code 12 (doc/runs/cp-servo-base.txt,
the scan on commit 1860018's netlists).

- Cause 1, headroom: the PMOS pair's output MSB2 drove vbp directly. At ff and 125 C vbp is about 0.85 V, while
  the pair's source sits only about 0.47 V above vtune, so with vtune below 0.6 V MSB2 had no drain voltage left.
  Its current fell to MSB1's side, whose mirror MSB4 pulled vbp the wrong way, and the NMOS pair's tail is starved
  at 0.4 V. The servo ran out of range exactly where the DN array's current falls off.
- Cause 2, a leak: the hold switch MHP (pfet_01v8, L=0.15, W=16) leaks 987 nA from vdd into vtune at ff,
  125 C with vtune at 0.4 V, and 95 nA at 1.49 V (idle_nA in the same record). The model bench reads it as a positive net current with both
  on, and the pump bench's UP alone minus DN alone counts it twice. At code 12 that is 1.2 % and 2.4 %.

## Attempts

1. Folded output for the PMOS pair (xschem/cp.sch, MSB6 to MSB9): each drain into an NMOS diode, MSB4 sinks the
   first current from vbp and a PMOS mirror sources the second, so the pair's drains no longer sit on vbp. The
   mid node came to within about 25 mV of vtune at 0.4 V, but a mismatch above 2 % remained UP alone minus DN
   alone at code 12 (design-aid scans, not kept). Raising the output mirrors to a gain of 2, then the tail to two
   units, the pair to W=16 and the diodes to low-Vt W=8 brought the mid node within 7 mV of vtune and left the
   mismatch where it was. An operating point at code 12, 0.4 V showed the idle current, which led to cause 2.
2. The hold switch MHP at L=0.35, W=40, about the first cut's on resistance: its leak falls to about 10 pA. With
   attempt 1, the scan reads at most 1.11 % at any of the nine crossings of ss, tt, ff with -40, 27 and 125 C,
   codes 12 to 18, 0.4 V to vdd - 0.4 V, both ways (doc/runs/cp-servo-scan.txt). The worst points are now at
   vdd - 0.4 V and cold (-1.11 % at ss, -40 C). The model bench's pump deck (benches/blocks/model_pump.py)
   reads -0.22 / -0.24 / -0.25 % at fast 125 C, codes 16 / 17 / 18, against 2.93 % before
   (doc/runs/model-pump-mismatch.txt), and the model bench itself at fast 125 C, KCAL's code 17, reads
   pump_mismatch 0.238 % (doc/runs/model-fast-125-servo.txt).

The pump bench's own rows at tt, slow and fast, with these changes, are in doc/runs/pump-fbdiv16-*.txt.

## Cost and side effects

At tt the pump draws 720.8 uW static against the first cut's 668.8 uW (power_uw_static in doc/runs/cp-tt-folded.txt
and doc/runs/cp-tt.txt): the second tail unit and the folded branches. The hold level moved closer to vdd/2 (-1.7 mV
from 0.4 V against -7.2 mV, hold_final_minus_half_mv in the same records). The window comparators' trip points are unchanged (1.297 V and
0.499 V at tt).

With en low the pump's leak into vtune at ff, 1.71 V, 125 C falls from 358 nA (doc/runs/crossings-pfd-cp.txt) to
0.21 nA (leak_en0_na_worst in doc/runs/cp-ff171-125-folded.txt): that leak too was MHP's, not the low-Vt steering
switches'.
