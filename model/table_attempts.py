"""The pump-code table's rules compared at the three corners' records (doc/failures/model-icp-table-corners.md).

    build/venv/bin/python -m model.table_attempts

For each rule: the codes of bands 0..15 and, at tt, slow and fast (tests/cases/plant_<corner>.json), the
linear loop's bandwidth range and peaking over the bands the search reaches (model.linear.loop_rows):
  1. the architecture's rule: KVCO at the middle of the window at tt (kvco_bBB of doc/runs/osc-tt-schematic.txt),
     code = round(18 x 92.8 / KVCO)  (and 18 x 90, the first estimate);
  2. the same rule with the one reference constant that best centres all three corners (scanned);
  3. KVCO at the lock points of every corner's record that reaches the band (model/make_icp_table.py, the
     committed table).
"""
import numpy as np

from model import linear, params
from model.make_icp_table import RECORDS, ROOT, read_kvco, table

CORNERS = ["tt", "slow", "fast"]


def rows_of(codes, sets):
    out = []
    for c in CORNERS:
        r = linear.loop_rows(sets[c], codes=codes)
        out.append((c, r["bw_min_hz"] / 1e6, r["bw_max_hz"] / 1e6, r["peaking_db"]))
    return out


def show(name, codes, sets):
    res = rows_of(codes, sets)
    lo, hi = min(r[1] for r in res), max(r[2] for r in res)
    print(f"# {name}: codes {[codes[b] for b in range(16)]}")
    for c, a, b, pk in res:
        print(f"#   {c:4s} bw {a:.3f} .. {b:.3f} MHz  peaking {pk:.3f} dB")
    print(f"#   all corners: {lo:.3f} .. {hi:.3f} MHz (limits 2 .. 3.5), margins {lo / 2:.3f} and {3.5 / hi:.3f}")
    return lo, hi


def main():
    sets = {c: params.load(ROOT / f"tests/cases/plant_{c}.json") for c in CORNERS}
    kv_tt = read_kvco(ROOT / RECORDS[0])
    for ref in (18 * 90.0, 18 * 92.8):
        show(f"1. middle-of-window KVCO at tt, reference {ref:g}",
             {b: int(min(31, max(1, round(ref / kv_tt[b]))))
              for b in range(16)}, sets)
    best = None
    for ref in np.arange(1400, 2001, 10):
        codes = {b: int(min(31, max(1, round(ref / kv_tt[b])))) for b in range(16)}
        res = rows_of(codes, sets)
        m = min(min(r[1] for r in res) / 2, 3.5 / max(r[2] for r in res))
        if best is None or m > best[0]:
            best = (m, ref, codes)
    show(f"2. middle-of-window KVCO at tt, best single reference {best[1]:g} (scanned 1400 .. 2000)", best[2], sets)
    rows = table([ROOT / r for r in RECORDS])
    lo, hi = show("3. KVCO at the lock points over the three corners' records, reference 1670.4 (committed)",
                  {b: c for b, _, c in rows}, sets)
    print(f"committed_bw_min_mhz = {lo:.4f}")
    print(f"committed_bw_max_mhz = {hi:.4f}")


if __name__ == "__main__":
    main()
