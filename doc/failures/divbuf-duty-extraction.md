# divbuf: the duty cycle on the extraction sat high, and duty_max missed at slow in the loop's quad bench

- Seen: with the loop's configuration on divbuf's extraction (the first drawing), the quad bench at slow read
  duty_max (the highest of the four phases' duty, mean + 3 sigma of 30 samples) at 52.51 % against the DDR4
  clock's 52 % (doc/runs/quad-slow-extracted-first.txt). On the schematic the same row had read 50.34 % at most.
- Cause: the extraction moved every phase's nominal duty up, to 50.35 to 50.44 % at tt, 51.03 to 51.08 % at
  slow and 50.59 to 50.64 % at fast, against 49.56 to 49.59 % on the schematic at tt (doc/runs/divbuf-duty-screen.txt,
  'base'); mismatch adds about 1.4 points to the highest phase at slow (mean + 3 sigma 52.51 against a nominal
  51.08), so a nominal above about 50.6 % misses. Which route shifts the edges was not traced; the screen below
  treats it as an offset to take out at the chain's end.
- Screen (nominal devices, one inverter's width changed in both the extraction and the schematic netlist, the
  same record): inv2's NMOS MN2 2 -> 1.6 um moved slow's duty by -3.7 points, inv2's PMOS MP2 4 -> 4.8 um by -2.6,
  inv3's NMOS MN3 6 -> 7 um by -1.1 (and -0.8 at tt, -0.6 at fast). inv2 is too steep a lever (and it is sized
  for the overshoot of ph at fast, doc/failures/divbuf-output-overshoot.md); inv3's NMOS is the fine one.
- Fix: MN3 at W 6.6 um (3.3 um a finger) in xschem/divbuf.sch and layout/divbuf.tcl; DRC and LVS clean on the
  new drawing. Nominal on its extraction: duty 49.83 to 49.91 % at tt, 50.32 to 50.37 % at slow, 50.19 to
  50.24 % at fast; quadrature error 0.34 / 0.17 / 0.61 deg and stress 1.840 / 1.752 / 1.929 V, as before
  (doc/runs/divbuf-duty-mn3-tt.txt, -slow.txt, -fast.txt); power 7.42 mW at tt (7.39 before).
- Under mismatch, in the loop's quad bench at slow: duty_min 49.02 %, duty_max 51.83 % (mean -/+ 3 sigma of 30 samples; doc/runs/quad-slow-extracted.txt); the other corners in the sign-off record (doc/runs/signoff/).
