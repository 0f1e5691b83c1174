# vco: tail PMOS W=120 um too small

- Tried: tail pfet_01v8 W=120 L=0.3 (nf=24), self-biased, band 0, tt.
- Run: run folder vco-try2 (not kept). Figure: tail gate tg at 0.42 V, i.e. V_SG = 1.38 V for 2.7 mA, leaving the tail
  close to triode with the centre tap at 0.69 V.
- Cause: the PMOS is weaker than the first hand estimate.
- Fix: W=240 (nf=48); tg then sits near 0.58 V (V_SG about 1.2 V) (run folder vco-try4 (not kept)). The sb = 0 replica was
  scaled with it.
