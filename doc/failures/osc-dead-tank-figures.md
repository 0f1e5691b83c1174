# osc bench: figures read from a dead tank; a stand-in load when divbuf's netlist was missing (L-5)

- Seen: the first loop's osc bench printed mirror_cover_high_ghz = 6.80866 at slow from a tank swinging
  64 uV (doc/runs/osc-slow-first-loop.txt), and silently used 150 fF + 30 fF on each tank net when
  build/netlist/divbuf.spice was missing.
- Cause: the frequency of a point was taken from any zero crossings, with no check on the swing; the load
  fell back to a stand-in.
- Fix (benches/osc.py): a point is alive only with a differential peak swing of at least 0.2 V and at least
  three cycles in its window; a dead self-biased point fails the bench (exit 1, its figures unprinted), a
  dead mirror point leaves the mirror figures unprinted (their rows fail), the temperature-drift run fails the
  bench if dead; bias, vco and divbuf must each be a .subckt of the netlist the bench reads, else it exits with
  an error. measure() raises on a dead point. No stand-in remains.
