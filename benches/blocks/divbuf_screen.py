#!/usr/bin/env python3
"""divbuf screen: the search bench's loaded tank with one edit to divbuf's extraction or its bias."""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import search  # noqa: E402
import spicelib as sl  # noqa: E402

# edits of the merged extraction, by the sizes of the first drawing (fa155e4)
BUFFER_TAIL = ("sky130_fd_pr__nfet_01v8 ", " w=2.5 l=0.5 mult=8")
LATCH_TAIL = ("sky130_fd_pr__nfet_01v8 ", " w=5 l=0.5 mult=12")
LOAD = ("res_high_po_1p41 ", " l=11.02")


def scale(line, match, key, factor):
    kind, size = match
    if kind not in line or size not in line:
        return line
    return re.sub(rf" {key}=([0-9.]+)", lambda m: f" {key}={float(m.group(1)) * factor:g}", line, count=1)


VARIANTS = {
    "base": [],
    "tails125": [(BUFFER_TAIL, "w", 1.25)],
    "tails15": [(BUFFER_TAIL, "w", 1.5)],
    "latch125": [(LATCH_TAIL, "w", 1.25)],
    "loads13": [(LOAD, "l", 1.3)],
    "loads15": [(LOAD, "l", 1.5)],
    "tails15loads067": [(BUFFER_TAIL, "w", 1.5), (LOAD, "l", 2 / 3)],
    "tails125loads12": [(BUFFER_TAIL, "w", 1.25), (LOAD, "l", 1.2)],
}


def edit_cells(text, edits):
    start = text.index(".subckt divbuf")
    end = text.index(".ends", start)
    body = text[start:end].splitlines()
    for match, key, factor in edits:
        body = [scale(line, match, key, factor) for line in body]
    return text[:start] + "\n".join(body) + "\n" + text[end:]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", help="a cells file with divbuf's merged extraction (a search bench run's cells.spice)")
    ap.add_argument("variant", choices=VARIANTS)
    ap.add_argument("--ideal-ib", type=float, help="divbuf's ib from an ideal source (A), the bias block's ib_div on 10 kOhm")
    ap.add_argument("--band", type=int, default=0)
    args = ap.parse_args()

    c = sl.corner()
    tag = args.variant + (f"-ib{args.ideal_ib * 1e6:g}u" if args.ideal_ib else "")
    folder = sl.run_folder(f"divbuf-screen-{c['name']}-{tag}")
    cells = folder / "cells.spice"
    cells.write_text(edit_cells(Path(args.cells).read_text(), VARIANTS[args.variant]))
    os.environ["SIGNOFF_NETLIST"] = str(cells)

    if args.ideal_ib:
        plain = search.deck

        def deck(c, band, vtune, tg0):
            text = plain(c, band, vtune, tg0)
            # the bias block's ib_div loaded, divbuf fed from an ideal source
            if "ib_cp ib_div vdd vss bias" not in text:
                raise SystemExit("the deck has no bias instance driving ib_div")
            return text.replace("ib_cp ib_div vdd vss bias",
                                f"ib_cp ib_div_x vdd vss bias\nRdx ib_div_x 0 10k\nIideal vdd ib_div {args.ideal_ib:g}")
        search.deck = deck

    tail = search.tail_presets(c, folder)
    r = search.measure(c, args.band, folder, tail(args.band))
    print(f"# {tag}, band {args.band} at vdd/2, {c['name']}")
    print(f"f_tank_ghz = {r['f_tank'] / 1e9:.4f}")
    print(f"fb_errors = {r['errors']}")
    print(f"ph0_duty_pct = {100 * r['duty']:.2f}")
    print(f"fbclk_high = {r['fbclk_hi']:.3f}")


if __name__ == "__main__":
    main()
