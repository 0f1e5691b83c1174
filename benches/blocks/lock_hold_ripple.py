#!/usr/bin/env python3
"""Held tank's frequency against the hold's resistance on vtune"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lock  # noqa: E402
import spicelib as sl  # noqa: E402


def one(c, band, code, vt, c1_node, folder, r_vt):
    d = Path(folder) / f"r{r_vt:g}"
    soft = dict(soft=True, r_vt=r_vt) if r_vt else None
    deck = lock.tank_deck(c, band, code, vt, c1_node, stop=80e-9, hold=1e-6, soft=soft,
                          save="v(fb) v(xtank.outp) v(xtank.outn) v(vtune)")
    deck = deck.replace("wrdata wave.txt v(fb) v(xtank.outp) v(xtank.outn)",
                        "wrdata wave.txt v(fb) v(xtank.outp) v(xtank.outn) v(vtune)")
    sl.run(deck, d, "tank")
    t, (fb, op, on, vtn) = lock.read_wave(d, 4)
    zc = lock.crossings(t, op - on, 0.0)
    sel = zc > 50e-9
    f = (sel.sum() - 1) / (zc[sel][-1] - zc[sel][0])
    s = t > 50e-9
    return r_vt, f, float(np.trapezoid(vtn[s], t[s]) / (t[s][-1] - t[s][0])), float(np.ptp(vtn[s]))


def main():
    c = sl.corner()
    band, code, vt = int(sys.argv[1]), int(sys.argv[2]), float(sys.argv[3])
    rs = [float(x) for x in sys.argv[4:]]
    folder = sl.run_folder(f"hold-ripple-{c['name']}")
    lock.freeze_cells(folder)
    c1_node = lock.lpf_c1_node()
    print(f"# held tank, corner {c['name']}, band {band}, code {code}, vtune held at {vt:.5f} V; mean over 50 to 80 ns",
          flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        res = list(pool.map(lambda r: one(c, band, code, vt, c1_node, folder, r), rs))
    f0 = res[0][1]
    for r, f, m, pp in res:
        print(f"# hold on vtune {r:g} Ohm: {f / 1e9:.7f} GHz ({(f / f0 - 1) * 1e6:+.1f} ppm), vtune mean {m:.5f} V, "
              f"ripple {pp * 1e3:.2f} mV p-p", flush=True)


if __name__ == "__main__":
    main()
