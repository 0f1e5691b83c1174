# lock bench: an open loop passed as locked

- Tried: the loop started in lock from a calibration within 30 kHz, judged only by the fb - ref offsets of ten
  cycles after at most twenty settling cycles.
- Run: the design review's check (the pump held off by `cp_en` low in the loop deck, nothing else changed):
  fb_offset_ps 187.39, inside lock_typical's 200 ps, exit 0 (dj_pp_ps 105.0, freq_error_ppm -1056).
- Cause: a calibration this close drifts only 0.094 ps a cycle, so ten cycles of an open loop stay inside 200 ps;
  nothing in the bench asked the pump or the detector to do anything.
- Fix (benches/lock.py): the loop must be seen acting. (1) The hand-over run measures the transistor detector and
  pump's net charge a cycle at four skews; a slope under half the pump's nominal current or of the wrong sign
  prints `correction_ok = 0` and stops. (2) The transistor run ends with one reference edge 40 ps early (a known
  error, fb late): its net pump charge must exceed the last measured cycle's by at least half of slope x 40 ps
  (`q_correction_fc`, `correction_ok`). (3) `fb_count`/`fb_count_errors`: one fb edge a reference cycle and 16 ph0
  cycles (32 tank cycles) between fb edges. (4) The settling run (transistor pfd, cp, lpf; behavioural oscillator)
  must settle from the preset voltages and a 1 ns error (`settled`, else a non-zero exit). Rows lock_correction,
  lock_fb_edges, lock_fb_count, lock_settled, lock_settle_time in signoff/parts/lock.toml; the fault
  tests/faults/lock_swapped_updn.patch.
- The same check on the repaired bench: doc/runs/lock-tt-pump-dead.txt (cp_en held at 0 in the loop deck by a
  temporary edit in a copy, tt): fb_offset_ps 29.22 (inside 200 ps again), net pump charge 0.2 fC or less every
  cycle, q_correction_fc -0.005, correction_ok = 0: row lock_correction fails. With the pump on
  (doc/runs/lock-tt.txt): q_correction_fc 2.946 against 2.1 fC required, correction_ok = 1. With up and dn
  swapped (the planted fault, doc/runs/lock-tt-fault-swapped-updn.txt): hand-over slope -99.6 uA,
  correction_ok = 0, the bench stops after the hand-over run.
