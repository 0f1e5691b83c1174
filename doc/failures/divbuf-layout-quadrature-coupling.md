# divbuf layout: quadrature lost to coupling capacitance on the extraction

The first drawing that was clean in DRC and LVS simulated, from its capacitance extraction, at 2.91 deg
quadrature error at tt (nominal, no mismatch) against 0.07 deg for the schematic: more than half of the 5 deg
limit gone before any mismatch. Run records: `doc/runs/divbuf-layout-quad-attempts.txt` (one run a drawing),
`doc/runs/divbuf-quad-tt-extracted.txt` (the drawing as committed), `doc/runs/divbuf-quad-tt-schematic.txt`.

Cause: coupling, not the loads to ground. Wire capacitance to ground barely moves a CML edge when it is the
same on both sides of a pair; what moved the phases was coupling that differed between mq, mqb, sq and sqb, or
between the four slices: latch nets running beside the mirror gate ib (a high-impedance node shared by every tail,
so what couples into it moves all the tails at once), the master's and the slave's data columns side by side (a
quarter-period apart), q and qb drain tracks at different distances from the source track, slice a's t routed
apart from the other three, and one slice's o beside the next slice's od. Diagnostic runs on copies of the
extracted netlist with chosen coupling capacitors moved to ground pointed at each group in turn (their output is
not recorded here; the figures below are from the recorded runs).

## Attempts (quad bench, tt, nominal, extracted)

0. First clean drawing: error 2.907 deg (spacings 91.2 / 90.0 / 91.7 / 87.1), duty 50.15 to 50.50 %.
1. q/qb latch tracks and bus columns of equal length, both data inputs alike, bus tracks reordered so that each
   data track had its complement on one side and a quiet track on the other: 2.972 deg.
2. Vss shields beside each pair of latch columns, the latches moved 1.6 um out from the axis to make room;
   a vss shield below ck: 2.113 deg.
3. ib and enb taken off the data tracks (bus: ib, enb, shield, mq, mqb, shield, sq, sqb, shield) and the tails'
   ib columns put beyond a shield: 1.145 deg.
4. t (the tap output) routed alike in all four slices (down to the edge and up to CD's place on every slice);
   q and qb drain tracks of the data/hold rows 1 um either side of the source track: 0.451 deg.
5. m4 shields between the slices and at both ends: 0.332 deg, duty 50.35 to 50.44 % (schematic 49.56 to
   49.59 %), power 7.39 mW (schematic 6.77 mW). Committed.
