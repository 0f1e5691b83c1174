#!/usr/bin/env python3
"""Lock hand-over skew against the pump bench's, one difference at a time"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lock  # noqa: E402
import pump  # noqa: E402
import spicelib as sl  # noqa: E402

T_REF = lock.T_REF
PROGRAMS = {
    # the lock bench's until this trace: three warm cycles, then four cycles a skew, the last two of each read
    "lock": ([40e-12] * 3 + [s for s in (40e-12, 0.0, -40e-12, -80e-12) for _ in range(4)], 3, 4, 2),
    # the pump bench's: one aligned start-up cycle, then one cycle a skew, all four read
    "pump": ([0.0, -20e-12, -5e-12, 5e-12, 20e-12], 1, 1, 1),
    # long steady segments about the zero, the last four of each read
    "steady": ([-40e-12] * 2 + [s for s in (-30e-12, -20e-12, -10e-12, 0.0) for _ in range(8)], 2, 8, 4),
}


def say(msg):
    print(msg, flush=True)


def ref_pwl(vdd, edges, width, t_end):
    """ref: linear edges of the given 0-100 % width centred on each edge time, 5 ns high."""
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e - width / 2, 0.0), (e + width / 2, vdd), (e + 5e-9 - width / 2, vdd), (e + 5e-9 + width / 2, 0.0)]
    pts.append((t_end, 0.0))
    return lock.pwl(pts)


def loop_fb(template, n, t_first):
    """fb as the calibration run's own waveform, repeated every reference period (lock.handover's method)."""
    tt, vv, low = lock.fb_period(template)
    pts = [(0.0, low)]
    for k in range(n):
        base = t_first - 8e-9 + k * T_REF
        pts += [(base + a, float(b)) for a, b in zip(tt, vv) if base + a > pts[-1][0] and (k or a > 6e-9)]
    return pts


def variant(c, cal, cvt, c1_node, shape, name, fb="loop", ref_w=20e-12, hold="free", program="lock", folder="."):
    """One hand-over deck with the given differences. Returns a dict of its figures."""
    vdd = c["vdd"]
    skews, warm, seg, use = PROGRAMS[program]
    n = len(skews)
    t_first = 10e-9
    fb_edge = [t_first + k * T_REF for k in range(n)]
    ref_edges = [f - s for f, s in zip(fb_edge, skews)]
    t_end = fb_edge[-1] + 8.5e-9
    if fb == "loop":
        pts = loop_fb(cal["template"], n, t_first)
        pts.append((t_end, pts[-1][1]))
        fb_src = f"Vfb fb 0 {lock.pwl(pts)}"
    else:
        w = [float(x) for x in pump.pwl_div16(fb_edge, shape).split()]
        pts = list(zip(w[0::2], w[1::2])) + [(t_end, w[-1])]
        fb_src = f"Vfb fb 0 {lock.pwl(pts)}"
    extra = ".save v(ref) v(fb) i(v.xpd.vicp) v(vtune)\n"
    if hold == "cap":
        extra += f"Vt vts 0 dc {cal['vt']:.6f}\nRt vts vtune 100k\nCh vtune 0 1n\n"
    control = f"tran {lock.STEP:.3e} {t_end:.6e} 0 {lock.HO_STEP:.3e}\nwrdata wave.txt v(ref) v(fb) i(v.xpd.vicp) v(vtune)"
    deck = lock.pd_deck(c, cal["band"], cal["code"], cal["vt"], cvt, c1_node, f"hand-over trace {name}",
                        fb_src, ref_pwl(vdd, ref_edges, ref_w, t_end), extra, control)
    d = Path(folder) / name
    t0 = time.time()
    print(f"trace {name}: started", file=sys.stderr, flush=True)
    sl.run(deck, d, "trace")
    print(f"trace {name}: ended after {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    t, (ref, fbv, icp, vt) = lock.read_wave(d, 4)
    re_ = lock.crossings(t, ref, vdd / 2)
    fe = lock.crossings(t, fbv, vdd / 2)
    if len(re_) != n:
        raise SystemExit(f"{name}: {len(re_)} ref edges, {n} expected")
    sk, q = [], []
    a, b = (3e-9, 7e-9) if program == "lock" else (2e-9, 8e-9)
    for r in re_:
        sk.append(fe[np.argmin(abs(fe - r))] - r)
        sel = (t >= r - a) & (t < r + b)
        q.append(np.trapezoid(icp[sel], t[sel]))
    sk, q = np.array(sk), np.array(q)
    ss, qs = [], []
    for i in range((n - warm) // seg):
        k1 = warm + (i + 1) * seg
        ss.append(sk[k1 - use:k1].mean())
        qs.append(q[k1 - use:k1].mean())
    ss, qs = np.array(ss), np.array(qs)
    if program == "lock":
        o = np.argsort(ss)
        ss, qs = ss[o], qs[o]
        j = next((i for i in range(len(ss) - 1) if qs[i] <= 0 <= qs[i + 1]), 0)
        slope = (qs[j + 1] - qs[j]) / (ss[j + 1] - ss[j])
        s0 = ss[j] - qs[j] / slope
    else:
        slope, q0 = np.polyfit(ss, qs, 1)
        s0 = -q0 / slope
    return dict(name=name, fb=fb, ref_w=ref_w, hold=hold, program=program, s0=s0, slope=slope, ss=ss, qs=qs,
                vt0=vt[0], vtmin=vt.min(), vtend=vt[-1])


def main():
    c = sl.corner()
    vt = float(sys.argv[1])
    folder = sl.run_folder(f"handover-trace-{c['name']}")
    lock.freeze_cells(folder)
    c1_node = lock.lpf_c1_node()
    band = pump.lock_band(c)
    code = lock.pump_code(band)
    say(f"# hand-over trace, corner {c['name']}, band {band}, pump code {code}, vtune {vt:.5f} V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_cal = pool.submit(lock.cal_run, c, band, code, vt, c1_node, Path(folder) / "cal")
        f_sh = pool.submit(pump.div16_edge, c, str(Path(folder) / "div16"))
        tpl, shape = f_cal.result(), f_sh.result()
        cvt = lock.c_vtune(c, band, vt, folder)
        cal = dict(band=band, code=code, vt=vt, template=tpl)
        say(f"# loop fb 10-90 % rise {tpl['rise'] * 1e12:.1f} ps; div16 alone (ideal fbclk) "
            f"{shape['rise_1090'] * 1e12:.1f} ps; vtune capacitance {cvt * 1e12:.4f} pF")
        runs = [("A_lock", {}), ("B_ref40", {"ref_w": 50e-12}), ("C_held", {"hold": "cap"}),
                ("D_fbdiv16", {"fb": "div16"}), ("E_pumpprog", {"program": "pump"}),
                ("F_all", {"fb": "div16", "ref_w": 50e-12, "hold": "cap", "program": "pump"}),
                ("G_steady", {"program": "steady"})]
        futs = [pool.submit(variant, c, cal, cvt, c1_node, shape, nm, folder=folder, **kw) for nm, kw in runs]
        res = [f.result() for f in futs]
        # the pump bench's own deck at this vtune
        pb, _ = pump.zero_skews(c, code, str(Path(folder) / "pumpbench"), vts=[vt])
    for r in res:
        say(f"# {r['name']}: skews {np.round(r['ss'] * 1e12, 2).tolist()} ps, charges "
            f"{np.round(r['qs'] * 1e15, 3).tolist()} fC; vtune {r['vt0']:.4f} V at the start, "
            f"{r['vtmin']:.4f} V lowest, {r['vtend']:.4f} V at the end")
    say("| run | fb edge | ref edge (0-100 %) | vtune | skew program | zero-charge skew (ps) | slope (uA) |")
    say("|---|---|---|---|---|---|---|")
    for r in res:
        say(f"| {r['name']} | {r['fb']} | {r['ref_w'] * 1e12:.0f} ps | {r['hold']} | {r['program']} | "
            f"{r['s0'] * 1e12:.2f} | {r['slope'] * 1e6:.1f} |")
    say(f"| pump bench's deck | div16 | 50 ps | 1 nF | pump | {pb[0]['s0'] * 1e12:.2f} | {pb[0]['slope'] * 1e6:.1f} |")


if __name__ == "__main__":
    main()
