"""Edge-by-edge model of the loop: reference and fb edges, the detector, the pump, the filter, the oscillator and
the divider, advanced exactly from one event to the next.

    detector    a ref edge sets up, an fb edge sets dn; once both are high they are reset together
                pfd_reset_s later (edges meanwhile change nothing); a held detector keeps both low
    pump        i = g (up I_up - dn I_dn),  I_up = I_cp (1 + m/2),  I_dn = I_cp (1 - m/2),  I_cp = code icp_unit_a
                g, the detector's measured gain, scales the charge a cycle, so that its slope against skew
                about the lock point is g I_cp while its zero (the static offset) stays where m puts it; the
                same g applies at every skew, so a large phase error is corrected somewhat too fast
                (the circuit's gain falls towards 1 far from the lock point)
    filter      vtune on C2t = C2 + C_vtune, R1 in series with C1 from vtune to ground. With i constant between
                events the state (vtune, v_C1) is updated in closed form:
                    Q = C2t vtune + C1 v_C1           dQ/dt = i                 -> Q(t) = Q0 + i t
                    d = vtune - v_C1                  dd/dt = i/C2t - d/(R1 Cs) -> d(t) = d_inf + (d0 - d_inf) e^(-t/tau)
                    tau = R1 Cs, Cs = C1 C2t/(C1 + C2t), d_inf = i tau / C2t
                    vtune = (Q + C1 d)/(C1 + C2t),    v_C1 = (Q - C2t d)/(C1 + C2t)
    oscillator  phase (cycles) = integral of f(band, vtune(t)) dt, f from the band's tuning table (PCHIP),
                integrated over each interval by Gauss-Legendre quadrature on the closed-form vtune(t)
    divider     an fb rising edge every n_div oscillator cycles, div_delay_s after the oscillator's edge;
                released from reset, the first comes after n_div/2 cycles (the /16 held at 0 rises after 8)
    noise       optional: a random walk of the oscillator's phase, one seeded increment each fb cycle
                (vco_walk_sigma), the white-FM (1/f^2) part of its phase noise

phase_step_response() and lock_time() run the loop at a fixed band and pump code; model/plant.py wraps the same
engine (EdgeLoop) for the logic's cocotb bench.
"""
import math

import numpy as np

from . import params as P
from .linear import tuning_curve

# hold's second level a pump code: the DN current (code x 6.25 uA) into the hold divider's 5 kOhm
HOLD_STEP_V = 6.25e-6 * 5e3

_GL_X, _GL_W = np.polynomial.legendre.leggauss(6)
_GL_X = 0.5 * (_GL_X + 1.0)
_GL_W = 0.5 * _GL_W


def static_offset_s(p):
    """The fb-minus-ref offset (s) at which the pump's net charge a cycle is zero, for the set's mismatch m and
    reset delay t_r: fb leads by t_r m/(1 - m/2) when m > 0, lags by -t_r m/(1 + m/2) when m < 0."""
    m, tr = p["icp_mismatch"], p["pfd_reset_s"]
    return -tr * m / (1 - m / 2) if m > 0 else -tr * m / (1 + m / 2)


def vco_walk_sigma(l_dbc_hz, offset_hz, f_osc_hz, t_s):
    """Standard deviation (oscillator cycles) of the phase random walk over t_s for a 1/f^2 phase noise
    L(offset) (dBc/Hz): S_phi(f) = 2 L (offset/f)^2 rad^2/Hz single-sided, var(t) = 4 pi^2 L offset^2 t rad^2."""
    var_rad2 = 4 * math.pi ** 2 * 10 ** (l_dbc_hz / 10) * offset_hz ** 2 * t_s
    return math.sqrt(var_rad2) / (2 * math.pi)


def walk_sigma_from_noise(p, vco=None, offset_hz=1e6):
    """The phase walk a fb cycle (oscillator cycles rms) for the set's oscillator noise (noise.vco, or vco):
    its spectrum at offset_hz (model/noise.py, vco_psd), taken as 1/f^2 (white FM) over one reference period.
    Pass it to EdgeLoop or Plant as walk_sigma_cycles; the walk is drawn from the seeded generator."""
    from .noise import vco_psd
    vco = p["noise"]["vco"] if vco is None else vco
    l_dbc = 10 * math.log10(float(vco_psd(vco, np.array([offset_hz]))[0]) / 2)
    return vco_walk_sigma(l_dbc, offset_hz, p["n_div"] * p["f_ref"], 1 / p["f_ref"])


class EdgeLoop:
    """The loop's state and its exact event-driven update.

    Controls (attributes, change them between advance() calls): band, sb, icp_code, hold (vtune tied to
    vdd/2, or to vdd/2 - icp_code x HOLD_STEP_V with cp_en; detector held reset), cp_en (pump on), osc_on
    (oscillator running), div_run (divider out of reset).
    State: t, vtune, vc1, ph (oscillator cycles), up, dn. Reference edges at ref_phase_s + k / f_ref.
    fb_edges and ref_edges collect the edge times (s) seen since the last clear.
    """

    def __init__(self, p, band, icp_code, sb=1, vtune=None, vc1=None, f_ref=None, ref_phase_s=0.0,
                 walk_sigma_cycles=0.0, seed=1, t0=0.0):
        P.validate(p)
        self.p = p
        self.vdd = p["vdd"]
        self.n = p["n_div"]
        self.r1, self.c1 = p["r1_ohm"], p["c1_f"]
        self.tr = p["pfd_reset_s"]
        self.dd = p["div_delay_s"]
        self.m = p["icp_mismatch"]
        self.g = P.check_gain(p["detector_gain"])
        self._curves = {}
        self.sb = sb
        self.band = band
        self.icp_code = icp_code
        self.hold, self.cp_en, self.osc_on, self.div_run = 0, 1, 1, 1
        self.f_ref = f_ref or p["f_ref"]
        self.ref_phase = ref_phase_s
        self.t = t0
        self.vtune = self.vdd / 2 if vtune is None else vtune
        self.vc1 = self.vtune if vc1 is None else vc1
        self.ph = 0.0
        self.thr = self.n / 2.0          # phase (cycles) of the next fb edge's oscillator edge
        self.up = self.dn = 0
        self.t_rst = None
        self.pending = []                # fb edge times (oscillator edge + divider delay)
        self.k_ref = math.floor((self.t - self.ref_phase) * self.f_ref) + 1
        self.rng = np.random.default_rng(seed)
        self.walk = walk_sigma_cycles
        self.fb_edges, self.ref_edges = [], []
        self._hold_key, self._hold_f = None, 0.0

    # ---- the blocks ----
    def curve(self):
        """(f(vtune) PCHIP, its breakpoints, its coefficients, C2t) of the present band and mode; C2t counts the
        mean of the band's vtune capacitances."""
        key = (self.band, self.sb)
        if key not in self._curves:
            b = P.band_entry(self.p, self.band, self.sb)
            fv = tuning_curve(b)
            c2t = self.p["c2_f"] + float(np.mean(P.c_vtune_values(self.p, self.band, self.sb)))
            self._curves[key] = (fv, fv.x, fv.c, c2t)
        return self._curves[key]

    def hold_level(self):
        """Where hold ties vtune: vdd/2, or vdd/2 - icp_code x HOLD_STEP_V with the pump on (KCAL's level B)."""
        if self.cp_en:
            return self.vdd / 2 - self.icp_code * HOLD_STEP_V
        return self.vdd / 2

    def c2t(self):
        return self.curve()[3]

    def current(self):
        """The pump's output current (A) now, scaled by the detector's gain."""
        if not self.cp_en or self.hold:
            return 0.0
        icp = self.icp_code * self.p["icp_unit_a"]
        return self.g * (self.up * icp * (1 + self.m / 2) - self.dn * icp * (1 - self.m / 2))

    def _filter(self, tau_s, i):
        """(vtune, v_C1) after tau_s (scalar or array) with the pump current i constant."""
        c1, c2 = self.c1, self.curve()[3]
        if self.hold:
            vh = self.hold_level()
            vc1 = vh + (self.vc1 - vh) * np.exp(-tau_s / (self.r1 * c1))
            return vh + 0.0 * vc1, vc1
        cs = c1 * c2 / (c1 + c2)
        tau = self.r1 * cs
        q = c2 * self.vtune + c1 * self.vc1 + i * tau_s
        d_inf = i * tau / c2
        d = d_inf + (self.vtune - self.vc1 - d_inf) * np.exp(-tau_s / tau)
        return (q + c1 * d) / (c1 + c2), (q - c2 * d) / (c1 + c2)

    def _freq(self, v):
        """f(vtune): the band's PCHIP polynomials evaluated directly (the end pieces extrapolate)."""
        _, x, c, _ = self.curve()
        v = np.minimum(np.maximum(v, -0.2), self.vdd + 0.2)
        i = np.minimum(np.maximum(np.searchsorted(x, v) - 1, 0), len(x) - 2)
        dx = v - x[i]
        return ((c[0, i] * dx + c[1, i]) * dx + c[2, i]) * dx + c[3, i]

    def _f_hold(self):
        """The frequency while hold ties vtune (constant, kept until the band, mode or level changes)."""
        key = (self.band, self.sb, self.hold_level())
        if key != self._hold_key:
            self._hold_key, self._hold_f = key, float(self._freq(key[2]))
        return self._hold_f

    def _phase_gain(self, tau_s, i):
        """Oscillator cycles accumulated over (0, tau_s] at pump current i (Gauss-Legendre on vtune(t))."""
        if tau_s <= 0 or not self.osc_on:
            return 0.0
        if self.hold:
            return tau_s * self._f_hold()
        v, _ = self._filter(_GL_X * tau_s, i)
        return float(tau_s * np.dot(_GL_W, self._freq(v)))

    # ---- the update ----
    def _move(self, tau_s, i, gain=None):
        if tau_s <= 0:
            return
        self.ph += self._phase_gain(tau_s, i) if gain is None else gain
        v, vc1 = self._filter(tau_s, i)
        self.vtune = min(max(float(v), 0.0), self.vdd)
        self.vc1 = float(vc1)
        self.t += tau_s

    def _crossing(self, tau_max, i):
        """Time (s, from now) at which the phase reaches thr, found by Newton's method on the quadrature."""
        need = self.thr - self.ph
        if self.hold:
            return min(max(need / self._f_hold(), 0.0), tau_max)
        tau = min(tau_max, need / float(self._freq(self.vtune)))
        for _ in range(40):
            g = self._phase_gain(tau, i) - need
            v, _ = self._filter(tau, i)
            step = g / float(self._freq(v))
            tau = min(max(tau - step, 0.0), tau_max)
            if abs(step) < 1e-18:
                break
        return tau

    def next_ref(self):
        return self.ref_phase + self.k_ref / self.f_ref

    def set_ref(self, f_ref, phase_s=0.0):
        """Reference edges at phase_s + k/f_ref from now on (the next one after the present time)."""
        self.f_ref, self.ref_phase = f_ref, phase_s
        self.k_ref = math.floor((self.t - phase_s) * f_ref + 1e-9) + 1

    def reset_divider(self, run):
        """Divider reset (run = 0) and release (run = 1: first fb edge n_div/2 oscillator cycles later)."""
        if run and not self.div_run:
            self.thr = self.ph + self.n / 2.0
        if not run:
            self.pending = []
        self.div_run = run

    def advance(self, t_end):
        """Advance to t_end, processing every edge on the way; returns the fb edge times in (t, t_end]."""
        out = []
        while True:
            i = self.current()
            cands = [t_end, self.next_ref()]
            if self.pending:
                cands.append(self.pending[0])
            if self.t_rst is not None:
                cands.append(self.t_rst)
            tn = min(cands)
            gain = self._phase_gain(tn - self.t, i)
            if self.osc_on and self.div_run and self.ph + gain >= self.thr:
                tc = self._crossing(tn - self.t, i)
                self._move(tc, i)
                self.pending.append(self.t + self.dd)
                self.thr += self.n
                if self.walk:
                    self.ph += self.walk * self.rng.standard_normal()
                continue
            self._move(tn - self.t, i, gain)
            self.t = tn
            if self.t_rst is not None and tn >= self.t_rst:
                self.up = self.dn = 0
                self.t_rst = None
            if tn >= self.next_ref():
                self.ref_edges.append(tn)
                self.k_ref += 1
                if not self.hold:
                    self.up = 1
            if self.pending and tn >= self.pending[0]:
                self.pending.pop(0)
                self.fb_edges.append(tn)
                out.append(tn)
                if not self.hold:
                    self.dn = 1
            if self.hold:
                self.up = self.dn = 0
                self.t_rst = None
            if self.up and self.dn and self.t_rst is None:
                self.t_rst = tn + self.tr
            if tn >= t_end:
                more = [x for x in (self.next_ref(), self.pending[0] if self.pending else None, self.t_rst)
                        if x is not None and x <= t_end]
                if not more:
                    return out


def lock_state(p, band, icp_code, sb=1, f_ref=None, offset_s=None):
    """An EdgeLoop started at lock: vtune and v_C1 where f(band, vtune) = n_div f_ref, the oscillator phase
    placed so that the first fb edge sits offset_s (default the static offset) after the first ref edge."""
    from scipy.optimize import brentq
    f_ref = f_ref or p["f_ref"]
    b = P.band_entry(p, band, sb)
    fv = tuning_curve(b)
    target = p["n_div"] * f_ref
    v0 = brentq(lambda v: float(fv(v)) - target, min(b["vtune"]) - 0.2, max(b["vtune"]) + 0.2)
    lp = EdgeLoop(p, band, icp_code, sb=sb, vtune=v0, vc1=v0, f_ref=f_ref, t0=0.0)
    off = static_offset_s(p) if offset_s is None else offset_s
    # first ref edge at 1/f_ref; the oscillator edge of the first fb edge at 1/f_ref + off - div_delay
    t_osc = 1 / f_ref + off - p["div_delay_s"]
    lp.ph = lp.thr - t_osc * target
    return lp


def _pair(ref, fb, f_ref):
    """fb - ref for each ref edge, with the fb edge nearest to it (within half a period), NaN if none."""
    fb, ref = np.asarray(fb, float), np.asarray(ref, float)
    out = np.full(len(ref), np.nan)
    if not len(fb) or not len(ref):
        return out
    j = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    cand = np.stack([fb[j - 1], fb[j]]) if len(fb) > 1 else fb[j][None, :]
    d = cand - ref
    best = d[np.argmin(np.abs(d), axis=0), np.arange(len(ref))]
    ok = np.abs(best) < 0.5 / f_ref
    out[ok] = best[ok]
    return out


def phase_step_response(params, band, icp_code, step_s, n_cycles, sb=1, settle_cycles=300,
                        return_lock_offset=False):
    """fb-minus-ref edge offset (s) at each reference cycle after a reference phase step, starting from lock.

    The loop is started at lock in the band with the pump code (lock_state) and run settle_cycles reference
    cycles to its periodic steady state; then every later reference edge is delayed by step_s (step_s > 0: the
    reference moves later, so fb - ref first drops by step_s). Element k is fb - ref at the k-th reference edge
    after the step (k = 0 the first delayed edge), n_cycles of them; the loop pulls it back to the static
    offset. The value before the step (the static offset with the ripple) is returned too with
    return_lock_offset=True, as (array, offset_before_s)."""
    P.validate(params)
    f_ref = params["f_ref"]
    lp = lock_state(params, band, icp_code, sb)
    t_pre = settle_cycles / f_ref + 0.5 / f_ref
    lp.advance(t_pre)
    before = _pair(lp.ref_edges[-5:], lp.fb_edges, f_ref)
    lp.ref_edges, lp.fb_edges = [], []
    lp.set_ref(f_ref, step_s)
    lp.advance(t_pre + n_cycles / f_ref)
    resp = _pair(lp.ref_edges[:n_cycles], lp.fb_edges, f_ref)
    if len(resp) < n_cycles or np.any(np.isnan(resp)):
        raise RuntimeError("phase_step_response: an fb edge was missing near a reference edge (a cycle slip)")
    return (resp, float(np.nanmean(before))) if return_lock_offset else resp


def lock_time(params, band, icp_code, sb=1, f_ref=None, phase0_s=None, vtune0=None, tol_s=100e-12,
              hold_cycles=64, max_cycles=20000, t_before_s=0.0, seed=1):
    """Time (s) from closing the loop to lock, plus t_before_s (the logic's time before it closes the loop:
    bias and amplitude waits and the band search, for the cold start).

    The loop closes at t = 0 as pll_ctrl's CLOSE leaves it: vtune and v_C1 at vtune0 (default vdd/2, where
    hold kept them), the oscillator running in the band and the divider counting, with the first fb edge
    phase0_s after the first reference edge (default: a seeded uniform draw over one period: CLOSE does no
    phase alignment). Lock is reached at the reference edge that completes hold_cycles edges in a row (64, one
    of the logic's lock windows) with |fb - ref - static offset| under tol_s. Raises if not within
    max_cycles."""
    P.validate(params)
    f_ref = f_ref or params["f_ref"]
    vt0 = params["vdd"] / 2 if vtune0 is None else vtune0
    lp = EdgeLoop(params, band, icp_code, sb=sb, vtune=vt0, vc1=vt0, f_ref=f_ref)
    if phase0_s is None:
        phase0_s = float(np.random.default_rng(seed).uniform(-0.5, 0.5)) / f_ref
    f0 = float(lp.curve()[0](vt0))
    lp.ph = lp.thr - (1 / f_ref + phase0_s - params["div_delay_s"]) * f0
    off = static_offset_s(params)
    run, seen, chunk = 0, 0, 200
    while len(lp.ref_edges) < max_cycles:
        lp.advance(lp.t + chunk / f_ref)
        n_ok = int(np.searchsorted(lp.ref_edges, lp.t - 0.5 / f_ref))   # ref edges whose fb edge is in
        err = _pair(lp.ref_edges[seen:n_ok], lp.fb_edges, f_ref)
        for k, e in enumerate(err):
            run = run + 1 if abs(e - off) < tol_s else 0
            if run >= hold_cycles:
                return t_before_s + lp.ref_edges[seen + k]
        seen = n_ok
    raise RuntimeError(f"lock_time: no lock within {max_cycles} reference cycles")
