"""Shared inputs of the model's tests: a synthetic parameter set with straight tuning lines."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


def synth(m=0.0, kvco=100e6, c_vtune=0.45e-12, gain=1.0):
    """Sixteen bands 38 MHz apart, each a straight line of slope kvco over 0 .. 1.8 V; gain is the detector's g."""
    bands = []
    for b in range(16):
        f0 = 2.95e9 + 38e6 * b
        vt = [float(v) for v in np.linspace(0, 1.8, 11)]
        bands.append(dict(band=b, vtune=vt, freq_hz=[f0 + kvco * (v - 0.9) for v in vt], kvco_hz_per_v=kvco))
    return dict(corner="tt", temp_c=27.0, vdd=1.8, f_ref=100e6, n_div=32, bands=bands, icp_unit_a=6.25e-6,
                icp_mismatch=m, detector_gain=gain, r1_ohm=35.95e3, c1_f=30e-12, c2_f=0.35e-12, c_vtune_f=c_vtune,
                pfd_reset_s=175e-12, div_delay_s=150e-12, vt_lo_v=0.5, vt_hi_v=1.3,
                noise=dict(vco=dict(isf_rms=0.2, isf_dc=0.02, in2_white_a2_hz=1e-22, qmax_c=1e-12, fc_hz=1e5),
                           cp_in2_a2_hz=1e-23, ref_l_dbc_hz=-150.0, div_l_dbc_hz=-150.0))


@pytest.fixture
def params_set():
    return synth()
