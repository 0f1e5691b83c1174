"""KCAL's counts and code on straight tuning lines."""
import numpy as np
import pytest

from model import icp_table, kcal, linear
from conftest import synth


def line(kvco, f_mid=3.2e9, vdd=1.8):
    vt = np.linspace(0.0, vdd, 11)
    return linear.tuning_curve(dict(vtune=list(vt), freq_hz=list(f_mid + kvco * (vt - vdd / 2))))


def test_count_at_target():
    assert kcal.expected_count(3.2e9) == pytest.approx(kcal.W_KCAL)
    assert kcal.expected_count(3.2e9, f_ref=102.5e6) == pytest.approx(kcal.W_KCAL * 100 / 102.5)


def test_counts_take_floor_and_next():
    assert kcal.counts(64.0) == [64]
    assert kcal.counts(64.3) == [64, 65]


def test_deltas_span_the_quantisation():
    # an exact 64-count difference with both counts on a fraction: 63, 64 or 65
    f_b = 3.2e9 + 0.5 * 32 * kcal.F_REF / kcal.W_KCAL
    f_a = f_b + 64 * 32 * kcal.F_REF / kcal.W_KCAL
    assert kcal.deltas(f_a, f_b) == [63, 64, 65]
    # both counts whole: one value
    assert kcal.deltas(3.2e9 + 25e6, 3.2e9) == [64]


def test_kvco_read():
    assert kcal.kvco_read(64) == pytest.approx(100e6)
    assert kcal.kvco_read(1) == pytest.approx(1.5625e6)


def test_code_rounds_half_up_and_clamps():
    assert kcal.code_for(64, 0) == round(kcal.KCAL_NUM / 64)
    assert kcal.code_for(40, 0, num=100) == 3
    assert kcal.code_for(40, 0, num=99) == 2
    assert kcal.code_for(kcal.KCAL_DMIN, 0, num=2000) == kcal.CODE_MAX
    assert kcal.code_for(kcal.KCAL_DMAX, 0, num=10) == kcal.CODE_MIN


@pytest.mark.parametrize("delta", [kcal.KCAL_DMIN - 1, kcal.KCAL_DMAX + 1, 0, -5])
def test_out_of_range_keeps_the_table(delta):
    for band in (0, 7, 15):
        assert kcal.code_for(delta, band) == icp_table.code(band)


def test_range_edges_are_in_range():
    assert kcal.code_for(kcal.KCAL_DMIN, 3) == min(kcal.CODE_MAX, round(kcal.KCAL_NUM / kcal.KCAL_DMIN))
    assert kcal.code_for(kcal.KCAL_DMAX, 3) == round(kcal.KCAL_NUM / kcal.KCAL_DMAX)


@pytest.mark.parametrize("kvco", [60e6, 90e6, 110e6, 140e6, 250e6])
def test_flat_loop_gain_on_a_line(kvco):
    """code x KVCO within half a code of KCAL_NUM x 1.5625 MHz/V, plus the count's one part in delta."""
    m = kcal.measure(line(kvco), 1.8, 5)
    assert m["delta"] == pytest.approx(kvco * kcal.DV * kcal.W_KCAL / (32 * kcal.F_REF))
    assert m["kvco_hz_per_v"] == pytest.approx(kvco)
    gain = kcal.KCAL_NUM * kcal.kvco_read(1)
    for c in m["codes"]:
        assert abs(c * kvco / gain - 1) <= 0.5 / c + 1.0 / m["delta"] + 1e-9


def test_reference_scales_the_count():
    lo = kcal.measure(line(100e6), 1.8, 5, f_ref=97.5e6)
    hi = kcal.measure(line(100e6), 1.8, 5, f_ref=102.5e6)
    assert lo["delta"] / hi["delta"] == pytest.approx(102.5 / 97.5)


def test_level_b_follows_icp_r1():
    assert kcal.dv_at(kcal.ICP_R1_NOM) == pytest.approx(kcal.DV)
    assert kcal.dv_at(1.04 * kcal.ICP_R1_NOM) == pytest.approx(1.04 * kcal.DV)
    f_a, f_b = kcal.levels(line(100e6), 1.8, dv=0.3)
    assert f_a - f_b == pytest.approx(30e6)


def test_flat_band_is_out_of_range():
    m = kcal.measure(line(10e6), 1.8, 9)
    assert not m["in_range"] and m["code"] == icp_table.code(9)


def test_cold_start_cycles():
    assert kcal.cycles() == 2 * (512 + 8192)


def test_loop_rows_take_every_code():
    p = synth()
    seen = []

    def codes(band, f_target):
        seen.append((band, f_target))
        return [15, 17]
    r = linear.loop_rows(p, codes=codes)
    assert {x["code"] for x in r["rows"]} == {15, 17}
    assert all(ft is not None for _, ft in seen)
    one = linear.loop_rows(p, codes={b: 17 for b in range(16)})
    assert r["bw_max_hz"] == pytest.approx(one["bw_max_hz"])


def test_sweep_lines():
    out = list(kcal.sweep([synth()], [900, 1000]))
    assert [n for n, _ in out] == [900, 1000]
    (_, [lo]), (_, [hi]) = out
    assert hi[3] > lo[3]


def test_spread_on_lines_is_narrow():
    """Straight lines: the secant is the local slope, so both readings give the same span."""
    sp = kcal.spread(synth())
    assert sp["secant"] == pytest.approx(sp["local"], rel=1e-6)
    assert sp["local"][1] / sp["local"][0] < 1.1


def test_constants_match_the_logic():
    # the model's KCAL constants are the RTL's localparams
    import re
    from pathlib import Path
    sv = (Path(__file__).resolve().parents[2] / "rtl" / "pll_ctrl.sv").read_text()
    for name in ("W_KCAL", "KCAL_SETTLE", "KCAL_ICP", "KCAL_NUM", "KCAL_DMIN", "KCAL_DMAX"):
        m = re.search(rf"localparam int {name}\s*=\s*(\d+);", sv)
        assert m, f"{name} not in rtl/pll_ctrl.sv"
        assert int(m.group(1)) == getattr(kcal, name), name
