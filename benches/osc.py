#!/usr/bin/env python3
"""osc bench: bias + vco + coil, the tank loaded as in the loop (DR-6).

Started from the repository root. At the corner of $SIGNOFF_CORNER / $CORNER it runs every band
(or --bands) in both modes (sb = 1 self-biased, sb = 0 mirror) with vtune stepped as a staircase
inside one transient per band and mode, each its own ngspice run (--jobs of them side by side): 0 V, nine points across the window 0.4 .. vdd-0.4, then vdd.
The tank is kicked by a current pulse, the amplitude settles, and each point's frequency is measured from
interpolated zero crossings of outp-outn over several cycles (0.1 % accuracy needs a small step:
trap at a 3 ps maximum step reads about 0.03 % low at 3.2 GHz).

Load: divbuf's netlist (build/netlist/divbuf.spice) when it exists, else a stand-in on each tank
net of 150 fF in series with 30 fF to ground; plus 20 fF of route on each tank net.

Prints: cover_low_ghz, cover_high_ghz and overlap_min_pct (over the span between vt_lo and vt_hi that lock
accepts), swing_v, stress_v, mirror_cover_low_ghz,
mirror_cover_high_ghz (and more), writes <run folder>/kvco.csv and tuning.csv; with --tuning also
doc/plots/tuning_tt.png (or tuning_<corner>.png at another corner).
"""
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import spicelib as sl  # noqa: E402

HSTEP = 3e-12          # maximum step: T/104 at 3.2 GHz
T_START = 15e-9        # start-up at vtune = 0: kick, amplitude and self-bias settle
T_SETTLE = 7e-9        # settle after a window step (varactor gate RC about 7 ns, 82 % of the step is immediate)
T_SETTLE_BIG = 14e-9   # settle after the 0.4 V steps to and from the rails
T_MEAS = 2.5e-9        # measurement window: about 8 cycles
T_EDGE = 0.2e-9        # vtune edge
STRESS_FROM = 12e-9    # steady state for the stress figure (after the kick)
VT_LO = 0.5            # cp's window comparator vt_lo (architecture, cp row; DR-3)
VT_HI_MARGIN = 0.5     # cp's window comparator vt_hi at vdd - 0.5 V


def points(vdd):
    win = list(np.linspace(0.4, vdd - 0.4, 9))
    return [0.0] + win + [vdd]


def schedule(vdd):
    """Staircase: list of (value, t_step, t_meas0, t_meas1) and the stop time."""
    pts = points(vdd)
    out, t = [], 0.0
    for j, v in enumerate(pts):
        if j == 0:
            settle = T_START
        elif j in (1, len(pts) - 1):
            settle = T_SETTLE_BIG
        else:
            settle = T_SETTLE
        out.append((v, t, t + settle, t + settle + T_MEAS))
        t = t + settle + T_MEAS
    return out, t


def pwl(sched):
    s = [f"0 {sched[0][0]:.4f}"]
    for (v, t0, _, _), (vp, _, _, _) in zip(sched[1:], sched[:-1]):
        s.append(f"{t0:.5e} {vp:.4f} {t0 + T_EDGE:.5e} {v:.4f}")
    return " ".join(s)


def vco_devices():
    """(name, [nodes]) of every device in the vco netlist, with the terminal count of each kind."""
    text = (ROOT / "build" / "netlist" / "vco.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, devs = None, []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            ports = tok[2:]
        elif tok[0][0] in "Xx" and ports is not None:
            model = next(t for t in tok if t.startswith("sky130_fd_pr__"))
            n = {"fet": 4, "cap": 2, "res": 3}["fet" if "fet" in model else "cap" if "cap" in model else "res"]
            devs.append((tok[0], tok[1:1 + n]))
    return ports, devs


def top_node(n, ports, conn):
    if n in ports:
        return conn[ports.index(n)]
    return f"xvco.{n}"


def build_deck(c, runs, sched, tstop, use_divbuf):
    vdd = c["vdd"]
    ports, devs = vco_devices()
    conn = ["outp", "outn", "ctv", "vtune", "b3", "b2", "b1", "b0", "sb", "en", "ib", "vdd", "0"]
    pairs = set()
    for _, nodes in devs:
        tn = [top_node(n, ports, conn) for n in nodes]
        for i in range(len(tn)):
            for j in range(i + 1, len(tn)):
                if tn[i] != tn[j]:
                    pairs.add(tuple(sorted((tn[i], tn[j]))))
    pairs = sorted(pairs)
    blocks = ["bias", "vco"] + (["divbuf"] if use_divbuf else [])
    d = [sl.header_text(c), sl.cells_text(blocks), f".include {ROOT / 'spice' / 'coil.spice'}"]
    d.append(f"""
Vdd vdd 0 {{vdd}}
Xbias vdd ib ibcp ibd vdd 0 bias
Rcp ibcp 0 100k
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vsb sb 0 {{vdd}}
Ven en 0 {{vdd}}
Vtune vtune 0 pwl({pwl(sched)})
Xvco outp outn ctv vtune b3 b2 b1 b0 sb en ib vdd 0 vco
Vtail ctv ctc 0
Xcoil outp outn ctc coil
Crp outp 0 20f
Crn outn 0 20f
""")
    if use_divbuf:
        d.append("Xdiv outp outn ph0 ph90 ph180 ph270 fbclk vdd ibd vdd 0 divbuf\n"
                 + "".join(f"Cl{p} {p} 0 40f\n" for p in ["ph0", "ph90", "ph180", "ph270"]))
    else:
        d.append("Ribd ibd 0 7k\n* stand-in for divbuf's input: 150 fF in series with 30 fF to ground on each tank net\n"
                 "Csp outp dvp 150f\nCsp2 dvp 0 30f\nCsn outn dvn 150f\nCsn2 dvn 0 30f\n")
    # kick: a 2 mA differential current pulse for 150 ps at the start of every transient (an .ic only
    # acts on the first transient of a deck, so later runs would start from noise, late and unsettled)
    d.append("Ikick outn outp pulse(0 2m 0.05n 10p 10p 150p 1)\n.option method=trap\n")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, (band, sb) in enumerate(runs):
        bits = [(band >> b) & 1 for b in (3, 2, 1, 0)]
        for nm, bv in zip(["vb3", "vb2", "vb1", "vb0"], bits):
            ctl.append(f"alter {nm} dc = {bv * vdd}")
        ctl.append(f"alter vsb dc = {sb * vdd}")
        ctl.append(f"tran {HSTEP} {tstop:.5e} 0 {HSTEP}")
        ctl.append(f"wrdata run{k}.txt v(outp) v(outn) i(vtail) v(xvco.tg)")
        for i, (a, b) in enumerate(pairs):
            va = "0" if a == "0" else f"v({a})"
            vb = "0" if b == "0" else f"v({b})"
            ctl.append(f"let sd = {va} - {vb}")
            ctl.append(f"meas tran r{k}_s{i}_hi max sd from={STRESS_FROM:.4e} to={tstop:.5e}")
            ctl.append(f"meas tran r{k}_s{i}_lo min sd from={STRESS_FROM:.4e} to={tstop:.5e}")
        ctl.append("destroy all")
    ctl += [".endc", ".end"]
    return "\n".join(d) + "\n" + "\n".join(ctl) + "\n", pairs


def analyse(path, sched):
    a = np.loadtxt(path, skiprows=1)
    t, vp, vn, itail, vtg = a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4]
    vd = vp - vn
    s = np.sign(vd)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    tc = t[idx] - vd[idx] * (t[idx + 1] - t[idx]) / (vd[idx + 1] - vd[idx])
    res = []
    for v, _, m0, m1 in sched:
        cr = tc[(tc >= m0) & (tc <= m1)]
        sel = (t >= m0) & (t <= m1)
        tt = t[sel]
        def avg(x):
            return float(np.trapezoid(x[sel], tt) / (tt[-1] - tt[0]))
        f = (len(cr) - 1) / (cr[-1] - cr[0]) if len(cr) >= 4 else float("nan")
        res.append(dict(vtune=v, f=f, swing=float((vd[sel].max() - vd[sel].min()) / 2),
                        cm=avg((vp + vn) / 2), itail=avg(itail), vtg=avg(vtg),
                        ncyc=len(cr) - 1))
    return res


def cover(fl, fh):
    """Gap-free span covered by bands given each band's [low, high]; from the band containing the
    lowest point upward."""
    iv = sorted(zip(fl, fh))
    lo, hi = iv[0]
    for a, b in iv[1:]:
        if a > hi:
            break
        hi = max(hi, b)
    return lo, hi


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tuning", action="store_true")
    ap.add_argument("--bands", default="0-15")
    ap.add_argument("--modes", default="1,0")
    ap.add_argument("--folder", default=None)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side (one thread each)")
    ap.add_argument("--standin", action="store_true",
                    help="design iterations only: the stand-in load even if divbuf's netlist exists")
    args = ap.parse_args()
    c = sl.corner()
    if "-" in args.bands:
        b0, b1 = (int(x) for x in args.bands.split("-"))
        bands = list(range(b0, b1 + 1))
    else:
        bands = [int(x) for x in args.bands.split(",")]
    modes = [int(m) for m in args.modes.split(",")]
    runs = [(b, m) for m in modes for b in bands]
    sched, tstop = schedule(c["vdd"])
    use_divbuf = (ROOT / "build" / "netlist" / "divbuf.spice").exists() and not args.standin
    folder = sl.run_folder(args.folder or f"osc-{c['name']}")

    # one ngspice run for each band and mode, each in its own folder (a later transient in one deck that
    # holds divbuf does not start clean: doc/failures/vco-divbuf-later-runs.md); --jobs runs go side by side
    def one(run):
        band, sb = run
        deck, pairs = build_deck(c, [run], sched, tstop, use_divbuf)
        sub = folder / f"b{band:02d}s{sb}"
        sl.run(deck, sub, "osc", timeout=3000)
        log = (sub / "osc.log").read_text()
        vals = {m.group(1).lower(): float(m.group(2))
                for m in re.finditer(rf"^\s*(r\d+_s\d+_(?:hi|lo))\s*=\s*({sl.NUM})", log, re.M)}
        return sub, pairs, vals

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, runs))
    data = {}
    stress = {}
    for (band, sb), (sub, pairs, vals) in zip(runs, done):
        k = 0
        data[(band, sb)] = analyse(sub / "run0.txt", sched)
        worst, wp = 0.0, None
        for i, p in enumerate(pairs):
            hi, lo = vals.get(f"r{k}_s{i}_hi"), vals.get(f"r{k}_s{i}_lo")
            if hi is None or lo is None:
                raise RuntimeError(f"stress measure missing for run {k} pair {p}: no figure")
            s = max(abs(hi), abs(lo))
            if s > worst:
                worst, wp = s, p
        stress[(band, sb)] = (worst, wp)
    # tables
    with open(folder / "tuning.csv", "w") as fo:
        fo.write("band,sb,vtune,f_ghz,swing_v,cm_v,itail_ma,vtg_v,cycles\n")
        for (band, sb), rs in data.items():
            for r in rs:
                fo.write(f"{band},{sb},{r['vtune']:.4f},{r['f'] / 1e9:.6f},{r['swing']:.4f},{r['cm']:.4f},"
                         f"{r['itail'] * 1e3:.4f},{r['vtg']:.4f},{r['ncyc']}\n")
    vdd = c["vdd"]
    q1, q3 = 0.4 + 0.25 * (vdd - 0.8), 0.4 + 0.75 * (vdd - 0.8)
    out = {}
    kv = []
    for sb in modes:
        fl, fh = [], []
        for band in bands:
            rs = data[(band, sb)]
            v = np.array([r["vtune"] for r in rs])
            f = np.array([r["f"] for r in rs])
            if np.any(~np.isfinite(f)):
                raise RuntimeError(f"band {band} sb {sb}: no oscillation at some vtune point")
            win = (v >= 0.4 - 1e-9) & (v <= vdd - 0.4 + 1e-9)
            # a band's usable span: the vtune range that both the band search and the lock detector accept,
            # between the window comparators' thresholds vt_lo = 0.5 V and vt_hi = vdd - 0.5 V (second review
            # of the plan, case 2); the tuning window 0.4 .. vdd - 0.4 V is wider than what lock allows
            fl.append(float(np.interp(VT_LO, v, f)))
            fh.append(float(np.interp(vdd - VT_HI_MARGIN, v, f)))
            kmid = (np.interp(q3, v, f) - np.interp(q1, v, f)) / (q3 - q1)
            slopes = np.diff(f[win]) / np.diff(v[win])
            vm = v[win]
            mid = (vm[:-1] >= q1 - 1e-9) & (vm[1:] <= q3 + 1e-9)
            ks = slopes[mid]
            kv.append(dict(band=band, sb=sb, kvco=kmid / 1e6, kmin=ks.min() / 1e6, kmax=ks.max() / 1e6,
                           mono_win=bool(np.all(slopes > 0)), mono_rail=bool(np.all(np.diff(f) > 0)),
                           f_lo=f[win][0] / 1e9, f_hi=f[win][-1] / 1e9,
                           f_mid=float(np.interp(vdd / 2, v, f)) / 1e9))
        lo, hi = cover(fl, fh)
        pre = "" if sb == 1 else "mirror_"
        out[pre + "cover_low_ghz"] = lo / 1e9
        out[pre + "cover_high_ghz"] = hi / 1e9
        # overlap of adjacent bands (band b+1 is lower)
        ov = []
        for i in range(len(bands) - 1):
            a_lo, a_hi = fl[i + 1], fh[i + 1]
            b_lo, b_hi = fl[i], fh[i]
            ov.append(100 * (a_hi - b_lo) / min(a_hi - a_lo, b_hi - b_lo))
        if ov:
            out[pre + "overlap_min_pct"] = min(ov)
        out[pre + "swing_v"] = min(r["swing"] for band in bands for r in data[(band, sb)][1:-1])
        out[pre + "stress_v"] = max(stress[(band, sb)][0] for band in bands)
        out[pre + "itail_ma_min"] = 1e3 * min(r["itail"] for band in bands for r in data[(band, sb)])
        out[pre + "itail_ma_max"] = 1e3 * max(r["itail"] for band in bands for r in data[(band, sb)])
        out[pre + "cm_v_min"] = min(r["cm"] for band in bands for r in data[(band, sb)])
        out[pre + "cm_v_max"] = max(r["cm"] for band in bands for r in data[(band, sb)])
        ks = [k for k in kv if k["sb"] == sb]
        out[pre + "kvco_flat_pct"] = max(100 * (k["kmax"] - k["kmin"]) / (k["kmax"] + k["kmin"]) for k in ks)
        out[pre + "monotonic_window"] = float(all(k["mono_win"] for k in ks))
        out[pre + "monotonic_rails"] = float(all(k["mono_rail"] for k in ks))
        if len(bands) > 1:
            spans = [(k["f_hi"] - k["f_lo"]) for k in ks]
            steps = [ks[i]["f_mid"] - ks[i + 1]["f_mid"] for i in range(len(ks) - 1)]
            out[pre + "step_over_span_max"] = max(s / sp for s, sp in zip(steps, spans[1:]))
    with open(folder / "kvco.csv", "w") as fo:
        fo.write("band,sb,kvco_mhz_per_v,kmin_mhz_per_v,kmax_mhz_per_v,f_0p4_ghz,f_top_ghz,f_half_vdd_ghz,"
                 "monotonic_window,monotonic_0_to_vdd\n")
        for k in kv:
            fo.write(f"{k['band']},{k['sb']},{k['kvco']:.2f},{k['kmin']:.2f},{k['kmax']:.2f},{k['f_lo']:.5f},"
                     f"{k['f_hi']:.5f},{k['f_mid']:.5f},{int(k['mono_win'])},{int(k['mono_rail'])}\n")
    worst = max(stress.items(), key=lambda kv_: kv_[1][0])
    print(f"# corner {c['name']}, vdd {vdd}, load: {'divbuf netlist' if use_divbuf else 'stand-in 150f+30f'}"
          f", run folder {folder}")
    print(f"# worst stress pair {worst[1][1]} in band {worst[0][0]} sb {worst[0][1]}")
    for k_, v_ in out.items():
        print(f"{k_} = {v_:.6g}")
    if args.tuning:
        plot(data, modes, bands, c, vdd, 'divbuf netlist' if use_divbuf else 'stand-in load')


def plot(data, modes, bands, c, vdd, load):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(modes), figsize=(6 * len(modes), 5), sharey=True, squeeze=False)
    for ax, sb in zip(axs[0], modes):
        for band in bands:
            rs = data[(band, sb)]
            ax.plot([r["vtune"] for r in rs], [r["f"] / 1e9 for r in rs], ".-", lw=0.8, ms=3,
                    label=f"{band}" if band % 3 == 0 or band == 15 else None)
        for y in (3.12, 3.28):
            ax.axhline(y, color="k", ls="--", lw=0.8)
        for x in (0.4, vdd - 0.4):
            ax.axvline(x, color="r", ls=":", lw=0.8)
        ax.set_xlabel("vtune (V)")
        ax.set_title(f"{'self-biased (sb=1)' if sb else 'mirror (sb=0)'}, {c['name']}, {load}", fontsize=9)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("frequency (GHz)")
    axs[0][0].legend(title="band", fontsize=7)
    fig.tight_layout()
    name = "tuning_tt.png" if c["name"] == "tt" else f"tuning_{c['name']}.png"
    fig.savefig(ROOT / "docs" / "plots" / name, dpi=110)


if __name__ == "__main__":
    main()
