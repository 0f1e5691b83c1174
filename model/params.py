"""One parameter set of the loop at one corner and temperature: a dict, saved and loaded as JSON.

Every figure is in SI units (Hz, V, A, ohm, F, s). The model benches build the dict from the block
simulations of their own run; tests/cases/plant_<corner>.json are sets written by model/make_cases.py.

Keys (all required unless marked optional):

    corner          str    the corner's name (tt, slow, fast, or a crossing)
    temp_c          float  temperature, deg C (R1's thermal noise uses it)
    vdd             float  supply, V
    f_ref           float  reference frequency, Hz (100e6)
    n_div           int    feedback division (32: divbuf /2 and div16 /16)
    bands           list   one dict a band and mode:
                             band            int 0..15
                             vtune           [V, ...] strictly increasing tuning points
                             freq_hz         [Hz, ...] the oscillator's frequency at each point
                             kvco_hz_per_v   float, KVCO at the middle of the window (Hz/V)
                             sb              optional int, 1 self-biased (default) or 0 mirror tail
                             c_vtune_f       optional float or list, this band's capacitance on vtune
    icp_unit_a      float  pump current a code step (6.25e-6); I_cp = code x icp_unit_a
    icp_mismatch    float  fractional up-minus-down mismatch: I_up = I_cp (1 + m/2), I_dn = I_cp (1 - m/2)
    detector_gain   float  g, the detector and pump's small-signal gain: the slope of the net pump charge a cycle
                           against skew about the lock point, over the pump's DC current (dimensionless, > 0;
                           measured at the corner, never assumed)
    r1_ohm          float  the filter's series resistor
    c1_f            float  the filter's series capacitor
    c2_f            float  the filter's own shunt capacitor
    c_vtune_f       float or list: the vco's capacitance on vtune (shunt, beside C2); a list is the spread
                    measured (bands, vtune points): the loop rows take the worst over it
    pfd_reset_s     float  the detector's reset delay (both up and dn are on for this long each cycle in lock)
    div_delay_s     float  delay from the oscillator's edge to fb's rising edge (divbuf + div16)
    vt_lo_v         float  the window comparators' thresholds: vtune must stay inside vt_lo_v .. vt_hi_v in
    vt_hi_v         float  lock, so this is also the span a band offers to a target
    noise           dict   the noise terms (model/noise.py):
                             vco              the oscillator's noise, one of two forms:
                                              {"isf_rms", "isf_dc", "in2_white_a2_hz", "qmax_c",
                                               and "fc_hz" or "in2_flicker_a2"}  (device noise and the ISF:
                                               Gamma rms and dc (dimensionless, normalised to q_max), the
                                               white noise current density on the tank (A^2/Hz), its
                                               flicker corner (Hz) or flicker coefficient (A^2, S = a/f),
                                               q_max the tank's peak charge (C)); several sources as
                                              {"qmax_c", "sources": [{isf_rms, isf_dc, in2_white_a2_hz,
                                               fc_hz | in2_flicker_a2}, ...]}; or
                                              {"l_offset_hz": [..], "l_dbc_hz": [..]}  (a phase-noise spectrum)
                             vco_mirror       optional, the same for the mirror tail (sb = 0)
                             cp_in2_a2_hz     the pump's output noise current density with up and dn on (A^2/Hz)
                             ref_l_dbc_hz     the reference's phase-noise floor (dBc/Hz)
                             div_l_dbc_hz     the dividers' and detector's phase-noise floor, referred to fb
    generated_by    optional str, what wrote the set and from which runs
    runs            optional list of str, the run records it was made from
"""
import json
import math
from pathlib import Path

NUMBERS = ["temp_c", "vdd", "f_ref", "icp_unit_a", "icp_mismatch", "detector_gain", "r1_ohm", "c1_f", "c2_f",
           "pfd_reset_s", "div_delay_s", "vt_lo_v", "vt_hi_v"]
POSITIVE = ["vdd", "f_ref", "icp_unit_a", "detector_gain", "r1_ohm", "c1_f", "pfd_reset_s"]
NONNEGATIVE = ["c2_f", "div_delay_s"]
REQUIRED = ["corner", "n_div", "bands", "c_vtune_f", "noise"] + NUMBERS
NOISE_NUMBERS = ["cp_in2_a2_hz", "ref_l_dbc_hz", "div_l_dbc_hz"]


class ParamError(ValueError):
    """A parameter set with a key missing, of the wrong type, or out of its range."""


def _num(where, x, positive=False, nonnegative=False):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamError(f"{where}: not a finite number: {x!r}")
    if positive and x <= 0:
        raise ParamError(f"{where}: must be > 0, is {x!r}")
    if nonnegative and x < 0:
        raise ParamError(f"{where}: must be >= 0, is {x!r}")
    return float(x)


def check_gain(g, where="detector_gain"):
    """The detector's gain g as a float; ParamError when it is missing, not finite or not above zero."""
    if g is None:
        raise ParamError(f"{where}: missing (the detector's measured gain has no default)")
    return _num(where, g, positive=True)


def _caps(where, x):
    vals = x if isinstance(x, list) else [x]
    if not vals:
        raise ParamError(f"{where}: empty list")
    for i, v in enumerate(vals):
        _num(f"{where}[{i}]", v, nonnegative=True)


def _vco_noise(where, d):
    if not isinstance(d, dict):
        raise ParamError(f"{where}: not a dict")
    if "l_dbc_hz" in d or "l_offset_hz" in d:
        off, ldb = d.get("l_offset_hz"), d.get("l_dbc_hz")
        if not isinstance(off, list) or not isinstance(ldb, list) or len(off) != len(ldb) or len(off) < 2:
            raise ParamError(f"{where}: l_offset_hz and l_dbc_hz must be lists of the same length >= 2")
        for i, (f, l) in enumerate(zip(off, ldb)):
            _num(f"{where}.l_offset_hz[{i}]", f, positive=True)
            _num(f"{where}.l_dbc_hz[{i}]", l)
        if any(b <= a for a, b in zip(off, off[1:])):
            raise ParamError(f"{where}: l_offset_hz not strictly increasing")
        return
    if "qmax_c" not in d:
        raise ParamError(f"{where}: missing key 'qmax_c'")
    _num(f"{where}.qmax_c", d["qmax_c"], positive=True)
    srcs = d["sources"] if "sources" in d else [d]
    if not isinstance(srcs, list) or not srcs:
        raise ParamError(f"{where}.sources: not a non-empty list")
    for i, src in enumerate(srcs):
        w = f"{where}.sources[{i}]" if "sources" in d else where
        if not isinstance(src, dict):
            raise ParamError(f"{w}: not a dict")
        for k in ("isf_rms", "isf_dc", "in2_white_a2_hz"):
            if k not in src:
                raise ParamError(f"{w}: missing key {k!r}")
            _num(f"{w}.{k}", src[k], nonnegative=(k != "isf_dc"))
        if ("fc_hz" in src) == ("in2_flicker_a2" in src):
            raise ParamError(f"{w}: give exactly one of fc_hz and in2_flicker_a2")
        for k in ("fc_hz", "in2_flicker_a2"):
            if k in src:
                _num(f"{w}.{k}", src[k], nonnegative=True)


def validate(p):
    """Check a parameter set; raise ParamError naming the first key that is missing or garbled. Returns p."""
    if not isinstance(p, dict):
        raise ParamError("a parameter set is a dict")
    for k in REQUIRED:
        if k not in p:
            raise ParamError(f"missing key {k!r}")
    if not isinstance(p["corner"], str) or not p["corner"]:
        raise ParamError(f"corner: not a name: {p['corner']!r}")
    for k in NUMBERS:
        _num(k, p[k], positive=k in POSITIVE, nonnegative=k in NONNEGATIVE)
    if isinstance(p["n_div"], bool) or not isinstance(p["n_div"], int) or p["n_div"] < 1:
        raise ParamError(f"n_div: not a positive integer: {p['n_div']!r}")
    if not -0.5 < p["icp_mismatch"] < 0.5:
        raise ParamError(f"icp_mismatch: {p['icp_mismatch']} is not a fraction within +-0.5")
    if not 0 <= p["vt_lo_v"] < p["vt_hi_v"] <= p["vdd"]:
        raise ParamError("vt_lo_v, vt_hi_v: need 0 <= vt_lo_v < vt_hi_v <= vdd")
    _caps("c_vtune_f", p["c_vtune_f"])
    bands = p["bands"]
    if not isinstance(bands, list) or not bands:
        raise ParamError("bands: not a non-empty list")
    seen = set()
    for i, b in enumerate(bands):
        w = f"bands[{i}]"
        if not isinstance(b, dict):
            raise ParamError(f"{w}: not a dict")
        for k in ("band", "vtune", "freq_hz", "kvco_hz_per_v"):
            if k not in b:
                raise ParamError(f"{w}: missing key {k!r}")
        if isinstance(b["band"], bool) or not isinstance(b["band"], int) or not 0 <= b["band"] <= 15:
            raise ParamError(f"{w}.band: not 0..15: {b['band']!r}")
        sb = b.get("sb", 1)
        if sb not in (0, 1) or isinstance(sb, bool):
            raise ParamError(f"{w}.sb: not 0 or 1: {sb!r}")
        if (b["band"], sb) in seen:
            raise ParamError(f"{w}: band {b['band']} sb {sb} given twice")
        seen.add((b["band"], sb))
        vt, fr = b["vtune"], b["freq_hz"]
        if not isinstance(vt, list) or not isinstance(fr, list) or len(vt) != len(fr) or len(vt) < 2:
            raise ParamError(f"{w}: vtune and freq_hz must be lists of the same length >= 2")
        for j, (v, f) in enumerate(zip(vt, fr)):
            _num(f"{w}.vtune[{j}]", v)
            _num(f"{w}.freq_hz[{j}]", f, positive=True)
        if any(y <= x for x, y in zip(vt, vt[1:])):
            raise ParamError(f"{w}.vtune: not strictly increasing")
        _num(f"{w}.kvco_hz_per_v", b["kvco_hz_per_v"], positive=True)
        if "c_vtune_f" in b:
            _caps(f"{w}.c_vtune_f", b["c_vtune_f"])
    if not any(b.get("sb", 1) == 1 for b in bands):
        raise ParamError("bands: no self-biased (sb = 1) band")
    n = p["noise"]
    if not isinstance(n, dict):
        raise ParamError("noise: not a dict")
    if "vco" not in n:
        raise ParamError("noise: missing key 'vco'")
    _vco_noise("noise.vco", n["vco"])
    if "vco_mirror" in n:
        _vco_noise("noise.vco_mirror", n["vco_mirror"])
    for k in NOISE_NUMBERS:
        if k not in n:
            raise ParamError(f"noise: missing key {k!r}")
        _num(f"noise.{k}", n[k], nonnegative=(k == "cp_in2_a2_hz"))
    return p


def load(path):
    """Read a parameter set from JSON and validate it (ParamError if a key is missing or garbled)."""
    try:
        p = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not JSON: {e}") from e
    return validate(p)


def save(p, path):
    """Validate and write a parameter set as JSON (keys in the order given)."""
    validate(p)
    Path(path).write_text(json.dumps(p, indent=1) + "\n")


def band_entry(p, band, sb=1):
    """The bands entry of (band, sb); the self-biased one when sb = 0 has none. KeyError if absent."""
    for b in p["bands"]:
        if b["band"] == band and b.get("sb", 1) == sb:
            return b
    if sb == 0:
        return band_entry(p, band, 1)
    raise KeyError(f"band {band} (sb {sb}) not in the parameter set")


def c_vtune_values(p, band=None, sb=1):
    """The vtune capacitances (list, F) to evaluate: the band's own when given, else the set's."""
    if band is not None:
        try:
            b = band_entry(p, band, sb)
        except KeyError:
            b = {}
        if "c_vtune_f" in b:
            x = b["c_vtune_f"]
            return list(x) if isinstance(x, list) else [x]
    x = p["c_vtune_f"]
    return list(x) if isinstance(x, list) else [x]


def bands_from_osc(measured, vdd, sb=1):
    """bands entries from osc.measure()'s result {band: [(vtune, f_hz, swing_v), ...]} (benches/osc.py): the
    tuning table of each band and its KVCO at the middle of the window (the slope of the PCHIP curve at vdd/2)."""
    from scipy.interpolate import PchipInterpolator
    out = []
    for band in sorted(measured):
        pts = sorted((float(v), float(f)) for v, f, _ in measured[band])
        vt, fr = [v for v, _ in pts], [f for _, f in pts]
        k = float(PchipInterpolator(vt, fr).derivative()(vdd / 2))
        out.append(dict(band=int(band), sb=sb, vtune=vt, freq_hz=fr, kvco_hz_per_v=k))
    return out
