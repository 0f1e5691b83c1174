# vco: capacitance on vtune from charge while oscillating gave nonsense

- Tried: vtune stepped by +50 mV at 0.4, 0.9 and 1.4 V with the oscillator running (band 8), the charge drawn
  from the vtune source integrated over 40 ns after each step.
- Run: run folder vco-cvtune (not kept) (first version, overwritten). Figure: 3.98, 1.57 and 1.35 pF (sb = 1), 5.86, 2.56
  and -0.45 pF (sb = 0).
- Cause: the wells on vtune carry the tank's 2f common-mode current; over a window not locked to the cycle, and
  with the amplitude shifting after the step, it swamps the 25 fC of the step.
- Fix: small-signal AC current into vtune at 1 MHz at the operating point (benches/blocks/vco_cvtune.py):
  0.65, 0.43 and 0.23 pF at 0.4, 0.9 and 1.4 V (band 8, both modes). Not measured in the oscillating state.
