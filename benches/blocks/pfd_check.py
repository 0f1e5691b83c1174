#!/usr/bin/env python3
"""pfd block bench at $CORNER (default tt): one transient at 100 MHz.

Cycles, ref rising at 5 ns + k*10 ns, fb rising dt_k later (ideal PWL edges, 40 ps 10-90 in the bench only):
  aligned cycles give the reset pulse width (both up and dn high at once) and the up/dn/upb/dnb edge skews;
  a sweep of dt from -200 ps to +200 ps gives the net up-minus-dn width against the phase difference (dead zone);
  then one cycle with no fb edge (up stays high), rst raised while up is high, two cycles with rst high,
  rst released and one aligned cycle (recovery).
Loads: 15 fF on each of up, upb, dn, dnb (10 fF pump switch gate + 5 fF wire). Prints name = value lines.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402

C = spicelib.corner()
VDD = C["vdd"]
T = 10e-9
T0 = 5e-9
TR = 40e-12 / 0.8  # 0 to 100% edge for a 40 ps 10-90 edge
SWEEP = [-200, -150, -100, -50, -25, -10, -5, 0, 5, 10, 25, 50, 100, 150, 200]
# cycle plan: list of (dt_ps or None for 'no fb edge')
PLAN = [0, 0, 0] + SWEEP + [0, None, 0, 0, 0]
N_SWEEP0 = 3
K_NOFB = N_SWEEP0 + len(SWEEP) + 1
T_RST_ON = T0 + K_NOFB * T + 3e-9     # raised while up is high (no fb edge in this cycle)
T_RST_OFF = T0 + (K_NOFB + 2) * T + 8e-9
TSTOP = T0 + len(PLAN) * T


def pwl_clock(edges):
    """A 50% clock whose rising edges are at 'edges' (falling 5 ns later); None skips that cycle."""
    pts = [(0.0, 0.0)]
    for e in edges:
        if e is None:
            continue
        for t, v in ((e, 0.0), (e + TR, VDD), (e + T / 2, VDD), (e + T / 2 + TR, 0.0)):
            pts.append((t, v))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def deck():
    ref_edges = [T0 + k * T for k in range(len(PLAN))]
    fb_edges = [None if d is None else T0 + k * T + d * 1e-12 for k, d in enumerate(PLAN)]
    rst = (f"0 {VDD} 2e-9 {VDD} {2e-9 + TR:.4e} 0 {T_RST_ON:.6e} 0 {T_RST_ON + TR:.6e} {VDD} "
           f"{T_RST_OFF:.6e} {VDD} {T_RST_OFF + TR:.6e} 0")
    return f"""* pfd check, corner {C['name']}
{spicelib.header_text()}
{spicelib.cells_text(['pfd'])}
.option method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref ref 0 PWL({pwl_clock(ref_edges)})
Vfb fb 0 PWL({pwl_clock(fb_edges)})
Vrst rst 0 PWL({rst})
Xdut ref fb rst up upb dn dnb vdd vss pfd
* bench loads: pump switch gate 10 fF + wire 5 fF on every output
Cup up 0 15f
Cupb upb 0 15f
Cdn dn 0 15f
Cdnb dnb 0 15f
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {TSTOP:.6e} 0 1.5p
wrdata pfd.dat v(up) v(upb) v(dn) v(dnb) v(rst) i(Vdd) v(xdut.ux) v(xdut.dx) v(xdut.uy) v(xdut.dy) v(xdut.r) v(xdut.n1) v(xdut.ui) v(xdut.di)
.endc
.end
"""


def crossings(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def main():
    folder = spicelib.run_folder(f"pfd-check-{C['name']}")
    if "--parse-only" not in sys.argv:  # re-read the last run's data while writing the measures
        spicelib.run(deck(), folder, name="pfd")
    a = np.loadtxt(folder / "pfd.dat", skiprows=1)
    t, up, upb, dn, dnb, rst, ivdd = (a[:, i] for i in range(7))
    nodes = a[:, [1, 2, 3, 4] + list(range(7, a.shape[1]))]  # outputs and internal nodes
    h = VDD / 2
    cr = {n: (crossings(t, w, h, True), crossings(t, w, h, False))
          for n, w in (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb))}

    def pulse(name, k):
        """(rise, fall) of a high pulse of 'name' starting in cycle k, or None."""
        r, f = cr[name]
        lo, hi = T0 + k * T - 1e-9, T0 + k * T + 1e-9
        rr = r[(r > lo) & (r < hi)]
        if len(rr) == 0:
            return None
        ff = f[f > rr[0]]
        return (rr[0], ff[0]) if len(ff) else None

    def lowpulse(name, k):
        r, f = cr[name]
        lo, hi = T0 + k * T - 1e-9, T0 + k * T + 1e-9
        ff = f[(f > lo) & (f < hi)]
        if len(ff) == 0:
            return None
        rr = r[r > ff[0]]
        return (ff[0], rr[0]) if len(rr) else None

    out = {}
    fails = []
    # aligned cycles: reset pulse width and skews (cycle 2 and the sweep's dt=0)
    k0 = [2, N_SWEEP0 + SWEEP.index(0), K_NOFB - 1]
    widths, skews = [], []
    for k in k0:
        pu, pd, pub, pdb = pulse("up", k), pulse("dn", k), lowpulse("upb", k), lowpulse("dnb", k)
        if None in (pu, pd, pub, pdb):
            fails.append(f"aligned cycle {k}: a pulse is missing")
            continue
        overlap = min(pu[1], pd[1]) - max(pu[0], pd[0])
        widths.append(overlap)
        skews += [pu[0] - pd[0], pu[1] - pd[1], pu[0] - pub[0], pu[1] - pub[1], pd[0] - pdb[0],
                  pd[1] - pdb[1]]
    if widths:
        out["reset_width_ps"] = np.mean(widths) * 1e12
        out["reset_width_spread_ps"] = (max(widths) - min(widths)) * 1e12
    if skews:
        sk = np.array(skews) * 1e12
        out["skew_up_dn_ps"] = max(abs(sk[0::6]).max(), abs(sk[1::6]).max())
        out["skew_up_upb_ps"] = max(abs(sk[2::6]).max(), abs(sk[3::6]).max())
        out["skew_dn_dnb_ps"] = max(abs(sk[4::6]).max(), abs(sk[5::6]).max())
    # the sweep: net up-minus-dn width against dt
    nets = []
    for i, d in enumerate(SWEEP):
        k = N_SWEEP0 + i
        pu, pd = pulse("up", k), pulse("dn", k)
        if pu is None or pd is None:
            fails.append(f"sweep dt={d} ps: up or dn pulse missing (dead zone or lost edge)")
            nets.append(np.nan)
            continue
        net = ((pu[1] - pu[0]) - (pd[1] - pd[0])) * 1e12
        nets.append(net)
        out[f"net_{'m' if d < 0 else 'p'}{abs(d)}_ps"] = net
    nets = np.array(nets)
    dts = np.array(SWEEP, float)
    if not np.isnan(nets).any():
        slope, off = np.polyfit(dts, nets, 1)
        out["net_slope"] = slope
        out["net_offset_ps"] = off
        out["net_max_dev_ps"] = np.abs(nets - dts).max()
        if not np.all(np.diff(nets) > 0):
            fails.append("net width is not monotonic in dt")
    # rst: up high with no fb edge, then rst raised; up and dn must fall and stay low while rst is high
    r_up, f_up = cr["up"]
    fu = f_up[f_up > T_RST_ON]
    if len(fu) == 0 or fu[0] > T_RST_OFF:
        fails.append("rst did not pull up low")
    else:
        out["rst_to_up_low_ps"] = (fu[0] - (T_RST_ON + TR / 2)) * 1e12
    win = (t > T_RST_ON + 1e-9) & (t < T_RST_OFF)
    out["rst_max_up_v"] = up[win].max()
    out["rst_max_dn_v"] = dn[win].max()
    out["rst_min_upb_v"] = upb[win].min()
    if max(out["rst_max_up_v"], out["rst_max_dn_v"]) > 0.1 * VDD or out["rst_min_upb_v"] < 0.9 * VDD:
        fails.append("up/dn not held low under rst")
    # recovery after rst
    pu, pd = pulse("up", len(PLAN) - 1), pulse("dn", len(PLAN) - 1)
    if pu is None or pd is None:
        fails.append("no pulse after rst released")
    else:
        out["recovery_width_ps"] = (min(pu[1], pd[1]) - max(pu[0], pd[0])) * 1e12
    # power over the normal cycles (100 MHz)
    w = (t > T0) & (t < T0 + (N_SWEEP0 + len(SWEEP)) * T)
    iav = -np.trapezoid(ivdd[w], t[w]) / (t[w][-1] - t[w][0])
    out["power_uw"] = iav * VDD * 1e6
    # stress (information; the limit is on steady state): the widest excursion of any node against the rails,
    # transients included. Every bulk is vdd or vss, so the worst pair is max(node) - 0 or vdd - min(node).
    out["node_max_v"] = nodes.max()
    out["node_min_v"] = nodes.min()
    out["stress_transient_v"] = max(nodes.max(), VDD - nodes.min())
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    lo_ok = out.get("reset_width_ps", 0) >= 150 and out.get("reset_width_ps", 1e9) <= 200
    print(f"reset_width_in_150_200 = {int(lo_ok)}")
    if not lo_ok:
        fails.append("reset pulse width outside 150 to 200 ps")
    print(f"failures = {len(fails)}")
    for f in fails:
        print("FAIL:", f)
    print(f"run_folder: {folder}")


if __name__ == "__main__":
    main()
