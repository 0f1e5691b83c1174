# divbuf layout: metal3 near a MIM capacitor (capm.11, met3.3d)

Found by Magic's DRC while drawing the buffer slices (those runs are not recorded). Magic's sky130 rules keep
any metal3 that is not the capacitor's own bottom plate 1.34 um from its capm (capm.11), and a piece of metal3
joined to the plate from outside counts as such: the x node, brought up on m3 and joined to CC's plate beside
the capm, and the y route passing 0.6 um under CC both failed. Next to the plate, which is wider than 3 um,
other metal3 also needs 0.4 um (met3.3d, not 0.3).

Fix: x reaches CC's bottom plate through the plate's own m4 strip (on via3, at the plate's right edge, which the
generator draws 1.66 um beyond the capm), and every other metal3 stays 1.34 um from each capm: the routes under
CC run at y 12.4 and 13.1 with the capm from y 14.8; CD and the clock couplings were placed with the same margin.
