# divbuf: quadrature error under mismatch from small, slow single-ended buffers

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
