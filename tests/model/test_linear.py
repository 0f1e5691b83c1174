"""The linear model against a second-order loop whose bandwidth and peaking are known in closed form."""
import numpy as np
import pytest

from model import linear as L
from conftest import synth

R1, C1, N, FREF = 35.95e3, 30e-12, 32, 100e6


def second_order(icp, kvco, r1):
    """Without C2 and the delay, G = (I_cp KVCO / (N C1)) (1 + s R1 C1) / s^2, so
    H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2) with wn^2 = I_cp KVCO / (N C1), 2 z wn = I_cp KVCO R1 / N.
    Closed form: w_3dB = wn sqrt(a + sqrt(a^2 + 1)), a = 1 + 2 z^2; the peak of |H|^2 at (w/wn)^2 = x,
    x = (sqrt(1 + 8 z^2) - 1) / (4 z^2). Returns (f_3dB in Hz, peaking in dB)."""
    wn = np.sqrt(icp * kvco / (N * C1))
    z = icp * kvco * r1 / N / (2 * wn)
    a = 1 + 2 * z ** 2
    w3 = wn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    x = (np.sqrt(1 + 8 * z ** 2) - 1) / (4 * z ** 2)
    h2 = (1 + 4 * z ** 2 * x) / ((1 - x) ** 2 + 4 * z ** 2 * x)
    return w3 / (2 * np.pi), 10 * np.log10(h2)


@pytest.mark.parametrize("icp,kvco,r1", [(112.5e-6, 90e6, R1), (75e-6, 160e6, R1), (50e-6, 70e6, 10e3)])
def test_second_order_closed_form(icp, kvco, r1):
    bw, pk = L.bw_peaking(icp, kvco, r1, C1, 0.0, N, FREF, delay=False, gain=1.0)
    bw0, pk0 = second_order(icp, kvco, r1)
    assert bw == pytest.approx(bw0, rel=1e-4)
    assert pk == pytest.approx(pk0, abs=2e-3)


def test_control_objects_match_direct_evaluation():
    f = np.array([1e5, 1e6, 3e6, 1e7])
    args = (112.5e-6, 90e6, R1, C1, 0.8e-12, N, FREF)
    g = L.open_loop(*args, delay=False, gain=1.0)
    assert np.allclose(g(2j * np.pi * f), L.g_jw(f, *args, delay=False, gain=1.0), rtol=1e-9)
    gp = L.open_loop(*args, delay=True, gain=1.0)                 # Pade(3) of exp(-s T/2): close below f_ref/10
    assert np.allclose(gp(2j * np.pi * f), L.g_jw(f, *args, delay=True, gain=1.0), rtol=1e-4)


def test_delay_adds_to_bandwidth_and_peaking():
    args = (112.5e-6, 90e6, R1, C1, 0.8e-12, N, FREF)
    bw0, pk0 = L.bw_peaking(*args, delay=False, gain=1.0)
    bw1, pk1 = L.bw_peaking(*args, delay=True, gain=1.0)
    assert bw1 > bw0 and pk1 > pk0


def test_loop_rows_reachable_rule():
    p = synth()
    # band b: f(v) = 2.95 GHz + 38 MHz b + 100 MHz/V (v - 0.9); usable 0.5 .. 1.3 V is +-40 MHz around the centre
    centres = [2.95e9 + 38e6 * b for b in range(16)]
    span = [b for b, c in enumerate(centres) if c - 40e6 <= 3.28e9 and c + 40e6 >= 3.12e9]
    assert [r["band"] for r in L.reachable(p, rule="span")] == span
    grid = np.linspace(3.12e9, 3.28e9, 161)
    kept = sorted({min(range(16), key=lambda b: abs(centres[b] - f)) for f in grid})
    search = L.reachable(p, rule="search")
    assert [r["band"] for r in search] == kept
    for r in search:                               # lock points within half a band step of the centre
        for ft, v, k in r["points"]:
            assert abs(ft - centres[r["band"]]) <= 19e6 + 1 and v == pytest.approx(0.9 + (ft - centres[r["band"]]) / 1e8)
    p2 = synth()                                   # shift the bands so that the two rules differ
    for b in p2["bands"]:
        b["freq_hz"] = [f + 25e6 for f in b["freq_hz"]]
    assert len(L.reachable(p2, rule="span")) > len(L.reachable(p2, rule="search"))
    rows = L.loop_rows(p, codes={b: 16 for b in range(16)})
    one = L.bw_peaking(16 * 6.25e-6, 100e6, R1, C1, 0.35e-12 + 0.45e-12, N, FREF, gain=1.0)
    assert rows["bw_max_hz"] == pytest.approx(one[0], rel=1e-6)   # straight lines: one KVCO everywhere
    assert rows["n_bands"] == len(kept)
