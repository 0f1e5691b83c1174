# lock bench: the all-behavioural loop's operating point was singular

- Tried: the behavioural stand-ins (`spice/behav/`) with B-source currents into capacitors for the oscillator's
  phase and the dividers' track-and-hold nodes, no resistor on those nodes.
- Run: `CORNER=tt python3 benches/lock.py --behav bias,pfd,cp,lpf,vco,divbuf,div16` (first version), folder
  run folder lock-tt/cal00..02 (not kept) (overwritten since). Figure: calibration read 3.202 GHz at both 0.90 and 0.88 V
  ("tuning slope -0.0 MHz/V"); the log showed "singular matrix: check node xpll.xvco.phx", gmin and source
  stepping failed, and the .ic on vtune was lost (vtune 3.7 mV, phx 9.5e8 V).
- Cause: an integrator node (a current into a capacitor) and hold capacitors have no DC path.
- Fix: 1 TOhm on the phase node with `.ic v(phx)=0`, 1 GOhm on each track-and-hold node. Next run: 3.216 GHz at
  0.90 V and 3.200 GHz at 0.74 V, as the stand-in's equation gives.
