# model: the loop's bandwidth at lock points near the window's edges

**What.** The varactor's KVCO is flat within 6.6 % over the middle half of the window at tt
(doc/runs/osc-tt-schematic.txt, kvco_flat_pct), but its slope falls to about 55 % of the middle value at vt_lo (0.5 V,
just below the tuning table's first point) and about 70 % at vt_hi (1.3 V) in the bands that reach 3.2 GHz
(bands 5 to 9). A loop locked there has that share of the loop gain the pump table was made for.

**How the rows count it.** The bandwidth and peaking rows take the worst over the bands the search can reach
(model/linear.py, reachable(), rule search): for every target 3.12 .. 3.28 GHz, the band whose frequency at
vdd/2 is nearest (as pll_ctrl's search keeps it), locked where f = target, with the local KVCO there. Those
lock points lie within half a band step (about 19 MHz) of the band's centre: 2.53 to 3.39 MHz at tt, 2.17 to
3.07 at slow, 2.39 to 3.03 at fast, at most 0.87 dB (doc/runs/model-tt-linear.txt, model-slow-linear.txt,
model-fast-linear.txt).

**What is left.** Over every target inside each band's whole usable span (rule span: a lock after the
neighbouring-band retry, or a drift to the window's edge), the same sets read down to 1.34 MHz at tt, 1.68 at
slow and 1.30 at fast, with up to 1.29 dB at fast (span_* lines of the same records): under 2 MHz at the
edges. No row judges that case; it is
a flatter varactor (the osc part) or a pump code that follows vtune, not a filter change. Not attempted here.
