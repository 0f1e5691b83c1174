"""The detector's measured gain g in the linear and edge models"""
import copy
import json
import math

import numpy as np
import pytest

from model import edge as E
from model import linear as L
from model import noise as Nz
from model import params as P
from conftest import synth

R1, C1, N, FREF = 35.95e3, 30e-12, 32, 100e6
C2T = 0.35e-12 + 0.45e-12


@pytest.mark.parametrize("icp,kvco", [(87.5e-6, 100e6), (112.5e-6, 90e6), (75e-6, 130e6)])
def test_gain_equals_a_larger_pump_current(icp, kvco):
    print(f"bandwidth at g = 1.3 against I_cp x 1.3, I_cp {icp * 1e6:.1f} uA, KVCO {kvco / 1e6:.0f} MHz/V")
    bw_g, pk_g = L.bw_peaking(icp, kvco, R1, C1, C2T, N, FREF, gain=1.3)
    bw_i, pk_i = L.bw_peaking(1.3 * icp, kvco, R1, C1, C2T, N, FREF, gain=1.0)
    bw_1, _ = L.bw_peaking(icp, kvco, R1, C1, C2T, N, FREF, gain=1.0)
    assert bw_g == pytest.approx(bw_i, rel=1e-6)
    assert pk_g == pytest.approx(pk_i, abs=1e-6)
    assert bw_g > 1.1 * bw_1


def test_loop_rows_carry_the_set_gain_and_keep_the_code():
    print("loop rows of a set with g = 1.3 against the set with I_unit x 1.3, codes as given")
    codes = {b: 14 for b in range(16)}
    with_g = L.loop_rows(synth(gain=1.3), codes=codes)
    p = synth()
    p["icp_unit_a"] *= 1.3
    with_i = L.loop_rows(p, codes=codes)
    assert with_g["bw_min_hz"] == pytest.approx(with_i["bw_min_hz"], rel=1e-6)
    assert with_g["bw_max_hz"] == pytest.approx(with_i["bw_max_hz"], rel=1e-6)
    assert with_g["peaking_db"] == pytest.approx(with_i["peaking_db"], abs=1e-6)
    # the code is never divided by g
    assert {r["code"] for r in with_g["rows"]} == {14}
    assert all(r["detector_gain"] == 1.3 for r in with_g["rows"])
    assert all(r["icp_a"] == pytest.approx(14 * 6.25e-6) for r in with_g["rows"])


def test_noise_shaping_takes_the_gain():
    print("the oscillator's noise shaped with g = 1.3 as with I_cp x 1.3")
    f1, a = Nz.source_psds(synth(gain=1.3), 16 * 6.25e-6, 100e6, 0.45e-12)
    f2, b = Nz.source_psds(synth(), 1.3 * 16 * 6.25e-6, 100e6, 0.45e-12)
    assert np.allclose(a["vco"], b["vco"], rtol=1e-9)
    assert np.allclose(a["ref"], b["ref"], rtol=1e-9)


def test_edge_step_response_scales_with_gain():
    """A 10 ps step, inside the small-signal region: the response with g equals the one with I_cp x g, the
    first cycle's correction grows by g, and the response follows the linear model with the same g."""
    print("edge model: 10 ps reference step at g = 1.3 and g = 1")
    step, n = 10e-12, 60
    p_g = synth(m=0.02, gain=1.3)
    p_i = synth(m=0.02)
    p_i["icp_unit_a"] *= 1.3
    p_1 = synth(m=0.02)
    r_g, off_g = E.phase_step_response(p_g, 7, 16, step, n, return_lock_offset=True)
    r_i, off_i = E.phase_step_response(p_i, 7, 16, step, n, return_lock_offset=True)
    r_1, off_1 = E.phase_step_response(p_1, 7, 16, step, n, return_lock_offset=True)
    # the lock point does not move with g
    assert off_g == pytest.approx(E.static_offset_s(p_g), abs=0.02e-12)
    assert off_g == pytest.approx(off_1, abs=0.02e-12)
    assert np.allclose(r_g - off_g, r_i - off_i, atol=0.005 * step)
    d_g = (r_g[1] - r_g[0]) / step
    d_1 = (r_1[1] - r_1[0]) / step
    assert d_g / d_1 == pytest.approx(1.3, rel=0.03)
    t = np.arange(n) / p_g["f_ref"]
    lin = L.phase_step_linear(16 * 6.25e-6, 100e6, R1, C1, C2T, N, FREF, step, t, gain=1.3)
    assert np.max(np.abs(r_g - off_g - lin)) < 0.10 * step
    assert np.max(np.abs(r_1 - r_g)) > 0.03 * step


def test_hold_level_ignores_the_gain():
    print("KCAL's level B: the pump's DC current into the hold divider, not scaled by g")
    a = E.EdgeLoop(synth(gain=1.3), 7, 12)
    b = E.EdgeLoop(synth(), 7, 12)
    a.hold = b.hold = 1
    assert a.hold_level() == b.hold_level()


BAD = [("missing", None), ("nan", float("nan")), ("inf", float("inf")), ("zero", 0.0), ("negative", -1.3),
       ("text", "1.3"), ("bool", True)]


@pytest.mark.parametrize("name,value", BAD)
def test_bad_gain_fails_in_the_set(name, value):
    print(f"detector_gain {name}: the set, the loop rows and the edge model refuse it")
    p = synth()
    if value is None:
        del p["detector_gain"]
    else:
        p["detector_gain"] = value
    with pytest.raises(P.ParamError, match="detector_gain"):
        P.validate(p)
    with pytest.raises(P.ParamError, match="detector_gain"):
        L.loop_rows(p, codes={b: 16 for b in range(16)})
    with pytest.raises(P.ParamError, match="detector_gain"):
        E.EdgeLoop(p, 7, 16)
    with pytest.raises(P.ParamError, match="detector_gain"):
        Nz.rj_rows(p, codes={b: 16 for b in range(16)})


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -0.5])
def test_bad_gain_fails_in_the_transfer_function(value):
    print(f"transfer function with gain {value!r}: refused")
    with pytest.raises(P.ParamError):
        L.bw_peaking(87.5e-6, 100e6, R1, C1, C2T, N, FREF, gain=value)
    with pytest.raises(P.ParamError):
        L.g_jw(np.array([1e6]), 87.5e-6, 100e6, R1, C1, C2T, N, FREF, gain=value)


def test_gain_has_no_default():
    print("the transfer functions need gain= given")
    with pytest.raises(TypeError):
        L.bw_peaking(87.5e-6, 100e6, R1, C1, C2T, N, FREF)
    with pytest.raises(TypeError):
        L.open_loop(87.5e-6, 100e6, R1, C1, C2T, N, FREF)


def test_saved_set_keeps_the_gain(tmp_path):
    print("a set with g = 1.28 survives a save and load")
    p = synth(gain=1.28)
    P.save(p, tmp_path / "p.json")
    q = P.load(tmp_path / "p.json")
    assert q["detector_gain"] == 1.28 and math.isfinite(q["detector_gain"])
    bad = copy.deepcopy(p)
    del bad["detector_gain"]
    (tmp_path / "bad.json").write_text(json.dumps(bad))
    with pytest.raises(P.ParamError, match="detector_gain"):
        P.load(tmp_path / "bad.json")
