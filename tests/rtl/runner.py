"""Runner of pll_ctrl's cocotb bench (Icarus, cocotb's Python runner).

Two builds of the same test module, tests/rtl/test_pll_ctrl.py:
    main   rtl/pll_sync.sv and rtl/pll_ctrl.sv as they are; every test
    meta   tests/rtl/pll_sync_meta.sv in place of rtl/pll_sync.sv (a synchroniser whose first flop resolves
           at random when its input changes within its setup or hold window, seeded by +sync_seed); the tests
           in META_TESTS, which put fb's edges near the reference's
Each build writes its own results.xml; run() parses them and returns the cases with their outcome.

Mutations: each tests/rtl/mutations/*.patch is a deliberate test bug. mutate() applies one to a copy of rtl/ in a
temporary folder, builds the copy (main build) and runs only the tests its header names on an "Aimed at:" line.
The mutation is caught when at least one of them fails.

    build/venv/bin/python tests/rtl/runner.py [--folder F] [--build main|meta] [-k TEST ...] [--mutation NAME ...]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODULE = "test_pll_ctrl"
META_TESTS = ["test_fb_edges_near_ref"]
SYNC_SEED = 7
MUTATIONS = HERE / "mutations"


def test_names():
    """The tests the module defines, in order (every @cocotb.test in test_pll_ctrl.py)."""
    src = (HERE / f"{MODULE}.py").read_text()
    return re.findall(r"^@cocotb\.test\([^\n]*\)\s*\nasync def (\w+)", src, flags=re.M)


def sources(build, rtl=None):
    rtl = Path(rtl or ROOT / "rtl")
    sync = HERE / "pll_sync_meta.sv" if build == "meta" else rtl / "pll_sync.sv"
    return [sync, rtl / "pll_ctrl.sv"]


def parse(xml_path):
    """[(name, passed, message, sim_time_ns, real_s)] from a cocotb results.xml; raises if absent or unreadable."""
    if not Path(xml_path).is_file():
        raise RuntimeError(f"no results file {xml_path}")
    root = ET.parse(xml_path).getroot()
    out = []
    for tc in root.iter("testcase"):
        bad = [c for c in tc if c.tag in ("failure", "error", "skipped")]
        msg = "; ".join((c.get("message") or c.tag) for c in bad)
        props = {pr.get("name"): pr.get("value") for pr in tc.iter("property")}
        out.append((tc.get("name"), not bad, msg, float(props.get("sim_time_duration", "nan")),
                    float(tc.get("time", "nan"))))
    return out


def run(folder, builds=("main", "meta"), tests=None, figures=None, rtl=None):
    """Build and run; returns {build: [(name, passed, message, sim_ns, real_s)]}. A build whose results file
    lacks a test it ran fails that test (a crash is never a pass)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = Path(figures or folder / "figures.txt").resolve()
    if figures.exists():
        figures.unlink()
    runner = get_runner("icarus")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE)] +
                                         ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])),
           "PLL_CTRL_FIGURES": str(figures),
           "COCOTB_ANSI_OUTPUT": "0"}
    results = {}
    for build in builds:
        names = test_names() if build == "main" else list(META_TESTS)
        if tests:
            names = [n for n in names if n in tests]
        if not names:
            continue
        bdir = folder / f"sim_{build}"
        runner.build(sources=[str(s) for s in sources(build, rtl)], includes=[str(rtl or ROOT / "rtl")],
                     hdl_toplevel="pll_ctrl", build_dir=str(bdir), timescale=("1ns", "1ps"), always=True,
                     build_args=["-Wall"], log_file=str(bdir / "build.log"))
        xml = bdir / "results.xml"
        if xml.exists():
            xml.unlink()
        runner.test(test_module=MODULE, hdl_toplevel="pll_ctrl", testcase=names, build_dir=str(bdir),
                    test_dir=str(HERE), results_xml=str(xml), extra_env=env, seed=1,
                    plusargs=[f"+sync_seed={SYNC_SEED}"], log_file=str(bdir / "sim.log"))
        got = parse(xml)
        seen = {r[0] for r in got}
        for n in names:
            if n not in seen:
                got.append((n, False, "no result (simulator stopped?)", float("nan"), float("nan")))
        results[build] = got
    return results


def failure_types(xml_path):
    """{test: exception type} of the failed tests in a cocotb results.xml."""
    root = ET.parse(xml_path).getroot()
    return {tc.get("name"): c.get("type") or c.tag for tc in root.iter("testcase") for c in tc
            if c.tag in ("failure", "error")}


def mutations():
    """The mutation patches, by name, in order."""
    return sorted(MUTATIONS.glob("*.patch"))


def aimed(patch):
    """The tests a mutation's header names ("Aimed at: test_a, test_b"); raises if none or unknown."""
    m = re.search(r"^Aimed at: (.+)$", Path(patch).read_text(), flags=re.M)
    if not m:
        raise RuntimeError(f"{Path(patch).name}: no 'Aimed at:' line")
    names = [n.strip() for n in m.group(1).split(",") if n.strip()]
    unknown = [n for n in names if n not in test_names()]
    if not names or unknown:
        raise RuntimeError(f"{Path(patch).name}: aimed at unknown tests {unknown or names}")
    return names


def mutate(patch, folder):
    """Apply one mutation to a copy of rtl/, build it and run its aimed tests. Returns (caught, detail, rows):
    caught when an aimed test failed on one of its own checks (an AssertionError; a crash or an error of the
    bench is no catch). A patch that does not apply exactly raises."""
    patch = Path(patch)
    names = aimed(patch)
    with tempfile.TemporaryDirectory(prefix="pll_ctrl_mut_") as tmp:
        shutil.copytree(ROOT / "rtl", Path(tmp) / "rtl")
        r = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-s", "-d", tmp, "-i",
                            str(patch)], capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError(f"{patch.name} does not apply: {(r.stdout + r.stderr).strip()}")
        res = run(Path(folder) / f"mut_{patch.stem}", builds=("main",), tests=names,
                  figures=Path(folder) / f"mut_{patch.stem}" / "figures.txt", rtl=Path(tmp) / "rtl")
    rows = res.get("main", [])
    if len(rows) != len(names):
        raise RuntimeError(f"{patch.name}: {len(rows)} results for {len(names)} aimed tests")
    types = failure_types(Path(folder).resolve() / f"mut_{patch.stem}" / "sim_main" / "results.xml")
    failed = [(n, msg, types.get(n, "no result")) for n, ok, msg, _, _ in rows if not ok]
    caught = any(t == "AssertionError" for _, _, t in failed)
    if failed:
        detail = "; ".join(f"{n} failed ({t}): {(msg.strip().splitlines() or [''])[0][:160]}" for n, msg, t in failed)
    else:
        detail = "passed: " + ", ".join(names)
    return caught, detail, rows


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--folder", default=str(ROOT / "build" / "runs" / "rtl-dev"))
    ap.add_argument("--build", action="append", choices=["main", "meta"])
    ap.add_argument("-k", action="append", dest="tests")
    ap.add_argument("--mutation", action="append", help="a patch name in tests/rtl/mutations (no .patch)")
    a = ap.parse_args()
    t0 = time.time()
    if a.mutation:
        nfail = 0
        for name in a.mutation:
            t1 = time.time()
            try:
                caught, detail, _ = mutate(MUTATIONS / f"{name}.patch", a.folder)
            except Exception as e:  # a patch that does not apply or build is no catch
                caught, detail = False, f"did not run: {e}"
            nfail += not caught
            print(f"mutation {name}: {'caught' if caught else 'NOT CAUGHT'} ({detail})  {time.time() - t1:.0f} s")
        print(f"not caught = {nfail}  ({time.time() - t0:.0f} s)")
        return 1 if nfail else 0
    res = run(a.folder, builds=a.build or ("main", "meta"), tests=a.tests)
    nfail = 0
    for build, rows in res.items():
        for name, ok, msg, sim_ns, real_s in rows:
            nfail += not ok
            print(f"{'PASS' if ok else 'FAIL'} {build}:{name} sim {sim_ns / 1e3:.1f} us real {real_s:.1f} s {msg}")
    print(f"failures = {nfail}  ({time.time() - t0:.0f} s)")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
