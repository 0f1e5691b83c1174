"""The edge model: a known static offset from a known mismatch, the step response against the linear model, and
the plant's controls."""
import numpy as np
import pytest

from model import edge as E
from model import linear as L
from model.plant import Plant
from conftest import synth


@pytest.mark.parametrize("m", [0.04, -0.04, 0.0])
def test_static_offset_from_mismatch(m):
    """Net charge zero a cycle: fb leads by t_r m/(1 - m/2) (m > 0) or lags by -t_r m/(1 + m/2) (m < 0)."""
    p = synth(m=m)
    tr = p["pfd_reset_s"]
    expect = -tr * m / (1 - m / 2) if m > 0 else -tr * m / (1 + m / 2)
    resp, before = E.phase_step_response(p, 7, 16, 0.0, 5, return_lock_offset=True)
    assert before == pytest.approx(expect, abs=0.02e-12)
    assert np.allclose(resp, expect, atol=0.02e-12)


def test_locks_to_static_offset_from_a_phase_error():
    """Started 1 ns off (the lock bench's phase error) the loop settles onto the static offset."""
    p = synth(m=0.03)
    lp = E.lock_state(p, 7, 16, offset_s=1e-9 + E.static_offset_s(p))
    lp.advance(1500 / p["f_ref"] + 0.5e-8)          # the slow tail (the zero at 1/(2 pi R1 C1)) takes ~1 us
    err = E._pair(lp.ref_edges[-20:], lp.fb_edges, p["f_ref"])
    assert np.allclose(err, E.static_offset_s(p), atol=0.1e-12)


def test_step_response_against_linear_model():
    """A small step (20 ps, inside the detector's linear range) against the linear loop: the offset after the
    step is step x (h(t) - 1), h the step response of H, sampled at the reference edges. The edge model leads
    the linear one with the exp(-s T/2) delay (its pump charge arrives at the edge, not spread over the
    period): within 10 % of the step with the delay, 5 % without."""
    p = synth()
    step = 20e-12
    resp = E.phase_step_response(p, 7, 16, step, 80) - E.static_offset_s(p)
    t = np.arange(80) / p["f_ref"]
    args = (16 * 6.25e-6, 100e6, p["r1_ohm"], p["c1_f"], 0.8e-12, 32, 100e6, step, t)
    assert np.max(np.abs(resp - L.phase_step_linear(*args, delay=True, gain=1.0))) < 0.10 * step
    assert np.max(np.abs(resp - L.phase_step_linear(*args, delay=False, gain=1.0))) < 0.05 * step


def test_plant_controls():
    p = synth()
    pl = Plant(p, 100e6, seed=2)
    ctl = dict(band=7, icp_code=16, hold=1, cp_en=0, en_bias=1, en_vco=0, sb=1, rstb_div=1)
    assert pl.step(8e-6, ctl) == []                   # en_vco = 0: no fb edges; C1 follows (R1 C1 = 1.1 us)
    assert pl.vtune == pytest.approx(0.9)              # hold ties vtune to vdd/2
    ctl["en_vco"] = 1
    pl.step(1e-7, ctl)
    n = len(pl.step(2.56e-6, ctl))                    # 256 ref cycles at vdd/2
    f = 2.95e9 + 7 * 38e6
    assert abs(n - 2.56e-6 * f / 32) <= 1
    ctl.update(hold=0, cp_en=0)                        # loop open, no pump: vtune stays
    pl.step(1e-6, ctl)
    assert pl.vtune == pytest.approx(0.9, abs=1e-3)
    ctl.update(cp_en=1)                                # closed: vtune moves to where f(v) = 3.2 GHz
    for _ in range(300):
        pl.step(1e-8, ctl)
    v_lock = 0.9 + (3.2e9 - f) / 100e6
    assert pl.vtune == pytest.approx(v_lock, abs=5e-3)
    assert pl.vt_hi == 0 and pl.vt_lo == 0
    ctl.update(rstb_div=0)
    assert pl.step(1e-7, ctl) == []                   # divider held: no fb


def test_phase_walk_matches_its_spectrum():
    """The seeded walk of an open loop (no pump) has the variance over N cycles that L(f) = a/f^2 gives:
    var(t) = 4 pi^2 L(df) df^2 t (rad^2), in oscillator cycles over 2 pi squared."""
    p = synth()
    sig = E.walk_sigma_from_noise(p)
    lp = E.EdgeLoop(p, 7, 16, walk_sigma_cycles=sig, seed=5)
    lp.cp_en = 0
    lp.advance(2000e-8 + 5e-9)
    fb = np.asarray(lp.fb_edges)
    f = 2.95e9 + 7 * 38e6
    x = (fb - fb[0]) - np.arange(len(fb)) * 32 / f        # time error of each fb edge
    steps = np.diff(x) * f                                 # cycles a fb period
    from model.noise import vco_psd
    l_lin = float(vco_psd(p["noise"]["vco"], np.array([1e6]))[0]) / 2
    expect = np.sqrt(4 * np.pi ** 2 * l_lin * 1e12 * 32 / f) / (2 * np.pi)
    assert sig == pytest.approx(expect, rel=0.02)
    assert np.std(steps) == pytest.approx(sig, rel=0.1)
