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
| 3. As 2, and vtune held through 3 kOhm in the calibration runs, the loop and its twin (C1 still through 100 Ohm) | doc/runs/lock-fast-hold3k.txt | 0.520 mV (1.361 mV after the in-loop cycle's 0.90 fC) | -0.430, -0.427, -0.420, -0.382, -0.355, -0.321, -0.283, -0.249, -0.211 | 3.236 |
| 4. As 3, and the reference's later edges realigned on the last fb edge after the last correction (the tank had drifted 4.8 ps against them while held) | doc/runs/lock-fast-handover.txt | 0.314 mV (0.730 mV after the in-loop cycle's 0.43 fC) | -0.209, -0.223, -0.222, -0.211, -0.194, -0.183, -0.161, -0.145, -0.125 | 1.773 |

Attempt 1 showed that the pump's enable leaves nothing: with the pump on for five cycles into the held vtune,
vtune - C1 was 0.13 mV before the hand-over's edge and 1.96 mV before the next one, and between the two the
pump acted only during the hand-over's own edge, into the hold. Attempt 2 removed the jump at the opening, and what was left is
the tank's own 100 ppm step, which the loop took up over the ten cycles.

## Fix

The bench now keeps attempts 1 to 4. The pump runs into the held vtune for five cycles, vtune is held through
3 kOhm (C1 through 100 Ohm) in the calibration runs, the loop and its twin, the hold opens over 5 ns, and the
reference is realigned after the last correction. Nothing is waited out: the run at fast took 818 s (CI's
1089 s was on a more loaded machine). The ten offsets at fast are -19.54, -19.75, -19.97,
-20.19, -20.40, -20.60, -20.78, -20.94, -21.09 and -21.21 ps, and dj_pp_ps is 1.773 ps.

What is left is the in-loop hand-over's own cycle. The hand-over run has no tank, and its zero (-16.41 ps at
fast) misses the loop's by about 3 ps, so that cycle puts 0.43 fC on C2 (vtune - C1 rises from 0.31 to 0.73 mV),
and the loop takes it up over the measured cycles at about 0.2 ps a cycle. A next step is to take the in-loop
hand-over's charge in the last held cycle and open the hold after it, so that the hold and not C2 takes that
charge. It was not run.
