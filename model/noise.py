"""Random jitter of the loop: each source's noise shaped to the output by the linear loop and integrated.

Random jitter here is an estimate from simulated sensitivities and device noise: the oscillator's impulse
sensitivity function (ISF, from charge kicks at sampled phases) and the noise current densities of .noise at
the bias points, or a phase-noise spectrum; the pump's .noise; R1's thermal noise; the reference's and
dividers' floors. It is not a transient noise simulation of the transistor loop.

Phase (rad) at the oscillator, single-sided spectra S(f) in rad^2/Hz, L(f) = S(f)/2:

    oscillator (ISF, Hajimiri and Lee), white current noise S_w (A^2/Hz) with flicker S_w fc/f below fc:
        S_vco(f) = [Gamma_rms^2 S_w + Gamma_dc^2 S_w fc/f] / (q_max^2 (2 pi f)^2)
        i.e. L = Gamma_rms^2 S_w / (2 q_max^2 w^2) in the 1/f^2 region and
             L = Gamma_dc^2 S_w (w_1/f / w) / (2 q_max^2 w^2) for upconverted flicker (w = 2 pi f),
        the same as Hajimiri's 1/f^2 and 1/f^3 forms with c_0 = 2 Gamma_dc and sum c_n^2 = 2 Gamma_rms^2;
        several sources (each its own ISF and density) add; or S_vco(f) = 2 L(f) from a given spectrum
        (interpolated in log f, extrapolated with the end segments' slopes).
        Shaped by the error transfer: |1 - H|^2 = |1 / (1 + G)|^2 (high pass).
    reference floor L_ref and dividers/detector floor L_div (referred to fb):
        S = 2 L N^2 |H|^2 (low pass)
    pump: current noise S_cp (A^2/Hz, up and dn together while on) flows for the reset time t_r of every
        reference period, so its average density is S_cp t_r f_ref:
        S = S_cp t_r f_ref |Z K_v / s / (1 + G)|^2,  K_v = 2 pi KVCO
    R1: 4 k T R1 (V^2/Hz) in series with R1, to vtune by T_R(s) = C1/(C1 + C2t) / (1 + s R1 Cs):
        S = 4 k T R1 |T_R K_v / s / (1 + G)|^2

sigma_phi^2 = integral over 10 kHz .. 50 MHz; rms jitter sigma_t = sigma_phi / (2 pi N f_ref), the same time
jitter at the 1.6 GHz outputs (the /2 halves the phase and the frequency). The output buffers' own noise is not
in this sum.
"""
import numpy as np
from scipy.integrate import simpson

from . import params as P
from .linear import c2_total, g_jw, reachable, TARGET_LO_HZ

K_B = 1.380649e-23
F_LO, F_HI = 10e3, 50e6


def freq_grid(f_lo=F_LO, f_hi=F_HI, n=4001):
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def vco_psd(vco, f):
    """The free-running oscillator's phase spectrum S(f) (rad^2/Hz, single-sided) from a vco noise dict."""
    f = np.asarray(f, float)
    if "l_dbc_hz" in vco:
        lf, ll = np.log10(vco["l_offset_hz"]), np.asarray(vco["l_dbc_hz"], float)
        x = np.log10(f)
        l_db = np.interp(x, lf, ll)
        lo, hi = x < lf[0], x > lf[-1]
        l_db[lo] = ll[0] + (x[lo] - lf[0]) * (ll[1] - ll[0]) / (lf[1] - lf[0])
        l_db[hi] = ll[-1] + (x[hi] - lf[-1]) * (ll[-1] - ll[-2]) / (lf[-1] - lf[-2])
        return 2 * 10 ** (l_db / 10)
    q = vco["qmax_c"]
    srcs = vco["sources"] if "sources" in vco else [vco]
    s = np.zeros_like(f)
    for src in srcs:
        sw = src["in2_white_a2_hz"]
        sfl = src["in2_flicker_a2"] / f if "in2_flicker_a2" in src else sw * src["fc_hz"] / f
        s += (src["isf_rms"] ** 2 * sw + src["isf_dc"] ** 2 * sfl) / (q ** 2 * (2 * np.pi * f) ** 2)
    return s


def source_psds(p, icp_a, kvco_hz_per_v, c_vtune_f, vco=None, f=None):
    """Each source's spectrum at the oscillator's output phase (rad^2/Hz), shaped by the closed loop (with the
    set's detector_gain in G). Returns (f, dict name -> array)."""
    f = freq_grid() if f is None else f
    n, fr = p["n_div"], p["f_ref"]
    r1, c1 = p["r1_ohm"], p["c1_f"]
    c2t = c2_total(p["c2_f"], c_vtune_f)
    cs = c1 * c2t / (c1 + c2t)
    s = 2j * np.pi * f
    g = g_jw(f, icp_a, kvco_hz_per_v, r1, c1, c2t, n, fr, gain=p["detector_gain"])
    e = 1 / (1 + g)                       # error transfer, 1 - H
    h = g / (1 + g)
    kv_s = 2 * np.pi * kvco_hz_per_v / s
    z = (1 + s * r1 * c1) / (s * (c1 + c2t) * (1 + s * r1 * cs))
    t_r = (c1 / (c1 + c2t)) / (1 + s * r1 * cs)
    nz = p["noise"]
    vco = nz["vco"] if vco is None else vco
    out = {
        "vco": vco_psd(vco, f) * np.abs(e) ** 2,
        "ref": 2 * 10 ** (nz["ref_l_dbc_hz"] / 10) * n ** 2 * np.abs(h) ** 2,
        "div": 2 * 10 ** (nz["div_l_dbc_hz"] / 10) * n ** 2 * np.abs(h) ** 2,
        "cp": nz["cp_in2_a2_hz"] * p["pfd_reset_s"] * fr * np.abs(z * kv_s * e) ** 2,
        "r1": 4 * K_B * (p["temp_c"] + 273.15) * r1 * np.abs(t_r * kv_s * e) ** 2,
    }
    return f, out


def integrate_ps(f, s_phi, f_osc):
    """rms jitter (ps) of a phase spectrum s_phi (rad^2/Hz at the oscillator f_osc), over the grid f."""
    var = simpson(s_phi * f, x=np.log(f))        # integral of S df, on a log grid
    return np.sqrt(var) / (2 * np.pi * f_osc) * 1e12


def jitter(p, icp_a, kvco_hz_per_v, c_vtune_f, vco=None):
    """rms jitter (ps) of each source and their total (key 'total'), 10 kHz .. 50 MHz, at one loop setting."""
    f, psd = source_psds(p, icp_a, kvco_hz_per_v, c_vtune_f, vco)
    f_osc = p["n_div"] * p["f_ref"]
    out = {k: integrate_ps(f, v, f_osc) for k, v in psd.items()}
    out["total"] = integrate_ps(f, sum(psd.values()), f_osc)
    return out


def rj_rows(p, sb=1, codes=None):
    """The random-jitter row: the worst total over the reachable bands (linear.reachable's rule), each at its
    lock points' local KVCO and the table's code, over the set's vtune capacitances. sb = 0 uses the mirror
    tail's noise (noise.vco_mirror) and the mirror-mode bands (the self-biased tables when the set has none).
    Returns dict(rj_ps, band, parts={source: ps})."""
    P.validate(p)
    if codes is None:
        from . import icp_table
        codes = {b: icp_table.code(b) for b in range(16)}
    vco = p["noise"]["vco_mirror"] if sb == 0 else p["noise"]["vco"]
    if sb == 0 and "vco_mirror" not in p["noise"]:
        raise KeyError("noise.vco_mirror is needed for the mirror mode's jitter")
    has_mode = any(b.get("sb", 1) == sb for b in p["bands"])
    reach = reachable(p, sb=sb if has_mode else 1, n_points=3)
    if not reach:
        raise ValueError(f"no band reaches the targets from {TARGET_LO_HZ / 1e9} GHz at corner {p['corner']}")
    best = None
    for r in reach:
        icp = codes[r["band"]] * p["icp_unit_a"]
        for cv in P.c_vtune_values(p, r["band"], sb):
            for _, _, k in r["points"]:
                j = jitter(p, icp, k, cv, vco)
                if best is None or j["total"] > best["rj_ps"]:
                    best = dict(rj_ps=j["total"], band=r["band"], kvco_hz_per_v=k, c_vtune_f=cv,
                                parts={s: v for s, v in j.items() if s != "total"})
    return best
