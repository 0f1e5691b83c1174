# osc bench: with divbuf's netlist, every transient after the first in a deck is distorted

- Tried: benches/osc.py --bands 0,8,15 --modes 1,0 with build/netlist/divbuf.spice as the load (tt).
- Run: run folder vco-tt-divbuf (not kept). Figure: the first transient (band 0, sb = 1) matches the stand-in run within
  0.05 % (3.4374 / 3.5545 GHz at vtune 0.4 / 1.4 V against 3.4373 / 3.5541); the five later ones have tuning
  curves flat from 0 to 0.9 V with f(0) above f(0.4), and stress_v read 3.7 to 4.1 V (vss to the b3 cell's
  inner node). With the stand-in load all 32 transients of one deck are clean (run folder vco-tt-standin2 (not kept)).
- Cause: not found in the time. The log shows dynamic gmin stepping for the later operating points; slow nodes
  (bank inner nodes, 100 kOhm x up to 0.5 pF; varactor gates, about 8 ns) may start away from their settled
  values.
- Status: open. Figures with divbuf's netlist are taken only from the first transient of a deck.
- Check: band 15 alone in a deck with divbuf's netlist (run folder vco-tt-divbuf-b15 (not kept)): 2.9091 / 2.9862 GHz at
  vtune 0.4 / 1.4 V against 2.9098 / 2.9867 GHz with the stand-in, swing 0.655 V, stress 1.82 V: the load matches
  the stand-in within 0.03 %; the distortion is the deck's history, not the load.
