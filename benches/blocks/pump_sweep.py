#!/usr/bin/env python3
"""pump charge slope against skew, per switch and for the detector's widths"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicelib as sl  # noqa: E402
import pump  # noqa: E402

PFD_VARIANTS = {
    "pA": dict(MU5=6, MD5=6),
    "pB": dict(MU5=6, MD5=6, MU6=6, MD6=6),
    "pC": dict(MU5=10, MD5=10, MU6=10, MD6=10),
    "pF": dict(MU5=6, MD5=6, MU6=6, MD6=6, MU3=5.2, MD3=5.2),
    "pG": dict(MU5=6, MD5=6, MU6=6, MD6=6, MU3=5.2, MD3=5.2, MR9=8),
    "pI": dict(MU5=6, MD5=6, MU6=4, MD6=4, MU3=5.2, MD3=5.2, MR9=8),
    "pJ": dict(MU5=6, MD5=6, MU6=5, MD6=5, MU3=5.2, MD3=5.2, MR9=8),
}


def probe_cp(src, dst):
    """the cp netlist with 0 V sources in the drains of MUA and MDA"""
    text = Path(src).read_text()
    text = re.sub(r"^XMUA vtune ", "XMUA dua ", text, flags=re.M)
    text = re.sub(r"^XMDA vtune ", "XMDA dda ", text, flags=re.M)
    text = re.sub(r"^\.ends", "Vdua dua vtune 0\nVdda dda vtune 0\n.ends", text, flags=re.M)
    Path(dst).write_text(text)


def pfd_variant(src, dst, widths):
    text = Path(src).read_text()
    for name, w in widths.items():
        text, n = re.subn(rf"^(X{name} .*?\bW=)\S+", rf"\g<1>{w}", text, flags=re.M)
        if n != 1:
            raise SystemExit(f"{name} not found in {src}")
    Path(dst).write_text(text)


def crossings(t, v, rising):
    x = v - 0.9
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0] if rising else np.where((x[:-1] >= 0) & (x[1:] < 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cp", default=str(ROOT / "build" / "netlist" / "cp.spice"))
    ap.add_argument("--pfd", default=str(ROOT / "build" / "netlist" / "pfd.spice"))
    ap.add_argument("--pfd-variant", choices=sorted(PFD_VARIANTS))
    ap.add_argument("--vtune", type=float, default=0.4)
    ap.add_argument("--tag", default="base")
    a = ap.parse_args()
    c = sl.corner()
    code = pump.pump_code(pump.lock_band(c))
    folder = ROOT / "build" / "runs" / f"sweep-{a.tag}-{c['name']}-{a.vtune}"
    folder.mkdir(parents=True, exist_ok=True)
    probe_cp(Path(a.cp).resolve(), folder / "cp_probe.spice")
    pfd = Path(a.pfd).resolve()
    if a.pfd_variant:
        pfd = folder / "pfd_variant.spice"
        pfd_variant(Path(a.pfd).resolve(), pfd, PFD_VARIANTS[a.pfd_variant])

    # one transient: an aligned start-up cycle, then -30 to +30 ps in 5 ps steps
    skews = [0] + [x * 1e-12 for x in range(-30, 31, 5)]
    fb = pump.div16_edge(c, folder)
    d = pump.deck(c, code, skews, [a.vtune], fb_shape=fb)
    d = d.replace(str(ROOT / "build" / "netlist" / "cp.spice"), str(folder / "cp_probe.spice"))
    d = d.replace(str(ROOT / "build" / "netlist" / "pfd.spice"), str(pfd))
    d = re.sub(r"tran 1p (\S+) 0 \S+", r"tran 1p \1 0 10e-12", d)
    d = re.sub(r"wrdata w0.txt.*", "wrdata p0.txt i(v.xcp.vdua) i(v.xcp.vdda) v(up) v(dn)", d)
    print(f"# pump sweep at {c['name']}, vtune {a.vtune} V, code {code}, cp {a.cp}, pfd {a.pfd_variant or a.pfd}",
          flush=True)
    sl.run(d, folder, "sweep")
    w = np.loadtxt(folder / "p0.txt", skiprows=1)
    t, iua, ida, up, dn = w[:, 0], w[:, 1], w[:, 2], w[:, 3], w[:, 4]
    refs = [pump.T0 + k * pump.T_REF - s for k, s in enumerate(skews)]

    # charge through each switch a cycle, and the detector's widths at vdd/2
    q = []
    for r in refs[1:]:
        m = (t > r - 2e-9) & (t < r + 8e-9)
        q.append((np.trapezoid(iua[m], t[m]), -np.trapezoid(ida[m], t[m])))
    q = np.array(q)
    ur, uf, dr, df = crossings(t, up, True), crossings(t, up, False), crossings(t, dn, True), crossings(t, dn, False)
    first = lambda x, r: x[(x > r - 1e-9) & (x < r + 2e-9)][0]
    net = np.array([(first(uf, r) - first(ur, r)) - (first(df, r) - first(dr, r)) for r in refs[1:]])
    s = np.array(skews[1:])
    icp = code * 6.25e-6
    mid = (s[:-1] + s[1:]) / 2 * 1e12
    rows = (("up_slope", np.diff(q[:, 0]) / np.diff(s) / icp), ("dn_slope", np.diff(q[:, 1]) / np.diff(s) / icp),
            ("net_slope", np.diff(q[:, 0] - q[:, 1]) / np.diff(s) / icp), ("width_slope", np.diff(net) / np.diff(s)))
    for name, v in rows:
        print(f"# {name} (against code x 6.25 uA for the charges): "
              + " ".join(f"{m:+.1f}:{x:+.3f}" for m, x in zip(mid, v)))
    r0 = refs[0]
    reset = min(first(uf, r0), first(df, r0)) - max(first(ur, r0), first(dr, r0))
    near = np.abs(mid) <= 15
    print(f"width_slope_max = {np.max(rows[3][1][near]):.4f}")
    print(f"reset_ps = {reset * 1e12:.2f}")


if __name__ == "__main__":
    main()
