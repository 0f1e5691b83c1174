#!/usr/bin/env python3
"""Start-up settling of the osc bench's staircase (TS ns of start, temperature T, band B).

    CORNER=tt TS=20 T=125 B=0 build/venv/bin/python benches/blocks/osc_start_settle.py

With $VCO a vco netlist variant in place of build/netlist/vco.spice (as benches/blocks/vco_variant.py takes it).
Prints vtune_eff and the gates' lag at the nine window points, the eight slopes and their worst deviation from
the secant, the swings and the tail current. With TAPS=1 also the taps t1, t3, t5, t6 and the gates gp1, gp5,
gp6 (mean over 2 ns) at times from the start.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

if os.environ.get("VCO"):
    import vco_variant  # noqa: E402,F401  (swaps the vco netlist for $VCO)

ts, temp, band = float(os.environ["TS"]), float(os.environ["T"]), int(os.environ["B"])
tag = os.environ.get("TAG", "")
osc.T_START = ts * 1e-9
c = sl.corner()
NODES = ["t1", "t3", "t5", "t6", "gp1", "gp5", "gp6"]

# save the taps and gates beside the bench's own vectors
if os.environ.get("TAPS"):
    run0 = sl.run
    vecs = " ".join(f"v(xvco.{n})" for n in NODES)

    def run_taps(deck, folder, name, timeout=None):
        deck = deck.replace("\n.control", f"\n.save {vecs}\n.control", 1)
        deck = deck.replace("wrdata run.txt", f"wrdata taps.txt {vecs}\nwrdata run.txt", 1)
        return run0(deck, folder, name, timeout=timeout)
    sl.run = run_taps

folder = sl.run_folder(f"osc-start-{tag}{c['name']}-b{band:02d}-t{temp:g}-{ts:g}ns")
res, _ = osc.run_one(c, band, 1, osc.window_points(c["vdd"]), folder, temp=temp)
worst, slopes, _ = osc.window_flatness([r["vtune_eff"] for r in res], [r["f"] for r in res])
print(f"{tag}{ts:g} {temp:g} veff " + " ".join(f"{r['vtune_eff']:.3f}" for r in res)
      + " lag " + " ".join(f"{r['lag']:.3f}" for r in res))
print(" slopes " + " ".join(f"{k / 1e6:.1f}" for k in slopes) + f" worst {100 * worst:.2f}"
      + " swing " + " ".join(f"{r['swing']:.3f}" for r in res)
      + " itail_ma " + " ".join(f"{r['itail'] * 1e3:.3f}" for r in res))

# taps and gates after the start
if os.environ.get("TAPS"):
    a = np.loadtxt(folder / "taps.txt", skiprows=1)
    t = a[:, 0]
    for tq in (0.0, 5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9):
        sel = (t <= 1e-12) if tq == 0 else (t >= tq - 1e-9) & (t <= tq + 1e-9)
        if sel.any():
            print(f" t {tq * 1e9:4.0f} ns " + " ".join(f"{n} {a[sel, i + 1].mean():.3f}" for i, n in enumerate(NODES)))
