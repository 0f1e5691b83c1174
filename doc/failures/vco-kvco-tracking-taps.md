# vco: KVCO over the whole window needs taps that track the C-V step in temperature and supply

The row kvco_window (every band, self-biased, tt, slow and fast at -40, 27 and 125 C) read 22.2 % at tt,
22.3 % at slow and 25.5 % at fast against 10 % with the staircase started at 20 ns (the runs this study compared
against), and read 24.9 / 24.9 / 26.5 % with the 40 ns start (doc/runs/osc-tt-before-tracking.txt,
osc-slow-before-tracking.txt, osc-fast-before-tracking.txt). At -40 C the slope fell about 30 % from the window's
bottom to its top, and at 125 C it was flat and then dropped 15 % over the top one or two intervals. With the
tracking taps drawn into the schematic it reads 5.6 / 9.8 / 7.6 % (doc/runs/osc-tt.txt, osc-slow.txt,
osc-fast.txt; see "The reference in the schematic" below).

## Cause

A segment's C-V step sits at vtune = t_i - delta(T), and delta grows about 1.3 mV/K. The taps t1 .. t5 rise only
0.18 to 0.53 mV/K and t6 rises 0.27 mV/K (tt, doc/runs/vco-taps-string.txt), so every step walks down the window
by 0.13 to 0.19 V from -40 C to 125 C.

A second, smaller part comes from the supply. The window is 0.4 V to vdd - 0.4 V, so it is 0.91 V wide at slow and
1.09 V wide at fast, while t1 .. t5 move only 0.07 to 0.22 V per volt of vdd. With taps that track the temperature
but not the supply (c144), the tank model gives 3.0 to 4.3 % at ff and ss with 1.8 V, but 5.7 to 7.9 % at tt
with 1.71 V and 1.89 V (spread c144 in doc/runs/vco-taps-model.txt). What is left between the corners comes from
the supply and not from the process.

## How the attempts were run

You can size the taps and weights with a tank model (benches/blocks/vco_taps_model.py) and then confirm the
result on the osc bench's staircase (benches/blocks/osc_start_settle.py with a variant netlist whose taps are ideal
B-sources). The model takes the large-signal C-V of a unit segment through its MIM at 0.70 V of differential
swing (benches/blocks/vco_segcv.py). For segments 1 .. 5 that C-V depends on vtune - t_i alone, within 0.05 fF
at vtune 0.4, 0.9 and 1.4 V wherever the tap is above 0.3 V. With today's taps the model reads 22.7 % at worst,
against 22.2 to 25.5 % on the osc bench. Over the grids below the bench reads 1.7 points below to 3.9 points
above the model, and the largest differences are at band 15 and -40 C. Bench records of the ideal taps are in
doc/runs/vco-taps-attempts.txt, model records in doc/runs/vco-taps-model.txt and their stress runs in
doc/runs/vco-taps-stress.txt.

Every candidate holds the tank capacitance at vdd/2 and the span of the window at tt and 27 C. Band 8 at tt, 27 C
spans 3.134 to 3.249 GHz (3.191 GHz at vdd/2) for c13, against 3.134 to 3.249 GHz (3.193 GHz) with today's segments.
Three stress bounds are also held. t1 at 1.89 V and -40 C stays at today's 0.419 V or above, for the gate-to-well
pair with vtune at the rail. t5 at 1.89 V and 125 C stays at 1.47 V or below, for gp5 against vss in the mirror
mode. t6 stays at least 20 mV below vdd at 125 C.

## Attempts

| Candidate | Taps (27 C, 1.8 V) | Model, worst | Bench, worst |
|---|---|---|---|
| today | t1 .. t5 +0.18 .. +0.53 mV/K, t6 +0.27 mV/K | 22.7 % | 22.2 / 22.3 / 25.5 % (osc bench, 20 ns start) |
| ideal13 | today's levels, every tap +1.3 mV/K, today's segments | 21.1 % | 15.5 to 20.9 % (four points) |
| c144 | common +1.44 mV/K, t6 vdd - 0.213 V + 1.52 mV/K, reweighted | 7.6 % | 10.1 % (fast -40 C band 15), 8.7 % (fast 125 C band 15) |
| c13 | common +1.3 mV/K with supply coefficients 0.07 .. 0.58 V/V, t6 vdd - 0.186 V + 1.60 mV/K | 4.6 % | 7.9 %, every point of the grid |
| c13s | t1 +0.97 .. t5 +1.46 mV/K linear in level, supply coefficients 0 .. 0.61 V/V linear, t6 vdd - 0.181 V + 1.64 mV/K | 3.3 % | 6.7 %, every point of the grid |
| string | c13s's t1 .. t5 built in the netlist (below), t6 ideal, segments refitted | 4.2 % (c13r) | 7.6 %, every point of the grid |

- ideal13 gave a U shape at every temperature (tt, -40 C, band 0: 188 176 162 153 144 148 161 165 MHz/V), so
  the slope alone fixes the temperature part. The bottom segment was too strong and the middle ones too weak.
- c144 reweighted the segments (w = 1.58 / 0.87 / 0.85 / 0.59 / 0.64 / 1.73 in units of 19 um) and searched the
  levels. The four bench points read 5.2 to 10.1 %. What is left is the supply: fast sags in the middle of the
  window and slow rises there.
- c13 let t2 .. t5 follow the window by part of the supply's change. On the full grid (bands 0, 8 and 15 at tt,
  slow and fast, at -40, 27 and 125 C) it reads 2.0 to 7.9 %, worst at fast 125 C band 0.
- c13s is the form a string can give. t5 comes from a follower whose slope and supply coefficient are set at the
  reference, t1 is raised by an injected current, and the taps between are linear in level. On the full grid it
  reads 1.3 to 6.7 %, worst at slow -40 C band 15.
- Held at today's +0.27 mV/K, t6 limits the model to 9.6 % even with c13's other freedoms (the fit with --s6 0.27).
  t6 must rise about 1.6 mV/K.

Stress with ideal taps (vco_variant.py, both modes, the vdd rail) was run at fast (-40 C) and at ff, 1.89 V, 125 C.
c13 reads 1.911 V (vtune to gp1, mirror mode) and 1.898 V (gp5 to vss). c13s reads 1.893 V and 1.895 V. The worst at
the hot crossing is b3 to ba3 at 1.907 V, which the taps do not change. The 1.71 V crossings and the slow corner
were not run with these variants.

## Segment weights and taps for c13s

| Segment | Weight (x 19 um) | W / nf | MIM side (um) | Tap at 27 C, 1.8 V | Slope (mV/K) | Supply coefficient (V/V) |
|---|---|---|---|---|---|---|
| M21 / M91 | 1.754 | 33.32 / 17 | 17.74 | t1 0.502 V | +0.97 | 0 |
| M22 / M92 | 0.665 | 12.64 / 6 | 10.93 | t2 0.662 V | +1.08 | 0.13 |
| M23 / M93 | 0.537 | 10.21 / 5 | 9.82 | t3 0.938 V | +1.25 | 0.35 |
| M24 / M94 | 1.075 | 20.42 / 10 | 13.89 | t4 1.115 V | +1.37 | 0.50 |
| M25 / M95 | 0.414 | 7.86 / 4 | 8.62 | t5 1.261 V | +1.46 | 0.61 |
| M26 / M96 | 1.788 | 33.98 / 17 | 17.92 | t6 vdd - 0.181 V | +1.64 | 1 |

## The string form in the netlist

t1 .. t5 of the string form were built in a netlist variant (benches/blocks/vco_taps_string.py writes it; the
schematic is not changed). RX and QR go. A shunt RS (W=0.35, L=51.67) from rfs to vss and RG (W=0.35, L=56.54)
from vdd to rfs set rfs, and so the follower's t5, to about 0.48 vdd plus the PTAT part of I1 x (RS || RG). MS3
(W=141, L=2, a copy of MS1 on rfp, 78 uA at tt) injects a PTAT current at t1. The string keeps its W=2.85 and
total length and is re-proportioned (R2 .. R6 L = 15.33, 18.25, 28.40, 16.51, 26.51). t6 stays an ideal
B-source. The segment weights (in the script) were refitted to these taps with the tank model.

| Corner | t1 .. t5 at 27 C, 1.8 V | Slopes (mV/K) | Supply coefficients (V/V) |
|---|---|---|---|
| tt | 0.503 0.667 0.939 1.119 1.271 V | 1.12 1.19 1.32 1.40 1.47 | 0.20 0.29 0.43 0.52 0.60 |
| slow | 0.495 0.658 0.929 1.108 1.260 V | 1.11 1.19 1.31 1.39 1.45 | 0.20 0.29 0.42 0.51 0.59 |
| fast | 0.511 0.675 0.949 1.130 1.283 V | 1.12 1.20 1.34 1.43 1.51 | 0.20 0.29 0.43 0.52 0.60 |

The model reads 4.2 % with the tt taps at every corner (c13r). The bench figures, stress and settling are in
doc/runs/vco-taps-string.txt.

- On the full grid the osc bench's staircase reads 2.3 to 7.6 %, worst at slow -40 C band 15.
- Stress reads 1.890 V at fast (sbb, not a varactor; gp1 to vtune is below it because t1 sits at 0.45 V there).
  At ff, 1.89 V, 125 C, gp5 to vss reads 1.914 V in the mirror mode (t5 is 1.485 V there). At ss, 1.71 V, 125 C
  it reads 1.710 V.
- After start-up at slow, 125 C, band 0, t1 is 31 mV low 20 ns after the start and 8 mV low at 30 ns. The
  committed netlist is 48 mV low at 20 ns at the same point, so the string form settles no worse than today.
  Neither meets a few mV at 20 ns. The first window point's gates lag 65 mV in the variant and 93 mV in the
  committed netlist, and the staircase reads 5.4 % and 15.8 %.
- The pfet mirrors draw 469 uA at tt with MS3 (0.84 mW), RG about 8 uA more (estimated from the node's
  currents, not measured).

## The whole reference in the netlist

With --t6 the same script replaces QD, MZ, RA and RB by a t6 circuit. V_EB of a second pnp (QR2, biased by MSA
from rfp) is copied onto RC by a replica follower (MR2 with MB2, MF2 with MSF, as MR and MF
do for t5), which gives a CTAT current. MF2's drain current (MSF's current less RC's) is mirrored (MND, MNM) and
taken from MSQ's PTAT current at d2, so the diode MNE carries RC's current less a PTAT part. MN6 copies it and
sinks it through RA6 from vdd. Records are in doc/runs/vco-taps-full.txt.

vdd - t6 bends, while the wanted line is 0.29 / 0.18 / 0.02 V at -40 / 27 / 125 C. The first tune (RC L=30.97,
MSQ W=20.54, RA6 L=55.49) matched 27 C and the end-to-end slope. The second tune (RC L=26.90, MSQ W=17.81, RA6
L=62.09, in the script) matches 27 C and 125 C and leaves -40 C 70 mV high.

| Tune, corner | vdd - t6 at -40 / 27 / 125 C | t6's supply coefficient |
|---|---|---|
| first, tt | 0.346 / 0.180 / 0.075 V | 1.05 V/V |
| second, tt | 0.361 / 0.180 / 0.035 V | 1.08 V/V |
| second, slow | 0.351 / 0.185 / 0.034 V | 1.07 V/V |
| second, fast | 0.371 / 0.188 / 0.043 V | 1.08 V/V |

- With the first tune the full grid reads 3.5 to 11.8 %. It misses at 125 C: 10.5 % at tt band 0, 10.1 % at tt
  band 8 and 11.8 % at slow band 0, because t6 sits 55 mV low there. Every -40 C and 27 C point reads 7.7 % or
  less.
- With the second tune, four points read 9.8 % (slow 125 C band 0), 8.0 % and 8.4 % (tt 125 C bands 0 and 8)
  and 6.8 % (slow -40 C band 15). The rest of the grid was not run.
- Stress at ff, 1.89 V, 125 C in the mirror mode reads 1.977 V (first tune, gp5 to vss) and 1.950 V / 1.951 V
  (second tune, gp5 to vss and t6 to vss), against 1.914 V with the ideal t6. The mirror mode's swing there
  grows from 0.82 .. 0.93 V to 0.91 .. 1.06 V (the cause was not looked into), and t6 itself reaches 1.951 V,
  61 mV above vdd, so it carries ripple. At fast (-40 C) the stress reads 1.890 V.
- t6 settles slowly, because RA6 with CT gives a time constant of tens of ns. At fast, -40 C, band 0 (first
  tune) t6 is 88 mV below its operating point of 1.533 V at 20 ns, 51 mV below at 30 ns and 17 mV above at 50 ns.
- The pfet mirrors draw 530 uA at tt with the first tune and 529 uA with the second (0.95 mW), with RG and RA6
  on top.

## The reference in the schematic

The whole reference is now drawn in xschem/vco.sch, and the netlist that `make netlist` writes matches the variant
that benches/blocks/vco_taps_string.py --t6 wrote for attempt A below, device for device and value for value
(checked by a sorted comparison of the two netlists). RX, QR, QD, MZ, RA and RB are gone and CT stays on t6. The
block records are in doc/runs/vco-taps-t6-sink.txt, the osc bench's in doc/runs/osc-tt.txt, osc-slow.txt and
osc-fast.txt.

In the variant that the earlier tunes used, MSF, MF2 and RC shared the node f2 with the amplitude loop's mirror
(M75, M76, M77, M15, M17). The t6 circuit was therefore tuned with that mirror's diode in it, and the mirror
mode's larger swing at ff, 1.89 V, 125 C came from the same short. With the node renamed (f6) and nothing else
changed, vdd - t6 reads 0.483 / 0.373 / 0.007 V at tt, so the t6 circuit had to be tuned again.

| Attempt | Change | t6 at 20 ns after the start (fast, -40 C, band 0) | Osc bench, kvco_window at tt / slow / fast |
|---|---|---|---|
| A | t6 retuned, RA6 at 5 kOhm, MS2 cut to 480 | 19 mV low | 6.2 / 11.5 / 8.2 % |
| B | as A, RA6 at 2.5 kOhm (MN6 at 8 x MNE) | 7 mV low | 5.6 / 9.8 / 7.6 % |

- Attempt A fitted RC, MSQ and RA6 (benches/blocks/vco_t6_fit.py, doc/runs/vco-t6-fit.txt) to the line vdd -
  0.1804 V + 1.64 mV/K at -40, 27 and 125 C (tt). MSF went to W=80 so that MF2 still carries current at -40 C,
  which removes the bend (at tt vdd - t6 reads 0.248 V at -10 C and 0.097 V at 75 C, against 0.241 V and 0.102 V
  on the line). RC went to W=1.41 like RA6 and the bias's R0, so that the ratio of RA6 to RC and the PTAT share
  both follow the resistor corner. With RC at W=0.35, slow and fast sat 34 and 28 mV off tt at 27 C, and fast's t6
  came within 5 mV of vdd at 125 C. With W=1.41 they sit 20 mV and 15 mV off tt. MS2 went from 640 to 480
  and MF from 304 to 200, so t5 moves by 3 mV and +0.06 mV/K (doc/runs/vco-taps-string.txt against
  vco-taps-t6-sink.txt).
- Attempt A met every osc row at tt and fast, but kvco_window read 11.5 % at slow, -40 C, band 15
  (doc/runs/osc-tt-sink5k.txt, osc-slow-sink5k.txt, osc-fast-sink5k.txt). At that point, t6 with an ideal source
  reads 7.4 % and the drawn t6 reads 11.4 %. The cause is the staircase itself. As vtune rises at about 25 mV/ns
  on average, segment 6's gate-to-well capacitance drives a current through R16 and R26 into t6, and t6 rises by
  that current times RA6. Over the staircase t6 climbed from 1.426 V to 1.456 V (26 mV above its operating point),
  while the ideal tap stayed at 1.420 V. A 40 x 40 um CT in place of 20 x 20 read 9.9 %, and RA6 at 2.5 kOhm read
  7.7 %.
- Attempt B halves RA6 (W=1.41, L=9.69) and doubles MN6 (W=32), refitted to the same line. Every osc row is met at
  tt, slow and fast, except fallback_startup at slow (1.069 against 1.2), which missed before this work too
  (1.073, doc/runs/osc-slow-before-tracking.txt).

| Corner | kvco_window | kvco_flat | stress | stress_crossings | swing | startup_margin | range | overlap |
|---|---|---|---|---|---|---|---|---|
| tt | 5.59 % | 2.43 % | 1.820 V | 1.903 V | 0.719 V | 1.69 | 2.900 to 3.610 GHz | 55.8 % |
| slow | 9.78 % | 0.87 % | 1.728 V | 1.901 V | 0.652 V | 1.30 | 2.741 to 3.426 GHz | 43.2 % |
| fast | 7.55 % | 6.37 % | 1.915 V | 1.920 V | 0.669 V | 2.06 | 3.076 to 3.815 GHz | 64.8 % |

- The worst kvco_window point is still slow, -40 C, band 15 (9.78 %), where the swing is lowest (about 0.49 V) and
  the segments' bumps show most. The block run of the drawn schematic reads 9.6 % there. t6 sits 10 mV above the
  line there (1.430 V against 1.420 V), and the 2.5 kOhm trial above, whose t6 sat 17 mV lower because it was not
  refitted, read 7.7 %. So that point gains from a lower t6 at slow, -40 C.
- Stress at ff, 1.89 V, 125 C in the mirror mode reads 1.921 V with attempt A (gp5 to vss, band 0, swing 0.82 ..
  0.92 V, the block run), against 1.950 V before. The osc bench's crossings read 1.920 V at fast with attempt B.
- t6 settles faster but not within a few mV in 20 ns everywhere. At 20 ns after the start t6 is 7 mV low at fast,
  -40 C, band 0 and 23 mV low at slow, 125 C, band 0. There the gates themselves lag through the 10 kOhm gate
  resistors (gp6 is 35 mV below t6), so a smaller RA6 no longer helps. The osc bench starts its staircase at 40
  ns.
- The vco_mm bench at tt (30 mismatch samples) meets its four rows: tail sigma/mean 0.025, swing 0.639 V
  (the row's 3-sigma figure, at least 0.63 V), start-up margin 1.64 and the mirror's 1.38 (doc/runs/vco-mm-tt-tracking.txt). Slow and fast were not
  run with this reference.
- Power at tt (doc/runs/vco-taps-reference-op.txt): the pfet mirrors draw 465 uA and MN6 sinks 72 uA through RA6,
  536 uA or 0.97 mW in all (RG not counted). The second tune's variant drew 529 uA in its mirrors. MS2 saves 87
  uA, but the lower RA6 needs most of it back. The whole circuit draws 9.866 mA against 9.822 mA with the
  schematic before this work.

## What is left

- Power. The reference draws about 0.97 mW at tt. A smaller core (RC, MSF, MSQ and MSA scaled down, MN6 at a
  larger ratio) or a pnp-free t6 was not tried.
- The supply coefficient of t1 .. t5 (0.2 to 0.6 V/V) departs from the architecture's supply-independent
  reference, and t6 follows vdd at 1.08 V/V.
- t6 still lags 23 mV 20 ns after the start at slow, 125 C, through the gate resistors, and a fast vtune ramp
  lifts it by the gates' current times RA6 (at slow, -40 C, band 15 it climbs 15 mV over the staircase, against 26
  mV with 5 kOhm).
- Margin at slow, -40 C, band 15 (9.78 % against 10 %). A t6 that sits lower at slow and cold would help there
  (see above). It was not tried on the osc bench.
