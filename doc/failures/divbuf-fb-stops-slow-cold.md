# divbuf: fb stopped above 3.30 GHz at slow and cold, and the search ended in NO_BAND

- Seen: the search bench (benches/search.py: the loaded tank as pll_tank wires it, divbuf on the bias block's
  ib_div, div16, vtune held) at ss, 1.71 V, −40 °C on the drawing of commit fa155e4: bands 0 and 1 (3.376 and
  3.325 GHz at vdd/2) and band 0 at vtune = vdd gave no fb edge. ph0's duty read 64.2 / 62.5 / 61.2 % in bands
  0 / 1 / 2, and fbclk rose to 0.953 / 1.122 / 1.237 V only. With a 102.5 MHz reference the search tried band 1,
  counted nothing, took it as too slow, and compared bands 0 and 1, neither of which counted: NO_BAND
  (doc/runs/search-slow-m40-first.txt).
- Cause: each buffer's input pair drives its load resistor, the route and the coupling capacitor into inv1's gate
  through one pole. On the drawing that load is heavier than on the schematic, and at ss, cold and 1.71 V the swing
  that reaches inv1 no longer drives it to the rails. The phases then stay high for longer, and fbclk's small
  inverter has no time to rise. ib_div follows the resistor corner and is at its lowest here, and that
  takes the buffers the rest of the way. The screen below separates the levers: the buffers' own current is the
  one that restores the count, the latches' is not.
- Screen at the failing point (band 0, one edit to the first drawing's merged extraction,
  benches/blocks/divbuf_screen.py, doc/runs/divbuf-screen-slow-m40.txt):

  | Edit | ph0 duty | fbclk high | fb |
  |---|---|---|---|
  | none | 64.19 % | 0.953 V | 3 edges missing of 3 |
  | ideal 100 µA into ib | 56.79 % | 1.427 V | counts |
  | ideal 120 µA into ib | 51.85 % | 1.592 V | counts |
  | buffer tails × 1.25 | 53.71 % | 1.534 V | counts |
  | buffer tails × 1.5 | 49.84 % | 1.630 V | counts |
  | latch tails × 1.25 | 61.85 % | 1.178 V | 2 missing |
  | loads × 1.3 | 57.97 % | 1.366 V | counts |
  | loads × 1.5 | 55.82 % | 1.457 V | counts |
  | buffer tails × 1.5, loads × 2/3 | 53.72 % | 1.535 V | counts |
  | buffer tails × 1.25, loads × 1.2 | 51.61 % | 1.591 V | counts |

  The buffers' own swing is the lever, not the latches' current and not the pole alone.
- Fix: each buffer's tail MT at 3 × MIB (W 30 µm, 300 µA at tt), drawn as eight fingers of 3.75 µm with its
  centre 0.4 µm up so that both gate rows clear the ring and the pair. With the old inverters the harder-driven
  chain read 48.44 to 48.51 % duty at tt (doc/runs/quad-tails3x-inv1-665-tt.txt), so inv1's NMOS went
  from W 6.65 to 5.3, which raises inv1's trip. DRC and LVS clean, no antenna violation.
- Attempt not kept: the duty centred with inv3's NMOS at W 5.6 instead (inv1 at 6.65). Under mismatch it read
  quadrature 5.57 / 5.54 / 5.65° (doc/runs/quad-tails3x-inv3.txt) against 5.36 / 5.36 / 5.04° with inv1 at 5.3.
- Result:
  - The search bench at 1.71 V, −40 and 125 °C at each corner counts right in bands 0 to 2, in every band its
    search visits and in band 0 with vtune at vdd (3.67 / 3.49 / 3.88 GHz at tt / slow / fast). It keeps bands
    6 / 2 / 10, at most 6 counts from 1024 (doc/runs/search-signoff-sim.txt). At the failing point band 0 reads
    ph0 at 51.4 % and fbclk up to 1.606 V.
  - The loop's quad bench, nominal: duty 49.42 to 49.50 / 50.19 to 50.33 / 49.48 to 49.52 %, quadrature 0.20 /
    0.25 / 0.36°, stress 1.847 / 1.758 / 1.932 V, divbuf's power 7.99 / 7.37 / 8.78 mW
    (doc/runs/quad-tails3x-nominal.txt; 7.42 mW at tt before, doc/runs/divbuf-duty-mn3-tt.txt). Under mismatch, 30 samples a corner: duty_min
    48.45 % at tt, duty_max 51.61 % at slow, quadrature 5.36 / 5.36 / 5.04° against 5.20 / 5.13 / 5.35° before
    (doc/runs/quad-tails3x.txt; divbuf's own configuration reads the same, doc/runs/signoff-divbuf/).
  - The crossings, on the quad bench's ideal source and 100 µA (doc/runs/crossings-divbuf-tails3x.txt): ss, 1.71 V,
    −40 °C reads 49.51 to 49.60 % duty (54.35 to 54.55 % on the first drawing), ff, 1.71 V, 125 °C 52.44 to 52.47 %
    (51.82 to 51.85 %), and the passives opposite the transistors 49.04 to 49.09 % and 50.31 to 50.48 % (50.19 to
    50.29 % and 50.22 to 50.33 %). The search bench at the two passive crossings counts right and keeps a band
    within 1 count. No row judges a crossing; ff, 1.71 V, 125 °C stands in signoff/pending (divbuf-crossings).
  - The loop on the new drawing: the lock bench at fast and slow meets every row it met before (duty 49.11 and
    50.79 to 50.84 %, spacing error 0.34 and 0.18°; lock_settle_time 3.48 µs at slow, pending as before;
    doc/runs/lock-fast-tails3x.txt, lock-slow-tails3x.txt), and the model bench at slow, −40 °C counts divbuf's
    edges and meets its rows (doc/runs/model-slow-m40-tails3x.txt).

