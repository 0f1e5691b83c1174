# pfd: net up-minus-dn width 28% steeper than the phase difference near zero; up/upb skew 19 ps

- Tried: up/upb drivers 2/1 um (15 fF load) fed from a lightly sized ui inverter (2/1 um) and a 1 um pass gate.
- Run: `CORNER=tt python3 benches/blocks/pfd_check.py` (run before the fix, not kept as a record).
  Figures: net_p10_ps = 12.76 and net_m10_ps = -12.76 for +-10 ps (gain 1.28 near zero), net_slope = 1.076,
  skew_up_upb_ps = 19 (an earlier cut); an internal dump of that circuit (a design-aid deck, since overwritten by the fixed
  circuit's dump) showed up reaching only 1.67 V in an aligned 175 ps pulse but 1.84 V in a 375 ps one.
- Cause: the outputs did not reach the rail inside the reset-width pulse, so the 50% width of the short (lagging)
  pulse shrank against the long one: the leading output fell about 11 ps after the lagging one. upb lagged up
  because ui drove the NAND and the upb driver with a 2 um pfet.
- Fix: drivers 4/2 um, pass gate 2/2 um, ui inverter 5/2.5 um, upb pull-down 2.6 um. Then net +-10 ps gives
  +10.48/-10.59 ps and up/upb edges within 6 ps at tt (the same design-aid dump; the detector has been resized since,
  its present figures are in doc/runs/pfd-tt.txt).
