"""Generate ICP_TABLE from the osc bench's committed run records.

    build/venv/bin/python -m model.make_icp_table [--records doc/runs/osc-tt.txt
                                                   doc/runs/osc-slow.txt doc/runs/osc-fast.txt]
                                                  [--csv model/icp_table.csv]
                                                  [--svh rtl/icp_table.svh]

code(band) = round(CODE_REF x KVCO_REF / KVCO(band)), clipped to 1 .. 31 (model/icp_table.py), with KVCO(band)
the oscillator's gain where that band is locked:

  - a record with tuning lines ('# tune BB 1 v0:f0 ...', self-biased, and '# corner NAME, vdd V, ...') gives, for
    every band pll_ctrl's search keeps for some target in 3.12 .. 3.28 GHz at that corner, the local KVCO at
    each of those lock points (model.linear.reachable, rule search; window comparators at 0.5 V and vdd - 0.5 V);
  - KVCO(band) is the geometric middle of the lowest and highest of these over all the records that reach the
    band, so its loop gain is centred over the corners where it is used;
  - a band that no record reaches takes the value of the nearest band that one does (the lower on a tie);
  - a record without tuning lines (only `kvco_bBB = <MHz/V>` lines, the middle of the window) gives each band
    that KVCO directly (tests/cases/osc-kvco-small.txt).
Why the corners and not tt alone: at a lock point the frequency is always 3.12 to 3.28 GHz, so KVCO there
follows the corner's varactor more than the band, and the band the search keeps moves with the corner (bands
0 to 5 at slow, 5 to 9 at tt, 10 to 15 at fast). A table from tt's middle-of-window KVCO gives the slow
corner's bands low codes for a low KVCO: 1.70 MHz at slow (doc/failures/model-icp-table-corners.md).

Writes model/icp_table.csv (band,kvco_mhz_per_v,code: the KVCO each code is set for) and rtl/icp_table.svh (the
SystemVerilog function icp_table(band) -> code), each with a first comment line naming this generator and the
records (path and first line, the command that made each).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model.icp_table import CODE_REF, KVCO_REF, code_for

ROOT = Path(__file__).resolve().parent.parent
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# The committed table is made from the osc records of the vco with the tracking-tap reference, divbuf extracted.
RECORDS = ["doc/runs/osc-tt.txt", "doc/runs/osc-slow.txt", "doc/runs/osc-fast.txt"]
VT_LO, VT_HI_MARGIN = 0.5, 0.5     # cp's window comparators at 0.5 V and vdd - 0.5 V (architecture, cp row)


def read_kvco(record):
    """dict band -> KVCO (MHz/V) from the record's kvco_bBB lines; raises unless bands 0..15 are all there once."""
    text = Path(record).read_text()
    kv = {}
    for m in re.finditer(r"^kvco_b(\d\d)\s*=\s*(\S+)\s*$", text, re.M):
        band = int(m.group(1))
        if not re.fullmatch(NUM, m.group(2)):
            raise ValueError(f"{record}: kvco_b{m.group(1)} is not a number: {m.group(2)!r}")
        if band in kv:
            raise ValueError(f"{record}: kvco_b{m.group(1)} given twice")
        val = float(m.group(2))
        if not val > 0:
            raise ValueError(f"{record}: kvco_b{m.group(1)} = {val} is not > 0")
        kv[band] = val
    missing = [b for b in range(16) if b not in kv]
    if missing or len(kv) != 16:
        raise ValueError(f"{record}: no kvco_bBB line for bands {missing}" if missing else
                         f"{record}: bands outside 0..15")
    return kv


def read_tuning(record):
    """(vdd, [bands entries]) from the record's '# corner NAME, vdd V' line and self-biased '# tune BB 1' lines;
    (None, []) when it has no tuning lines."""
    text = Path(record).read_text()
    bands = []
    for m in re.finditer(r"^#\s*tune\s+(\d+)\s+1\s+(\d.*)$", text, re.M):
        pts = sorted(tuple(float(x) for x in tok.split(":")) for tok in m.group(2).split()
                     if re.fullmatch(rf"{NUM}:{NUM}", tok))
        if len(pts) < 3:
            raise ValueError(f"{record}: band {m.group(1)} has {len(pts)} live tuning points")
        bands.append(dict(band=int(m.group(1)), sb=1, vtune=[v for v, _ in pts], freq_hz=[f * 1e9 for _, f in pts],
                          kvco_hz_per_v=1.0))
    if not bands:
        return None, []
    m = re.search(rf"^#\s*corner\s+\S+,\s*vdd\s+({NUM})", text, re.M)
    if not m:
        raise ValueError(f"{record}: tuning lines but no '# corner NAME, vdd V' line")
    return float(m.group(1)), bands


def lock_kvco(records):
    """dict band -> list of local KVCO (MHz/V) at the lock points of every record that reaches the band, and
    dict band -> middle-of-window KVCO from kvco_bBB lines of records without tuning lines."""
    from model.linear import reachable
    at_lock, mid = {}, {}
    for rec in records:
        vdd, bands = read_tuning(rec)
        if not bands:
            mid.update(read_kvco(rec))
            continue
        p = dict(bands=bands, vdd=vdd, vt_lo_v=VT_LO, vt_hi_v=vdd - VT_HI_MARGIN)
        reach = reachable(p, rule="search")
        if not reach:
            raise ValueError(f"{rec}: no band reaches the targets")
        for r in reach:
            at_lock.setdefault(r["band"], []).extend(k / 1e6 for _, _, k in r["points"])
    return at_lock, mid


def table(records):
    """[(band, kvco_mhz_per_v, code)] for bands 0..15."""
    at_lock, mid = lock_kvco(records)
    kv = {}
    for b, ks in at_lock.items():
        kv[b] = float(np.sqrt(min(ks) * max(ks)))
    if at_lock:
        for b in range(16):
            if b not in kv:
                near = min(at_lock, key=lambda x: (abs(x - b), x))
                kv[b] = float(np.sqrt(min(at_lock[near]) * max(at_lock[near])))
    else:
        kv = mid
    return [(b, kv[b], code_for(kv[b])) for b in range(16)]


def run_line(record):
    """'path (run: first line)' of a record, without absolute paths or run folders."""
    rec = Path(record).resolve()
    try:
        name = rec.relative_to(ROOT)
    except ValueError:
        name = Path(record)
    first = rec.read_text().splitlines()[0].lstrip("# ").strip()
    first = re.sub(r",?\s*run folder \S+", "", first).replace(str(ROOT) + "/", "")
    return f"{name} (run: {first})"


def header_line(records):
    return (f"generated by model/make_icp_table.py from {'; '.join(run_line(r) for r in records)}; "
            f"code = round({CODE_REF} x {KVCO_REF:g} MHz/V / KVCO at the band's lock points), 1..31; do not edit")


def write(records, csv_path, svh_path):
    if isinstance(records, (str, Path)):
        records = [records]
    rows = table(records)
    head = header_line(records)
    csv_lines = [f"# {head}", "band,kvco_mhz_per_v,code"] + [f"{b},{k:.2f},{c}" for b, k, c in rows]
    Path(csv_path).write_text("\n".join(csv_lines) + "\n")
    sv = [f"// {head}",
          "// ICP_TABLE: the pump code of each band, so that I_cp x KVCO stays flat where the band locks",
          "// (I_cp = code x 6.25 uA).",
          "function automatic logic [4:0] icp_table(input logic [3:0] band);",
          "  case (band)"]
    sv += [f"    4'd{b}: icp_table = 5'd{c};  // KVCO {k:.2f} MHz/V" for b, k, c in rows]
    sv += [f"    default: icp_table = 5'd{CODE_REF};", "  endcase", "endfunction"]
    Path(svh_path).write_text("\n".join(sv) + "\n")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--records", nargs="+", default=[str(ROOT / r) for r in RECORDS])
    ap.add_argument("--csv", default=str(ROOT / "model/icp_table.csv"))
    ap.add_argument("--svh", default=str(ROOT / "rtl/icp_table.svh"))
    a = ap.parse_args(argv)
    rows = write(a.records, a.csv, a.svh)
    for b, k, c in rows:
        print(f"band {b:2d}  KVCO {k:7.2f} MHz/V  code {c:2d}  I_cp x KVCO {c * 6.25 * k / 1e3:6.2f} mA MHz/V")


if __name__ == "__main__":
    sys.exit(main())
