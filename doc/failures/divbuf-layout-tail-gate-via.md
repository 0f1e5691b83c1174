# divbuf layout: the tails' gate via beside the gate bar (LVS)

`signoff extract` on the first complete drawing (`doc/runs/divbuf-layout-first-lvs.txt`): 56 nets in the
layout against 54, "port ib lacks 2 nfet_01v8 gate", two unmatched nets each with one gate. The via that brings
ib to each latch tail (MTM, MTS: twelve 5/0.5 fingers) was placed 0.3 um beyond the end of the m1 bar that joins
the fingers' gate contacts, so each tail's twelve fingers (merged by netgen into one device) sat on a floating
net. Fix: the via lies on the bar. The same run's message named the place (net@ at the first finger's poly),
which is where to look first.
