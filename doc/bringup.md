# Bring-up of the loop: behavioural stand-ins first, then one block at a time

During the first loop's bring-up, the loop was closed first on behavioural stand-ins of every block (`spice/behav/`), then each
block was swapped for its transistors, one at a time, with the loop held in lock after each swap. Every line is
one run of the lock bench at tt, `CORNER=tt python3 benches/lock.py --behav LIST` (LIST = the blocks still
behavioural), its whole output in the file named. The bench changed during the bring-up (the first four runs used
its first version: calibration on the whole loop deck with the pump off, a 1.5 µs behavioural settle and a fixed
33-cycle loop run; from swap 5 on, the version now committed); what each run measured is in its output file.

| Step | Behavioural | Run output | fb_offset_ps | dj_pp_ps | freq_error_ppm | power_mw | run time |
|---|---|---|---|---|---|---|---|
| all behavioural | all seven | `doc/runs/lock-tt-behavioural.txt` | 4.21 | 5.02 | −35.3 | 0.28 | 125 s |
| swap 1: bias | pfd cp lpf vco divbuf div16 | `doc/runs/lock-tt-swap1-bias.txt` | 10.58 | 7.41 | −66.5 | 0.35 | 184 s |
| swap 2: lpf | pfd cp vco divbuf div16 | `doc/runs/lock-tt-swap2-lpf.txt` | 8.90 | 9.00 | −90.5 | 0.35 | 167 s |
| swap 3: pfd | cp vco divbuf div16 | `doc/runs/lock-tt-swap3-pfd.txt` | 5.26 | 4.24 | −37.8 | 0.42 | 318 s |
| swap 4: div16 | cp vco divbuf | `doc/runs/lock-tt-swap4-div16.txt` | 40.26 | 4.07 | 39.9 | 0.61 | 513 s |
| swap 5: cp | vco divbuf | `doc/runs/lock-tt-swap5-cp.txt` | 33.89 | 3.06 | 22.1 | 1.01 | 797 s |
| swap 6: divbuf | vco | `doc/runs/lock-tt-swap6-divbuf.txt` | 33.79 | 0.87 | 4.8 | 6.09 | 966 s |
| swap 7: vco (all transistors) | none | sign-off run, report 2026-12-20 10:19 UTC (run folder kul-strobe-pll/spec/lock/tt/command.log (not kept); README) | 37.74 | 2.30 | 1.3 | 11.03 | 1787 s |

The behavioural stand-ins' jitter (5 to 9 ps) is their own: smooth-step logic and track-and-hold dividers sampled
at the 1.5 ps step; it falls as the transistor dividers replace them.

No swap broke lock. The first whole-transistor run (`doc/runs/lock-tt-full-attempt1.txt`) held lock but did not
settle within 20 cycles (its hand-over held vtune with an ideal source in calibration); the bench was mended before
the sign-off run above, which at tt was still pulling in at cycle 20 (settled = 0; see
`doc/failures/lock-handover-offset.md`). What failed on the way is in `doc/failures/`:
- `lock-behavioural-singular.md`: the first all-behavioural loop had no DC path on its state nodes;
- `lock-behavioural-metastable.md`: the behavioural dividers sat at mid-rail;
- `lock-ic-kick.md`: the first whole-transistor calibration run never oscillated (a 0.7 V `.ic` kick);
- `lock-runtime.md`: the whole-transistor lock run takes longer than the 10-minute budget;
- `lock-first-fb-period.md`: the first fb period after div16's reset is short, so the first hand-over missed;
- `lock-handover-offset.md`: the behavioural settle's static offset misses the transistor loop's own.
