#!/usr/bin/env python3
"""Snapshot restart of the lock bench's tank deck."""
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import lock  # noqa: E402

BAND, VTUNE = 7, 0.75
T_SNAP, T_END = 60e-9, 100e-9
DV = 5e-3                      # alter step after snload
VECS = "v(fb) v(xtank.outp) v(xtank.outn) v(vtune)"
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"   # as sl.run writes it
CTL = re.compile(r"^\.control\n.*?^\.endc\n", re.S | re.M)

say = lock.say
times = {}


def decks(c, code, c1, klu):
    """tank_deck to T_END, its circuit with a .tran card (for snload), and its snsave run."""
    base = lock.tank_deck(c, BAND, code, VTUNE, c1, stop=T_END, save=VECS)
    if not klu:
        assert "method=trap klu" in base
        base = base.replace("method=trap klu", "method=trap")
    tran = f".tran {lock.STEP:.3e} {T_END:.4e} 0 {lock.STEP:.3e}\n"
    circ = CTL.sub(lambda m: tran, base)
    # the stop stays set after snsave, so delete it before the same process resumes
    save = CTL.sub(lambda m: tran + f""".control
set num_threads=1
stop when time > {T_SNAP:.4e}
run
print time[length(time)-1]
snsave part.snap
wrdata part1.txt {VECS}
delete all
resume
wrdata part2.txt {VECS}
.endc
""", base)
    return base, circ, save


def batch(deck, folder, name):
    say(f"# {folder.name}/{name}: start")
    start = time.time()
    sl.run(deck, folder, name, timeout=3600)
    times[f"{folder.name}_{name}"] = dt = time.time() - start
    say(f"# {folder.name}/{name}: done in {dt:.0f} s")
    return start


def resume(folder, name, alter=""):
    """A second ngspice process: snload, optional alter, resume to T_END. Returns (rc, log)."""
    (folder / ".spiceinit").write_text(INIT)
    # pipe mode: -b on a script without a circuit ends with exit code 1
    cmds = f"snload circ.sp part.snap\n{alter}resume\nwrdata {name}.txt {VECS}\nquit\n"
    say(f"# {folder.name}/{name}: start ({' '.join(cmds.splitlines()[:-2])})")
    t0 = time.perf_counter()
    res = subprocess.run(["ngspice", "-p"], cwd=folder, input=cmds, capture_output=True, text=True,
                         timeout=3600)
    times[f"{folder.name}_{name}"] = dt = time.perf_counter() - t0
    log = res.stdout + res.stderr
    (folder / f"{name}.log").write_text(log)
    say(f"# {folder.name}/{name}: exit code {res.returncode} after {dt:.0f} s")
    return res.returncode, log


def wave(path):
    t, fb, op, on, vt = sl.read_wrdata(path)
    return dict(t=t, fb=fb, d=op - on, vt=vt)


def match(a, b, tol):
    """Pairs (i, j): b[i] nearest a[j], within tol."""
    out = []
    for i, x in enumerate(b):
        j = int(np.argmin(np.abs(a - x)))
        if abs(a[j] - x) < tol:
            out.append((i, j))
    return out


def compare(tag, ref, w, vdd):
    """Figures of w against ref over T_SNAP .. T_END."""
    lo = T_SNAP + 0.1e-9
    za = lock.crossings(ref["t"], ref["d"], 0.0)
    zb = lock.crossings(w["t"], w["d"], 0.0)
    za, zb = za[(za > lo) & (za <= T_END)], zb[(zb > lo) & (zb <= T_END)]
    ta = np.mean(np.diff(za))
    pz = match(za, zb, ta / 4)
    dz = np.array([zb[i] - za[j] for i, j in pz])
    dper = np.array([(zb[i2] - zb[i1]) - (za[j2] - za[j1]) for (i1, j1), (i2, j2) in zip(pz, pz[1:])
                     if i2 == i1 + 1 and j2 == j1 + 1])
    fa = lock.crossings(ref["t"], ref["fb"], vdd / 2)
    fb = lock.crossings(w["t"], w["fb"], vdd / 2)
    fa, fb = fa[fa > lo], fb[fb > lo]
    pf = match(fa, fb, 1e-9)
    dfb = np.array([fb[i] - fa[j] for i, j in pf] or [np.nan])
    sa, sb = ref["t"] > lo, w["t"] > lo
    dd = w["d"][sb] - np.interp(w["t"][sb], ref["t"], ref["d"])
    first = w["t"][0]
    figs = [("cycles", len(zb)), ("cycles_ref", len(za)), ("matched", len(pz)),
            ("period_ps", np.mean(np.diff(zb)) * 1e12), ("period_ref_ps", ta * 1e12),
            ("period_diff_max_fs", np.max(np.abs(dper)) * 1e15),
            ("phase_100ns_ps", dz[-1] * 1e12), ("phase_max_ps", np.max(np.abs(dz)) * 1e12),
            ("swing_v", np.max(np.abs(w["d"][sb]))), ("swing_ref_v", np.max(np.abs(ref["d"][sa]))),
            ("dv_max_mv", np.max(np.abs(dd)) * 1e3), ("first_point_ns", first * 1e9),
            ("dv_first_mv", (w["d"][0] - np.interp(first, ref["t"], ref["d"])) * 1e3),
            ("fb_edges", len(fb)), ("fb_edges_ref", len(fa)), ("fb_matched", len(pf)),
            ("fb_diff_max_ps", np.max(np.abs(dfb)) * 1e12),
            ("vtune_100ns_mv", (w["vt"][-1] - ref["vt"][-1]) * 1e3)]
    for k, v in figs:
        say(f"{tag}_{k} = {v}" if isinstance(v, int) else f"{tag}_{k} = {v:.6g}")


def main():
    c = sl.corner()
    code = lock.pump_code(BAND)
    top = sl.run_folder(f"lock-snapshot-check-{c['name']}")
    lock.freeze_cells(top)
    c1 = lock.lpf_c1_node()
    say(f"# corner {c['name']}, band {BAND}, pump code {code}, vtune {VTUNE} V, step {lock.STEP * 1e12:.1f} ps; "
        f"snapshot at {T_SNAP * 1e9:.0f} ns, end {T_END * 1e9:.0f} ns; one ngspice process at a time")
    runs = {}
    for solver, klu in (("klu", True), ("sparse", False)):
        base, circ, save = decks(c, code, c1, klu)
        d = top / f"ref_{solver}"
        batch(base, d, "ref")
        runs[f"ref_{solver}"] = wave(d / "wave.txt")
        runs[solver] = (circ, save)
    vdd = c["vdd"]
    say("# solver floor: the two uninterrupted runs, KLU against SPARSE")
    compare("klu_vs_sparse", runs["ref_sparse"], runs["ref_klu"], vdd)

    # save with SPARSE, restart in new processes
    d = top / "snap_sparse"
    circ, save = runs["sparse"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "circ.sp").write_text(circ)
    start = batch(save, d, "save")
    snap = (d / "part.snap").stat()
    times["snap_sparse_to_snsave"] = snap.st_mtime - start
    say(f"snap_mb = {snap.st_size / 1e6:.3f}")
    p1 = wave(d / "part1.txt")
    ref = runs["ref_sparse"]

    # check the first part against the reference, point by point
    n = min(len(p1["t"]), len(ref["t"]))
    diff = np.nonzero(p1["t"][:n] != ref["t"][:n])[0]
    k = int(diff[0]) if len(diff) else n
    say(f"save_last_point_ns = {p1['t'][-1] * 1e9:.5f}")
    say(f"save_points_shared = {k}")
    say(f"save_shared_until_ns = {p1['t'][k - 1] * 1e9:.5f}")
    say(f"save_shared_dv_max_mv = {np.max(np.abs(p1['d'][:k] - ref['d'][:k])) * 1e3:.6g}")
    inproc = wave(d / "part2.txt")
    alters = [("load", ""),
              ("alter_vhv", f"alter vhv dc = {VTUNE + DV:.4f}\n"),
              ("alter_vdd", f"alter vdd dc = {vdd + DV:.4f}\n")]
    for name, alt in alters:
        rc, log = resume(d, name, alt)
        if rc != 0 or not (d / f"{name}.txt").exists():
            say(f"# {name} failed: " + " | ".join(log.strip().splitlines()[-3:]))
            continue
        w = wave(d / f"{name}.txt")
        if name == "load":
            say("# restart against the same process's own resume after snsave")
            compare("snap_vs_inproc", inproc, w, vdd)
            say("# restart against the uninterrupted SPARSE run")
            compare("snap", ref, w, vdd)
            say("# restart against the uninterrupted KLU run")
            compare("snap_vs_klu", runs["ref_klu"], w, vdd)
            runs["load"] = w
        elif "load" in runs:
            say(f"# {name} against the plain restart")
            compare(name, runs["load"], w, vdd)

    # save with KLU, as tank_deck runs (its resume crashed in the short trials)
    d = top / "snap_klu"
    circ, save = runs["klu"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "circ.sp").write_text(circ)
    start = batch(save, d, "save")
    times["snap_klu_to_snsave"] = (d / "part.snap").stat().st_mtime - start
    rc, log = resume(d, "load")
    say(f"klu_load_exit = {rc}")
    if rc != 0:
        say("# klu load log, last lines: " + " | ".join(log.strip().splitlines()[-3:]))
    else:
        compare("snap_klu", runs["ref_klu"], wave(d / "load.txt"), vdd)

    # wall times (save: lead-in, snsave and the same process's resume)
    for k, v in times.items():
        say(f"seconds_{k} = {v:.0f}")


if __name__ == "__main__":
    main()
