#!/usr/bin/env python3
"""search bench: fb counts through the loaded tank and the band search at the top reference."""
import sys
import time
from pathlib import Path

import numpy as np

import isf
import spicelib as sl
from lock import PHY_LOADS

F_REF_TOP = 102.5e6          # the highest reference: the tank's target is 3.28 GHz
N_DIV = 32
W_SEARCH = 256               # pll_ctrl's trial window (reference cycles)
W_KEEP = 1024                # its comparison window
TOL_CNT = 10                 # NO_BAND beyond this many counts of W_KEEP
TOP_BANDS = (0, 1, 2)        # the fastest bands, counted whatever the search visits
RAIL_BAND = 0                # and the fastest band with vtune at vdd: the tank's highest frequency
STEP = 3e-12
T_RST = 20e-9                # div16 released once the tank swings
T_COUNT = 24e-9
T_STOP = 60e-9
T0 = time.time()


def say(msg):
    print(f"search [{time.time() - T0:5.0f} s] {msg}", file=sys.stderr, flush=True)


def deck(c, band, vtune, tg0):
    vdd = c["vdd"]
    lines = [f"* search bench: band {band} at vtune {vtune:.3f} V, {c['name']}", sl.header_text(c), sl.cells_text(),
             f".include {sl.ROOT / 'spice' / 'coil.spice'}",
             isf.tank_body(drop=("xlpf",)), isf.statics(c, band, 1, vtune),
             f"Vrstb rstb_div 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + 50e-12:.4e} {vdd})",
             *PHY_LOADS,
             # fb's load: the detector's input, held reset as during the search
             "Vref0 ref0 0 0",
             "xpfdload ref0 fb vdd up0 upb0 dn0 dnb0 vdd 0 pfd",
             "Istart outn outp pulse(0 2m 0.05n 10p 10p 150p 1)",
             f".ic v(xvco.tg)={tg0:.4f}",
             ".option method=trap klu",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(outp) v(outn) v(ph0) v(fbclk) v(fb)",
             f"tran {STEP:.3e} {T_STOP:.4e} 0 {STEP:.3e}",
             "wrdata wave.txt v(outp) v(outn) v(ph0) v(fbclk) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(c, band, folder, tg0, vtune=None):
    """Tank frequency, fb's rate, fb intervals not 32 tank cycles long, ph0's duty and fbclk's range."""
    vdd = c["vdd"]
    vtune = vdd / 2 if vtune is None else vtune
    d = folder / (f"band{band:02d}" if vtune == vdd / 2 else f"band{band:02d}-rail")
    t0 = time.time()
    sl.run(deck(c, band, vtune, tg0), d, "search")
    a = np.loadtxt(d / "wave.txt", skiprows=1)
    t, vd, ph0, fbclk, fb = a[:, 0], a[:, 1] - a[:, 2], a[:, 3], a[:, 4], a[:, 5]
    sel = t >= T_COUNT
    tank = isf.crossings(t, vd)
    tank = tank[tank >= T_COUNT]
    if len(tank) < 20 or np.ptp(vd[sel]) / 2 < isf.MIN_SWING:
        raise SystemExit(f"band {band}: the tank does not oscillate ({d})")
    f_tank = (len(tank) - 1) / (tank[-1] - tank[0])
    edges = isf.crossings(t, fb, vdd / 2)
    edges = edges[edges >= T_COUNT]
    expected = int((t[-1] - T_COUNT) * f_tank / N_DIV)
    cycles = [np.count_nonzero((tank >= e0) & (tank < e1)) for e0, e1 in zip(edges[:-1], edges[1:])]
    errors = max(expected - len(edges), 0) + sum(1 for n in cycles if n != N_DIV)
    f_fb = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else 0.0
    rise = isf.crossings(t, ph0, vdd / 2)
    fall = isf.crossings(t, ph0, vdd / 2, rising=False)
    rise = rise[rise >= T_COUNT]
    fall = fall[fall > rise[0]]
    n = min(len(rise) - 1, len(fall))
    duty = float(np.mean((fall[:n] - rise[:n]) / np.diff(rise)[:n]))
    swing = float(np.ptp(vd[sel]) / 2)
    say(f"band {band} at {vtune:.3f} V: tank {f_tank / 1e9:.4f} GHz, swing {swing:.3f} V, {len(edges)} fb edges "
        f"({expected} expected), {errors} errors, ph0 duty {100 * duty:.1f} %, fbclk "
        f"{fbclk[sel].min():.3f} to {fbclk[sel].max():.3f} V ({time.time() - t0:.0f} s)")
    return dict(f_tank=f_tank, f_fb=f_fb, errors=errors, duty=duty, fbclk_hi=float(fbclk[sel].max()),
                fbclk_lo=float(fbclk[sel].min()), swing=swing)


def tail_presets(c, folder):
    """The amplitude loop's rest at band 0 (on the isf bench's tank), and from it each band's tail-gate preset."""
    rest = isf.settle_tg(c, 0, c["vdd"] / 2, folder / "rest")
    say(f"tail gate rest at band 0: {rest:.4f} V")
    return lambda band: rest - isf.REST_PER_BAND * band


def describe(label, r):
    return (f"# band {label}: tank {r['f_tank'] / 1e9:.4f} GHz, fb x 32 {N_DIV * r['f_fb'] / 1e9:.4f} GHz, "
            f"{r['errors']} errors, ph0 duty {100 * r['duty']:.2f} %, fbclk {r['fbclk_lo']:.3f} to "
            f"{r['fbclk_hi']:.3f} V, swing {r['swing']:.3f} V")


def search(count_of):
    """pll_ctrl's search: four trials from band 8, then the nearer of b and b + 1. Returns (band, count)."""
    b = 0
    for bit in (8, 4, 2, 1):
        if count_of(b | bit, W_SEARCH) >= W_SEARCH:
            b |= bit
    pair = (b, b + 1) if b < 15 else (14, 15)
    counts = {k: count_of(k, W_KEEP) for k in pair}
    kept = min(pair, key=lambda k: (abs(counts[k] - W_KEEP), k))
    return kept, counts[kept]


def main():
    c = sl.corner()
    folder = sl.run_folder(f"search-{c['name']}")
    runs = {}
    tail = tail_presets(c, folder)

    def run(band):
        if band not in runs:
            runs[band] = measure(c, band, folder, tail(band))
        return runs[band]

    def count_of(band, window):
        return int(run(band)["f_fb"] * window / F_REF_TOP)

    for band in TOP_BANDS:
        run(band)
    rail = measure(c, RAIL_BAND, folder, tail(RAIL_BAND), vtune=c["vdd"])
    kept, count = search(count_of)
    for band in sorted(runs):
        print(describe(f"{band:2d}", runs[band]))
    print(describe(f"{RAIL_BAND:2d} at vdd", rail))
    print(f"fb_count_errors = {sum(r['errors'] for r in runs.values()) + rail['errors']}")
    print(f"rail_ghz = {rail['f_tank'] / 1e9:.4f}")
    print(f"top_duty_max_pct = {100 * max(runs[b]['duty'] for b in TOP_BANDS):.2f}")
    print(f"top_fbclk_high_min = {min(runs[b]['fbclk_hi'] for b in TOP_BANDS):.3f}")
    print(f"search_band = {kept}")
    print(f"search_count_error = {abs(count - W_KEEP)}")
    print(f"search_ok = {int(abs(count - W_KEEP) <= TOL_CNT)}")


if __name__ == "__main__":
    main()
