"""Print the linear loop's bandwidth and peaking per band for one parameter set, with the table's codes.

    build/venv/bin/python -m model.report_linear tests/cases/plant_tt.json

Every band of the set is listed (KVCO at the middle of the window, code, I_cp, and the -3 dB bandwidth and
peaking over its lock points' local KVCO and the vtune capacitances of the set, detector delay exp(-s T/2));
the rows figures (bw_min_mhz, bw_max_mhz, peaking_db) are the worst over the bands the search can reach
(model/linear.py, reachable(), rule search), followed by the same over the bands' whole usable spans (rule span).
"""
import sys

import numpy as np

from model import icp_table, linear, params


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit(__doc__)
    p = params.load(argv[0])
    print(f"# parameter set {argv[0]}: {p.get('generated_by', '')}")
    print(f"# ICP_TABLE: {icp_table.header()}")
    cv = params.c_vtune_values(p)
    print(f"# corner {p['corner']}, R1 {p['r1_ohm'] / 1e3:.2f} kohm, C1 {p['c1_f'] * 1e12:.2f} pF, "
          f"C2 {p['c2_f'] * 1e12:.3f} pF, C_vtune {', '.join(f'{c * 1e12:.2f}' for c in cv)} pF, "
          f"N {p['n_div']}, f_ref {p['f_ref'] / 1e6:g} MHz, detector gain {p['detector_gain']:.4g}, "
          "delay exp(-s T/2)")
    reach = {r["band"]: r for r in linear.reachable(p)}
    print("# band reach  kvco_mid  code  icp_ua  kvco_lock_min..max  bw_mhz_min..max  peaking_db_max")
    for b in sorted(p["bands"], key=lambda x: x["band"]):
        if b.get("sb", 1) != 1:
            continue
        band = b["band"]
        code = icp_table.code(band)
        icp = code * p["icp_unit_a"]
        ks = [k for _, _, k in reach[band]["points"]] if band in reach else [b["kvco_hz_per_v"]]
        res = [linear.bw_peaking(icp, k, p["r1_ohm"], p["c1_f"], p["c2_f"] + c, p["n_div"], p["f_ref"],
                                 gain=p["detector_gain"])
               for k in ks for c in cv]
        bw = np.array([r[0] for r in res]) / 1e6
        pk = max(r[1] for r in res)
        print(f"# {band:4d} {'yes' if band in reach else 'no ':>5} {b['kvco_hz_per_v'] / 1e6:9.2f} {code:5d} "
              f"{icp * 1e6:7.2f}  {min(ks) / 1e6:7.2f}..{max(ks) / 1e6:<7.2f}  {bw.min():6.3f}..{bw.max():<6.3f}"
              f"  {pk:6.3f}")
    rows = linear.loop_rows(p)
    print(f"reachable_bands = {rows['n_bands']}")
    print(f"bw_min_mhz = {rows['bw_min_hz'] / 1e6:.4f}")
    print(f"bw_max_mhz = {rows['bw_max_hz'] / 1e6:.4f}")
    print(f"peaking_db = {rows['peaking_db']:.4f}")
    span = linear.loop_rows(p, rule="span")
    print("# the same over every target inside each band's usable span vt_lo..vt_hi (rule span: the lock points out")
    print("# to the window's edges, after the neighbouring-band retry or a drift), for information:")
    print(f"span_reachable_bands = {span['n_bands']}")
    print(f"span_bw_min_mhz = {span['bw_min_hz'] / 1e6:.4f}")
    print(f"span_bw_max_mhz = {span['bw_max_hz'] / 1e6:.4f}")
    print(f"span_peaking_db = {span['peaking_db']:.4f}")


if __name__ == "__main__":
    main()
