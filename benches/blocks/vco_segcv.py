#!/usr/bin/env python3
"""Large-signal C-V of one varactor segment, as the tank sees it through its MIM.

    CORNER=tt T=27 A=0.70 build/venv/bin/python benches/blocks/vco_segcv.py > seg.txt

A unit segment (pfet_01v8 W=14.25 L=0.5 nf=8, MIM 11.6 um, gate resistor W=0.35 L=8 to an ideal tap) is driven
by an ideal 3.2 GHz sine of peak A/2 (A the osc bench's differential peak swing) at vtune = VT, with copies at
gate-to-well offsets x = vtune - tap from X0 to X1 in steps of DX. Diffusions on vss (kind a, segments 1..5) or on
vtune (kind b, segment 6). C is the fundamental's reactive current over the last 2 ns of 24 ns (the gates settle
through their resistors in about 2.5 ns). Prints 'cv KIND VT X C_fF' lines.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402

F = 3.2e9
STEP = 6e-12
TSTOP = 24e-9
c = sl.corner()
temp = float(os.environ.get("T", c["temp"]))
amp = float(os.environ.get("A", 0.70)) / 2
vts = [float(v) for v in os.environ.get("VT", "0.4 0.9 1.4").split()]
x0, x1, dx = (float(os.environ.get(k, d)) for k, d in (("X0", -1.5), ("X1", 1.2), ("DX", 0.05)))
xs = np.round(np.arange(x0, x1 + dx / 2, dx), 4)
kinds = os.environ.get("KINDS", "a b").split()

# build the copies
lines = [sl.header_text(c), ".option seed=1", f"Vx x 0 sin(0.9 {amp} {F:g} 0 0 0)"]
names = []
for kind in kinds:
    for i, vt in enumerate(vts):
        lines.append(f"Vt{kind}{i} vt{kind}{i} 0 {vt}")
        sd = "0" if kind == "a" else f"vt{kind}{i}"
        for j, x in enumerate(xs):
            n = f"{kind}{i}_{j}"
            names.append((kind, vt, x, n))
            lines += [f"Vm{n} x m{n} 0",
                      f"Vg{n} t{n} 0 {vt - x:.4f}",
                      f"XC{n} m{n} g{n} sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 MF=1 m=1",
                      f"XM{n} {sd} g{n} {sd} vt{kind}{i} sky130_fd_pr__pfet_01v8 L=0.5 W=14.25 nf=8 "
                      "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                      "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                      "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
                      f"XR{n} t{n} g{n} 0 sky130_fd_pr__res_high_po W=0.35 L=8 mult=1 m=1"]
vecs = " ".join(f"i(vm{n[3]})" for n in names)
lines += [".option method=trap", ".save v(x) " + vecs, ".control", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=9", f"option temp={temp}", f"tran {STEP} {TSTOP} {TSTOP - 2e-9:.4e} {STEP}",
          "linearize", f"wrdata cur.txt v(x) {vecs}", ".endc", ".end"]

# run and take the fundamental
tag = os.environ.get("TAG", "")
folder = sl.run_folder(f"vco-segcv-{tag}{c['name']}-t{temp:g}-a{2 * amp:.2f}")
print(f"# {c['name']} T {temp:g} A {2 * amp:.3f}: {len(names)} copies", file=sys.stderr, flush=True)
sl.run("\n".join(lines) + "\n", folder, "segcv", timeout=3000)
a = np.loadtxt(folder / "cur.txt", skiprows=1)
t = a[:, 0]
per = 1 / F
sel = t >= t[-1] - 6 * per
t, v = t[sel], a[sel, 1]
ph = np.exp(-2j * np.pi * F * t)
v1 = np.trapezoid(v * ph, t)
for k, (kind, vt, x, _) in enumerate(names):
    i1 = np.trapezoid(a[sel, k + 2] * ph, t)
    y = i1 / v1
    print(f"cv {kind} {vt:.3f} {x:.3f} {1e15 * y.imag / (2 * np.pi * F):.3f}")
