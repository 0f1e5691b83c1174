# The loop on divbuf's extraction failed in CI at three places; held back

- What was run: `.ci/run` on a clean clone of commit ba45138 (21:16 to 22:14 UTC, this machine; its sign-off sections in
  doc/runs/ci-ba45138-signoff.txt), whose loop
  configuration simulated divbuf's merged extraction in every bench that lists divbuf, with two other changes of the
  same step: the vco's faster settling (doc/failures/lock-vco-start-drift.md, attempt 2) and divbuf's buffers resized
  against mismatch (doc/failures/divbuf-quadrature-mismatch.md, attempt 2). divbuf's own configuration passed
  (SIGNOFF OPEN, quadrature 4.99 / 5.02 / 5.01 deg). The loop's spec check ended ERROR, 13 of 46 items passed:
  - the osc bench did not finish within its 20 minutes at tt, slow or fast: CI's load reached 14 processes on 8
    cores (three lock benches of two threads, three osc benches of two, the model bench); alone, with six
    processes, the same bench took 10 to 12 minutes a corner (doc/runs/osc-*-fourseg.txt of commit 6c791e3);
  - the lock bench at fast: its first calibration run (the loaded tank, 33 ns) did not converge its operating
    point (gmin stepping and source stepping failed; the transient op that follows had not finished after 30
    minutes, the bench's limit for one ngspice run); tt and slow ran (2159 s at tt);
  - the model bench at slow -40 C: divbuf read 32 fbclk edges where 37 were expected (its dead-divider check);
    the same bench on the first drawing's extraction with the earlier buffers passed all nine points
    (doc/runs/model-bench-extracted.txt).
- Cause: not traced in the session (the run ended 40 minutes before its end). Suspects, one a failure: the
  operating point at fast with the vco's new 4 pF on rfs and stiffer tap string (the osc bench at fast starts
  from .ic and converged); divbuf's resized buffers at slow -40 C (input pair L 0.3 and wider inverters load the
  latches and the self-biased first inverter), not run at that point before; the osc bench's time under load.
- What stands: the loop's configuration simulates divbuf's schematic as before, with the vco, osc records and
  ICP_TABLE of the earlier sign-off (commit 6d1c034), and divbuf's schematic and drawing are the first clean
  drawing's (buffers as before); divbuf's own configuration judges that drawing. The two changes and the
  extraction in the loop stay recorded here and in their notes, to be brought back one at a time: first the lock
  bench at fast with each change alone (which one breaks the operating point), then the model bench at slow -40 C
  on the resized buffers, then the osc bench's minutes against CI's load.

## Traced, one change at a time (next session)

- The extraction alone (the first drawing, with the vco, osc records and ICP_TABLE of the last sign-off):
  - the lock bench at fast calibrates, settles and locks: 1319 s, fb_offset 38.0 ps, power 15.17 mW, duty 49.77 to
    49.80 %, spacing error 0.54 deg, det_jitter 7.98 ps (doc/runs/lock-fast-extracted-first.txt). So the
    operating point that failed at fast came with the vco's settling change (its 4 pF on rfs and stiffer taps), not
    with the extraction;
  - the model bench at slow -40 C counts divbuf's edges right and meets its rows
    (doc/runs/model-slow-m40-extracted-first.txt). So the miscount came with the resized buffers;
  - the osc bench: 15.7 core-minutes at tt with five processes on the machine (schematic: 15.6), so the extraction
    does not slow it; what ran it past 20 minutes in CI was the load: signoff hands one core to each bench run,
    and the lock and osc benches run two ngspice processes each, so eight runs made up to sixteen processes.
    tests/run.sh now gives the loop's sign-off three quarters of the cores as runs (doc/failures/osc-bench-runtime.md).
  - the loop's quad bench at slow read duty_max 52.51 % against 52 % (doc/runs/quad-slow-extracted-first.txt):
    fixed by inv3's NMOS at W 6.6 (doc/failures/divbuf-duty-extraction.md).
- So the loop now simulates divbuf's extraction (signoff/kul-strobe-pll.toml's [[cell]] divbuf), on the vco of the
  last sign-off; the vco's settling change and the resized buffers stay out (their notes: lock-vco-start-drift.md,
  divbuf-quadrature-mismatch.md).
