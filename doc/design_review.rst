Second review of the plan: cases and what became of them
=========================================================

Four cases came from a second reading of the plan and the specification; nothing had been simulated
when they were written. Each is entered here in short, with whether it held for the plan, what was run, and where
it now stands. Figures name the run that made them.

Case 1: NO_BAND for a valid target midway between two bands at the slow corner
-------------------------------------------------------------------------------

*Held for the plan.* The architecture's rule rejects a band that misses the target at vdd/2 by more than a
quarter span. With the plan's own figures at slow (step 38 MHz x 1.115 = 42.4 MHz, span 90 MHz x 0.91 = 82 MHz),
a target midway between two bands misses both by 21.2 MHz, more than the quarter span of 20.5 MHz, so the loop
would stay open at a reference inside 97.5 to 102.5 MHz that both bands cover.

*Status: not built yet (listed).* pll_ctrl is not written. The rule is in its description
(``doc/pll_ctrl.md``): the NO_BAND miss limit and TOL are half the largest band step at any corner plus the count
error (about 30 MHz), and the vtune window comparators and LOCK_TIMEOUT reject the rest; its cocotb bench is to
sweep the reference across 97.5 to 102.5 MHz with the slow corner's band table. Pending rows ``rtl`` and
``kul-strobe-pll:spec:rtl_bench``.

Case 2: the range rows count frequencies at which the logic refuses to lock
----------------------------------------------------------------------------

*Held for the plan.* The plan measured cover_low_ghz and cover_high_ghz over vtune 0.4 V to vdd - 0.4 V, while
lock needs vtune between vt_lo (0.5 V) and vt_hi (vdd - 0.5 V): a band could pass the range row with a target it
can never be locked at.

*Status: fixed in the bench.* ``benches/osc.py`` now takes each band's usable span between vt_lo and vt_hi
(0.5 V and vdd - 0.5 V, interpolated on the measured curve) for cover_low_ghz, cover_high_ghz and
overlap_min_pct; the 3.12 and 3.28 GHz limits are unchanged. At tt with divbuf's netlist as the load
(``CORNER=tt python3 benches/osc.py --tuning --jobs 5 --folder osc-tt-tuning``, output
``doc/runs/osc-tt-tuning.txt``): cover 2.914 to 3.545 GHz, least overlap 52.6%; at slow
(``CORNER=slow python3 benches/osc.py --jobs 4 --folder osc-slow-dev``, ``doc/runs/osc-slow.txt``): 2.755 to
3.366 GHz, least overlap 37.9%. The osc bench is not yet in the
sign-off (too slow with divbuf's netlist, see ``signoff/pending``), so the rows range_low, range_high and
band_overlap stay pending.

Case 3: a locked band may not survive a temperature change
-----------------------------------------------------------

*Held for the plan, by its arithmetic.* The band is fixed after the search; a band landed a quarter span low
(vtune 0.65 V) has 0.15 V to vt_lo, about 15 MHz, before loss of lock, and the varactor's bias follows the pair's
V_GS with temperature. No bench runs two temperatures with one band.

*Status: still open (listed).* No figure of it exists yet. The rule is written into the plan of the osc bench
(pending row ``band-temperature-drift``): with the band chosen at either temperature extreme, the vtune needed at
the other extreme must lie between vt_lo and vt_hi; the drift budget of the lock point follows from it.

Case 4: pull-in may drive vtune outside the window, where a varactor can fold back and latch the loop
------------------------------------------------------------------------------------------------------

*Held for the plan,* whose rule asked for a monotonic C-V inside the window only.

*Status: fixed in the oscillator; the logic's part is not built yet (listed).* The vco's varactor has its well on
vtune, its source and drain on vss and its gate AC-coupled to the tank and DC-biased from a divider, so no
inversion layer forms and frequency rises with vtune from 0 to vdd. ``benches/osc.py`` sweeps 0 V, nine window
points and vdd in every band and prints monotonic_rails: 1 at tt in both modes (run ``osc-tt-tuning`` above), and
1 at slow and fast in self-biased mode with a stand-in load (``build/runs/vco-slow-standin``,
``build/runs/vco-fast-standin``, the oscillator's first cut, not in the sign-off). With a monotonic curve the
frequency at each rail lies beyond every target inside the band's usable span. CLOSE with no phase alignment is a
pll_ctrl matter (pending row ``pull-in-rails``).
