# rtl: the slow plant set's bands run the other way

**Seen.** In an earlier run of the rtl bench (not kept), test_cold_start_slow_100m and test_midway_slow failed at
their first check: "the plant's bands run the other way: highest 15, lowest 0".

**Cause.** `tests/cases/plant_slow.json` had no tuning lines to come from (its osc record, `doc/runs/osc-slow-schematic.txt`,
had none), so `model/make_cases.py` synthesised its bands from cover_low_ghz and cover_high_ghz with band 0 at the
low end and band 15 at the high end. The oscillator's bank is the other way round: a bit at 1 puts its capacitor
in (the vco schematic), so band 0 is the highest frequency and band 15 the lowest, as the tt set from the osc
bench's own tuning lines shows (band 0 3.494 GHz, band 15 2.948 GHz at vdd/2). pll_ctrl's binary search relies on
that order (a count at or above the target keeps the bit: more capacitance), so on the reversed table it would
search the wrong way; the tests check the order first and stop.

**Fix.** Not in the logic: the slow set was remade from an osc run at slow with tuning lines
(`doc/runs/osc-slow-schematic.txt`), band 0 at the top, and both tests pass (`doc/runs/rtl.txt`: the four midway references
at slow lock 19.3 to 22.2 MHz off at vdd/2). The tests keep their check of the order.
