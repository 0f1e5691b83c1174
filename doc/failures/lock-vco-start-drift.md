# lock bench: the tank is still settling during the ten measured cycles

- Tried: calibration runs of the loaded tank of 33 ns (div16's reset released at 20 ns), their frequency taken
  as the mean over the run's last 13 ns; the transistor loop handed over at fb's second edge (about 31 ns).
- Run: doc/runs/lock-tt-dev1.txt. Figures: calibration 3.199990 GHz (-10.5 kHz), but in the loop ph0 x 2 read
  3.200115 GHz over 40 to 50 ns falling steadily to 3.199143 GHz over 120 to 130 ns; fb drifted 0.8 ps a cycle
  later (offsets -18.0 to -10.2 ps), dj_pp_ps 11.54, freq_error_ppm -108.8.
- Scratch checks (tt, band 7, decks copied from that run, not kept): the open-loop tank run for 130 ns read
  3.2058 GHz at 30 to 40 ns and 3.2043 GHz at 120 to 130 ns (the vco netlist had changed since, so the absolute
  values differ); starting the vco's slow nodes (bank inner nodes, varactor gates, tail gate) from the end of a
  200 ns warm-up run left 1.1 MHz of drift between 15 and 75 ns; adding switches that hold vtune and C1 at the
  calibrated value through the start-up (released at 12 ns) left 0.8 MHz between 15 and 65 ns, with vtune
  itself moving only 2 mV after 25 ns (0.24 MHz of it at 120 MHz/V).
- Run with the fitted calibration and the hold: doc/runs/lock-tt-dev2.txt. Calibration 3.200000 GHz (-0.27 kHz)
  at 0.75768 V by the fit (the run's last 8 ns read 3.2014 GHz); in the loop ph0 x 2 read 3.2004 GHz at 30 to
  35 ns, 3.1985 GHz at 75 ns and 3.1986 to 3.1991 GHz after, with vtune's mean 0.770 to 0.772 V throughout:
  fb drifted 4.4 ps a cycle late (offsets -9.3 to +21.6 ps), dj_pp_ps 35.56, freq_error_ppm -353.5; the pump
  answered (net charge 1.2 rising to 4.0 fC a cycle, correction_ok 1).
- Which nodes (scratch open-loop run of 120 ns at a 5 ps step, tt, band 7, 0.7577 V, all nodes saved, not kept):
  the bank's off cell (b3 = 0 in band 7) inner nodes moved from 0.707 / 0.862 V (25 to 35 ns) to 0.756 / 0.799 V
  (105 to 119 ns), its sink's source s3 from 0.315 to 0.361 V, the varactor gates gp1/gn1 by about +20 mV; the
  bias block's nodes did not move.
- Cause: the vco's own settling after the kick that starts it: the bank's off-state bias (100 kOhm to ct on each
  inner node, with the cell's MIM: about 50 ns for the 8-unit cell) and the varactor gates follow the swing
  slowly, moving the tank by 1 to 3 MHz over the first 100 ns at tt, which a 33 ns calibration run cannot see, plus the kick on vtune (the varactors' mean charge moves as the
  swing builds up; vtune on C2 then creeps back through R1, about 40 ns).
- Fix so far: the calibration fits each run's per-cycle frequency with f_inf + A exp(-t/tau) from 14 ns and
  takes its mean over the span the loop measures (fb's second edge to 110 ns after it). With tau free the fit
  failed on some runs (at slow, one run of a pair fell back to its last 8 ns, and the secant steps went astray:
  a slow run at 14:21 UTC, stopped, not kept); tau is now fixed at 15 ns, the value whose prediction for the
  confirming run of doc/runs/lock-tt.txt (-1.37 MHz from its 3.200000 GHz) matches the mean frequency the loop
  then ran at (freq_error_ppm -488.9, -1.56 MHz, of which about 0.2 MHz the pump's pull over the ten cycles);
  tau 10, 20, 25 ns would have predicted -0.13, -2.48, -3.46 MHz. This centres the calibration on the loop's
  span; it does not remove the ramp within it. vtune and C1 are held
  through the start-up in the calibration and the loop alike (12 ns). The warm-up snapshot was dropped (2 minutes
  a corner for little change). Not removed: the rest of the drift; a longer lead-in before the hand-over would
  cost about 4 s a simulated ns of the whole loop. For the osc bench's owner: the self-biased tank's frequency
  takes about 100 ns to settle within 0.1 MHz after start-up.
- Final run of this step: doc/runs/lock-tt.txt: calibration 3.200000 GHz at 0.75781 V (+0.12 kHz by the fit),
  offsets -23.4 ps at the first measured edge rising to +19.6 ps at the tenth, dj_pp_ps 48.83,
  freq_error_ppm -488.9; the pump answered every cycle (net charge -0.25 rising to 3.54 fC, the known-error
  cycle 6.49 fC, correction_ok 1).
Status: open: det_jitter (5 ps) is missed at tt by this bench; the figure is the vco's start-up drift seen
through a loop handed over at 31 ns, not the loop's ripple in a settled lock. Next to try: start the vco's slow
nodes (the bank's off cells, s2/s3, the varactor gates) from the values they reach in lock (one warm-up run of
the loaded tank a corner, about 200 ns at a coarse step), checked by the open-loop drift over 30 to 130 ns; or a
faster off-state bias in the vco (100 kOhm x the cell's MIM), which is the osc part's.
- At slow with tau fixed at 15 ns (doc/runs/lock-slow.txt, band 3): calibration -26.5 kHz by the fit, the loop
  ran at freq_error_ppm -596.5, dj_pp_ps 59.36 (offsets in the log); the tt-matched tau does not carry to slow,
  so the calibration cannot stand in for the missing settling.

## The vco's own settling (benches/blocks/vco_drift.py)

Measure: benches/blocks/vco_drift.py runs the osc bench's loaded tank (osc.circuit: bias, vco, coil, divbuf,
routes; sb = 1) for 130 ns at a 5 ps step with vtune held at the lock bench's lock point (tt band 7 at
0.76464 V, slow band 3 at 0.83165 V), started as the lock bench starts it (outp/outn 0.95/0.65 V by .ic), and
prints the frequency of each 10 ns span from 15 ns, drift_mhz_30_130 (the 120-130 ns mean less the 30-40 ns
mean), f_pp_mhz_30_130, tie_pp_ps_30_130 (crossings from 30 to 130 ns less a fitted straight line, peak to peak)
and the move of each slow node between the two spans.
- The vco of the start (doc/runs/vco-drift-tt-start.txt, vco-drift-slow-start.txt): drift -1.548 MHz at tt,
  -3.266 MHz at slow; tie_pp 5.88 ps / 13.54 ps. The frequency falls with a time constant of about 10 ns from
  30 to 70 ns, with a slower tail after it. Nodes: the b3 cell's inner nodes +49 / -63 mV at tt (the kick's
  differential charge leaving through 100 kOhm), the varactor gates +11 to +37 mV, the taps and the taps'
  reference rfs/t4 by 2 to 19 mV; at slow the swing itself settles late (1.047 V at 15-20 ns, 0.821 V at
  30-40 ns, 0.807 V at the end).
- What each piece is worth (single changes at tt, doc/runs/vco-drift-variants.txt): the bank's off-state bias
  at 10 kOhm alone left -1.286 MHz (v2); the gate bias at about 4.3 kOhm alone left -0.163 MHz (v1) but the
  swing of band 7 fell from 0.701 to 0.644 V. So the gates carry most of it, the bank about 0.3 MHz.
- Why the gates stay off: when the tank starts, its common mode falls from the operating point's and the
  swing grows; the gates' charge through their MIMs has to be made up through the gate resistors from the
  taps. The taps sag under that charge (t1 19 mV low at 30-40 ns at slow with the 20 kOhm string), t4's dip
  reaches the reference rfs through MF's gate and MR (rfs still 6 to 8 mV off at 30-40 ns); and the swing,
  whose rectified level the gates follow, settles only when the self-bias loop has slewed tg from its
  operating-point value (about 2 % above its final value at 30-40 ns at slow).

Attempt 1 (variant v6, vco_drift runs doc/runs/vco-drift-tt-a1.txt, vco-drift-slow-a1.txt; osc at tt
doc/runs/osc-tt-a1-drift.txt): bank off-state bias inverse to the cell's MIM (L = 80, 40, 20, 10 for b0..b3,
about 6 ns each), gate bias L=16 -> 8 (about 9 kOhm), tap string W=1.41 -> 2.82 (10 kOhm, 140 uA) with MS2
W=400 -> 560. drift +0.065 MHz at tt (but f_pp over the spans 0.5 MHz: a dip at 40-50 ns and a rise after),
-1.723 MHz at slow. Osc rows at tt all met (startup_margin_min 1.699, kvco_flat 4.84 %).
- Tried and dropped (doc/runs/vco-drift-variants.txt): a 4 pF MIM on t4 (v9, v10): worse (-2.21 / -2.59 MHz
  at slow, -1.12 MHz at tt), t4 itself then settled slowly.

Attempt 2, kept (variant v17; doc/runs/vco-drift-tt.txt, vco-drift-slow.txt): attempt 1 plus
- the self-bias mirror M7:M8 1:1 -> 1:2 (M8 W=4) with the tg sinks x1.8 (M10 5.76, M15 1.73, M17 0.86) and the
  sb = 0 replica M11 x1.8 (3.24): tg slews twice as fast; the swing at slow reads 0.789 V at 15-20 ns and
  0.778 V at 30-40 ns (v12; sinks x2 with the 1:2 mirror, v11, raised the swing at slow to 0.858 V);
- a 4 pF MIM from rfs to vss (C5): the reference no longer follows t4's dip (a 4 pF on rfd instead, v15: -0.218
  MHz at tt, -0.479 MHz at slow).
Figures: drift -0.147 MHz at tt (f 3.199154 -> 3.199007 GHz, tie_pp 0.55 ps), -0.410 MHz at slow
(3.198947 -> 3.198537 GHz, tie_pp 1.61 ps), -0.038 MHz at fast, band 13 at 0.89203 V (-0.335 MHz with the vco
of the start; doc/runs/vco-drift-fast.txt, vco-drift-fast-start.txt); monotonic, about 10 ns time constant,
the gates 1.5 to 5 mV and the taps 1 to 3 mV short of their final values at 30-40 ns. Goal 0.1 MHz: met at fast, missed at tt and slow.
- Gate bias L=6 on top (v18): -0.087 MHz at tt, -0.292 MHz at slow (tie_pp 0.32 / 1.13 ps), not taken: it
  costs more of R_p on band 15, whose mirror-mode start-up margin at slow is the tightest fallback row
  (doc/runs/vco-drift-startup-slow.txt: 1.27 with the vco of the start, 1.25 with attempt 2, against 1.2).
- Osc bench at tt with attempt 2 (doc/runs/osc-tt-drift.txt) against the record of the start
  (doc/runs/signoff-schematic/osc-tt-fourseg.txt; divbuf's load resistors were redrawn at W=1.41 between the two): every row
  met; cover 2.920 .. 3.557 GHz (2.922 .. 3.553), overlap 55.9 % (53.8), kvco_flat 4.31 % (3.73), KVCO per band
  up 2.7 to 3.8 % (band 0 144.4 -> 149.9, band 7 113.7 -> 117.2, band 15 89.1 -> 91.5 MHz/V), self-biased
  swing 0.644 .. 0.745 V (0.696 .. 0.794), stress 1.844 V (1.838; the mirror mode's, whose tail current rose
  2.22 .. 3.13 -> 2.47 .. 3.27 mA), startup_margin_min 1.687 (1.747), mirror 1.595 (1.624).
- Osc bench at slow with attempt 2 (doc/runs/osc-slow-drift.txt) against doc/runs/signoff-schematic/osc-slow-fourseg.txt: every
  row met but swing_high (missed before too): cover 2.760 .. 3.369 GHz (2.761 .. 3.365), overlap 38.2 % (35.1),
  kvco_flat 9.08 % (8.03, limit 10), KVCO per band up 4.7 to 6.9 % (band 0 113.2 -> 121.0, band 3 103.7 ->
  109.6, band 15 70.5 -> 73.8 MHz/V), swing 0.699 .. 0.881 V (0.758 .. 0.925), stress 1.881 V (1.857; the
  mirror mode's, its tail current 2.63 .. 3.64 -> 2.92 .. 3.82 mA), startup_margin_min 1.343 (1.385), mirror
  1.250 (1.268), temp_drift_margin 0.270 V (0.229).
- Fast, not run on the osc bench; block checks of the two figures with the least room in the fast record
  (benches/blocks/vco_variant.py, same divbuf netlist for both): band 12 in mirror mode, the record's worst
  stress pair, 1.893 V against 1.915 V with the vco of the start (doc/runs/vco-drift-stress-fast.txt); band 3
  self-biased, the record's least swing, 0.560 .. 0.600 V against 0.602 .. 0.644 V
  (doc/runs/vco-drift-swing-fast.txt): the lower R_p of the open cells (b3, b2 at 10 and 20 kOhm) and the
  gates takes about 7 % of the swing there, so swing_low at fast moves further from 0.63 V.
- Lock bench at tt with attempt 2 (doc/runs/lock-tt-drift.txt) against the sign-off record
  (doc/runs/signoff-schematic/lock-tt.txt): dj_pp_ps 11.19 (23.99), freq_error_ppm -108.4 (-187.9), fb_offset_ps 25.48,
  band 7 at 0.77179 V, cal_error 0.05 kHz, correction_ok 1, power 13.02 mW, 1198 s. The offsets now run
  -24.9, -25.5, -25.2, -24.4, -23.2, -21.8, -20.3, -18.7, -17.2, -15.7 ps: no longer the start-up's curve but
  a slope growing to about 1.5 ps a cycle, a loop about 0.35 MHz slower than its calibration predicted
  for the span (3.200000 GHz by the fit with tau 15 ns; the calibration run's last 8 ns read 3.200793 GHz, and
  vco_drift at tt puts the open tank's fall after 30 ns at 0.15 MHz). What moves the loop's tank from the
  calibration's is not found here; lock.py's TAU_SETTLE was matched to the vco of the start and was not
  changed (lock.py is the lock part's).
- Lock bench at slow with attempt 2 (doc/runs/lock-slow-drift.txt) against doc/runs/signoff-schematic/lock-slow.txt:
  dj_pp_ps 10.50 (59.36), freq_error_ppm -75.1 (-596.5), fb_offset_ps 53.38, band 3 at 0.84628 V, cal_error
  2.67 kHz, correction_ok 1, power 12.42 mW, 1433 s; offsets -50.0, -52.4, -53.3, -53.4, -52.8, -51.7, -50.2,
  -48.5, -46.7, -44.8 ps (before: -51.2 rising to +2.4 ps).
Status: open. det_jitter 11.19 ps at tt and 10.50 ps at slow against 5 ps (fast not run again); the vco's drift
after 30 ns is down 10x at tt, 8x at slow, 9x at fast, and what the ten cycles still show is mostly a
frequency offset between the loop and its calibration (-108 ppm at tt, -75 ppm at slow). Next: the
calibration's settling model (TAU_SETTLE) refitted
to this vco in lock.py; gate bias L=6 (v18) if the mirror start-up margin at slow allows it.

Held back (after attempt 2): CI's run of commit ba45138, with this vco, divbuf's extraction in the loop and divbuf's
resized buffers, failed the lock bench at fast: its first calibration run did not converge its operating point
(gmin and source stepping failed, the transient op ran past 30 minutes). Which change broke it is not traced; the
vco went back to the earlier sign-off's (commit 6d1c034) with the rest (doc/failures/divbuf-extraction-in-loop.md).
Attempt 2's vco is in the commit history (0ee24c9) for the next try: first the lock bench at fast with it alone.
