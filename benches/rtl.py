#!/usr/bin/env python3
"""rtl bench: pll_ctrl's cocotb bench (Icarus) with the edge model as its plant, no transistor corner.

Runs tests/rtl/test_pll_ctrl.py through tests/rtl/runner.py: the main build (the product's RTL, every test) and
the meta build (the fb synchroniser replaced by its randomised metastability model, the fb-near-ref test). Parses
each build's results.xml and prints, as comment lines, each test's outcome and the findings the tests logged
(lock times, bands, vtune, window counts). Then each mutation of tests/rtl/mutations (a deliberate test bug
applied to a copy of rtl/) is built and its aimed tests run: one line each, caught or NOT CAUGHT. The builds and
the mutations run RTL_JOBS (2) at a time, each in its own folder. Then the lock
times the tests wrote as figures, then

    tests = N        test runs of both builds, plus one a mutation
    failures = N     test runs that failed, plus mutations not caught (a failing case stays listed;
                     rtl_bench asks 0)
    run_seconds = N

Exits non-zero when the bench itself cannot run or its results can't be read (a missing results file, a test
without a result, a simulator that stops); failing tests are figures, not errors. Writes under $SIGNOFF_DIR when
signoff runs it, else build/runs/rtl.

    build/venv/bin/python benches/rtl.py
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
JOBS = int(os.environ.get("RTL_JOBS", 2))   # simulations side by side, each in its own folder

import runner  # noqa: E402


def mutation(patch, folder):
    t1 = time.time()
    try:
        caught, detail, _ = runner.mutate(patch, folder)
    except Exception as e:  # a mutation that does not apply, build or run is no catch
        caught, detail = False, f"did not run: {e!r}"
    return caught, detail, time.time() - t1


def main():
    t0 = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "rtl")
    os.chdir(ROOT)
    for f in ("rtl/pll_ctrl.sv", "rtl/pll_sync.sv", "rtl/icp_table.svh", "tests/rtl/test_pll_ctrl.py",
              "tests/rtl/pll_sync_meta.sv"):
        if not (ROOT / f).is_file():
            print(f"rtl: {f} is missing", file=sys.stderr)
            return 1
    muts = runner.mutations()
    if not muts:
        print("rtl: no mutation in tests/rtl/mutations", file=sys.stderr)
        return 1

    # both builds and every mutation, side by side
    pool = ThreadPoolExecutor(max_workers=JOBS)
    main_run = pool.submit(runner.run, folder)
    mut_runs = [pool.submit(mutation, patch, folder) for patch in muts]
    try:
        res = main_run.result()
    except Exception as e:  # a crash of the runner or an unreadable results file is no result
        print(f"rtl: the cocotb bench did not run to its results: {e!r}", file=sys.stderr)
        pool.shutdown(cancel_futures=True)
        return 1
    expected = {"main": len(runner.test_names()), "meta": len(runner.META_TESTS)}
    n = nfail = 0
    for build, rows in res.items():
        if len(rows) != expected[build]:
            print(f"rtl: build {build} has {len(rows)} results, expected {expected[build]}", file=sys.stderr)
            return 1
        for name, ok, msg, sim_ns, real_s in rows:
            n += 1
            nfail += not ok
            line = f"# {'PASS' if ok else 'FAIL'} {build}:{name}  sim {sim_ns / 1e3:.1f} us  real {real_s:.1f} s"
            if not ok:
                line += "  " + (msg.strip().splitlines() or [""])[0][:300]
            print(line)
    for build in res:
        log = folder / f"sim_{build}" / "sim.log"
        if log.exists():
            for ln in log.read_text(errors="replace").splitlines():
                if "cocotb.pll_ctrl" in ln and " state " not in ln and ("INFO" in ln or "WARNING" in ln):
                    t, _, rest = ln.partition("cocotb.pll_ctrl")
                    print(f"# {build} {t.split()[0]}: {rest.strip()}")
    if set(res) != set(expected):
        print(f"rtl: builds run {sorted(res)}, expected {sorted(expected)}", file=sys.stderr)
        return 1
    for patch, run in zip(muts, mut_runs):
        caught, detail, real = run.result()
        n += 1
        nfail += not caught
        print(f"# mutation {patch.stem}: {'caught' if caught else 'NOT CAUGHT'}  real {real:.0f} s  {detail[:300]}")
    pool.shutdown()
    figs = folder / "figures.txt"
    if figs.exists():
        for ln in figs.read_text().splitlines():
            if "=" in ln:
                print(ln)
    print(f"tests = {n}")
    print(f"failures = {nfail}")
    print(f"run_seconds = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
