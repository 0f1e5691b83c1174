# divbuf: quadrature under mismatch on the drawn block's extraction

The locked row (quad.error_deg, mean + 3 sigma of 30 mismatch samples, at most 5 deg, at tt, slow and fast) judged
on the extraction of layout/divbuf.tcl missed at every corner: tt 6.06 deg (mean 2.48, sigma 1.20), slow 5.88,
fast 6.06 (`doc/runs/divbuf-quadmm-0.txt`), with a nominal extracted error of 0.32 deg: mismatch set the figure.
Still missed after the resizing below: 5.51 deg at tt and 5.85 at fast (attempt 2, the sizes left in place);
slow not rerun.

On the sign-off's own netlist (layout/extract.tcl and layout/pex_merge.py: the same extraction with each device's
fingers merged into one instance, doc/failures/divbuf-extraction-runtime.md) the same drawing reads 4.992 deg at tt
(met), 5.017 at slow and 5.007 at fast (missed), in `signoff run signoff/divbuf.toml` of CI's run on a clean clone
(record doc/runs/signoff-divbuf/). The two differ only in their mismatch draws (the merged netlist draws each device
once for its whole width, Magic's draws each finger, so one seed gives other samples); with 30 samples the mean +
3 sigma figure is known to about +-0.5 deg, so the row stands at its limit either way. Status: open, the best
figure 4.992 / 5.017 / 5.007 deg.

Held back: in the same CI run the loop, with this drawing's extraction (and the vco's settling change), read divbuf
dead or miscounting at slow -40 C in the model bench (32 fbclk edges for 37), a point never run on the resized
buffers before; the project went back to the first drawing and its sizes (doc/failures/divbuf-extraction-in-loop.md).
The sizes of attempt 2 are in this note and in the commit history (4df1aee) for the next try.

## Cause (which devices)

Nominal runs of the quad bench at tt on the extraction, with a 10 mV source in series with the gates of one group
of extracted devices at a time (slice a for ph0, and the master latch), give each group's shift of its phase's
rising edge; times the group's sigma from the kit's mismatch model (delvto sigma = A/sqrt(W L) per extracted
finger, A = 3.36 mV um for nfet_01v8 times the kit's short-channel factors, 5.46 for nfet_01v8_lvt, 5.86 for
pfet_01v8) that gives each group's share (`doc/runs/divbuf-quadmm-sensitivity.txt`, part 1):

| group (as drawn before) | sigma | rising-edge shift | share, 1 sigma |
|---|---|---|---|
| MN2, inv2's n (LVT 2/0.15, two 1 um fingers) | 10.0 mV | 0.076 deg/mV | 0.76 deg |
| MP1, inv1's p (7/0.15) | 5.7 mV | 0.117 deg/mV | 0.67 deg |
| MIP against MIN (4/0.15 each) | 11.2 mV | 0.041 deg/mV | 0.46 deg |
| MC1 against MC2, and MC3 against MC4 (clock pairs, kept) | 5.9 mV | 0.084 deg/mV | 0.49 deg each latch |
| MT, MN1, MP3, MTM against MTS, each RM or RS, MD pair | | | 0.18, 0.16, 0.12, 0.14, 0.14, 0.09 deg |
| MP2, RLP, MH | | | 0.06 deg or less |

A phase's rising edge is y rising (MP1), then z falling (MN2), then ph rising (MP3): the small devices on that
path, slowed by the extraction's loads, set most of it. Summed, about 1.15 deg a slice and 0.77 deg from the two
latches, so about 1.8 deg on one spacing (each spacing takes two slices): the run's spacings spread 1.79 to 1.91
deg (sigma), and the largest |spacing - 90| of four has mean 2.5, sigma 1.2. The slope into inv1 is not the lever:
25 % more buffer tail current left MP1's shift where it was (part 2, "tail"); nor is MN2's width alone (its shift
per mV stays 0.073 to 0.078 deg at 4 um, parts 2 and 4, as a shift of inv2's trip point timed by y's slope would).

## Fix (the same sizes in xschem/divbuf.sch and layout/divbuf.tcl)

- MIP/MIN 4/0.15 -> 4/0.3: 11.2 -> 6.2 mV between the two.
- inv2 p4/n2 -> p9/n4: MN2 (two 2 um LVT fingers) 10.0 -> 7.0 mV. inv2's p/n sets the duty: n4 with p4 gave 57 %
  (part 2, "mn2w"); p9 (two 4.5 um fingers) is the widest the drawn PMOS row takes (4.6 breaks m1 spacing).
- inv1 p7/n6.65 (two fingers) -> p10/n10.5 (four fingers each, drains joined by a track): MP1 5.7 -> 4.8 mV and
  0.117 -> 0.105 deg/mV (part 4); n10.5 rather than n9.5 for the duty (part 3).
- Unchanged: the clock side (XCP, XCN, RBP, RBN, the replica, MC1..MC4), the tails, loads, inv3, the taps.
- Cost: power 7.39 -> 8.03 mW at tt (inv1's self-bias current), stress 1.840 -> 1.846 V at tt, 1.933 V at fast
  (nominal, `doc/runs/divbuf-quadmm-2-nominal.txt`); DRC, LVS clean (`doc/runs/divbuf-quadmm-checks.txt`).

## Attempts (quad bench on the extraction; tt unless said)

1. MIP/MIN 4/0.3, inv1 p10/n9.5, inv2 p8/n4, drawn, DRC and LVS clean: stopped after 3 of 10 samples (1.65, 1.76,
   2.25 deg) because the duty came out 51.0 to 52.2 % (`doc/runs/divbuf-quadmm-1.txt`); nominal duty 51.7 %
   (sensitivity part 3, "d1"), against 50.4 % before.
2. As 1 with inv2 p9 and inv1 n10.5 (the sizes left in place): 30 samples, 5.51 deg (mean 2.27, sigma 1.08;
   spacings' sigma 1.48 to 1.89 deg); duty 49.34 % (mean - 3 sigma) to 51.22 % (mean + 3 sigma), before 49.17 to
   51.48; power 8.02 mW mean; stress 1.848 V (`doc/runs/divbuf-quadmm-2.txt`). Nominal 0.32 / 0.12 / 0.60 deg
   at tt / slow / fast, duty 50.28 to 50.36 / 50.53 to 50.56 / 49.96 to 50.01 %.
3. As 2 with MIP/MIN 4/0.5 (4.3 mV between the two; drawn as copies, DRC and LVS clean): a 10-sample screen,
   5.15 deg (mean 1.87, sigma 1.09), duty 49.86 to 51.34 % (mean -/+ 3 sigma), power 8.02 mW
   (`doc/runs/divbuf-quadmm-3.txt`). The first 10 samples of attempt 2 alone read 6.21 deg (mean 2.62, sigma
   1.20): ten samples cannot tell the two apart (the extractions differ in device order, so the samples are not
   paired), and the pair was a 0.31 deg share of about 1.4 on a spacing; the duty moved up 0.25 %, toward the slow
   corner's upper limit. Not kept: the sizes of attempt 2 stay in place.
4. Attempt 2's sizes at fast, 30 samples: 5.85 deg (mean 2.24, sigma 1.20; before 6.06), duty 49.05 to 50.86 %
   (mean -/+ 3 sigma), power 9.08 mW mean, stress 1.936 V at most (`doc/runs/divbuf-quadmm-2-fast.txt`). Slow
   not rerun (before 5.88 deg).

5. The loop on the extraction (next step), the first drawing's sizes with inv3's NMOS at W 6.6 to bring the duty
   back to the middle (doc/failures/divbuf-duty-extraction.md): 5.20 / 5.13 / 5.35 deg at tt / slow / fast, 30
   samples each (signoff run signoff/divbuf.toml, doc/runs/signoff-divbuf/values.csv; the loop's quad bench draws
   the same samples, doc/runs/quad-slow-extracted.txt, quad-fast-extracted.txt), against 5.34 / 4.97 / 5.96 with
   inv3's NMOS at W 6: not a fix for the row, a side effect of the duty's; the row stays open at its limit.

## What is left

On the drawing of attempt 2 the shares are MN2 0.55, MP1 0.50, the pair 0.31 deg a slice (part 4), and the two
clock pairs (kept as they are: the tank's load must not move) about 0.69 deg on each spacing. Wider devices alone
buy little more: every width added on y slows y, which takes back much of what the area gives. What could: a
smaller y (the route from y up to RF, 9 fF of the extraction, and inv1's drains), or the phase's rising edge
made by the strong, better-matched devices (an inversion moved so that y falls, pulled by MN1, at each phase's
rising edge).

## Earlier: the single-ended buffers of the schematic

- Tried: each phase buffer = 55 fF AC coupling into a self-biased inverter p1/n0.75, then p1.5/n0.75 and
  p10/n4 (small and slow on purpose, to keep the Cgd kick above vdd under 1.95 V).
- Run: `CORNER=tt python3 benches/blocks/divbuf_mismatch.py` (kit mismatch on, seeds 11 22 33 44 55),
  folder run folder divbuf-mismatch-tt (not kept) (overwritten since). Figure: worst |spacing - 90| per seed
  3.7, 7.4, 3.5, 5.7, 9.5 degrees (specification: 90 +-5 degrees under mismatch). Without mismatch: 0.04 degrees.
- Cause (diag55.sp/diag22.sp in that folder): the CML outputs themselves were within 0.7 degrees of 90; the
  buffers were not. Buffer delay was ~190 to 220 ps, and a 7 to 17 ps spread between buffers came from the Vt
  mismatch of the tiny inverters (W*L ~0.1 um^2) driven by a ~3 mV/ps, near-sinusoidal 1.6 GHz input.
- Fix (partial): inv1 p8/n4.5, inv2 p8/n4, inv3 p16/n6, NMOS LVT in all three (the LVT NMOS turns on early and
  shortens the Cgd kick), coupling cap 8x8 um. Seeds 22 55 11: 3.5, 1.1, 2.0 degrees (before LVT in inv1/inv2),
  then 2.4, 2.2, 2.8 with inv2 at L=0.25 (rejected: kick 2.0 V). Kept: inv1 p8/n4.5, inv2 p4/n2 (slowed again
  for stress), inv3 p16/n6, all NMOS LVT: seeds 11 22 33 44 55 give 1.80, 1.25, 0.27, 2.13, 1.31 degrees
  (run folder divbuf-mismatch-tt/summary.out (not kept)). Five samples only: no statistical claim. Cost: buffer power
  rose (~1.6 to ~2.5 mW at tt, by difference from the tails' current).
- Still open: a differential CML-to-CMOS stage (both latch outputs into one decision, twice the input slope,
  larger input pair) would cut both the offset and its timing effect; not tried for lack of time.
- Since: the differential stage is built (divbuf-differential-buffers.md), and `benches/quad.py` (one mismatch
  sample a run, under signoff) replaces `benches/blocks/divbuf_mismatch.py`, which is removed.
