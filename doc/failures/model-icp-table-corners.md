# ICP_TABLE: a table from tt's KVCO misses bw_low at slow

**Cause.** The architecture's rule sets each band's pump code from the band's KVCO at the middle of the window
at tt (code = round(CODE_REF x KVCO_REF / KVCO)). That flattens I_cp x KVCO across the bands at tt, where KVCO
grows with the band's frequency (94 to 144 MHz/V, doc/runs/osc-tt-schematic.txt). But a locked band always runs at 3.12
to 3.28 GHz, so its KVCO there follows the corner's varactor more than the band, and the band the search keeps
moves with the corner: bands 1 to 5 at slow, 5 to 9 at tt, 10 to 15 at fast (doc/runs/osc-slow-schematic.txt,
osc-fast-schematic.txt). At slow the kept bands are the ones tt gives low codes (their tt KVCO is high), while their KVCO
at 3.2 GHz is the lowest of the three corners (85 to 113 MHz/V): the loop is narrowest exactly there.

**Attempts** (linear model, every band the search keeps, local KVCO at each lock point, C_vtune 0.23 and 0.65
pF, detector delay exp(-s T/2); parameter sets tests/cases/plant_<corner>.json; all in
doc/runs/model-icp-table-attempts.txt):
1. The architecture's rule, 18 x 90 and 18 x 92.8 MHz/V: slow 1.69 to 2.29 MHz (bw_low, 2 MHz, missed);
   tt 2.32 to 2.92, fast 2.56 to 3.34 MHz.
2. The same rule with the one reference constant that best centres the three corners (1800, scanned 1400 to
   2000): 1.89 MHz at slow and 3.64 MHz at fast: the spread, 1.92 : 1, is wider than the limits' 1.75 : 1,
   so no constant fits.
3. Each band's code from its KVCO at its own lock points, over every corner's record that reaches it
   (geometric middle of the lowest and highest; model/make_icp_table.py, committed): tt 2.53 to 3.39, slow
   2.17 to 3.07, fast 2.39 to 3.03 MHz, peaking at most 0.87 dB. Met at the three records' temperatures
   (27, 125 and -40 C).

**What is left.** The margins are thin: 3 % under 3.5 MHz at tt and 9 % over 2 MHz at slow, both set by band 5,
which the search keeps at tt (KVCO 116 to 126 MHz/V) and at slow (85 to 95 MHz/V) with one code. The model
bench judges every corner at -40, 27 and 125 C with the blocks it measures; this table was made from three of
those nine. A KVCO at 3.2 GHz that holds across the corners (the varactor) or a pump current that follows it
would widen the margins; neither is the model's to change.

**Attempt 6: the table from the osc records on divbuf's extraction** (the next step after the drawn divider).
The extraction moved KVCO by 1.0 to 1.3 % (bands 0 / 7 / 15 at tt: 144.4 / 113.7 / 89.1 -> 142.6 / 112.5 / 88.2
MHz/V; doc/runs/osc-tt-schematic.txt against osc-tt-fourseg.txt) and the range down by 9 to 17 MHz. The generator's rule on
those records changed three codes: band 6 14 -> 15, band 10 17 -> 14, band 12 14 -> 15. Band 10's jump is the
rule's, not the oscillator's: with the range 9 MHz lower, band 10 leaves tt's reach at 27 C, so only fast's lock
points (KVCO about 118 MHz/V) set its code, while the model bench still keeps band 10 at tt 125 C (KVCO 89.9
MHz/V there). The model bench at all nine points with that table (doc/runs/model-bench-extracted-table.txt)
against the same bench with the table kept, both on the extraction (CI's sign-off run, doc/runs/signoff/model-*.txt):
bw_min 1.635 against 1.918 MHz at tt 125 C (band 10's code), 1.801 MHz at fast 125 C with either; bw_max 3.720 MHz
at tt -40 C with either (the extraction's own shift: 3.598 MHz on the schematic), and at fast -40 C 3.07 against
3.53 MHz (the regenerated table better there). The worst bw_low is lower with the regenerated table, so the table
stays as made from the schematic's records (model/make_icp_table.py's default records now name them); the lock
bands' codes are the same either way (7 / 15 at tt, 3 / 17 at slow, 13 / 15 at fast).
What it shows: a code per band from 27 C records alone turns on which bands reach a target at 27 C, and a small
shift of the range moves a band in or out; a rule over the temperatures the search meets is what is left.
