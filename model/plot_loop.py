"""Plot the loop of one parameter set: |H(f)| of every reachable band (left) and the edge model's phase-step
response against the linear model's at the band the search picks (right).

    build/venv/bin/python -m model.plot_loop tests/cases/plant_tt.json doc/plots/model_tt_loop.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import edge, icp_table, linear, params  # noqa: E402
from model.rows import search_band  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(__doc__)
    p = params.load(argv[0])
    cv = params.c_vtune_values(p)
    fig, (a, b) = plt.subplots(1, 2, figsize=(10, 3.8))
    f = np.logspace(5, 7.7, 600)
    for r in linear.reachable(p):
        code = icp_table.code(r["band"])
        _, _, k = r["points"][len(r["points"]) // 2]
        for c in (min(cv), max(cv)):
            h = linear.h_jw(f, code * p["icp_unit_a"], k, p["r1_ohm"], p["c1_f"], p["c2_f"] + c, p["n_div"],
                            p["f_ref"], gain=p["detector_gain"])
            a.semilogx(f / 1e6, 20 * np.log10(np.abs(h)), lw=0.8)
    a.axhline(-3, color="k", lw=0.5, ls=":")
    a.axvspan(2.0, 3.5, color="g", alpha=0.08)
    a.set_xlabel("f (MHz)"); a.set_ylabel("|H| (dB)"); a.set_ylim(-12, 3)
    a.set_title(f"{p['corner']}: jitter transfer, reachable bands, C_vtune {min(cv)*1e12:.2f}/{max(cv)*1e12:.2f} pF",
                fontsize=8)
    band = search_band(p)
    code = icp_table.code(band)
    step, n = 40e-12, 60
    resp = edge.phase_step_response(p, band, code, step, n) - edge.static_offset_s(p)
    t = np.arange(n) / p["f_ref"]
    k = params.band_entry(p, band)["kvco_hz_per_v"]
    c2t = p["c2_f"] + float(np.mean(params.c_vtune_values(p, band)))
    lin = linear.phase_step_linear(code * p["icp_unit_a"], k, p["r1_ohm"], p["c1_f"], c2t, p["n_div"],
                                   p["f_ref"], step, t, gain=p["detector_gain"])
    b.plot(t * 1e9, resp * 1e12, "o", ms=3, label="edge model")
    b.plot(t * 1e9, lin * 1e12, "-", label="linear, exp(-sT/2) as Pade(3)")
    b.set_xlabel("t after the step (ns)"); b.set_ylabel("fb - ref - static offset (ps)")
    b.set_title(f"band {band}, code {code}: 40 ps reference phase step", fontsize=8)
    b.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)


if __name__ == "__main__":
    main()
