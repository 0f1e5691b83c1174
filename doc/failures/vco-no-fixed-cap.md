# vco: first cut without fixed tank capacitance ran at 5.3 to 5.8 GHz

- Tried: pair, varactor (four segments a side) and 4-bit bank only, band 8, self-biased, tt.
- Run: run folder vco-try1 (not kept) (benches/osc.py --bands 8 --modes 1, divbuf's netlist as load).
- Figure: 5.33 GHz at vtune 0.4 V to 5.78 GHz at 1.4 V; the tank held about 0.41 pF differential, not 1.24 pF.
- Cause: the device, route and divbuf capacitances are far below the architecture's C_tank of about 1.24 pF;
  the rest has to be a fixed capacitor.
- Fix: two 14.34 x 14.34 um MIMs between outp and outn in opposite orientation (0.84 pF differential).
  Band 0 then ran at 3.42 to 3.53 GHz (run folder vco-try2 (not kept)).
