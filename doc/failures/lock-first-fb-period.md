# lock bench: the first fb period after div16's reset is short, so the hand-over missed by 190 ps

- Tried: the reference's first edge placed on the first fb edge after div16's reset is released, as the
  calibration run gave it (less the settled offset), the pump enabled 1 ns after it.
- Run: `signoff run signoff/kul-strobe-pll.toml` of 08:51 (run folder kul-strobe-pll/spec/lock (not kept)*/command.log,
  overwritten by the next run). Figures: at slow, per-cycle offsets -16.6, -203.9, -198.0, ... ps, settling only at
  cycle 19 (dj_pp_ps 12.0, freq_error_ppm 116, still drifting); tt and fast did not settle within 20 cycles.
  The slow run's waveform: fb periods 9.8127, 10.0059, 10.0107 ns while every ph0 period was 624.8 to 625.7 ps.
- Cause: the first rising edge of fb after the reset comes about 187 ps later, relative to the edges after it,
  than the 16-count grid (the TSPC stages start from their reset levels), so aligning the reference to it put
  every later edge 187 ps off.
- Fix: calibration keeps the second fb edge after the reset; the reference's first edge meets fb's first edge and
  only resets the detector (the pump is off until 1 ns after it), and the counted cycles start at the second
  edge, placed on fb's second edge less the settled offset.
