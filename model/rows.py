"""Every figure of the model bench from one parameter set (the bench measures the blocks and builds the set).

    from model.rows import figures
    f = figures(params)          # dict of name -> number, in the units of the figure names

    bw_mhz          the bandwidth of the reachable band furthest out of the middle of 2 .. 3.5 MHz on a log
                    scale: bw_min_mhz when bw_min/2.0 < 3.5/bw_max, else bw_max_mhz (for reports; the model
                    bench prints bw_mhz twice, as bw_min_mhz and as bw_max_mhz, for the rows bw_low and bw_high)
    bw_min_mhz, bw_max_mhz, peaking_db   linear.loop_rows (worst over the reachable bands, local KVCO at each
                    lock point, the table's code, every vtune capacitance of the set; delay exp(-s T/2))
    rj_ps           noise.rj_rows, self-biased (worst over the reachable bands); an estimate from simulated
                    sensitivities and device noise
    rj_mirror_ps    the same with noise.vco_mirror and the mirror-mode bands (only when the set has them)
    lock_time_us    edge.lock_time at the band the search picks for f_ref (search_band), from CLOSE (vtune at
                    vdd/2, no phase alignment), plus t_before_s (the logic's time before CLOSE)
    lock_band       that band
"""
import numpy as np

from . import edge, icp_table, linear, noise
from . import params as P

BW_LO_MHZ, BW_HI_MHZ = 2.0, 3.5


def search_band(p, f_ref=None, sb=1):
    """The band pll_ctrl's search keeps: the one whose frequency at vdd/2 is nearest n_div f_ref."""
    f_ref = f_ref or p["f_ref"]
    target = p["n_div"] * f_ref
    best = min((b for b in p["bands"] if b.get("sb", 1) == sb),
               key=lambda b: abs(float(linear.tuning_curve(b)(p["vdd"] / 2)) - target))
    return best["band"]


def figures(p, codes=None, t_before_s=0.0, seed=1):
    P.validate(p)
    if codes is None:
        codes = {b: icp_table.code(b) for b in range(16)}
    lr = linear.loop_rows(p, codes=codes)
    bmin, bmax = lr["bw_min_hz"] / 1e6, lr["bw_max_hz"] / 1e6
    out = dict(bw_mhz=bmin if bmin / BW_LO_MHZ < BW_HI_MHZ / bmax else bmax, bw_min_mhz=bmin, bw_max_mhz=bmax,
               peaking_db=lr["peaking_db"], reachable_bands=lr["n_bands"])
    out["rj_ps"] = noise.rj_rows(p, sb=1, codes=codes)["rj_ps"]
    if "vco_mirror" in p["noise"]:
        out["rj_mirror_ps"] = noise.rj_rows(p, sb=0, codes=codes)["rj_ps"]
    band = search_band(p)
    out["lock_band"] = band
    out["lock_time_us"] = edge.lock_time(p, band, codes[band], t_before_s=t_before_s, seed=seed) * 1e6
    return {k: float(v) for k, v in out.items()}
