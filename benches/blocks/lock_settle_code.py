#!/usr/bin/env python3
"""Lock settling run at other pump codes"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lock  # noqa: E402
import spicelib as sl  # noqa: E402


def from_record(path):
    """Band, calibration points, vtune capacitance and fb rise of a lock bench's printed output."""
    text = Path(path).read_text()
    fig = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^(\w+) = ({sl.NUM})$", text, re.M)}
    band = int(fig["band"])
    pts = [dict(v=float(m.group(2)), f=float(m.group(3)) * 1e9)
           for m in re.finditer(rf"^# calibration cal\d+: band (\d+), vtune ({sl.NUM}) V: ({sl.NUM}) GHz settled",
                                text, re.M) if int(m.group(1)) == band]
    if len(pts) < 3:
        raise SystemExit(f"{path}: {len(pts)} calibration points of band {band}")
    return band, pts, fig["c_vtune_pf"] * 1e-12, fig["fb_rise_ps"] * 1e-12, fig


def one(c, cal, cvt, c1_node, folder, code):
    d = Path(folder) / f"code{code}"
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    st = lock.settle_run(c, dict(cal, code=code), cvt, c1_node, d)
    return code, st, time.time() - t0


def main():
    c = sl.corner()
    record, codes = sys.argv[1], [int(x) for x in sys.argv[2:]]
    band, pts, cvt, rise, fig = from_record(record)
    folder = sl.run_folder(f"settle-code-{c['name']}")
    lock.freeze_cells(folder)
    c1_node = lock.lpf_c1_node()
    cal = dict(band=band, points=pts, template=dict(rise=rise))
    print(f"# settling run, corner {c['name']}, band {band}, calibration points of {record}: "
          + ", ".join(f"{p['v']:.5f} V {p['f'] / 1e9:.6f} GHz" for p in pts), flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for code, st, sec in pool.map(lambda k: one(c, cal, cvt, c1_node, folder, k), codes):
            print(f"# pump code {code}: settled {st['settled']} at cycle {st['settle_k']}, settle_us "
                  f"{st['settle_us']:.3f}, settled offset {st['offset'] * 1e12:.2f} ps, vtune {st['vtune']:.4f} V, "
                  f"{sec:.0f} s", flush=True)


if __name__ == "__main__":
    main()
