# osc bench: over 10 minutes at one corner with divbuf's netlist as the load

- Tried: benches/osc.py with build/netlist/divbuf.spice (77 devices at the time) as the tank load (DR-6).
- Run: run folder vco-speed (not kept) (same deck as run folder vco-try2 (not kept), one band, sb = 1, 126 ns at a 3 ps step):
  67 s with divbuf's netlist and no stress measures, 14 s with the stand-in load (150 fF + 30 fF a side).
- Figure: 32 runs (16 bands x 2 modes) would take about 32 minutes with divbuf, against the 10-minute limit.
- Cause: divbuf's switching latches and buffers cost about four times the vco per time step.
- Status: closed by doc/failures/osc-bench-runtime.md (every band with divbuf, two runs side by side, 6 ps step).
  Then: the full sweep at tt was run with the stand-in (labelled as such in its output); divbuf-loaded
  runs were limited to a few bands. Options then: a linear input model of divbuf extracted from its
  netlist, or a faster divbuf deck (e.g. its buffers' loads only), or running the bench on two cores.
