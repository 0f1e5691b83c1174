# osc bench: the varactor gates settle slowly after a vtune step; short settles read KVCO low

- Seen: the same band (8, sb = 1, tt, first loop's vco) with settles of 14 ns and of 3 ns read KVCO over the
  middle points 114.7 and 103.1 MHz/V on the nominal vtune (doc/runs/osc-step-check.txt).
- Cause: each gate sits on a 17 kOhm resistor to a tap, and the first loop's taps had several kOhm of source
  resistance shared by two gates, so the gates' common mode settled with 20 ns or more. A vtune step
  reaches the gates through the varactor (about 18 % of it at once) and leaves slowly, and the start-up
  itself shifts the gates' mean by -100 to -160 mV (the varactor's non-linear charge) for tens of ns.
- Fix: (1) the bench gives each point at the vtune the varactors see: vtune_eff = vtune less the gate's
  mean over whole cycles less its operating-point value (benches/osc.py analyse()); at the same vtune_eff the
  3 ns schedule reads within 0.04 .. 0.13 % of the 14 ns one, KVCO 113.8 against 118.5 MHz/V (4 % low).
  (2) the new tap string (xschem/vco.sch MT, R2 .. R5) has a few kOhm of source resistance at 65 uA, which
  shortens the common-mode settle. Staircases stay in one transient a band.
- Open: the residual 4 % on KVCO is within the loop budget's +-6 % for KVCO but is a bench error, not a
  circuit figure; a longer settle costs run time linearly (doc/failures/osc-bench-runtime.md).
