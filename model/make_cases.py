"""Write the plant's parameter sets, tests/cases/plant_<corner>.json, from named run records in doc/runs/.

    build/venv/bin/python -m model.make_cases [--corners tt slow fast]

For each corner:
  bands       from the osc record doc/runs/osc-<corner>.txt: its '# tune BB sb v0:f0 v1:f1 ...' lines (V:GHz,
              both modes) and kvco_bBB lines (MHz/V, self-biased; else the table's slope at vdd/2). When only
              summary lines exist (doc/runs/osc-tt-tuning.txt at tt, an older osc-<corner>.txt), sixteen
              self-biased bands are synthesised from its cover_low_ghz and cover_high_ghz (f at vt_lo of band 0
              and at vt_hi of band 15) with centres evenly spaced between and KVCO rising linearly from
              KVCO_LO to KVCO_HI MHz/V (the loop review's figures for tt, L-2), straight lines over 0 .. vdd;
              the case then says it is synthesised. A corner with no osc record gets no case.
  R1, C1, C2  from doc/runs/lpf-<corner>.txt (benches/blocks/lpf_check.py at that corner); the pump's unit
              current scaled by R1 at tt over R1 at the corner (the bias holds I_cp R1).
  the rest    design values (DESIGN below, each with its source), not measurements: pump unit current and
              mismatch, detector reset, divider delay, the vco's capacitance on vtune, window comparators,
              and the noise terms. The model bench measures all of these in its own run.
Each file's first key, generated_by, names this generator and the records it read.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from model import params as P

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "doc" / "runs"
CASES = ROOT / "tests" / "cases"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = {"tt": (1.8, 27.0), "slow": (1.71, 125.0), "fast": (1.89, -40.0)}
KVCO_LO, KVCO_HI = 89.0, 133.0     # MHz/V, bands 0 and 15 at tt (the first loop's review, L-2)

# Design values (not measured here): each with where it comes from.
DESIGN = {
    "f_ref": (100e6, "the specification's reference"),
    "n_div": (32, "divbuf /2 x div16 /16"),
    "icp_unit_a": (6.25e-6, "cp: I_cp = code x 6.25 uA at tt (architecture, cp row), scaled by R1(tt)/R1(corner) "
                            "at the other corners: ib_cp = V_ref/R_rep holds I_cp R1 (architecture, bias row)"),
    "icp_mismatch": (0.02, "the architecture's systematic up/down budget, 2 %"),
    "detector_gain": (1.0, "the detector and pump's small-signal gain as designed (charge slope about the lock "
                           "point over I_cp, held within 0.9 to 1.1); the model bench measures it at each corner"),
    "pfd_reset_s": (175e-12, "pfd's reset target, 150 to 200 ps (architecture, pfd row)"),
    "div_delay_s": (150e-12, "an estimate of divbuf + div16 (not measured here)"),
    "c_vtune_f": ([0.23e-12, 0.65e-12], "the vco's capacitance on vtune across the bands (benches/blocks/vco_cvtune.py)"),
    "noise": ({"vco": {"qmax_c": 1.24e-12 * 0.7, "isf_rms": 0.25, "isf_dc": 0.03, "in2_white_a2_hz": 2e-22,
                       "fc_hz": 1e6},
               "cp_in2_a2_hz": 4e-23, "ref_l_dbc_hz": -150.0, "div_l_dbc_hz": -150.0},
              "placeholders of the right order for the plant (which does not use them); the model bench "
              "measures them (.noise and the ISF)"),
}


def parse_record(path):
    """(figures dict, tune dict (band, sb) -> (vtune list, freq_hz list), first line) of an osc record."""
    text = Path(path).read_text()
    figs = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^(\w+)\s*=\s*({NUM})\s*$", text, re.M)}
    tune = {}
    for m in re.finditer(r"^#\s*tune\s+(\d+)\s+([01])\s+(\d.*)$", text, re.M):
        # v:f pairs; a point marked v:dead (no oscillation) is left out; '# tune BB 1 at T C ...' lines (the
        # temperature drift runs) do not match
        pts = [tuple(float(x) for x in tok.split(":")) for tok in m.group(3).split()
               if re.fullmatch(rf"{NUM}:{NUM}", tok)]
        pts.sort()
        tune[(int(m.group(1)), int(m.group(2)))] = ([v for v, _ in pts], [f * 1e9 for _, f in pts])
    return figs, tune, run_line(text)


def run_line(text):
    """The record's first line (its command), without absolute paths or the run folder it wrote to."""
    first = text.splitlines()[0].lstrip("# ").strip()
    first = re.sub(r",?\s*run folder \S+", "", first)
    return first.replace(str(ROOT) + "/", "")


def bands_from_tune(figs, tune, vdd):
    out = []
    for (band, sb), (vt, fr) in sorted(tune.items(), key=lambda kv: (kv[0][1] == 0, kv[0][0])):
        key = f"kvco_b{band:02d}"
        if sb == 1 and key in figs:
            k = figs[key] * 1e6
        else:
            from model.linear import tuning_curve
            k = float(tuning_curve(dict(vtune=vt, freq_hz=fr)).derivative()(vdd / 2))
        out.append(dict(band=band, sb=sb, vtune=vt, freq_hz=fr, kvco_hz_per_v=k))
    return out


def bands_synth(figs, vdd, vt_lo, vt_hi):
    lo, hi = figs["cover_low_ghz"] * 1e9, figs["cover_high_ghz"] * 1e9
    mid = vdd / 2
    ks = [(KVCO_LO + (KVCO_HI - KVCO_LO) * b / 15) * 1e6 for b in range(16)]
    c0 = lo + ks[0] * (mid - vt_lo)
    c15 = hi - ks[15] * (vt_hi - mid)
    out = []
    for b in range(16):
        fc = c0 + (c15 - c0) * b / 15
        vt = [round(vdd * i / 10, 4) for i in range(11)]
        out.append(dict(band=b, sb=1, vtune=vt, freq_hz=[fc + ks[b] * (v - mid) for v in vt],
                        kvco_hz_per_v=ks[b]))
    return out


def lpf_figures(corner):
    path = RUNS / f"lpf-{corner}.txt"
    text = path.read_text()
    get = lambda k: float(re.search(rf"^{k}\s*=\s*({NUM})", text, re.M).group(1))
    return path, get("lpf_r1_kohm") * 1e3, get("lpf_c1_pf") * 1e-12, get("lpf_c2_pf") * 1e-12


def make(corner):
    vdd, temp = CORNERS[corner]
    vt_lo, vt_hi = 0.5, vdd - 0.5
    names = [f"osc-{corner}.txt"] + (["osc-tt-tuning.txt"] if corner == "tt" else [])
    found = [(RUNS / n, *parse_record(RUNS / n)) for n in names if (RUNS / n).exists()]
    if not found:
        return None
    with_tune = [x for x in found if x[2]]
    rec, figs, tune, first = with_tune[0] if with_tune else found[0]
    if tune:
        bands = bands_from_tune(figs, tune, vdd)
        how = f"bands from the '# tune' and kvco_bBB lines of {rec.relative_to(ROOT)} (run: {first})"
    else:
        bands = bands_synth(figs, vdd, vt_lo, vt_hi)
        how = (f"bands SYNTHESISED (that record has no tuning lines) from cover_low_ghz and cover_high_ghz of "
               f"{rec.relative_to(ROOT)} (run: {first}), KVCO {KVCO_LO:g} to {KVCO_HI:g} MHz/V, straight lines")
    lpf, r1, c1, c2 = lpf_figures(corner)
    r1_tt = lpf_figures("tt")[1]
    p = {"generated_by": (f"generated by model/make_cases.py: {how}; R1, C1, C2 from {lpf.relative_to(ROOT)}; "
                          "the other terms are design values (see 'sources'); do not edit"),
         "runs": sorted({str(rec.relative_to(ROOT)), str(lpf.relative_to(ROOT)), "doc/runs/lpf-tt.txt"}),
         "corner": corner, "temp_c": temp, "vdd": vdd, "f_ref": DESIGN["f_ref"][0], "n_div": DESIGN["n_div"][0],
         "bands": bands, "icp_unit_a": DESIGN["icp_unit_a"][0] * r1_tt / r1, "icp_mismatch": DESIGN["icp_mismatch"][0],
         "detector_gain": DESIGN["detector_gain"][0],
         "r1_ohm": r1, "c1_f": c1, "c2_f": c2, "c_vtune_f": DESIGN["c_vtune_f"][0],
         "pfd_reset_s": DESIGN["pfd_reset_s"][0], "div_delay_s": DESIGN["div_delay_s"][0],
         "vt_lo_v": vt_lo, "vt_hi_v": vt_hi, "noise": DESIGN["noise"][0],
         "sources": {k: v[1] for k, v in DESIGN.items()}}
    P.validate(p)
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--out", default=str(CASES))
    a = ap.parse_args(argv)
    for c in a.corners:
        p = make(c)
        if p is None:
            print(f"{c}: no osc record doc/runs/osc-{c}.txt: no case written")
            continue
        path = Path(a.out) / f"plant_{c}.json"
        P.save(p, path)
        print(f"{c}: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {p['generated_by']}")


if __name__ == "__main__":
    sys.exit(main())
