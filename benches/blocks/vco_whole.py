#!/usr/bin/env python3
"""Whole-window KVCO spread from the osc bench's printed tune lines: for every band and mode, the worst
|k_i - kbar| / kbar over the eight slopes between the nine window points, kbar the secant over the window.

    python3 benches/blocks/vco_whole.py doc/runs/osc-slow-varactor.txt
"""
import re
import sys

import numpy as np


def spread(line):
    pts = [p.split(":") for p in line.split()[3:12]]
    if any(len(p) != 2 or p[1] == "dead" for p in pts):
        return None
    v = np.array([float(p[0]) for p in pts])
    f = np.array([float(p[1]) for p in pts]) * 1e3
    k = np.diff(f) / np.diff(v)
    kbar = (f[-1] - f[0]) / (v[-1] - v[0])
    return 100 * np.abs(k - kbar).max() / kbar


def main():
    for name in sys.argv[1:]:
        rows = {}
        for line in open(name):
            if re.match(r"# tune \d+ \d \d", line):
                band, sb = int(line.split()[2]), int(line.split()[3])
                rows.setdefault(sb, {})[band] = spread(line[2:])
        for sb in sorted(rows, reverse=True):
            r = rows[sb]
            vals = [r[b] for b in sorted(r)]
            print(f"{name} sb {sb} whole % by band: "
                  + " ".join("dead" if x is None else f"{x:.1f}" for x in vals)
                  + f" | max {max(x for x in vals if x is not None):.1f}")


if __name__ == "__main__":
    main()
