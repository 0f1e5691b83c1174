"""The plant of pll_ctrl's cocotb bench: the loop's analog part as the edge model (model/edge.py), driven by the
logic's outputs.

    from model.plant import Plant
    p = Plant(params_dict, f_ref_hz, seed=1)
    edges = p.step(dt_s, ctl)   # ctl = dict(band, icp_code, hold, cp_en, en_bias, en_vco, sb, rstb_div)
    p.t, p.vtune, p.vt_hi, p.vt_lo

What each control does (taking effect at the start of the step):
    en_bias   0: no bias currents, so no pump current and no oscillation
    en_vco    0: the oscillator is stopped (no fb edges); 1 with en_bias: it runs at f(band, vtune)
    band, sb  the band's tuning table (params bands entry (band, sb); the self-biased one if sb = 0 has none)
    icp_code  I_cp = icp_code x icp_unit_a, with the set's up/down mismatch
    hold      1: vtune tied to vdd/2 (C1 follows through R1, time constant R1 C1) and the detector held reset;
              with cp_en the pump's DN current pulls the tie to vdd/2 - icp_code x 6.25 uA x 5 kOhm
              (edge.HOLD_STEP_V, 0.25 V at code 8), C1 following through R1 as before
    cp_en     0: no pump current
    rstb_div  0: divider held at 0 (no fb edges); on release the first fb edge comes n_div/2 oscillator cycles
              later, then one every n_div
The reference: edges at phase_s + k / f_ref_hz (set_ref changes both; the next edge is the first after now).
The oscillator's phase when it starts is a seeded uniform draw (seed), so runs are repeatable.
Outputs after a step: t (s), vtune (V), vt_hi = 1 when vtune > vt_hi_v, vt_lo = 1 when vtune < vt_lo_v (the
window comparators), ref_edges (the reference edges of the last step), and step() returns the fb rising edges
in (t, t + dt].
The plant starts powered down: t = 0, vtune = v_C1 = 0, everything off until the logic enables it.
"""
import numpy as np

from . import params as P
from .edge import EdgeLoop

CONTROLS = ("band", "icp_code", "hold", "cp_en", "en_bias", "en_vco", "sb", "rstb_div")


class Plant:
    def __init__(self, params_dict, f_ref_hz, seed=1, walk_sigma_cycles=0.0):
        """params_dict: a parameter set (model/params.py); f_ref_hz: the reference; seed: the oscillator's
        start phase (and its phase walk, if walk_sigma_cycles > 0: cycles rms a fb cycle, edge.vco_walk_sigma)."""
        P.validate(params_dict)
        self.params = params_dict
        band0 = min(b["band"] for b in params_dict["bands"])
        self.loop = EdgeLoop(params_dict, band0, 0, sb=1, vtune=0.0, vc1=0.0, f_ref=f_ref_hz,
                             walk_sigma_cycles=walk_sigma_cycles, seed=seed)
        self.rng = np.random.default_rng(seed)
        self.loop.osc_on = 0
        self.loop.div_run = 0
        self.loop.cp_en = 0
        self._osc = 0
        self.ref_edges = []

    # state
    @property
    def t(self):
        return self.loop.t

    @property
    def vtune(self):
        return self.loop.vtune

    @property
    def vt_hi(self):
        return int(self.loop.vtune > self.params["vt_hi_v"])

    @property
    def vt_lo(self):
        return int(self.loop.vtune < self.params["vt_lo_v"])

    def set_ref(self, f_ref_hz, phase_s=0.0):
        """Reference edges at phase_s + k / f_ref_hz from now on."""
        self.loop.set_ref(f_ref_hz, phase_s)

    def _apply(self, ctl):
        missing = [k for k in CONTROLS if k not in ctl]
        if missing:
            raise KeyError(f"Plant.step: controls missing: {missing}")
        lp = self.loop
        band, sb = int(ctl["band"]), int(ctl["sb"])
        if not 0 <= band <= 15 or sb not in (0, 1):
            raise ValueError(f"Plant.step: band {band} or sb {sb} out of range")
        lp.band, lp.sb = band, sb
        lp.icp_code = int(ctl["icp_code"]) & 31
        lp.hold = int(bool(ctl["hold"]))
        bias = int(bool(ctl["en_bias"]))
        lp.cp_en = int(bool(ctl["cp_en"])) and bias
        osc = int(bool(ctl["en_vco"])) and bias
        if osc and not self._osc:
            lp.ph = float(self.rng.uniform(0.0, 1.0))   # the oscillator starts at a random phase
            if lp.div_run:
                lp.thr = lp.ph + lp.n / 2.0
        if not osc:
            lp.pending = []
        lp.osc_on = self._osc = osc
        lp.reset_divider(int(bool(ctl["rstb_div"])))
        if lp.hold:
            lp.up = lp.dn = 0
            lp.t_rst = None
            lp.vtune = lp.hold_level()

    def step(self, dt_s, ctl):
        """Advance dt_s seconds with the controls ctl; returns the fb rising edge times (s) in (t, t + dt_s]."""
        if not dt_s > 0:
            raise ValueError("Plant.step: dt must be > 0")
        self._apply(ctl)
        n0 = len(self.loop.ref_edges)
        out = self.loop.advance(self.loop.t + dt_s)
        self.ref_edges = self.loop.ref_edges[n0:]
        # keep the edge lists short over long runs
        if len(self.loop.ref_edges) > 4096:
            del self.loop.ref_edges[:-64]
            del self.loop.fb_edges[:-64]
        return out
