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
