"""ICP_TABLE: the pump code of each band, so that I_cp x KVCO stays flat across the bands.

    code(band) = round(CODE_REF x KVCO_REF / KVCO(band)), clipped to 1 .. 31 (5 bits, never 0)
    I_cp = code x 6.25 uA

KVCO is the oscillator's gain where the band is locked: the local KVCO at the lock points pll_ctrl's search
gives that band at each corner whose osc record reaches it (geometric middle of the lowest and highest), see
model/make_icp_table.py. CODE_REF x KVCO_REF sets the loop gain: 18 x 92.8 MHz/V (I_cp 112.5 uA at
92.8 MHz/V; the architecture's first estimate was 18 x 90) centres the bandwidths of the reachable bands at the
three corners' records in the specification's 2 to 3.5 MHz (doc/runs/model-tt-linear.txt,
model-slow-linear.txt, model-fast-linear.txt; doc/failures/model-icp-table-corners.md).

The table itself is model/icp_table.csv (band,kvco_mhz_per_v,code), generated with rtl/icp_table.svh by
model/make_icp_table.py from the osc bench's KVCO per band at tt (a committed run record under doc/runs/).
Benches read the code of their band with code(band).
"""
import csv
import re
from pathlib import Path

CODE_REF = 18          # pump code at the reference KVCO
KVCO_REF = 92.8        # MHz/V
CODE_MIN, CODE_MAX = 1, 31
CSV = Path(__file__).resolve().parent / "icp_table.csv"


def code_for(kvco_mhz_per_v):
    """The pump code for a KVCO (MHz/V): round(CODE_REF x KVCO_REF / KVCO), clipped to 1 .. 31."""
    if not kvco_mhz_per_v > 0:
        raise ValueError(f"KVCO must be > 0 MHz/V, is {kvco_mhz_per_v!r}")
    return int(min(CODE_MAX, max(CODE_MIN, round(CODE_REF * KVCO_REF / kvco_mhz_per_v))))


def read(path=CSV):
    """The table as a list of (band, kvco_mhz_per_v, code), 16 rows in band order; raises if incomplete."""
    rows = []
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        rows.append((int(r["band"]), float(r["kvco_mhz_per_v"]), int(r["code"])))
    if [r[0] for r in rows] != list(range(16)):
        raise ValueError(f"{path}: bands are not 0..15 in order")
    return rows


_TABLE = None


def code(band):
    """The pump code of a band (0..15) from model/icp_table.csv."""
    global _TABLE
    if _TABLE is None:
        _TABLE = {b: c for b, _, c in read()}
    return _TABLE[int(band)]


def header(path=CSV):
    """The table's generated-by comment line (names the run record it was made from)."""
    first = Path(path).read_text().splitlines()[0]
    return re.sub(r"^#\s*", "", first)
