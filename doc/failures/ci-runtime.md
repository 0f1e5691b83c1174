# The whole CI over 90 minutes

- Seen: CI's run of commit 88adc7b took 107 minutes on 8 cores (doc/runs/ci-88adc7b-signoff.txt), and the
  landing run of commit 4a695e5 99 minutes. Both were red. 88adc7b lost two pump runs to the bench's 5-minute
  limit, at tt sample 13, and static_phase had no value there. The landing run's log keeps only its last lines.
- Causes, read from the run folder of 88adc7b (each run's start and end):
  1. One DC point of the pump deck (UP alone at vtune = vdd/2) took 230 s in gmin stepping at tt samples 13 and
     19, on an idle machine (doc/failures/pump-dc-gmin-stall.md).
  2. The loop's configuration ran at -j 6. The first half hour held the osc and lock benches, two processes each.
     After them, six single-process runs left two of the eight cores idle for about 70 minutes.
  3. Work that no row reads: vco_mm ran ten 4.6 ns windows after its start-up, where the swing moves 0.3 mV
     over them; the agree bench repeated the model bench's fallback runs and its same-band comparison, which no
     agree row reads.
- Fixes:
  1. itl1 = 3000 in the pump deck: the slowest sample runs in 47 s, and the figures are unchanged
     (doc/runs/pump-itl1-3000-*.txt).
  2. Tried and taken back: -j 8 for both configurations. CI's run of commit 5c645b4 was green in 77 minutes
     (4638 s, doc/runs/ci-5c645b4-signoff.txt), but with about fourteen processes on the eight cores in the first
     half hour the osc bench at fast took 1747 s of its 30 minutes and the lock bench at slow 2223 s of its 40.
     That is too little room, so the loop stays at -j 6.
  3. vco_mm: four windows (45 against 63 s a sample at tt, swing within 0.3 mV; doc/runs/vco-mm-windows-tt.txt).
     agree: the fallback's runs left out (664 s at tt alone, step_error_pct 5.712 %;
     doc/runs/agree-tt-no-fallback.txt).
- Result: CI's run of commit 3648b36 was green in 84 minutes (5018 s): divbuf's configuration 178 s, the loop's
  spec check 4568 s, its faults 263 s (doc/runs/ci-3648b36-signoff.txt). The osc bench took 1164 to 1314 s of its
  30 minutes, lock 1269 to 1684 s of its 40, agree 774 to 849 s of its 20, and a vco_mm sample about a minute.
- The same run of commit 5c645b4 judged the antenna row (0 violations) and caught the planted antenna fault:
  faults 4 of 4 in 259 s.
- With the search bench (six runs at 1.71 V, −40 and 125 °C) CI's run of commit 0a4ddd1 was green in 99 minutes
  (5929 s in tests/run.sh): divbuf's configuration 213 s, the loop's spec check 5306 s, its faults 401 s
  (doc/runs/ci-0a4ddd1-signoff.txt). The six search runs started last and took 260 to 373 s each; lock took 1463
  to 1889 s of its 40 minutes, osc 1303 to 1483 s of its 30. That leaves 21 minutes of the 120; the search bench's
  runs are the first place to take time back (each visits five to eight bands at about 45 s a band).
