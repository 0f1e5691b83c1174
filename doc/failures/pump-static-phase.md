# pump: static phase error after the dummy buffer was rebuilt (row static_phase)

The pump bench (benches/pump.py) reads, per mismatch sample, the fb-minus-ref skew of zero net pump charge at
vtune = 0.4 V, vdd/2 and vdd - 0.4 V, and prints the signed worst of the three; the row takes mean +- 3 sigma
over the samples (limit +-50 ps).

- Attempt 1 (two-stage dummy buffer, cp-dummy-buffer-drive.md, equal input pairs): nominal +13.0 / -3.4 /
  -7.0 ps at tt (doc/runs/pump-tt-attempt1.txt). Cause of the vtune-dependent part: the steering switches' source
  nodes sp and sn (about 0.1 pF each, the current-source arrays' drains) sit at the dummy's level between pulses
  and at vtune's during them, so any dummy-to-vtune offset moves charge into vtune at each hand-over (1 to 2 ps a
  mV), and the switches' own charge error changes sign across the window (net charge negative at 0.4 V, positive
  at 1.4 V). The first cut's buffer offsets (+5.7 mV at 0.4 V, -10 mV at 1.4 V, cp-pulse-charge.md) had been
  cancelling it; the new buffer's offset is under 1 mV. A five-sample run of the row at slow missed it in this
  state (that record was overwritten by attempt 3's; no figure is quoted from it).
- Attempt 2 (a design-aid netlist, not kept): the DN steering switches 4x in area (W=8, L=0.3) against their
  random mismatch; the longer switches shifted the nominal error at vdd - 0.4 V by tens of ps at slow. Dropped.
- Attempt 3 (kept, xschem/cp.sch): the buffer's input pairs 4 in parallel (random offset halved) and a designed
  offset from the pairs' widths: the feedback device of the NMOS pair W=10.6 against 8 (the dummy about 9 mV below
  vtune at vdd - 0.4 V, where that pair works alone), of the PMOS pair W=17.5 against 16 (about 6 mV above vtune
  at 0.4 V). With the detector as now (pfd-reset-width-corners.md, attempt 3), the nominal errors are +5.4 /
  +3.3 / +1.1 ps at tt, +7.9 / +3.7 / -0.6 ps at slow, +3.5 / +3.0 / +1.8 ps at fast, and the row at five
  samples (`signoff sim signoff/kul-strobe-pll.toml pump --corner C --samples 5 -j 1`, doc/runs/pump-tt.txt,
  pump-slow.txt, pump-fast.txt) reads tt -26.1 to +36.2 ps, slow -35.1 to +46.4 ps, fast -17.2 to +26.6 ps:
  met at five samples.
- Still open: the row is judged over 30 samples; at slow the five-sample band reaches 46 ps. The largest random
  term is at vdd - 0.4 V (see phase_error_hi_ps's sigma in doc/runs/pump-slow.txt): the DN steering switches' (MDA/MDB, W=4,
  L=0.15 low-Vt) threshold mismatch through sn's capacitance, and the replica's current mismatch against the main
  arrays (the printed DC up/down mismatch spreads about 1.5 % sigma). Further levers, not taken: smaller
  capacitance on sn (bit switches above the array, only the selected units on sn), a full-scale replica, larger
  DN switches with their drive re-timed.
- The statistic is the signed worst of three points, so it is bimodal when the points' errors differ in sign; a
  vtune-flat systematic error keeps its spread down.

## fb with div16's own edge

Attempt 3 drove both inputs with ideal 40 ps edges. In the loop fb comes from div16, whose output inverter
(MO3/MO4, W=2 and 1) rose in 172 / 190 / 214 ps (10-90 %) at fast / tt / slow
(doc/runs/div16-fb-edge-base.txt), and the lock bench's hand-over, with that edge, read the
zero-charge skew at -19.9 / -52.6 / -62.9 ps at fast / tt / slow (doc/runs/signoff/lock-*.txt). The detector's
TSPC flops take their clock straight on a clock NMOS, which starts to conduct near its threshold, so a slow fb
edge clocks earlier than a fast ref edge.

The pump bench now drives fb with div16's own edge. Each run first simulates div16 (clocked by an ideal 1.6 GHz
fbclk) with its 20 fF route and the detector's input, and replays its measured rising and falling edges as fb
in the main transient; ref keeps ideal 40 ps (10-90 %) edges. The pump code is that of the band the lock bench
locks in (8 / 4 / 12 at tt / slow / fast). Putting div16 itself in the main transient was tried first: with the
1.6 GHz clock the run took several times as long, and div16's start-up edge, 10 ns before the first
reference edge, disturbed the servo for the cycles that followed (design-aid run, not kept).

- Attempt 4 (design aid, not kept): the detector's clocks through two identical inverters on each input
  (xschem/pfd.sch, MIR1 to MIR4 and MIF1 to MIF4), div16 unchanged. An inverter's delay also grows with its
  input's ramp, so with div16's old edge the nominal skews at tt stayed far below the ideal-edge values.
- Attempt 5 (kept): the input inverters' first stage made strong against its load (W=5 and 2) and div16's output
  driver sharpened (MO1/MO2 W=1.5 and 0.75, MO3/MO4 W=6 and 3). fb's rise time (10-90 %) is printed as
  fb_rise_ps in the pump records. The input stage's delay growth from a 50 ps to a 220 ps ramp and its threshold are in
  doc/runs/pfd-inputs.txt. The row at 30 samples: see the table below.

| Corner | fb rise (ps) | nominal s0 at 0.4 V / vdd/2 / vdd - 0.4 V (ps) | static_phase, mean +- 3 sigma of 30 (ps) | record |
|---|---|---|---|---|
| tt | 83.9 | -2.0 / -5.7 / -8.8 | -30.7 to +16.0 | doc/runs/pump-fbdiv16-tt.txt |
| slow | 102.4 | -4.4 / -10.4 / -16.8 | -41.5 to +9.7 | doc/runs/pump-fbdiv16-slow.txt |
| fast | 69.5 | +0.4 / -1.7 / -3.7 | -21.0 to +19.3 | doc/runs/pump-fbdiv16-fast.txt |

static_phase is met at every corner with div16's edge. The pump code is now the lock band's, and the pump's
servo and hold switch changed at the same time (cp-servo-headroom.md). What remains of the edge-rate term pulls
the nominal values negative, the more at slow, where fb's edge is slowest, and at vdd - 0.4 V. The lock bench
was not rerun with the new div16 and detector, so its hand-over skews above are those of the old design.

The input buffers sit outside the reset loop: the detector alone reads a reset of 152.1 / 192.8 / 114.4 ps at
tt / slow / fast, as before, and draws 98.7 / 92.2 / 105.8 uW against 86.2 / 80.2 / 92.7 uW (reset_width_ps and
power_uw in doc/runs/pfd-*-inbuf.txt against doc/runs/pfd-*.txt). The first inverter's threshold sits 35 mV
below vdd/2 at tt, 15 mV above at slow and 62 mV below at fast, and its delay grows by 22.2 / 29.1 / 14.4 ps from
a 50 ps to a 220 ps ramp (doc/runs/pfd-inputs.txt).
