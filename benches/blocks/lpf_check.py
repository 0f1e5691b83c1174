"""lpf block bench: R1, C1, C2 of the netlisted loop filter at one corner ($CORNER, default tt).

An AC voltage of 1 V on vtune; the admittance Y(f) = -i(vt) is printed at several frequencies and
R1, C1, C2 are solved from Y = jwC2 + 1/(R1 + 1/(jwC1)) (least squares over the points).
Prints lpf_r1_kohm, lpf_c1_pf, lpf_c2_pf, lpf_ctot_pf, C1/C2 alone and with the vco's 0.23 and 0.65 pF on vtune,
and the zero frequency.
"""
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402


# the vco's capacitance on vtune across the bands (benches/blocks/vco_cvtune.py), for C1/C2 in the loop
C_VTUNE_PF = [0.23, 0.65]
FREQS = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9]


def main():
    t0 = time.time()
    c = spicelib.corner()
    folder = spicelib.run_folder(f"lpf-{c['name']}")
    lines = [f"* lpf check at {c['name']}", spicelib.header_text(), spicelib.cells_text(["lpf"]),
             "vt vtune 0 dc 0.9 ac 1", "x1 vtune 0 lpf", ".control"]
    for i, f in enumerate(FREQS):
        lines += [f"ac lin 1 {f:g} {f:g}", f"let yr{i} = real(-i(vt))", f"let yi{i} = imag(-i(vt))",
                  f"print yr{i} yi{i}"]
    lines += [".endc", ".end"]
    vals = spicelib.run("\n".join(lines) + "\n", folder, "lpf")
    w = 2 * np.pi * np.array(FREQS)
    y = np.array([vals[f"yr{i}"] + 1j * vals[f"yi{i}"] for i in range(len(FREQS))])

    def model(p):
        r1, c1, c2 = p[0] * 1e3, p[1] * 1e-12, p[2] * 1e-12
        return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))

    def resid(p):
        d = (model(p) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    fit = least_squares(resid, [36, 30, 0.7])
    r1, c1, c2 = fit.x
    print(f"corner = {c['name']}")
    print(f"lpf_r1_kohm = {r1:.3f}")
    print(f"lpf_c1_pf = {c1:.3f}")
    print(f"lpf_c2_pf = {c2:.4f}")
    print(f"lpf_ctot_pf = {c1 + c2:.3f}")
    print(f"lpf_fit_worst_pct = {100 * np.max(np.abs(resid(fit.x))):.3f}")
    print(f"lpf_c1_over_c2 = {c1 / c2:.1f}")
    for cv in C_VTUNE_PF:   # with the vco's own capacitance on vtune beside C2
        print(f"lpf_c1_over_c2_vco{cv:.2f}".replace(".", "p") + f" = {c1 / (c2 + cv):.1f}")
    print(f"lpf_zero_khz = {1 / (2 * np.pi * r1 * 1e3 * c1 * 1e-12) / 1e3:.1f}")
    print(f"run_seconds = {time.time() - t0:.1f}")


if __name__ == "__main__":
    main()
