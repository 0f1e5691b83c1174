# flow: Magic's DRC on four of the kit's cells

**Seen.** A trial of Magic's full DRC (`drc(full)`) on the routed GDS, before the bench existed, found 88 error
tiles, all licon.8a (poly overlap of a poly contact under 0.08 um in one direction), inside the eight
`sky130_fd_sc_hd__a2111oi_0` instances. With that cell kept out, the bench's first run printed
`drc_violations = 80`: the router's check and the flow's KLayout deck (which leaves the front end out) found
none, and Magic found 80 licon.8a tiles, two in each of the 40 `clkdlybuf4s15_1` buffers that the flow puts on
the ports. Setup, hold and LVS were met in that run (0.158 ns, 0.098 ns, 0 mismatches).

**Cause.** The cells themselves. Magic's full DRC of each of the 437 cells of the platform's GDS, alone, finds
licon.8a in four: `a2111oi_0` (1), `buf_16` (2), `clkdlybuf4s15_1` (2) and `clkdlybuf4s18_1` (1), and it warns
that the GDS is off its grid and snapped. The flow draws no poly, so no placement or route can clear them. The
tap cells `tapvgnd_1` and `tapvgnd2_1` show met1.6 alone; the flow uses neither. Latch-up and well-tap findings on
a lone cell are expected and were left aside.

**Fix.** The four cells are in the flow's `DONT_USE_CELLS` (`flow/config.mk`), so synthesis, port buffering and
repair use other cells.
