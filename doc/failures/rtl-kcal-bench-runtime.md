# rtl: the bench's run time with KCAL

**Seen.** With KCAL in the sequence every search that keeps a band adds about 17 425 reference cycles. In the
first runs with KCAL a cold start took 14.6 s of real time for 218 µs simulated, against about 2 s before, and the
whole bench with its sixteen mutations would have run about 16 minutes on one core, close to its 20.

**Cause.** The plant spent about 400 µs a reference cycle in hold (timed over 2000 plant steps at tt, band 7,
outside the bench). The edge model integrates the oscillator's phase by Gauss-Legendre quadrature on vtune(t)
and finds each fb edge by Newton's method on that quadrature, even while hold ties vtune and the frequency
cannot move.

**Fix.** In hold the model takes the frequency at the hold level once per band, mode and level, grows the phase
linearly and places each fb edge at need / f exactly. Hold now costs about 22 µs a cycle in the same timing, and
the model's own tests pass unchanged. The bench with KCAL, its new cases and the sixteen mutations ran in 521 s
(`doc/runs/rtl-kcal.txt`); a cold start there takes about 7 s of real time. Each mutation's run spends about 12 s
starting the simulator: inside Icarus the embedded Python took 6.4 s to import scipy.signal and 4.6 s for
control, against about 2 s for both in the venv's own interpreter. That cause was not looked into further.
