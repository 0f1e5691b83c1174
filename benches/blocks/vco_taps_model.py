#!/usr/bin/env python3
"""Tank model for the varactor taps and segment weights (a sizing aid, not a bench).

    build/venv/bin/python benches/blocks/vco_taps_model.py tables
    build/venv/bin/python benches/blocks/vco_taps_model.py show today      (or ideal13, c144, c13, c13s, c13r, a file)
    build/venv/bin/python benches/blocks/vco_taps_model.py spread c144
    build/venv/bin/python benches/blocks/vco_taps_model.py fit --slope 1.3 [--s6 0.27] [--start c13] --out cand.json
    build/venv/bin/python benches/blocks/vco_taps_model.py show cand.json
    build/venv/bin/python benches/blocks/vco_taps_model.py netlist c13 <variant.spice>

The tank's frequency is taken as f = 1 / (2 pi sqrt(L (C0 + sum_i w_i c(vtune - t_i)))), with c the large-signal
C-V of a unit segment through its MIM (benches/blocks/vco_segcv.py, kind a for segments 1..5, kind b for
segment 6, 0.70 V differential swing) at each corner and temperature. C0 = alpha (1702 fF + 58.3 fF x band).
L = 1.025 nH and C0 at band 8 come from the osc bench's staircase (benches/blocks/osc_start_settle.py) at tt,
27 C, band 8 with every tap rising +1.3 mV/K; the step per band from the slopes of bands 0 and 15 at tt, -40 C
with those taps; alpha = 0.886 at fast from the staircase at fast, -40 C, band 0. alpha = 1.11 at slow is not
fitted (the mirror of fast).

A candidate holds the weights w (units of 19 um), the levels of t1..t5 at 27 C and 1.8 V, their temperature
slopes s (mV/K, one for all or five), their supply coefficients g (V/V), and t6 = vdd - off6 + s6 (T - 27).
`fit` searches weights, levels, off6, s6 and one window-following coefficient (g_k = gamma (t_k - 0.4 V)) for
the smallest worst deviation from the secant over bands 0, 8 and 15, tt, slow and fast, -40, 27 and 125 C,
holding the capacitance at vdd/2 and the span (tt, 27 C) and these stress bounds: t1 at 1.89 V and -40 C at
least 0.419 V (today's), t5 at 1.89 V and 125 C at most 1.47 V, t6 at 125 C at least 20 mV below vdd.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parent.parent.parent
TABLES = ROOT / "build" / "runs" / "vco-taps-model"
VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89}
ALPHA = {"tt": 1.0, "slow": 1.11, "fast": 0.886}
# process against supply, at 27 C (the `spread` command)
SPLIT = {"ff,1.8,27,low,low": (1.8, 0.886), "ss,1.8,27,high,high": (1.8, 1.11),
         "tt,1.71,27,typical,typical": (1.71, 1.0), "tt,1.89,27,typical,typical": (1.89, 1.0)}
TEMPS = (-40, 27, 125)
BANDS = (0, 8, 15)
L_EFF = 1.025e-24          # H per fF
UNIT_W = 0.75              # weight of the unit segment in vco_segcv.py (W = 14.25 um)
# taps of the committed netlist at tt (benches/blocks/vco_taps_string.py --today)
TODAY = dict(w=[2.05, 0.9, 0.75, 0.7, 0.6, 1.7], lev=[0.4303, 0.619, 0.843, 1.0669, 1.3098],
             s=[0.176, 0.250, 0.339, 0.428, 0.525], g=[0.074, 0.106, 0.144, 0.183, 0.224], s6=0.267, off6=0.1991)
# every tap +1.3 mV/K from today's levels, today's segments
IDEAL13 = dict(TODAY, s=1.3, g=[0] * 5, s6=1.3)
# common +1.44 mV/K, no supply coefficient (first search)
C144 = dict(w=[1.5845, 0.8671, 0.8459, 0.5878, 0.6445, 1.7278], lev=[0.5155, 0.7341, 0.9665, 1.0866, 1.3227],
            s=1.4406, g=[0] * 5, s6=1.5182, off6=0.2131)
# common +1.3 mV/K, taps following the window part way
C13 = dict(w=[1.7831, 0.6802, 0.5356, 1.1014, 0.379, 1.8361], lev=[0.5002, 0.6242, 0.9559, 1.0871, 1.2843],
           s=1.3, g=[0.0654, 0.1463, 0.3628, 0.4485, 0.5772], s6=1.5972, off6=0.1856)
# string form: t5 from a follower (slope and supply coefficient), t1 by an injected current, linear between
C13S = dict(w=[1.7536, 0.6652, 0.5372, 1.0749, 0.4138, 1.7882], lev=[0.5022, 0.6624, 0.938, 1.1151, 1.2613],
            s=[0.9735, 1.0759, 1.2521, 1.3653, 1.4587], g=[0.0, 0.1295, 0.3522, 0.4953, 0.6134], s6=1.6384,
            off6=0.1806)
# the string built in the netlist (benches/blocks/vco_taps_string.py), its taps at tt, t6 still ideal
C13R = dict(w=[1.6707, 0.7708, 0.5363, 1.0853, 0.3846, 1.8094], lev=[0.5032, 0.6666, 0.9393, 1.1187, 1.2712],
            s=[1.115, 1.190, 1.320, 1.404, 1.474], g=[0.203, 0.286, 0.425, 0.517, 0.595], s6=1.6368, off6=0.1804)
NAMED = dict(today=TODAY, ideal13=IDEAL13, c144=C144, c13=C13, c13s=C13S, c13r=C13R)


# C-V tables
def make_tables():
    TABLES.mkdir(parents=True, exist_ok=True)
    for c, t in [(c, t) for c in VDD for t in TEMPS] + [(c, 27) for c in SPLIT]:
        print(f"# C-V table {c} {t} C", flush=True)
        env = dict(os.environ, CORNER=c, T=str(t), A="0.70", VT="1.4", DX="0.025", TAG="model-")
        out = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks" / "vco_segcv.py")], env=env,
                             capture_output=True, text=True, check=True).stdout
        (TABLES / f"cv-{c}-{t}.txt").write_text(out)


def load(c, t, cache={}):
    if (c, t) not in cache:
        path = TABLES / f"cv-{c}-{t}.txt"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run `tables` first")
        d = {}
        for line in path.read_text().splitlines():
            if line.startswith("cv "):
                _, k, _, x, cap = line.split()
                d.setdefault(k, []).append((float(x), float(cap)))
        cache[(c, t)] = {k: np.array(v) for k, v in d.items()}
    return cache[(c, t)]


# model
def taps(cand, c, temp):
    vdd = VDD[c]
    s = np.broadcast_to(np.asarray(cand["s"], float), (5,))
    t = np.array(cand["lev"]) + np.array(cand["g"]) * (vdd - 1.8) + s * 1e-3 * (temp - 27)
    return list(t) + [vdd - cand["off6"] + cand["s6"] * 1e-3 * (temp - 27)]


def cvar(cand, c, temp, v):
    tab, tp = load(c, temp), taps(cand, c, temp)
    tot = np.zeros_like(v)
    for i in range(6):
        k = "a" if i < 5 else "b"
        tot += cand["w"][i] / UNIT_W * np.interp(v - tp[i], tab[k][:, 0], tab[k][:, 1])
    return tot


def window(cand, c, temp, band):
    v = np.linspace(0.4, VDD[c] - 0.4, 9)
    c0 = ALPHA[c] * (1702 + 58.3 * band)
    f = 1 / (2 * np.pi * np.sqrt(L_EFF * (c0 + cvar(cand, c, temp, v))))
    k = np.diff(f) / np.diff(v)
    kbar = (f[-1] - f[0]) / (v[-1] - v[0])
    return np.abs(k - kbar).max() / kbar, k


def spread(cand):
    VDD.update({c: v for c, (v, _) in SPLIT.items()})
    ALPHA.update({c: a for c, (_, a) in SPLIT.items()})
    for c in ["tt"] + list(SPLIT):
        for b in BANDS:
            worst, k = window(cand, c, 27, b)
            print(f"{c:26s} 27 C band {b:2d}: {100 * worst:5.1f} %  slopes " + " ".join(f"{x / 1e6:.0f}" for x in k))


def cases(cand):
    return {(c, t, b): window(cand, c, t, b) for c in VDD for t in TEMPS for b in BANDS}


def show(cand, head=""):
    res = cases(cand)
    print(f"# {head}w {np.round(cand['w'], 3).tolist()} lev {np.round(cand['lev'], 4).tolist()} "
          f"s {np.round(np.broadcast_to(cand['s'], (5,)), 3).tolist()} g {np.round(cand['g'], 3).tolist()} "
          f"s6 {cand['s6']:.3f} off6 {cand['off6']:.4f}")
    for (c, t, b), (worst, k) in res.items():
        print(f"{c:4s} {t:4d} C band {b:2d}: {100 * worst:5.1f} %  slopes " + " ".join(f"{x / 1e6:.0f}" for x in k))
    print(f"max {100 * max(r[0] for r in res.values()):.2f} %")


# search
def fit(slope, start, s6_fixed=None):
    ref_mid = cvar(TODAY, "tt", 27, np.array([0.9]))[0]
    ref_span = np.ptp(cvar(TODAY, "tt", 27, np.linspace(0.4, 1.4, 9)))

    def cand_of(q):
        lev = q[6:11]
        return dict(w=list(q[0:6]), lev=list(lev), s=slope, g=list(q[11] * (np.array(lev) - 0.4)),
                    s6=q[12] if s6_fixed is None else s6_fixed, off6=q[13])

    def cost(q):
        cand = cand_of(q)
        w, lev, g = np.array(cand["w"]), np.array(cand["lev"]), np.array(cand["g"])
        if np.any(w < 0.2) or np.any(np.diff(lev) < 0.12):
            return 10.0
        worst = np.array([r[0] for r in cases(cand).values()])
        mid = cvar(cand, "tt", 27, np.array([0.9]))[0]
        span = np.ptp(cvar(cand, "tt", 27, np.linspace(0.4, 1.4, 9)))
        pen = max(0, abs(mid - ref_mid) - 2) / 20 + max(0, 0.98 * ref_span - span) / 20
        pen += 10 * max(0, 0.419 - (lev[0] + 0.09 * g[0] - 0.067 * slope))
        pen += 10 * max(0, lev[4] + 0.09 * max(g[4], 0) + 0.098 * slope - 1.47)
        pen += 10 * max(0, 0.098 * cand["s6"] - cand["off6"] + 0.02)
        return worst.max() + 0.2 * np.sqrt(np.mean(worst ** 2)) + pen

    q = np.r_[start["w"], start["lev"], 0.5, start["s6"], start["off6"]]
    for i in range(5):
        r = minimize(cost, q, method="Nelder-Mead", options=dict(maxiter=10000, maxfev=10000, adaptive=True))
        q = r.x
        print(f"# pass {i + 1}: cost {r.fun:.4f}", flush=True)
    return cand_of(q)


# variant netlist with ideal taps
def resize_segments(text, weights):
    """The vco netlist with each segment pair at weight w (units of 19 um, about 2 um fingers) and its coupling
    MIMs at the side that the square root of the weight gives."""
    import re
    for i, w in enumerate(weights):
        width, side = round(19 * w, 2), round(float(np.sqrt(179.5 * w)), 2)
        nf = max(1, round(width / 1.95))
        for m in (f"XM2{i + 1}", f"XM9{i + 1}"):
            text = re.sub(rf"^({m} \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 L=0.5) W=\S+ nf=\d+",
                          rf"\g<1> W={width} nf={nf}", text, flags=re.M)
        for cap in (f"XC1{i + 1}", f"XC2{i + 1}"):
            text = re.sub(rf"^({cap} \S+ \S+ sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+", rf"\g<1> W={side} L={side}",
                          text, flags=re.M)
    return text


def netlist(cand, out):
    import re
    text = resize_segments((ROOT / "build" / "netlist" / "vco.spice").read_text(), cand["w"])
    # the taps' resistors go; B-sources take their place
    text = re.sub(r"^XR[2-6] .*\n|^XRA .*\n|^XRB .*\n", "", text, flags=re.M)
    s = np.broadcast_to(np.asarray(cand["s"], float), (5,))
    src = "".join(f"Bt{i + 1} t{i + 1} vss V={cand['lev'][i]:.4f}+{cand['g'][i]:.4f}*(v(vdd)-1.8)"
                  f"+{s[i] * 1e-3:.6g}*(temper-27)\n" for i in range(5))
    src += f"Bt6 t6 vss V=v(vdd)-{cand['off6']:.4f}+{cand['s6'] * 1e-3:.6g}*(temper-27)\n"
    text = text.replace("\n.ends", "\n" + src + ".ends", 1)
    Path(out).write_text(text)


def read_cand(name):
    return NAMED[name] if name in NAMED else json.loads(Path(name).read_text())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["tables", "show", "spread", "fit", "netlist"])
    ap.add_argument("cand", nargs="?")
    ap.add_argument("out", nargs="?")
    ap.add_argument("--slope", type=float, default=1.3)
    ap.add_argument("--start", default="today")
    ap.add_argument("--s6", type=float, help="hold t6's slope (mV/K)")
    ap.add_argument("--out", dest="json_out")
    a = ap.parse_args()
    if a.what == "tables":
        make_tables()
    elif a.what == "show":
        show(read_cand(a.cand), f"{a.cand}: ")
    elif a.what == "spread":
        spread(read_cand(a.cand))
    elif a.what == "fit":
        start = read_cand(a.start)
        cand = fit(a.slope, start, a.s6)
        show(cand, f"fit at {a.slope} mV/K" + (f", t6 at {a.s6} mV/K" if a.s6 is not None else "") + ": ")
        if a.json_out:
            Path(a.json_out).write_text(json.dumps(cand, indent=1) + "\n")
    else:
        netlist(read_cand(a.cand), a.out)


if __name__ == "__main__":
    main()
