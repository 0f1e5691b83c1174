"""Noise integrals known in closed form."""
import numpy as np
import pytest

from model import noise as Nz
from conftest import synth

F_OSC = 3.2e9


def test_flat_spectrum():
    f = Nz.freq_grid()
    s0 = 1e-14
    ps = Nz.integrate_ps(f, np.full_like(f, s0), F_OSC)
    assert ps == pytest.approx(np.sqrt(s0 * (50e6 - 10e3)) / (2 * np.pi * F_OSC) * 1e12, rel=1e-6)


def test_one_over_f2_spectrum():
    f = Nz.freq_grid()
    b = 1e-2
    ps = Nz.integrate_ps(f, b / f ** 2, F_OSC)
    assert ps == pytest.approx(np.sqrt(b * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * F_OSC) * 1e12, rel=1e-5)


def test_isf_formula():
    """White current noise through Gamma_rms: L = Gamma_rms^2 S_w / (2 q^2 w^2), i.e. S = 2 L."""
    vco = dict(isf_rms=0.3, isf_dc=0.0, in2_white_a2_hz=1e-22, qmax_c=1e-12, fc_hz=1e6)
    f = np.array([1e5, 1e6, 1e7])
    l_lin = 0.3 ** 2 * 1e-22 / (2 * 1e-24 * (2 * np.pi * f) ** 2)
    assert np.allclose(Nz.vco_psd(vco, f), 2 * l_lin)
    # flicker through Gamma_dc: S_w fc/f, upconverted: the 1/f^3 term
    vco2 = dict(vco, isf_rms=0.0, isf_dc=0.05)
    assert np.allclose(Nz.vco_psd(vco2, f), 0.05 ** 2 * 1e-22 * 1e6 / f / (1e-24 * (2 * np.pi * f) ** 2))


def test_spectrum_table_form():
    vco = dict(l_offset_hz=[1e5, 1e6], l_dbc_hz=[-90.0, -110.0])
    f = np.array([1e4, 3e5, 1e7])
    l_db = np.array([-70.0, -90 - 20 * np.log10(3), -130.0])
    assert np.allclose(Nz.vco_psd(vco, f), 2 * 10 ** (l_db / 10))


def test_free_running_vco_is_high_passed():
    """A 1/f^2 oscillator in a loop integrates to less than open loop, and the loop's shaping is 1/(1+G)."""
    p = synth()
    f, psd = Nz.source_psds(p, 16 * 6.25e-6, 100e6, 0.45e-12)
    free = Nz.vco_psd(p["noise"]["vco"], f)
    from model.linear import g_jw
    g = g_jw(f, 16 * 6.25e-6, 100e6, 35.95e3, 30e-12, 0.8e-12, 32, 100e6, gain=1.0)
    assert np.allclose(psd["vco"], free / np.abs(1 + g) ** 2)
    assert np.all(psd["vco"] <= free * 2)             # the error transfer's peaking stays under 3 dB here
    assert psd["vco"][0] < 1e-3 * free[0]             # far inside the loop: suppressed
    assert psd["vco"][-1] == pytest.approx(free[-1], rel=0.05)   # far outside: untouched


def test_r1_noise_in_band():
    """R1's noise far below the zero: vtune sees 4kTR1 C1/(C1+C2t) and the loop holds the phase; far above the
    bandwidth the output phase is e K_v/s T_R; check the second: |theta| = e C1/(C1+C2t) / (1 + w R1 Cs) 2 pi K / w."""
    p = synth()
    f, psd = Nz.source_psds(p, 16 * 6.25e-6, 100e6, 0.45e-12, f=np.array([4.9e7]))
    c2t = 0.8e-12
    cs = 30e-12 * c2t / (30e-12 + c2t)
    w = 2 * np.pi * 4.9e7
    e2 = 4 * 1.380649e-23 * 300.15 * 35.95e3
    tr = (30e-12 / (30e-12 + c2t)) / abs(1 + 1j * w * 35.95e3 * cs)
    expect = e2 * (tr * 2 * np.pi * 100e6 / w) ** 2
    assert psd["r1"][0] == pytest.approx(expect, rel=0.1)
