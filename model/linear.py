"""Linear model of the loop: a type-II, third-order charge-pump PLL.

    detector and pump   K_d = g I_cp / (2 pi)                                A/rad
                        g: the detector and pump's measured small-signal gain, the slope of the net charge
                        a cycle against skew about the lock point over I_cp (the pump bench's method)
    filter (to vtune)   Z(s) = (1 + s R1 C1) / (s (C1 + C2t) (1 + s R1 Cs)),  Cs = C1 C2t / (C1 + C2t)
                        C2t = C2 + C_vtune  (the lpf's own C2 and the vco's capacitance on vtune)
    oscillator          K_v / s = 2 pi KVCO / s                               rad/s/V over s
    divider             1 / N
    sampling delay      D(s) = exp(-s T_ref / 2)   (the detector samples once a reference period T_ref)

    open loop           G(s) = K_d Z(s) K_v D(s) / (N s) = g I_cp KVCO Z(s) D(s) / (N s)    (KVCO in Hz/V)
    jitter transfer     H(s) = G(s) / (1 + G(s))       (reference to output phase, over N)
    error transfer      E(s) = 1 / (1 + G(s)) = 1 - H(s)

Bandwidth and peaking are read from the frequency response with the delay taken exactly, exp(-j w T/2), on a
log grid refined by root finding; the python-control objects (open_loop, closed_loop) carry the delay as a
Pade approximation of order PADE_ORDER, for time responses and margins.

loop_rows(params) evaluates the loop at every band the search can reach at that corner (rule in reachable():
the band pll_ctrl's search keeps for each target in 3.12 .. 3.28 GHz), at each target's lock point with the
local KVCO there, with the pump code of that band (the table's, or KCAL's for that target), over the measured
spread of the vtune capacitance, and returns the worst figures. The pump code is never divided by g: the
excess charge comes from the steering pair that every code bit shares, so it does not scale with the code.
"""
import numpy as np
import control
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import params as P

PADE_ORDER = 3
TARGET_LO_HZ = 3.12e9      # the oscillator's targets: 32 x 97.5 MHz .. 32 x 102.5 MHz
TARGET_HI_HZ = 3.28e9


def c2_total(c2_f, c_vtune_f):
    """The shunt capacitance on vtune: the lpf's own C2 plus the vco's capacitance."""
    return c2_f + c_vtune_f


def filter_z(r1, c1, c2t):
    """Z(s) = vtune / i_cp of the passive second-order filter (python-control transfer function, ohm)."""
    cs = c1 * c2t / (c1 + c2t)
    return control.tf([r1 * c1, 1.0], [(c1 + c2t) * r1 * cs, c1 + c2t, 0.0])


def rescale(sys_, time_unit_s):
    """The same transfer function with time in units of time_unit_s (s' = s time_unit_s): coefficients of
    order one, which time responses need (in seconds the Pade loop's coefficients span 1e-19 .. 1e29)."""
    sc = lambda c: np.array([c[i] / time_unit_s ** (len(c) - 1 - i) for i in range(len(c))])
    return control.tf(sc(sys_.num[0][0]), sc(sys_.den[0][0]))


def open_loop(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay=True, time_unit_s=1.0, *, gain):
    """G(s) as a python-control transfer function; the sampling delay exp(-s T/2) as a Pade approximation
    of order PADE_ORDER (delay=False leaves it out). time_unit_s: the time unit of s (1e-9 gives s in 1/ns,
    well conditioned for time responses; times then in ns)."""
    kd = P.check_gain(gain) * icp_a
    g = control.tf([kd * kvco_hz_per_v / n_div], [1.0, 0.0]) * filter_z(r1, c1, c2t)
    if delay:
        num, den = control.pade(0.5 / f_ref, PADE_ORDER)
        g = g * control.tf(num, den)
    return g if time_unit_s == 1.0 else rescale(g, time_unit_s)


def closed_loop(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay=True, time_unit_s=1.0, *, gain):
    """H(s) = G / (1 + G), the jitter transfer (python-control, Pade delay as in open_loop)."""
    g = open_loop(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay, time_unit_s, gain=gain)
    return control.feedback(g, 1)


def phase_step_linear(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, step_s, t_s, delay=True, *, gain):
    """The linear loop's fb-minus-ref offset (s) at times t_s after a reference phase step of step_s:
    step_s (h(t) - 1), h the step response of H (Pade delay), computed with time in ns."""
    h = closed_loop(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay, time_unit_s=1e-9, gain=gain)
    t_ns = np.asarray(t_s, float) * 1e9
    fine = np.linspace(0, max(t_ns.max(), 1.0), int(max(t_ns.max(), 1.0) * 4) + 1)
    _, y = control.step_response(h, T=fine)
    return step_s * (np.interp(t_ns, fine, np.asarray(y).ravel()) - 1)


def g_jw(f_hz, icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay=True, *, gain):
    """G(j 2 pi f) evaluated directly, with the exact delay exp(-j w T/2); gain is the detector's g."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    cs = c1 * c2t / (c1 + c2t)
    z = (1 + s * r1 * c1) / (s * (c1 + c2t) * (1 + s * r1 * cs))
    g = P.check_gain(gain) * icp_a * kvco_hz_per_v * z / (n_div * s)
    if delay:
        g = g * np.exp(-s * 0.5 / f_ref)
    return g


def h_jw(f_hz, *args, **kw):
    """H(j 2 pi f) = G / (1 + G), exact delay."""
    g = g_jw(f_hz, *args, **kw)
    return g / (1 + g)


def bw_peaking(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay=True, *, gain):
    """(-3 dB bandwidth in Hz, peaking in dB) of the jitter transfer |H(j w)|, exact delay.

    Peaking is max 20 log10 |H| (0 dB when H never rises above 1). The bandwidth is the lowest frequency above
    the peak where |H| falls to 1/sqrt(2)."""
    args = (icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref)
    f = np.logspace(3, np.log10(0.5 * f_ref), 4000)
    mag = np.abs(h_jw(f, *args, delay=delay, gain=gain))
    i = int(np.argmax(mag))
    lo, hi = max(i - 1, 0), min(i + 1, len(f) - 1)
    # refine the peak on a fine grid around the coarse maximum
    ff = np.linspace(f[lo], f[hi], 2001)
    peak = max(float(np.max(np.abs(h_jw(ff, *args, delay=delay, gain=gain)))), 1.0)
    target = 1 / np.sqrt(2)
    below = np.nonzero(mag[i:] < target)[0]
    if not len(below):
        raise ValueError("|H| does not fall to -3 dB below f_ref/2: the loop is too wide for this model")
    j = i + int(below[0])
    fb = brentq(lambda x: abs(h_jw(x, *args, delay=delay, gain=gain)) - target, f[j - 1], f[j], xtol=1e-3)
    return fb, 20 * np.log10(peak)


def phase_margin_deg(icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref, delay=True, *, gain):
    """Phase margin (deg) at the unity-gain frequency of G, exact delay; also returns that frequency (Hz)."""
    args = (icp_a, kvco_hz_per_v, r1, c1, c2t, n_div, f_ref)
    fc = brentq(lambda x: abs(g_jw(x, *args, delay=delay, gain=gain)) - 1, 1e3, 0.5 * f_ref)
    return 180 + np.degrees(np.angle(g_jw(fc, *args, delay=delay, gain=gain))), fc


def tuning_curve(band_entry):
    """f(vtune) of one band as a smooth monotone interpolant (PCHIP, extrapolated at the ends)."""
    return PchipInterpolator(np.asarray(band_entry["vtune"], float), np.asarray(band_entry["freq_hz"], float),
                             extrapolate=True)


def reachable(p, sb=1, f_lo=TARGET_LO_HZ, f_hi=TARGET_HI_HZ, n_points=9, rule="search", n_grid=161):
    """The bands the search can reach at this corner and their lock points.

    rule "search" (the default, used for the rows): the targets are a grid of n_grid frequencies over
    f_lo .. f_hi (32 x 97.5 .. 102.5 MHz); for each, the band pll_ctrl's search keeps is the one whose
    frequency at vdd/2 is nearest the target, and the lock point is the vtune in that band where f = target,
    with the local KVCO df/dvtune there. A band is reachable when it is kept for some target; its lock points
    are those targets (n_points of them, evenly spread from its lowest to its highest). A target whose lock
    point falls outside vt_lo_v .. vt_hi_v is left out (pll_ctrl would not lock there: a range or search
    matter, judged elsewhere).
    rule "span": a band is reachable when its usable span f(vt_lo_v) .. f(vt_hi_v) (the window comparators'
    thresholds) overlaps f_lo .. f_hi, and its lock points are n_points targets over that whole overlap,
    out to the window's edges, where the varactor's KVCO falls to 60 % of its middle value: the loop after
    the neighbouring-band retry or a drift to the window's edge.

    Returns a list of dict(band, points=[(f_target, vtune, kvco_local), ...], kvco_mid)."""
    bands = [b for b in p["bands"] if b.get("sb", 1) == sb]
    curves = {b["band"]: tuning_curve(b) for b in bands}
    entry = {b["band"]: b for b in bands}
    lo_v, hi_v = p["vt_lo_v"], p["vt_hi_v"]

    def vtune_for(band, ft):
        fv = curves[band]
        fa, fb = float(fv(lo_v)), float(fv(hi_v))
        if not min(fa, fb) <= ft <= max(fa, fb):
            return None
        return brentq(lambda x: float(fv(x)) - ft, lo_v, hi_v)

    cells = {}
    if rule == "search":
        mid = {b: float(c(p["vdd"] / 2)) for b, c in curves.items()}
        for ft in np.linspace(f_lo, f_hi, n_grid):
            band = min(mid, key=lambda b: abs(mid[b] - ft))
            if vtune_for(band, ft) is not None:
                cells.setdefault(band, []).append(float(ft))
    elif rule == "span":
        for band, fv in curves.items():
            fa, fb = float(fv(lo_v)), float(fv(hi_v))
            lo, hi = max(min(fa, fb), f_lo), min(max(fa, fb), f_hi)
            if lo <= hi:
                cells[band] = [lo, hi]
    else:
        raise ValueError(f"unknown rule {rule!r}: search or span")
    out = []
    for band in sorted(cells):
        fts = np.linspace(min(cells[band]), max(cells[band]), n_points)
        pts = []
        for ft in fts:
            v = vtune_for(band, ft)
            pts.append((float(ft), float(v), float(curves[band].derivative()(v))))
        out.append(dict(band=band, points=pts, kvco_mid=entry[band]["kvco_hz_per_v"]))
    return out


def loop_rows(p, codes=None, sb=1, kvco="local", delay=True, rule="search"):
    """The loop-dynamics rows of one parameter set: the worst over the reachable bands (see reachable(), rule
    "search" by default: the bands and lock points pll_ctrl's search gives for targets 3.12 .. 3.28 GHz).

    codes: dict band -> pump code; default the generated table (model.icp_table.code). Or a function
    codes(band, f_target_hz) -> the pump codes that band can get for that target (KCAL: the code follows the
    reference and the count's quantisation); every one of them is evaluated.
    kvco: "local" evaluates every band at each lock point with the local KVCO there; "mid" uses the band's
    kvco_hz_per_v (middle of the window) once.
    Each band is evaluated with every vtune capacitance of the set (params.c_vtune_values).

    Every row takes the set's detector_gain g (K_d = g I_cp / 2 pi) with the code as given.

    Returns dict(bw_min_hz, bw_max_hz, peaking_db, n_bands, rows=[dict(band, code, icp_a, detector_gain,
    kvco_hz_per_v, c_vtune_f, vtune, f_target_hz, bw_hz, peaking_db), ...]); bw_min_hz is judged by bw_low, bw_max_hz by
    bw_high, peaking_db (the largest) by peaking."""
    P.validate(p)
    if codes is None:
        from . import icp_table
        codes = {b: icp_table.code(b) for b in range(16)}
    reach = reachable(p, sb=sb, rule=rule)
    if not reach:
        raise ValueError(f"no band reaches {TARGET_LO_HZ / 1e9}..{TARGET_HI_HZ / 1e9} GHz at corner {p['corner']}")
    g = p["detector_gain"]
    rows = []
    for r in reach:
        pts = r["points"] if kvco == "local" else [(None, None, r["kvco_mid"])]
        for cv in P.c_vtune_values(p, r["band"], sb):
            c2t = c2_total(p["c2_f"], cv)
            for ft, v, k in pts:
                at = codes(r["band"], ft) if callable(codes) else [codes[r["band"]]]
                for code in sorted({int(c) for c in at}):
                    icp = code * p["icp_unit_a"]
                    bw, pk = bw_peaking(icp, k, p["r1_ohm"], p["c1_f"], c2t, p["n_div"], p["f_ref"], delay,
                                        gain=g)
                    rows.append(dict(band=r["band"], code=code, icp_a=icp, detector_gain=g, kvco_hz_per_v=k,
                                     c_vtune_f=cv, vtune=v, f_target_hz=ft, bw_hz=bw, peaking_db=pk))
    return dict(bw_min_hz=min(x["bw_hz"] for x in rows), bw_max_hz=max(x["bw_hz"] for x in rows),
                peaking_db=max(x["peaking_db"] for x in rows), n_bands=len(reach), rows=rows)
