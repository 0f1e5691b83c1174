# lock bench: behavioural dividers sat at mid-rail

- Tried: behavioural divide-by-2 (track-and-hold master and slave) tracking analogue targets (vdd - s, m), the
  behavioural tank starting with sin(0) = 0 differential.
- Run: `CORNER=tt python3 benches/lock.py --behav ...all seven...`, folder run folder lock-tt/loop (not kept) (overwritten).
  Figure: ph0 and fb stuck at 0.90 V from 20 ns; per-cycle offsets -9923, -19923, ... ps (no fb edge after the
  first); the divider alone with a 0.7 V differential clock divided (/tmp check deck, not kept).
- Cause: with 0 differential at t = 0 both latches tracked at once and found the balanced point m = s = vdd/2;
  with the loop's smaller tank swing (±0.13 V a side on the coil) the overlap of the two tracking windows kept it
  there.
- Fix: targets are logic levels (smooth step of not-s and of m, so the pair regenerates), the clock comparison is
  sharp (2 mV), and the tank starts at cos(0) = full differential. Next run locked (doc/runs/lock-tt-behavioural.txt).
