#!/usr/bin/env python3
# pump gain with each skew held for several cycles
# Usage: CORNER=C pump_gain_memory.py CODE VTUNE REPEATS FOLDER  (HOLD=free: vtune on the filter alone)
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402
import spicelib as sl  # noqa: E402
import pump  # noqa: E402

c = sl.corner()
code, vt, rep = int(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3])
folder = Path(sys.argv[4])
folder.mkdir(parents=True, exist_ok=True)

# s0 as the pump bench finds it
res, _ = pump.zero_skews(c, code, folder / "zero", [vt])
r = res[0]
s0, icp = r["s0"], r["icp"]

# each offset held for rep cycles, in both orders
offs = [-2] * rep + [2] * rep + [-2] * rep + [5] * rep + [-5] * rep
skews = [s0] + [s0 + o * 1e-12 for o in offs]
refs = [pump.T0 + k * pump.T_REF - s for k, s in enumerate(skews)]
sl.run(pump.deck(c, code, skews, [vt], fb_shape=r["fb_shape"], hold=os.environ.get("HOLD", "cap")), folder, "memo")

# net charge a cycle, the pump bench's window
w = pump.read(folder, 0)
t = w["t"]
qn = lambda x: np.interp(x, t, w["qn"]) * 1e-15
q = [(qn(x + 8e-9) - qn(x - 2e-9)) * 1e15 for x in refs[1:]]
print(f"s0 {s0 * 1e12:.2f} ps icp {icp * 1e6:.2f} uA")
for o, qq in zip(offs, q):
    print(f"off {o:+d}  q {qq:+.4f} fC")
