# vco: KVCO over the whole window needs taps that track the C-V step in temperature and supply

The row kvco_window (every band, self-biased, tt, slow and fast at -40, 27 and 125 C) reads 22.2 % at tt,
22.3 % at slow and 25.5 % at fast against 10 %. At -40 C the slope falls about 30 % from the window's bottom to
its top, and at 125 C it is flat and then drops 15 % over the top one or two intervals.

## Cause

A segment's C-V step sits at vtune = t_i - delta(T), and delta grows about 1.3 mV/K. The taps t1 .. t5 rise only
0.13 to 0.40 mV/K (they are proportional to a reference of +0.4 mV/K at 1.31 V) and t6 rises 0.27 mV/K, so every
step walks down the window by about 0.15 V from -40 C to 125 C.

A second, smaller part comes from the supply. The window is 0.4 V to vdd - 0.4 V, so it is 0.91 V wide at slow and
1.09 V wide at fast, while t1 .. t5 do not move with vdd. In the tank model the same taps give 3.0 to 4.3 % at ff
and ss with 1.8 V, but 5.7 to 7.9 % at tt with 1.71 V and 1.89 V (spread c144 in doc/runs/vco-taps-model.txt). The
spread between the corners comes from the supply and not from the process.

## How the attempts were run

You can size the taps and weights with a tank model (benches/blocks/vco_taps_model.py) and then confirm the
result on the osc bench's staircase (benches/blocks/osc_start_settle.py with a variant netlist whose taps are ideal
B-sources). The model takes the large-signal C-V of a unit segment through its MIM at 0.70 V of differential
swing (benches/blocks/vco_segcv.py). That C-V depends on vtune - t_i alone for segments 1 .. 5 within 0.05 fF
(vtune 0.4, 0.9 and 1.4 V). The model reproduces the bench's slopes within about 3 % and reads the worst deviation
1 to 2.5 points lower than the bench at fast. Bench records are in doc/runs/vco-taps-attempts.txt, model records
in doc/runs/vco-taps-model.txt and stress runs in doc/runs/vco-taps-stress.txt.

Every candidate holds the tank capacitance at vdd/2 and the span of the window at tt and 27 C. Band 8 at tt, 27 C
spans 3.134 to 3.249 GHz (3.191 GHz at vdd/2) for c13, against 3.134 to 3.249 GHz (3.193 GHz) with today's segments.
Three stress bounds are also held. t1 at 1.89 V and -40 C stays at today's 0.419 V or above, for the gate-to-well
pair with vtune at the rail. t5 at 1.89 V and 125 C stays at 1.47 V or below, for gp5 against vss in the mirror
mode. t6 stays at least 20 mV below vdd at 125 C.

## Attempts

| Candidate | Taps (27 C, 1.8 V) | Model, worst | Bench, worst |
|---|---|---|---|
| today | t1 .. t5 +0.13 .. +0.40 mV/K, t6 +0.27 mV/K | 23.5 % | 22.2 / 22.3 / 25.5 % (osc bench) |
| ideal1.3 | today's levels, every tap +1.3 mV/K, today's segments | 19.1 % | 15.5 % (tt 27 C band 8), 20.9 % (fast -40 C band 0) |
| c144 | common +1.44 mV/K, t6 vdd - 0.213 V + 1.52 mV/K, reweighted | 7.6 % | 10.1 % (fast -40 C band 15), 8.7 % (fast 125 C band 15) |
| c13 | common +1.3 mV/K with supply coefficients 0.07 .. 0.58 V/V, t6 vdd - 0.186 V + 1.60 mV/K | 4.6 % | 7.9 %, every point of the grid |
| c13s | t1 +0.97 .. t5 +1.46 mV/K linear in level, supply coefficients 0 .. 0.61 V/V linear, t6 vdd - 0.181 V + 1.64 mV/K | 3.3 % | 6.7 %, every point of the grid |

- ideal1.3 gave the same U shape at -40 C and 125 C, so the temperature part is fixed by the slope alone. The
  bottom segment was too strong and the middle ones too weak.
- c144 reweighted the segments (w = 1.58 / 0.87 / 0.85 / 0.59 / 0.64 / 1.73 in units of 19 um) and searched the
  levels. The four bench points read 6.9 to 10.1 %. What is left is the supply: fast sags in the middle of the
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

## What is left

The schematic is unchanged, because no built reference gives these taps yet. Two parts are needed.

- t1 .. t5 (the string form): the follower's reference rfs = V_EB(QR) + I1 x RX must reach about 1.26 V with
  +1.46 mV/K. A shunt from rfs to vss lowers V_EB's weight, and a larger RX raises the PTAT part. It also needs
  0.61 V/V of supply coefficient, for example a resistor from vdd into rfs. A PTAT current from the rfp mirror
  injected at t1 adds the bottom's slope. Note that the supply coefficient departs from the architecture's
  supply-independent reference. Without it (c144) the fast corner reads 10.1 % on the bench.
- t6 = vdd - 0.18 V + 1.64 mV/K (29 mV below vdd at 125 C, 0.29 V below at -40 C): the divider to vdd - V_EB(QD)
  fixes the ratio of slope to offset near that of V_EB. A pfet current source into t6 has no headroom at 125 C.
  One way is a resistor from vdd to t6 with an nfet sink whose current falls linearly to near zero at about
  140 C, for example a flat current less a PTAT current through a mirror.

The reference must stay under about 1 mW. Today its pfet mirrors draw 390 uA from vdd at tt (0.70 mW, MS2's
350 uA most of it; doc/runs/vco-taps-reference-op.txt), so the new parts have about 0.3 mW. After it is built,
the taps must come back within a few mV about 20 ns after start-up (osc_start_settle.py with TAPS=1). You must
then run the osc bench at the three corners. Ideal B-source taps have no settling, so the bench runs above do not
cover start-up.
