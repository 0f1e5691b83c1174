"""The model bench's figures from one set: every name there, finite, and the lock time repeatable."""
import math

from model import edge as E
from model.rows import figures, search_band
from conftest import synth


def test_figures():
    p = synth(m=0.02)
    p["noise"]["vco_mirror"] = dict(p["noise"]["vco"], in2_white_a2_hz=4e-22)
    codes = {b: 16 for b in range(16)}
    f = figures(p, codes=codes, t_before_s=5e-6)
    for k in ("bw_mhz", "bw_min_mhz", "bw_max_mhz", "peaking_db", "rj_ps", "rj_mirror_ps", "lock_time_us"):
        assert math.isfinite(f[k]), k
    assert f["bw_mhz"] in (f["bw_min_mhz"], f["bw_max_mhz"])
    assert f["rj_mirror_ps"] > f["rj_ps"]                  # four times the tank's noise current
    assert f["lock_time_us"] > 5.0                         # the logic's time before CLOSE is added
    assert search_band(p) == round((3.2e9 - 2.95e9) / 38e6)


def test_lock_time_repeatable():
    p = synth()
    t1 = E.lock_time(p, 7, 16, phase0_s=3e-9)
    assert t1 == E.lock_time(p, 7, 16, phase0_s=3e-9)
    assert 0.64e-6 <= t1 < 20e-6                           # at least one 64-cycle window
