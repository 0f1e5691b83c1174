#!/usr/bin/env python3
"""Fit of the t6 circuit (RC, MSQ, RA6) to the line vdd - t6 = 0.1804 V - 1.6368 mV/K (T - 27) at tt.

    build/venv/bin/python benches/blocks/vco_t6_fit.py [NAME=VALUE ...]

Starts from the t6 circuit of benches/blocks/vco_taps_string.py with any NAME=VALUE overrides (rc, rcw, wf, wq,
w6, ra, raw: RC's L and W, MSF's W, MSQ's W, MN6's W, RA6's L and W), runs Newton steps on RC's L, MSQ's W and
RA6's L against vdd - t6 at -40, 27 and 125 C (1.8 V, tt), and prints each step, then vdd - t6 at -40, -10, 27,
75 and 125 C, t6's supply coefficient and the circuit's currents at 27 C for tt, slow and fast.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402
import vco_taps_string as vts  # noqa: E402

TEMPLATE = """XMSA e2 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=35 nf=1 {p}
XQR2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XMR2 h2 h2 e2 e2 sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 {p}
XMB2 h2 ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.6 nf=1 {p}
XMSF f6 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W={wf} nf=1 {p}
XMF2 d1 h2 f6 f6 sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=1 {p}
XRC f6 vss vss sky130_fd_pr__res_high_po W={rcw} L={rc} mult=1 m=1
XMND d1 d1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMNM d2 d1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMSQ d2 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W={wq} nf=1 {p}
XMNE d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMN6 t6 d2 vss vss sky130_fd_pr__nfet_01v8 L=1 W={w6} nf=1 {p}
XRA6 vdd t6 vss sky130_fd_pr__res_high_po W={raw} L={ra} mult=1 m=1
"""
LINE = {-40: 0.1804 + 67 * 1.6368e-3, 27: 0.1804, 125: 0.1804 - 98 * 1.6368e-3}
CONDS = [(1.8, -40), (1.8, -10), (1.8, 27), (1.8, 75), (1.8, 125), (1.71, 27), (1.89, 27)]
CURRENTS = [("msf", "pfet_01v8"), ("mf2", "pfet_01v8_lvt"), ("msq", "pfet_01v8"), ("mne", "nfet_01v8"),
            ("mn6", "nfet_01v8")]
OUT = sl.ROOT / "build" / "runs" / "vco-t6-fit" / "vco.spice"


def start():
    """The script's t6 circuit as a parameter set."""
    text = vts.T6_CIRCUIT
    get = lambda pat: float(re.search(pat, text, re.M).group(1))  # noqa: E731
    return {"wf": get(r"^XMSF .* W=(\S+)"), "rcw": get(r"^XRC .* W=(\S+)"), "rc": get(r"^XRC .* L=(\S+)"),
            "wq": get(r"^XMSQ .* W=(\S+)"), "w6": get(r"^XMN6 .* W=(\S+)"), "raw": get(r"^XRA6 .* W=(\S+)"),
            "ra": get(r"^XRA6 .* L=(\S+)")}


def run(p, corner="tt"):
    """vdd - t6 and the currents over CONDS for the t6 circuit p."""
    OUT.parent.mkdir(parents=True, exist_ok=True)
    text = (vts.NET / "vco.spice").read_text()
    if "XRS " not in text:
        raise SystemExit("build/netlist/vco.spice has no tracking-tap reference: run make netlist")
    for name in re.findall(r"^X(\S+) ", TEMPLATE, flags=re.M):
        text = re.sub(rf"^X{name} .*\n(\+.*\n)*", "", text, flags=re.M)
    circuit = TEMPLATE.format(p=vts.PFET, **{k: round(v, 2) for k, v in p.items()})
    OUT.write_text(text.replace("\n.ends", "\n" + circuit + ".ends", 1))
    os.environ["CORNER"] = corner
    c = sl.corner()
    sl.cells_text = lambda blocks=sl.BLOCKS: "".join(
        f".include {OUT if b == 'vco' else vts.NET / (b + '.spice')}\n" for b in blocks)
    ctl = [".control"]
    for k, (vdd, temp) in enumerate(CONDS):
        ctl += [f"option temp={temp}", f"alter vdd {vdd}", f"alter vsb {vdd}", f"alter ven {vdd}", "op",
                f"echo c{k}_t6 = $&v(xvco.t6)"]
        ctl += [f"echo c{k}_{m} = $&@m.xvco.x{m}.msky130_fd_pr__{model}[id]" for m, model in CURRENTS]
    ctl += [".endc", ".end"]
    vals = sl.run(osc.circuit(c, 8, 1, "0.9") + "\n".join(ctl) + "\n", OUT.parent / corner, "op")
    return {cond: {n: vals[f"c{k}_{n}"] for n in ["t6"] + [m for m, _ in CURRENTS]} for k, cond in enumerate(CONDS)}


def error(p):
    r = run(p)
    return np.array([1.8 - r[(1.8, temp)]["t6"] - LINE[temp] for temp in (-40, 27, 125)])


def main():
    p = start()
    for arg in sys.argv[1:]:
        name, value = arg.split("=")
        p[name] = float(value)

    # fit RC's L, MSQ's W and RA6's L
    keys = ["rc", "wq", "ra"]
    x = np.array([p[k] for k in keys])
    for step in range(6):
        e = error(dict(p, **dict(zip(keys, x))))
        print(f"step {step}: " + " ".join(f"{k} {v:.2f}" for k, v in zip(keys, x))
              + " | error at -40, 27, 125 C (mV) " + " ".join(f"{v * 1e3:.2f}" for v in e), flush=True)
        if np.abs(e).max() < 0.5e-3:
            break
        jac = np.zeros((3, 3))
        for j in range(3):
            dx = np.zeros(3)
            dx[j] = 0.02 * x[j]
            jac[:, j] = (error(dict(p, **dict(zip(keys, x + dx)))) - e) / dx[j]
        x = np.maximum(x + np.linalg.solve(jac, -e), 0.3 * x)
    p.update({k: round(float(v), 2) for k, v in zip(keys, x)})
    print("fit: " + " ".join(f"{k}={v:g}" for k, v in p.items()), flush=True)

    # the fitted circuit at the three corners
    for corner in ("tt", "slow", "fast"):
        r = run(p, corner)
        drop = " ".join(f"{1.8 - r[(1.8, temp)]['t6']:.4f}" for temp in (-40, -10, 27, 75, 125))
        coef = (r[(1.89, 27)]["t6"] - r[(1.71, 27)]["t6"]) / 0.18
        amps = " ".join(f"{m} {abs(r[(1.8, 27)][m]) * 1e6:.1f}" for m, _ in CURRENTS)
        print(f"{corner}: vdd - t6 at -40, -10, 27, 75, 125 C {drop} | V/V {coef:.3f} | uA at 27 C {amps}", flush=True)


if __name__ == "__main__":
    main()
