# model: the loop's bandwidth at lock points near the window's edges

**What.** The varactor's KVCO is flat within 6.6 % over the middle half of the window at tt
(doc/runs/osc-tt.txt, kvco_flat_pct), but its slope falls to about 55 % of the middle value at vt_lo (0.5 V,
just below the tuning table's first point) and about 70 % at vt_hi (1.3 V) in the bands that reach 3.2 GHz
(bands 5 to 9). A loop locked there has that share of the loop gain the pump table was made for.

**How the rows count it.** The bandwidth and peaking rows take the worst over the bands the search can reach
(model/linear.py, reachable(), rule search): for every target 3.12 .. 3.28 GHz, the band whose frequency at
vdd/2 is nearest (as pll_ctrl's search keeps it), locked where f = target, with the local KVCO there. Those
lock points lie within half a band step (about 19 MHz) of the band's centre: at tt 2.40 to 2.92 MHz and
0.70 dB (doc/runs/model-tt-linear.txt).

**What is left.** Over every target inside each band's whole usable span (rule span: a lock after the
neighbouring-band retry, or a drift to the window's edge), the same set reads 1.34 to 2.92 MHz and 0.99 dB at
tt (span_* lines of doc/runs/model-tt-linear.txt): under 2 MHz at the edges. No row judges that case; it is
a flatter varactor (the osc part) or a pump code that follows vtune, not a filter change. Not attempted here.
