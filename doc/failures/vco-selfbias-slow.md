# vco: self-bias loop too slow with C_load = 1 pF

- Tried: C_load 1 pF from tg to vdd, sensing current compared against ib/2 (25 uA).
- Run: run folder vco-try3 (not kept) (all 16 bands, sb = 1, stand-in load). Figure: at the first point (vtune = 0,
  15 ns after the kick) the tail drew 5.7 to 6.2 mA and the swing was 1.4 to 1.6 V, against 2.7 to 3.5 mA and
  0.8 to 1.05 V once settled; the stress figure, which starts at 12 ns, read 2.23 V from that transient.
- Cause: the 25 uA comparison current slews tg across 1 pF plus the tail's gate capacitance (about 13 mV/ns).
- Fix: C_load 0.2 pF (the tail gate itself adds about 0.8 pF; the 2f ripple on tg stays below 1 mV).
