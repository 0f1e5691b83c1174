#!/usr/bin/env python3
"""The vco's start-up settling, open loop: the loaded tank of the osc bench (benches/osc.py circuit(): bias +
vco + coil + divbuf, 20 fF of route on each tank net, each phase driving 40 fF) self-biased (sb = 1), vtune held
by an ideal source at the lock point of the band the lock bench uses at this corner, and the tank started as the
lock bench starts it (benches/lock.py KICK: outp and outn set 0.3 V apart by .ic, released at t = 0).
One transient of 130 ns at a fixed 5 ps step (trap), started from the repository root:

    CORNER=slow build/venv/bin/python benches/blocks/vco_drift.py [--band B --vtune V]

The per-cycle frequency comes from interpolated rising zero crossings of outp - outn (trap-corrected as the osc
bench does, osc.trap_correct at this step), from 15 ns on. Prints (name = number):
  f_30_40_ghz, f_120_130_ghz: the mean frequency (cycles counted over whole cycles) over 30-40 ns and 120-130 ns;
  drift_mhz_30_130: their difference (f_120_130 - f_30_40, MHz); f_pp_mhz_30_130: the largest less the least of
  the 10 ns spans from 30 to 130 ns (MHz); tie_pp_ps_30_130: the rising crossings from 30 to 130 ns less a
  straight line fitted to them (the best constant frequency), peak to peak (ps): the phase the drift leaves for
  a loop calibrated to the mean frequency of that span, open loop;
  f_<a>_<b>_ghz for each 10 ns span from 15 ns (15-20, 20-30, ..., 120-130), swing_min_v / swing_max_v (the
  differential peak swing's least and largest over those spans);
  and for each of the vco's slow nodes (the bank's inner nodes, the sinks' sources s2/s3, the varactor gates,
  the taps t1, t4, the tap reference rfs and its mirror gate rfp, the tail gate tg and the centre tap) its
  mean over whole cycles of 30-40 ns and 120-130 ns and the change ('move_mv_<node>'), largest first;
  run_seconds.
A span from 15 ns on with fewer than 10 cycles or a differential peak swing under osc.SWING_MIN is a dead
tank: the script says so and exits 1 without the figures; a failed ngspice run or a missing cell netlist
(bias, vco, divbuf) fails it too.

$VCO names a vco netlist variant in place of build/netlist/vco.spice (design iterations); the run folder is
build/runs/vco-drift-<corner>[-$TAG].
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402
from lock import KICK  # noqa: E402

STEP = 5e-12
STOP = 130e-9
MIN_CYCLES = 10          # in a 5 ns or 10 ns span at 3.2 GHz there are 16 or 32
# the band and vtune the lock bench locked at (its sign-off records, doc/runs/signoff/lock-<corner>.txt)
LOCK_POINT = {"tt": (7, 0.76464), "slow": (3, 0.83165), "fast": (13, 0.89203)}
SLOW_NODES = ["ba0", "bb0", "ba1", "bb1", "ba2", "bb2", "ba3", "bb3", "s2", "s3", "rfp",
              "gp1", "gp2", "gp3", "gp4", "gn1", "gn2", "gn3", "gn4", "t1", "t4", "tg", "rfs"]
SPANS = [(15e-9, 20e-9)] + [(a * 1e-9, (a + 10) * 1e-9) for a in range(20, 130, 10)]

VCO = os.environ.get("VCO")
if VCO:
    _cells = sl.cells_text

    def cells_text(blocks=sl.BLOCKS):
        if not Path(VCO).exists():
            raise SystemExit(f"vco_drift: {VCO} is missing")
        return "".join(f".include {VCO}\n" if b == "vco" else _cells([b]) for b in blocks)
    sl.cells_text = cells_text


def deck(c, band, vtune):
    nodes = ["outp", "outn", "ctv"] + [f"xvco.{n}" for n in SLOW_NODES]
    vecs = " ".join(f"v({n})" for n in nodes)
    return (osc.circuit(c, band, 1, f"{vtune:.6f}")
            + f".ic v(outp)={KICK[0]} v(outn)={KICK[1]}\n.option method=trap\n.save {vecs}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            + f"tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}\nwrdata drift.txt {vecs}\n.endc\n.end\n"), nodes


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--band", type=int)
    ap.add_argument("--vtune", type=float)
    a = ap.parse_args()
    t0 = time.time()
    c = sl.corner()
    band, vtune = LOCK_POINT.get(c["name"], (None, None))
    band = a.band if a.band is not None else band
    vtune = a.vtune if a.vtune is not None else vtune
    if band is None or vtune is None:
        raise SystemExit(f"vco_drift: no lock point for corner {c['name']}: give --band and --vtune")
    tag = os.environ.get("TAG")
    folder = sl.run_folder(f"vco-drift-{c['name']}" + (f"-{tag}" if tag else ""))
    d, nodes = deck(c, band, vtune)
    sl.run(d, folder, "drift", timeout=3000)
    w = np.loadtxt(folder / "drift.txt", skiprows=1)
    t, vp, vn = w[:, 0], w[:, 1], w[:, 2]
    vd = vp - vn
    s = np.sign(vd)
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    tc = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])

    def span_f(t0_, t1_):
        cr = tc[(tc >= t0_) & (tc <= t1_)]
        sel = (t >= t0_) & (t <= t1_)
        swing = float((vd[sel].max() - vd[sel].min()) / 2) if sel.any() else 0.0
        if len(cr) - 1 < MIN_CYCLES or swing < osc.SWING_MIN:
            return None, swing, len(cr) - 1
        return osc.trap_correct((len(cr) - 1) / (cr[-1] - cr[0]), STEP), swing, len(cr) - 1

    print(f"# vco_drift at {c['name']}: band {band}, vtune {vtune:.5f} V (held), sb = 1, started by .ic "
          f"outp/outn = {KICK[0]}/{KICK[1]} V; {STOP * 1e9:.0f} ns at {STEP * 1e12:.0f} ps"
          + (f"; vco netlist {VCO}" if VCO else ""))
    res, dead = {}, []
    for t0_, t1_ in SPANS + [(30e-9, 40e-9), (120e-9, 130e-9)]:
        f, swing, n = span_f(t0_, t1_)
        res[(t0_, t1_)] = (f, swing)
        if f is None:
            dead.append(f"{t0_ * 1e9:.0f}-{t1_ * 1e9:.0f} ns: {n} cycles, swing {swing:.3f} V")
    if dead:
        print("vco_drift: dead tank (fewer than %d cycles or swing under %.2f V) in: %s"
              % (MIN_CYCLES, osc.SWING_MIN, "; ".join(dead)))
        return 1
    for (t0_, t1_), (f, swing) in res.items():
        if (t0_, t1_) in SPANS:
            print(f"f_{t0_ * 1e9:.0f}_{t1_ * 1e9:.0f}_ghz = {f / 1e9:.6f}   # swing {swing:.3f} V")
    fa, fb = res[(30e-9, 40e-9)][0], res[(120e-9, 130e-9)][0]
    print(f"f_30_40_ghz = {fa / 1e9:.6f}")
    print(f"f_120_130_ghz = {fb / 1e9:.6f}")
    print(f"drift_mhz_30_130 = {(fb - fa) / 1e6:.4f}")
    fs = [v[0] for k, v in res.items() if k in SPANS and k[0] >= 30e-9]
    print(f"f_pp_mhz_30_130 = {(max(fs) - min(fs)) / 1e6:.4f}")
    # the phase the drift leaves over 30-130 ns against the best constant frequency (a straight line through
    # the rising crossings): what a loop calibrated to the span's mean frequency sees, open loop
    cr = tc[(tc >= 30e-9) & (tc <= 130e-9)]
    k = np.arange(len(cr))
    res_t = cr - np.polyval(np.polyfit(k, cr, 1), k)
    print(f"tie_pp_ps_30_130 = {(res_t.max() - res_t.min()) * 1e12:.3f}")
    sw = [v[1] for k, v in res.items() if k in SPANS]
    print(f"swing_min_v = {min(sw):.4f}")
    print(f"swing_max_v = {max(sw):.4f}")
    # the slow nodes: mean over whole cycles of each span
    moves = []
    for j, n in enumerate(nodes[2:], start=3):
        x = w[:, j]

        def avg(t0_, t1_):
            cr = tc[(tc >= t0_) & (tc <= t1_)]
            sel = (t >= cr[0]) & (t <= cr[-1])
            return float(np.trapezoid(x[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        m0, m1 = avg(30e-9, 40e-9), avg(120e-9, 130e-9)
        moves.append((abs(m1 - m0), n.replace("xvco.", ""), m0, m1))
    for _, n, m0, m1 in sorted(moves, reverse=True):
        print(f"move_mv_{n} = {(m1 - m0) * 1e3:.2f}   # {m0:.4f} V at 30-40 ns, {m1:.4f} V at 120-130 ns")
    print(f"run_seconds = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
