#!/usr/bin/env python3
"""pump gain about s0, nominal devices, one corner"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicelib as sl  # noqa: E402
import pump  # noqa: E402


def one(job):
    corner, code, v, name, folder, cells = job
    # take cp or pfd from a variant netlist while designing
    if cells:
        base = sl.cells_text

        def cells_text(blocks=sl.BLOCKS):
            text = base(blocks)
            for block, path in cells.items():
                text = text.replace(str(ROOT / "build" / "netlist" / f"{block}.spice"), str(Path(path).resolve()))
            return text
        sl.cells_text = cells_text
    c = sl.corner() if corner is None else corner
    return name, code, pump.gain_at(c, code, v, folder)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--points", default="lo,mid,hi")
    ap.add_argument("--codes", default="lock,low")
    ap.add_argument("--cp")
    ap.add_argument("--pfd")
    ap.add_argument("--tag", default="base")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    c = sl.corner()
    codes = {"lock": pump.pump_code(pump.lock_band(c)), "low": pump.LOW_CODE[c["name"]]}
    vts = dict(zip(["lo", "mid", "hi"], pump.vpoints(c["vdd"])))
    cells = {k: v for k, v in (("cp", a.cp), ("pfd", a.pfd)) if v}
    jobs = []
    for cn in a.codes.split(","):
        for n in a.points.split(","):
            folder = ROOT / "build" / "runs" / f"gain-{a.tag}-{c['name']}-c{codes[cn]}-{n}"
            jobs.append((c, codes[cn], vts[n], n, folder, cells))
    print(f"# pump gain about s0 at {c['name']}, variant {a.tag}, {', '.join(f'{k} {v}' for k, v in cells.items())}",
          flush=True)
    with ProcessPoolExecutor(a.j) as ex:
        for name, code, g in ex.map(one, jobs):
            q = g["q_fc"]
            print(f"gain_{name}_c{code} = {g['gain']:.4f}   # s0 {g['s0_s'] * 1e12:+.2f} ps, I_cp "
                  f"{g['icp_a'] * 1e6:.2f} uA, q {', '.join(f'{q[o]:+.3f}' for o in pump.GAIN_OFFSETS)} fC",
                  flush=True)


if __name__ == "__main__":
    main()
