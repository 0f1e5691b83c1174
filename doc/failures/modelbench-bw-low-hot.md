# model bench: bw_low and the pump's mismatch missed at fast, 125 C

- Run: the model bench at fast, 125 C (doc/runs/model-bench-fast-125.txt), one of the nine runs the model's
  rows ask (-40, 27, 125 C at each corner); not a design change, a first reading.
- Figure: bw_min_mhz = 1.941 (bw_low asks at least 2 MHz): band 13 at its lowest lock point, local KVCO
  84.6 MHz/V (92.3 at vdd/2), table code 15 (I_cp 104 uA), R1 32.8 kOhm. The reachable bands 11 to 15 read
  1.94 to 2.63 MHz, peaking 0.91 dB at most. At fast, -40 C the same bands read 2.34 to 3.10 MHz
  (doc/runs/model-bench-fast.txt): hot, KVCO falls about 15 % (band 13: 107.5 -> 92.3 MHz/V at vdd/2) while
  I_cp R1 holds (0.2299 V at -40 C, 0.2272 V at 125 C). The pump code table is made from KVCO at the lock
  points of the three corners at their own temperatures, none of them fast and hot.
- Figure: mismatch_worst_pct = 2.63 (the project's row pump_mismatch asks 2 %): at vtune = 0.4 V, I_up 109.6 uA
  against I_dn 106.3 uA, with up and dn on together; 0.14 % at vdd/2 and -0.29 % at vdd - 0.4 V.
- Also close to limits in the runs made: bw_max 3.41 MHz at slow, -40 C (doc/runs/model-bench-slow-m40.txt);
  icp_r1 0.2167 V there (limit 0.216 V); fallback_rj 1.83 ps at fast, 125 C (limit 2 ps).
- Status: open; no attempt made here (the bench's part is the reading). Four of the nine runs were not made
  here: tt at -40 and 125 C, slow and fast at 27 C.

## Attempt 4: ICP_TABLE over the temperatures (attempts 1 to 3: doc/failures/model-icp-table-corners.md)

- Changed (then put back): model/make_icp_table.py (as in commit 8c5448d) read, besides the osc bench's three
  records, the tuning tables of the bands the search keeps at the six corner and temperature points the
  records lacked: tt at -40 and 125 C, slow at -40 and 27 C, fast at 27 and 125 C (benches/blocks/
  osc_tune_temps.py, osc.measure, nine vtune points 0.4 .. vdd - 0.4 V; doc/runs/osc-tune-tt-m40.txt,
  osc-tune-tt-125.txt, osc-tune-slow-m40.txt, osc-tune-slow-27.txt, osc-tune-fast-27.txt,
  osc-tune-fast-125.txt). Each band's code centred, on a log scale in 2 .. 3.5 MHz, the worst bandwidth over
  all its lock points in the nine records (model.linear.reachable, search rule, local KVCO; each record with
  its corner's pump unit, R1, C1, C2 and C_vtune spread from tests/cases/plant_<corner>.json; delay
  exp(-s T/2)). Codes, bands 0 to 15: 13 13 15 15 16 16 15 15 16 17 18 14 16 16 17 17 (the table kept:
  15 15 16 17 18 16 14 15 15 15 15 14 15 15 16 16).
- Analysis (doc/runs/model-icp-table-temps.txt): over corners and temperatures a band's lock-point KVCO spans
  1.19 : 1 (band 11) to 1.52 : 1 (band 5, kept at tt and slow: 82.5 to 125.3 MHz/V), inside the 1.75 : 1 the
  limits allow: by the generator's figures every band has a code that fits, 2.072 MHz (band 4, slow 125 C)
  to 3.374 MHz (band 5, tt -40 C), peaking at most 0.95 dB; the kept table over the same lock points gives
  1.874 MHz (band 10, tt 125 C) to 3.643 MHz (band 4, slow -40 C).
- Runs of the model bench with the attempt's table: fast 125 C bw_min 2.085, bw_max 2.809 MHz
  (doc/runs/model-bench-fast-125-table2.txt; the kept table: 1.941, doc/runs/model-bench-fast-125.txt);
  slow -40 C 2.074 .. 3.056 MHz (doc/runs/model-bench-slow-m40-table2.txt; kept table 2.456 .. 3.409,
  doc/runs/model-bench-slow-m40.txt); slow 125 C 1.928 .. 2.695 MHz, bw_low missed
  (doc/runs/model-bench-slow-125-table2.txt; kept table 2.045, met, doc/runs/model-bench-slow.txt);
  tt 125 C 1.992 .. 2.972 MHz, bw_low missed (doc/runs/model-bench-tt-125-table2.txt; the kept table was
  not run there).
- Why it fell short: the bench reads the loop from its own measurement (five vtune points a band, its own
  pump and filter), below the generator's figures at slow: 1.928 MHz at slow 125 C against the generator's
  2.072, and 2.074 at slow -40 C against 2.343 (icp_r1 0.2169 V there, 0.2247 V in
  tests/cases/plant_slow.json). Worse than the kept table at slow 125 C, so the table and its generator were
  put back (model/icp_table.csv, rtl/icp_table.svh, model/make_icp_table.py as in 591e428).
- Status: bw_low still missed at fast 125 C with the kept table (1.941 MHz); open.
