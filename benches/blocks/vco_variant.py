#!/usr/bin/env python3
"""Design iterations on the vco (and bias) netlists: the osc bench's staircase (benches/osc.py run_one: the
loaded tank, nine window points and the vdd rail, trap-corrected frequencies at the varactors' vtune_eff) for
the given band:mode pairs, with a vco netlist variant ($VCO, default build/netlist/vco.spice) and a bias
netlist variant ($BIAS, default build/netlist/bias.spice) in place of the project's, divbuf from
build/netlist. Corner from $CORNER (spicelib.corner(), crossings allowed). $JOBS runs side by side (default 2).
With SU=1 also the AC start-up margin (gm of the pair over 2/R_p) of each band and mode.

    CORNER=slow VCO=<scratch>/v.spice TAG=v8 python3 benches/blocks/vco_variant.py 0:1 15:0

Prints one line a run: f at the first and last window point and at vdd/2, the eight window slopes (MHz/V),
KVCO flatness over the middle half and over the whole window (worst |k_i - kbar| / kbar, kbar the secant),
swing range, tail current, worst stress pair, alive.
Run folders: build/runs/vco-variant-<TAG>-<corner>/.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

NET = sl.ROOT / "build" / "netlist"
VCO = Path(os.environ.get("VCO", NET / "vco.spice"))
BIAS = Path(os.environ.get("BIAS", NET / "bias.spice"))


def pick(b):
    return VCO if b == "vco" else BIAS if b == "bias" else NET / f"{b}.spice"


def cells_text(blocks=sl.BLOCKS):
    for b in blocks:
        if not pick(b).exists():
            raise SystemExit(f"{pick(b)} is missing")
    return "".join(f".include {pick(b)}\n" for b in blocks)


def netlist_text():
    return "\n".join(pick(b).read_text() for b in osc.CELLS)


sl.cells_text = cells_text
osc.netlist_text = netlist_text


def main():
    c = sl.corner()
    tag = os.environ.get("TAG", "x")
    runs = [tuple(int(x) for x in a.split(":")) for a in sys.argv[1:]]
    text = netlist_text()
    pairs, pair = osc.stress_pairs(text), osc.pair_device(text)
    base = sl.run_folder(f"vco-variant-{tag}-{c['name']}")
    print(f"# {tag} at {c['name']}: vco {VCO.name}, bias {BIAS.name}")

    def one(r):
        b, m = r
        res, st = osc.run_one(c, b, m, osc.points(c["vdd"]), base / f"b{b:02d}s{m}", pairs)
        return r, res, st
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", 2))) as pool:
        for (b, m), res, st in pool.map(one, runs):
            v = np.array([r["vtune_eff"] for r in res])
            f = np.array([r["f"] for r in res])
            sl_ = np.diff(f[:9]) / np.diff(v[:9]) / 1e6
            ks = sl_[2:6]
            flat = 100 * (ks.max() - ks.min()) / (ks.max() + ks.min())
            kbar = (f[8] - f[0]) / (v[8] - v[0]) / 1e6
            whole = 100 * np.abs(sl_ - kbar).max() / kbar
            wp = max(st, key=st.get)
            print(f"{tag} {c['name']} b{b:02d} s{m}: f {f[0] / 1e9:.4f}..{f[8] / 1e9:.4f} mid "
                  f"{osc.interp_x(c['vdd'] / 2, v[:9], f[:9]) / 1e9:.4f} slopes "
                  + " ".join(f"{x:.0f}" for x in sl_)
                  + f" flat {flat:.1f}% whole {whole:.1f}% swing {min(r['swing'] for r in res):.3f}..{max(r['swing'] for r in res):.3f}"
                  f" itail {res[4]['itail'] * 1e3:.2f} stress {st[wp]:.3f} {wp} alive {all(r['alive'] for r in res)}",
                  flush=True)
            if os.environ.get("VEFF"):
                print(f"{tag} {c['name']} b{b:02d} s{m} vtune_eff " + " ".join(f"{x:.4f}" for x in v)
                      + " f " + " ".join(f"{x / 1e9:.5f}" for x in f), flush=True)
    if os.environ.get("SU"):
        for m in sorted({m for _, m in runs}):
            bs = sorted({b for b, mm in runs if mm == m})
            su = osc.startup(c, m, bs, pair, {b: 3.2e9 for b in bs}, base / f"su{m}")
            for b in bs:
                print(f"{tag} {c['name']} startup b{b:02d} s{m}: gm {su[b][0] * 1e3:.2f} mS rp {su[b][1]:.0f} "
                      f"margin {su[b][2]:.2f}")


if __name__ == "__main__":
    main()
