#!/usr/bin/env python3
"""Tuning tables of the bands the search can reach, at a corner and a temperature the osc bench's records do
not hold (the osc bench runs each corner at its own temperature only): the records behind attempt 4 of
doc/failures/modelbench-bw-low-hot.md (a pump-code table over the temperatures).

    CORNER=tt build/venv/bin/python benches/blocks/osc_tune_temps.py --temp -40 [--jobs 4]

Uses osc.measure() (benches/osc.py: the loaded tank's short staircase, self-biased, sb = 1) with the corner of
spicelib.corner() at the temperature given:
  1. a first look: each candidate band (the bands the corner's own osc record keeps, two either side) at
     vtune = vdd/2 alone;
  2. the bands the search keeps for some target in 3.12 .. 3.28 GHz at that first look (the band whose
     frequency at vdd/2 is nearest the target), with one neighbour on each side, at the nine window points
     0.4 .. vdd - 0.4 V.
Prints '# corner NAME, vdd V, temp T C' and, for each band of step 2, '# tune BB 1 v0:f0 ...' (vtune the
varactors see in V, GHz) as the osc bench does, and '# swing BB 1 ...'. Cells from build/netlist/ (make netlist).
Fails (exit 1) when a point is dead (osc.measure raises) or no band is near the targets.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

# the bands each corner's own osc record keeps (doc/runs/osc-tt-schematic.txt, osc-slow-schematic.txt, osc-fast-schematic.txt)
KEPT = {"tt": range(5, 11), "ss": range(0, 6), "ff": range(10, 16)}
F_LO, F_HI = 3.12e9, 3.28e9


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    t0 = time.time()
    c = sl.corner()
    c["temp"] = a.temp
    c["name"] = f"{c['name']}_{a.temp:g}C"
    vdd = c["vdd"]
    folder = sl.run_folder(f"osc-tune-{c['name']}")
    kept = KEPT[c["process"]]
    cand = [b for b in range(min(kept) - 2, max(kept) + 3) if 0 <= b <= 15]
    print(f"# corner {c['name']}, vdd {vdd}, temp {a.temp:g} C, process {c['process']}, res {c['res']}, "
          f"cap {c['cap']}; load: divbuf netlist + 20 fF routes (osc.measure), {a.jobs} ngspice runs side by side")
    first = osc.measure(c, cand, 1, [vdd / 2], folder / "first", jobs=a.jobs)
    fmid = {b: first[b][0][1] for b in cand}
    print("# first look at vdd/2: " + " ".join(f"{b:02d}:{fmid[b] / 1e9:.5f}" for b in cand))
    keep = sorted({min(fmid, key=lambda b: abs(fmid[b] - ft)) for ft in np.linspace(F_LO, F_HI, 161)})
    run = [b for b in range(min(keep) - 1, max(keep) + 2) if 0 <= b <= 15]
    if min(keep) == min(cand) and min(cand) > 0 or max(keep) == max(cand) and max(cand) < 15:
        raise SystemExit(f"# the kept bands {keep} reach the edge of the first look {cand}: widen it")
    print(f"# kept by the search at vdd/2: {keep}; run at nine points: {run}")
    pts = osc.window_points(vdd)
    res = osc.measure(c, run, 1, pts, folder / "tune", jobs=a.jobs)
    for b in run:
        print(f"# tune {b:02d} 1 " + " ".join(f"{v:.4f}:{f / 1e9:.6f}" for v, f, _ in res[b]))
    for b in run:
        print(f"# swing {b:02d} 1 " + " ".join(f"{s:.3f}" for _, _, s in res[b]))
    print(f"run_seconds = {time.time() - t0:.1f}")


if __name__ == "__main__":
    main()
