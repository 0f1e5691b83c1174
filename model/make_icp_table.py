"""Generate ICP_TABLE from the osc bench's committed run records.

    build/venv/bin/python -m model.make_icp_table [--records RECORD ...] [--csv model/icp_table.csv]
                                                  [--svh rtl/icp_table.svh]

Records (default RECORDS): the osc bench's runs at tt, slow and fast at their own temperatures
(doc/runs/osc-tt.txt, osc-slow.txt, osc-fast.txt) and the tuning tables at the corners' other temperatures
(doc/runs/osc-tune-CORNER-TEMP.txt, benches/blocks/osc_tune_temps.py): tt at -40 and 125 C, slow at -40 and
27 C, fast at 27 and 125 C. Every record with tuning lines ('# tune BB 1 v0:f0 ...', self-biased, and
'# corner NAME, vdd V, ...') gives, for every band pll_ctrl's search keeps for some target in 3.12 .. 3.28 GHz
there, the local KVCO at each of those lock points (model.linear.reachable, rule search; window comparators
at 0.5 V and vdd - 0.5 V).

A band's code is the one that puts the worst closed-loop bandwidth over all its lock points (every record
that reaches it) in the middle of BW_LO .. BW_HI on a log scale: with the lowest and highest lock-point KVCO
of the band, and C_vtune at both ends of the vco's spread, the continuous code x where
bw_min(x) / BW_LO = BW_HI / bw_max(x) (model.linear.bw_peaking: the loop with the nominal filter and pump unit
below and the detector's delay exp(-s T/2)). The csv's KVCO of the band is the KVCO that code stands for under
the table's rule, KVCO = CODE_REF x KVCO_REF / x, so that code = round(CODE_REF x KVCO_REF / KVCO), 1..31
(model/icp_table.py). A band no record reaches takes the code of the nearest band that one does (the lower on
a tie). When no code puts both ends inside the limits (bw_max / bw_min over a band's lock points wider than
BW_HI / BW_LO), the code still sits in the log middle and main() says so with the figures.

A record without tuning lines (only `kvco_bBB = <MHz/V>` lines, the middle of the window) gives each band
that KVCO directly (tests/cases/osc-kvco-small.txt); used only when no record has tuning lines.
Why lock points, corners and temperatures: at a lock point the frequency is always 3.12 to 3.28 GHz, so KVCO
there follows the corner's varactor and the temperature more than the band, and the band the search keeps
moves with the corner (doc/failures/model-icp-table-corners.md, doc/failures/modelbench-bw-low-hot.md).

Writes model/icp_table.csv (band,kvco_mhz_per_v,code) and rtl/icp_table.svh (the SystemVerilog function
icp_table(band) -> code), each with a first comment line naming this generator and the records (path and
first line, the command that made each).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model.icp_table import CODE_REF, KVCO_REF, code_for

ROOT = Path(__file__).resolve().parent.parent
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORDS = ["doc/runs/osc-tt.txt", "doc/runs/osc-slow.txt", "doc/runs/osc-fast.txt",
           "doc/runs/osc-tune-tt-m40.txt", "doc/runs/osc-tune-tt-125.txt", "doc/runs/osc-tune-slow-m40.txt",
           "doc/runs/osc-tune-slow-27.txt", "doc/runs/osc-tune-fast-27.txt", "doc/runs/osc-tune-fast-125.txt"]
VT_LO, VT_HI_MARGIN = 0.5, 0.5     # cp's window comparators at 0.5 V and vdd - 0.5 V (architecture, cp row)
BW_LO, BW_HI = 2.0e6, 3.5e6        # the specification's closed-loop bandwidth limits (bw_low, bw_high)
PEAK_MAX_DB = 1.5                  # the specification's peaking limit
# the loop the codes are chosen for: each record's corner's pump unit, R1, C1, C2, vco capacitance on vtune
# (both ends of its spread), N and f_ref from the model's parameter set of that corner, tests/cases/plant_<corner>.json
# (model/make_cases.py, from the pump and lpf benches' records at the corner's own temperature)
CASES = ROOT / "tests" / "cases"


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
    """(vdd, [bands entries], corner, NAME) from the record's '# corner NAME, vdd V' line (NAME tt, slow or fast,
    or one of them followed by '_' and more: tt_-40C; corner is that tt, slow or fast) and self-biased
    '# tune BB 1' lines; (None, [], None, None) when it has no tuning lines."""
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
        return None, [], None, None
    m = re.search(rf"^#\s*corner\s+((tt|slow|fast)(?:_\S*)?),\s*vdd\s+({NUM})", text, re.M)
    if not m:
        raise ValueError(f"{record}: tuning lines but no '# corner NAME, vdd V' line with NAME tt, slow or fast")
    return float(m.group(3)), bands, m.group(2), m.group(1)


def lock_kvco(records):
    """dict band -> list of (corner, local KVCO MHz/V, record's corner NAME) at the lock points of every record that reaches the band, and
    dict band -> middle-of-window KVCO from kvco_bBB lines of records without tuning lines."""
    from model.linear import reachable
    at_lock, mid = {}, {}
    for rec in records:
        vdd, bands, corner, name = read_tuning(rec)
        if not bands:
            mid.update(read_kvco(rec))
            continue
        p = dict(bands=bands, vdd=vdd, vt_lo_v=VT_LO, vt_hi_v=vdd - VT_HI_MARGIN)
        reach = reachable(p, rule="search")
        if not reach:
            raise ValueError(f"{rec}: no band reaches the targets")
        for r in reach:
            at_lock.setdefault(r["band"], []).extend((corner, k / 1e6, name) for _, _, k in r["points"])
    return at_lock, mid


_LOOPS = {}


def corner_loop(corner):
    """The loop's parameters (pump unit, filter, vtune capacitances, N, f_ref) of a corner, from
    tests/cases/plant_<corner>.json."""
    if corner not in _LOOPS:
        from model import params as P
        p = P.load(CASES / f"plant_{corner}.json")
        _LOOPS[corner] = dict(icp_unit_a=p["icp_unit_a"], r1=p["r1_ohm"], c1=p["c1_f"], c2=p["c2_f"],
                              c_vtune=P.c_vtune_values(p), n_div=p["n_div"], f_ref=p["f_ref"])
    return _LOOPS[corner]


def loop_figures(x, points):
    """(bw_min_hz, bw_max_hz, peaking_db) of the loop at the continuous code x over the lock points
    [(corner, KVCO MHz/V, ...), ...], each with its corner's loop and every vtune capacitance of it
    (model.linear.bw_peaking, exact delay)."""
    from model.linear import bw_peaking
    bws, pks = [], []
    for corner, k, *_ in points:
        L = corner_loop(corner)
        for cv in L["c_vtune"]:
            bw, pk = bw_peaking(x * L["icp_unit_a"], k * 1e6, L["r1"], L["c1"], L["c2"] + cv, L["n_div"], L["f_ref"])
            bws.append(bw)
            pks.append(pk)
    return min(bws), max(bws), max(pks)


def ends(points):
    """The lowest and highest KVCO of each corner among the lock points: where bw_min and bw_max fall."""
    out = []
    for corner in sorted({p[0] for p in points}):
        ks = [p[1] for p in points if p[0] == corner]
        out += [(corner, min(ks)), (corner, max(ks))]
    return out


def centred_code(points):
    """The continuous code x with bw_min(x) / BW_LO = BW_HI / bw_max(x) over the lock points (the bandwidth
    grows with x, so the two log margins cross once); bw_min at a corner's lowest KVCO, bw_max at its highest."""
    from scipy.optimize import brentq
    e = ends(points)

    def gap(x):
        lo, hi, _ = loop_figures(x, e)
        return np.log(lo / BW_LO) - np.log(BW_HI / hi)
    return brentq(gap, 2.0, 60.0, xtol=1e-3)


def table(records, detail=None):
    """[(band, kvco_mhz_per_v, code)] for bands 0..15. detail (a dict) receives, for each reached band,
    dict(kvcos=[...], x=continuous code, code, bw_min, bw_max, peaking) at the integer code."""
    at_lock, mid = lock_kvco(records)
    if not at_lock:
        return [(b, mid[b], code_for(mid[b])) for b in range(16)]
    kv = {}
    for b, ks in at_lock.items():
        x = centred_code(ks)
        kv[b] = CODE_REF * KVCO_REF / x
        if detail is not None:
            c = code_for(kv[b])
            lo, hi, pk = loop_figures(c, ks)
            detail[b] = dict(kvcos=[p[1] for p in ks], points=ks, x=x, code=c, bw_min=lo, bw_max=hi, peaking=pk,
                             names=list(dict.fromkeys(p[2] for p in ks)))
    for b in range(16):
        if b not in kv:
            kv[b] = kv[min(at_lock, key=lambda x: (abs(x - b), x))]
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
            f"code = round({CODE_REF} x {KVCO_REF:g} MHz/V / KVCO), 1..31, KVCO the one that centres the band's "
            f"worst bandwidth over its lock points in {BW_LO / 1e6:g} .. {BW_HI / 1e6:g} MHz (log), with each "
            f"record's corner's loop from tests/cases/plant_<corner>.json (model/make_cases.py); do not edit")


def write(records, csv_path, svh_path, detail=None):
    if isinstance(records, (str, Path)):
        records = [records]
    rows = table(records, detail)
    head = header_line(records)
    csv_lines = [f"# {head}", "band,kvco_mhz_per_v,code"] + [f"{b},{k:.2f},{c}" for b, k, c in rows]
    Path(csv_path).write_text("\n".join(csv_lines) + "\n")
    sv = [f"// {head}",
          "// ICP_TABLE: the pump code of each band, so that the loop's bandwidth where the band locks sits in the",
          "// middle of the specification's 2 .. 3.5 MHz",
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
    ap.add_argument("--compare", help="also print each band's figures, over the same lock points, with the codes "
                                      "of this table (a csv as model/icp_table.csv writes), before writing")
    a = ap.parse_args(argv)
    if a.compare:
        from model.icp_table import read
        old = {b: c for b, _, c in read(a.compare)}
        at_lock, _ = lock_kvco(a.records)
        print(f"# codes of {a.compare} over the lock points of the records:")
        for b in sorted(at_lock):
            lo, hi, pk = loop_figures(old[b], at_lock[b])
            print(f"band {b:2d}  code {old[b]:2d}  bw {lo / 1e6:.3f} .. {hi / 1e6:.3f} MHz  peaking {pk:.2f} dB"
                  f"{'' if lo >= BW_LO and hi <= BW_HI and pk <= PEAK_MAX_DB else '  OUTSIDE'}")
        print("# the table written:")
    detail = {}
    rows = write(a.records, a.csv, a.svh, detail)
    misfit = []
    for b, k, c in rows:
        line = f"band {b:2d}  KVCO {k:7.2f} MHz/V  code {c:2d}"
        d = detail.get(b)
        if d:
            fits = d["bw_min"] >= BW_LO and d["bw_max"] <= BW_HI and d["peaking"] <= PEAK_MAX_DB
            line += (f"  lock points {len(d['kvcos']):3d}, KVCO {min(d['kvcos']):6.1f} .. {max(d['kvcos']):6.1f} "
                     f"MHz/V ({max(d['kvcos']) / min(d['kvcos']):.3f} : 1)  x {d['x']:5.2f}  bw "
                     f"{d['bw_min'] / 1e6:.3f} .. {d['bw_max'] / 1e6:.3f} MHz  peaking {d['peaking']:.2f} dB"
                     f"{'' if fits else '  DOES NOT FIT'}")
            if not fits:
                misfit.append(b)
        else:
            line += "  (no record reaches it: nearest band's)"
        if d:
            for nm in d["names"]:
                pts = [p for p in d["points"] if p[2] == nm]
                lo, hi, _ = loop_figures(c, pts)
                line += (f"\n          {nm:10s} KVCO {min(p[1] for p in pts):6.1f} .. {max(p[1] for p in pts):6.1f} "
                         f"MHz/V  bw {lo / 1e6:.3f} .. {hi / 1e6:.3f} MHz")
        print(line)
    if misfit:
        print(f"# no code puts every lock point of band(s) {misfit} inside {BW_LO / 1e6:g} .. {BW_HI / 1e6:g} MHz "
              f"with peaking <= {PEAK_MAX_DB} dB (the limits allow a KVCO spread of {BW_HI / BW_LO:.2f} : 1)")


if __name__ == "__main__":
    sys.exit(main())
