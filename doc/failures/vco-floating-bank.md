# vco: open bank cells with floating inner nodes made the frequency depend on history

- Tried: NMOS switch and NMOS pull-downs, all gated by the bit; with the bit at 0 the two inner nodes floated.
- Runs: run folder vco-try4 (not kept) (bands 0, 1, 2) and run folder vco-try5 (not kept) (same bands, order 1, 0, 2).
  Figure: whichever band ran first in the deck read about 18 MHz (0.5 %) high at vtune = 0.9 V
  (band 0: 3.509 GHz first, 3.490 GHz second; band 1: 3.444 second, 3.462 first), so the step 0 -> 1 read
  57 to 65 MHz against 40 to 44 MHz for the other steps.
- Cause: the open cells' inner nodes had no DC path; their voltage (and so their junction capacitance and the
  switch's sub-threshold conduction on the negative peaks) depended on the operating-point solution and drifted
  slowly with the swing.
- Fix: a 100 kOhm res_high_po from each inner node to ct: open cells sit at the tank's common mode (switch V_GS
  about -0.7 V). Run run folder vco-try6 (not kept): steps 44.6 and 47.1 MHz, even.
