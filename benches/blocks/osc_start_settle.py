#!/usr/bin/env python3
"""Start-up settling of the osc bench's staircase (TS ns of start, temperature T, band B).

    CORNER=tt TS=30 T=125 B=0 build/venv/bin/python benches/blocks/osc_start_settle.py
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

ts, temp, band = float(os.environ["TS"]), float(os.environ["T"]), int(os.environ["B"])
osc.T_START = ts * 1e-9
c = sl.corner()
res, _ = osc.run_one(c, band, 1, osc.window_points(c["vdd"]),
                     sl.run_folder(f"osc-start-{c['name']}-b{band:02d}-t{temp:g}-{ts:g}ns"), temp=temp)
worst, slopes, _ = osc.window_flatness([r["vtune_eff"] for r in res], [r["f"] for r in res])
print(f"{ts:g} {temp:g} veff " + " ".join(f"{r['vtune_eff']:.3f}" for r in res)
      + " lag " + " ".join(f"{r['lag']:.3f}" for r in res))
print(" slopes " + " ".join(f"{k / 1e6:.1f}" for k in slopes) + f" worst {100 * worst:.2f}"
      + " swing " + " ".join(f"{r['swing']:.3f}" for r in res))
