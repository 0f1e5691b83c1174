#!/usr/bin/env python3
"""vco under mismatch: one band, the osc bench's staircase in sb = 1, the mirror tail's operating point and the
start-up margin of both modes, for each mismatch sample (SEED) at $CORNER; then mean, sigma and mean -/+ 3 sigma.

    CORNER=tt python3 benches/blocks/vco_mismatch.py --seeds 1-30 --band 7 --jobs 3
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

KEYS = ["swing_min", "swing_max", "itail_self_ma", "itail_mirror_ma", "su_self", "su_mirror"]


def one(band):
    c = sl.corner()
    seed = int(os.environ["SEED"])
    pair = osc.pair_device(osc.netlist_text())
    base = sl.run_folder(f"vco-mismatch-{c['name']}-b{band:02d}-s{seed}")

    # staircase, self-biased
    res, _ = osc.run_one(c, band, 1, osc.points(c["vdd"]), base / f"b{band:02d}s1", [])
    sw = [r["swing"] for r in res[1:9]]

    # mirror tail at vtune = vdd/2
    deck = (osc.circuit(c, band, 0, f"{c['vdd'] / 2:.4f}")
            + ".control\nop\nlet it0 = i(vtail)\necho itail0 = $&it0\n.endc\n.end\n")
    it0 = sl.run(deck, base / "op0", "op")["itail0"]

    # start-up margin, both modes
    su = {m: osc.startup(c, m, [band], pair, {band: res[4]["f"]}, base / f"su{m}")[band][2] for m in (1, 0)}
    print(f"seed {seed} band {band} swing_min {min(sw):.4f} swing_max {max(sw):.4f} "
          f"itail_self_ma {res[4]['itail'] * 1e3:.4f} itail_mirror_ma {it0 * 1e3:.4f} "
          f"su_self {su[1]:.3f} su_mirror {su[0]:.3f}", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seeds", default="1-30")
    ap.add_argument("--band", type=int, default=7)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--one", action="store_true", help=argparse.SUPPRESS)
    args = ap.parse_args()
    if args.one:
        one(args.band)
        return
    lo, hi = (int(x) for x in args.seeds.split("-"))
    seeds = list(range(lo, hi + 1))
    print(f"# vco mismatch at {sl.corner()['name']}, band {args.band}, seeds {lo}..{hi}", flush=True)

    # one process a sample: the seed goes into the model header through the environment
    def run(seed):
        env = dict(os.environ, SEED=str(seed))
        p = subprocess.run([sys.executable, __file__, "--one", "--band", str(args.band)], env=env,
                           capture_output=True, text=True)
        line = next((x for x in p.stdout.splitlines() if x.startswith("seed")), None)
        print(line or f"seed {seed} failed: {p.stderr.strip().splitlines()[-1:]}", flush=True)
        return line

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        lines = [x for x in pool.map(run, seeds) if x]

    # statistics
    rows = [dict(re.findall(r"(\w+) ([-\d.]+)", x)) for x in lines]
    print(f"# {len(rows)} of {len(seeds)} samples")
    for k in KEYS:
        x = np.array([float(r[k]) for r in rows])
        m, s = x.mean(), x.std(ddof=1)
        print(f"{k}: mean {m:.4f} sigma {s:.4f} ({100 * s / m:.1f} %) min {x.min():.4f} max {x.max():.4f} "
              f"mean-3sigma {m - 3 * s:.4f} mean+3sigma {m + 3 * s:.4f}")


if __name__ == "__main__":
    main()
