# vco: the mirror (fallback) tail starved at slow; band 15 did not start (L-4)

- Seen: first loop, slow corner: mirror tail 1.58 .. 1.66 mA, band 15 dead, bands 7 .. 15 under 0.2 V; the
  self-biased swing 0.46 V (doc/runs/osc-slow-first-loop.txt).
- Cause: every bias output was V/R on res_high_po (ib_vco = 8 PTAT + 8 CTAT units, flat in temperature), so
  ib_vco fell 12 % with the resistor corner at slow while the tank lost R_p (cap high, 125 C) and the pair gm
  (ss, 125 C). The mirror ratio (1/85.7) gave 1.95 mA even at tt, below the self-biased loop's 2.4 .. 2.9 mA.
- Attempt 1 (v10, doc/runs/vco-tap-attempts.txt): mirror 1/120 (M11 W=2.0). Slow band 15 mirror: tail 2.17 mA,
  swing 0.14 .. 0.22 V (dead at some points), start-up margin 1.05.
- Attempt 2 (v11): mirror 1/141 (W=1.7). Slow band 15 alive (0.25 .. 0.36 V, margin 1.12) but at fast the mirror
  tail is 3.7 mA, swing 1.4 V and the varactor gate 2.087 V (over 1.95 V).
- Attempt 3 (v11+b1, v12+b1): ib_vco from PTAT units alone (VT ln8/R0: +11 % at slow, -6 % at fast against tt,
  where a flat V/R current gives -12 % and +18 %): with 1/141 slow band 15 mirror 0.55 .. 0.62 V, fast mirror
  stress 1.961 V; with 1/120 (taken) fast mirror 1.910 V, tt band 15 mirror margin 1.51. The self-biased tail
  follows ib too: slow band 15 swing 0.69 .. 0.75 V (was 0.46 V), fast band 0 0.81 .. 0.87 V (was 1.0 V).
- Fix: attempt 3, then with the tg sink cut to 0.4 x ib and weighted by band (doc/failures/vco-swing-corners.md)
  and the mirror at 1/133 of the tg sink (M11 W=1.8: about 53 x ib before the band weighting): xschem/bias.sch M6 =
  26 PTAT units, M6C removed (ib_cp and ib_div unchanged). Mirror mode at slow: every band alive, swing
  0.60 .. 0.92 V, start-up margin 1.27 (band 15); at fast its stress 1.915 V (doc/runs/osc-slow-schematic.txt, osc-fast-schematic.txt).
  Start-up margin per band and mode: startup_margin_bBB / mirror_startup_margin_bBB in doc/runs/osc-CORNER-fourseg.txt.
