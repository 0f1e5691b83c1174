# Lock bench: the hand-over's kick at fast

At fast the ten measured cycles of the transistor loop stepped -0.89, -0.76, -0.62, -0.49, -0.39, -0.30, -0.22,
-0.15 and -0.10 ps a cycle (a decay of about 0.8 a cycle), which made up the whole of dj_pp_ps 3.904 ps
(doc/runs/signoff/lock-fast.txt). The loop was pulling in from a disturbance at the hand-over. The bench now
prints, for every run, the ten offsets fb - ref, their steps, and vtune - C1 before each edge (the charge on C2
that drains through R1, read over 2 ns before the edge), so that you can tell the locked loop from a hand-over
that is still settling.

## Cause

The disturbance was not the pump's enable. It came from the bench's hold on vtune, in two ways:

- The hold switch opened in 0.1 ns at one phase of the tank's 2f ripple on vtune (about 26 mV peak to peak while
  held, doc/runs/lock-hold-ripple-fast.txt). The opening left 1.9 mV on C2 with no pump charge behind it.
- Through its 100 Ohm the hold changed that ripple on vtune, and the held tank ran 101 ppm slower than with a
  10 kOhm hold at the same mean vtune (doc/runs/lock-hold-ripple-fast.txt). The lead-in's corrections set the
  held tank on 32 f_ref, so the loop saw a step of about 100 ppm when the hold let go.

## Attempts

| Change | Run | vtune - C1 after the release | Steps of the ten offsets (ps a cycle) | dj_pp_ps |
|---|---|---|---|---|
| None (the pump enabled 1 ns after the hand-over's edge, the hold opened in 0.1 ns) | doc/runs/signoff/lock-fast.txt | not printed | -0.89 ... -0.10 | 3.904 |
| 1. The reference and the pump started five cycles before the hand-over (before the last lead-in correction), the pump running into the held vtune | doc/runs/lock-fast-pumpfirst.txt | 1.963 mV | -0.985, -0.863, -0.703, -0.581, -0.465, -0.369, -0.278, -0.206, -0.140 | 4.613 |
| 2. As 1, and the hold opened over 5 ns (its conductance ramped) | doc/runs/lock-fast-softrelease.txt | 0.143 mV (0.996 mV after the in-loop cycle's 0.75 fC) | -0.756, -0.741, -0.707, -0.645, -0.581, -0.514, -0.449, -0.380, -0.319 | 5.307 |

Attempt 1 showed that the pump's enable leaves nothing: with the pump on for five cycles into the held vtune,
vtune - C1 was 0.13 mV before the hand-over's edge and 1.96 mV before the next one, and between the two the
pump acted only during the hand-over's own edge, into the hold. Attempt 2 removed the jump at the opening, and what was left is
the tank's own 100 ppm step, which the loop took up over the ten cycles.
