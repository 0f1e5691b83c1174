#!/usr/bin/env python3
"""Quadrature bench: divbuf, with div16 on fbclk, driven from a tank-like source; one mismatch sample a run.

Source: a differential 3.2 GHz sine at the tank's common mode and the corner's differential peak swing (SWING
below), ideal 100 uA into ib (the bias block's ib_div), en high, 40 fF on each phase (the PHY's load) and the loop's
wire loads (10 fF on each phase, 15 fF on fbclk, as spice/pll.spice), div16 on fbclk with 15 fF on fb (the
detector's input and its wire). The deck sets no seed: under signoff the header carries
the mismatch switch and the seed of the sample; outside signoff the run is the nominal one.

From one transient (STARTUP for the AC couplings to settle, then WINDOW output cycles), all from interpolated
mid-supply crossings of the waveforms:
  error_deg            worst |spacing - 90| of the four rising-edge spacings ph0->ph90->ph180->ph270->ph0,
                       each averaged over the window
  spacing_*_deg        the four spacings
  duty_ph*_pct         each phase's high time over its period; duty_min_pct, duty_max_pct
  period_ps_min/max    the shortest and longest single period of any phase in the window
  edges_*              rising edges of each phase in the window (must be WINDOW or WINDOW +- 1)
  fb_periods_ok        div16's output (held in reset for the first 1 ns): every whole fb period is 16 fbclk
                       periods, at least one whole period seen
  stress_v             worst voltage across any two terminals of any divbuf device (bulk included), after 1 ns
  power_mw             divbuf from its own vdd (ib's 100 uA is drawn from another supply), over the window
  cin_ff, rin_kohm     the tank-side input of each of inp and inn at 3.2 GHz (capacitance and parallel resistance)
A dead divider, a missing or extra edge, a phase that does not reach the rails, a wrong period, a missing
netlist or a failed simulation makes the bench exit non-zero.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

T0 = time.time()
F_IN = 3.2e9
T_IN = 1 / F_IN
T_OUT = 2 * T_IN
STEP = T_IN / 200               # the jitter step of the project's notes: T/200
STARTUP = 12e-9                 # the AC couplings start at their running charge (operating point at the sine's
                                # mean); 12 ns lets the buffers' self-bias and the latch replica settle
WINDOW = 16                     # output cycles measured (10 ns)
TSTOP = STARTUP + WINDOW * T_OUT + 0.2e-9
VCM = 0.75                      # the tank's common mode (0.71 to 0.82 V at tt, doc/runs/osc-tt-schematic.txt)
# differential peak swing of the loaded tank at each corner: the smallest over the bands that the osc bench measures
# (swing_v_min in doc/runs/osc-tt-schematic.txt, osc-slow-schematic.txt, osc-fast-schematic.txt: 0.696, 0.756, 0.602 V)
SWING = {"tt": 0.70, "slow": 0.75, "fast": 0.60}
NAMES = ["ph0", "ph90", "ph180", "ph270"]
PORTS = "inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss".split()


def divbuf_devices():
    """(name, nets) of every device of divbuf's netlist (signoff's cells file or build/netlist/divbuf.spice)."""
    src = os.environ.get("SIGNOFF_NETLIST")
    path = Path(src) if src else sl.ROOT / "build" / "netlist" / "divbuf.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run 'make netlist'")
    devs, inside = [], False
    for line in path.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt divbuf "):
            inside = True
        elif low.startswith(".ends") and inside:
            break
        elif inside and line.startswith(("X", "x")):
            tok = line.split()
            k = next(i for i, x in enumerate(tok) if x.lower().startswith("sky130_fd_pr__"))
            devs.append((tok[0], tok[1:k]))
    if not devs:
        raise SystemExit(f"no divbuf subcircuit in {path}")
    return devs


def cells():
    """divbuf and div16's netlists. In the loop's configuration signoff hands over both; in divbuf's own
    (signoff/divbuf.toml, which judges the drawn divbuf alone) it hands over divbuf's extraction only, and div16,
    the load on fbclk, comes from its schematic netlist (build/netlist/div16.spice)."""
    text = sl.cells_text(["divbuf", "div16"])
    src = os.environ.get("SIGNOFF_NETLIST")
    if src and not any(l.lower().startswith(".subckt div16 ") for l in Path(src).read_text().splitlines()):
        load = sl.ROOT / "build" / "netlist" / "div16.spice"
        if not load.exists():
            raise SystemExit(f"{load} is missing: run 'make netlist'")
        text += f".include {load}\n"
        print("# div16 (fbclk's load) from its schematic netlist; divbuf as signoff hands it over")
    return text


def crossings(t, v, level, rising):
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def main():
    c = sl.corner()
    vdd = c["vdd"]
    swing = SWING.get(c["name"], 0.70)
    seed = os.environ.get("SIGNOFF_SEED") or "nominal"
    folder = sl.run_folder("quad" if os.environ.get("SIGNOFF_DIR") else f"quad-{c['name']}")
    devs = divbuf_devices()
    nodes = sorted({n for _, nets in devs for n in nets})
    vec = {n: (f"v({n})" if n in PORTS else f"v(x1.{n})") for n in nodes}
    deck = f"""* quad bench: divbuf + div16 from a tank-like source, corner {c['name']}, sample {seed}
{sl.header_text(c)}
{cells()}
X1 inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss divbuf
Xd16 fbclk rstb fb vdd16 vss div16
Vdd vdd 0 {vdd}
Vdd16 vdd16 0 {vdd}
Vss vss 0 0
Vib vddib 0 {vdd}
Iib vddib ib 100u
Ven en 0 {vdd}
* div16 held in reset for the first 1 ns, so that its count starts from a known state
Vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})
Vinp inp 0 sin({VCM} {swing / 2} {F_IN} 0 0 0)
Vinn inn 0 sin({VCM} {swing / 2} {F_IN} 0 0 180)
C0 ph0 0 40f
C90 ph90 0 40f
C180 ph180 0 40f
C270 ph270 0 40f
* the loop's wire loads (spice/pll.spice): 10 fF on each phase, 15 fF on fbclk
Cw0 ph0 0 10f
Cw90 ph90 0 10f
Cw180 ph180 0 10f
Cw270 ph270 0 10f
Cwfb fbclk 0 15f
Cfb fb 0 15f
* break the divider's symmetric start near the CML common mode, so every coupling starts near its running charge
.ic v(x1.mq)={vdd - 0.235} v(x1.mqb)={vdd - 0.245} v(x1.sq)={vdd - 0.24} v(x1.sqb)={vdd - 0.24}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph90) v(ph180) v(ph270) v(fbclk) v(fb) i(vdd) i(vinp) i(vinn) v(inp) {" ".join(vec[n] for n in nodes)}
tran {STEP} {TSTOP} 0 {STEP}
wrdata quad.txt v(ph0) v(ph90) v(ph180) v(ph270) v(fbclk) v(fb) i(vdd) i(vinp) i(vinn) v(inp)
wrdata stress.txt {" ".join(vec[n] for n in nodes)}
.endc
.end
"""
    sl.run(deck, folder, "quad")
    a = np.loadtxt(folder / "quad.txt", skiprows=1)
    t = a[:, 0]
    ph = {k: a[:, i + 1] for i, k in enumerate(NAMES)}
    fbclk, fb, ivdd, iinp, iinn, vinp = (a[:, i] for i in range(5, 11))
    t0, t1 = STARTUP, STARTUP + WINDOW * T_OUT
    m = (t >= t0) & (t <= t1)
    h = vdd / 2
    fails = []

    # every phase and fbclk: full swing, the right number of edges, every period near T_OUT
    rise, fall = {}, {}
    pmin, pmax = np.inf, 0.0
    for k, v in list(ph.items()) + [("fbclk", fbclk)]:
        lo, hi = v[m].min(), v[m].max()
        if lo > 0.1 * vdd or hi < 0.9 * vdd:
            fails.append(f"{k} swings {lo:.3f} to {hi:.3f} V, not rail to rail")
        r = crossings(t, v, h, True)
        f = crossings(t, v, h, False)
        rw = r[(r >= t0) & (r <= t1)]
        print(f"edges_{k} = {len(rw)}")
        if abs(len(rw) - WINDOW) > 1:
            fails.append(f"{k}: {len(rw)} rising edges in {WINDOW} output cycles")
            continue
        per = np.diff(rw)
        pmin, pmax = min(pmin, per.min()), max(pmax, per.max())
        if np.any(np.abs(per / T_OUT - 1) > 0.05):
            fails.append(f"{k}: a period of {per.min() * 1e12:.1f} to {per.max() * 1e12:.1f} ps")
        rise[k], fall[k] = r, f
    if fails:
        for x in fails:
            print("FAIL:", x)
        print(f"run_seconds = {time.time() - T0:.1f}")
        sys.exit(1)
    print(f"period_ps_min = {pmin * 1e12:.3f}")
    print(f"period_ps_max = {pmax * 1e12:.3f}")

    # spacings: from each rising edge of a phase in the window to the next rising edge of the next phase
    spac = []
    for i, k in enumerate(NAMES):
        nxt = NAMES[(i + 1) % 4]
        d = []
        for te in rise[k][(rise[k] >= t0) & (rise[k] <= t1)]:
            later = rise[nxt][rise[nxt] > te]
            if len(later) == 0:
                continue
            d.append(later[0] - te)
        if len(d) < WINDOW - 1:
            print(f"FAIL: {nxt} lacks edges after {k}")
            sys.exit(1)
        s = np.mean(d) / T_OUT * 360
        spac.append(s)
        print(f"spacing_{k}_{nxt}_deg = {s:.3f}")
    if abs(sum(spac) - 360) > 1:
        print(f"FAIL: the spacings add up to {sum(spac):.2f} deg, not 360 (an edge out of order)")
        sys.exit(1)
    print(f"error_deg = {max(abs(s - 90) for s in spac):.3f}")

    duty = []
    for k in NAMES:
        r = rise[k][(rise[k] >= t0) & (rise[k] <= t1)]
        hi = [fall[k][fall[k] > x][0] - x for x in r if np.any(fall[k] > x)]
        if len(hi) < WINDOW - 1:
            print(f"FAIL: {k} lacks falling edges")
            sys.exit(1)
        dval = 100 * np.mean(hi) / T_OUT
        duty.append(dval)
        print(f"duty_{k}_pct = {dval:.3f}")
    print(f"duty_min_pct = {min(duty):.3f}")
    print(f"duty_max_pct = {max(duty):.3f}")

    # div16 on fbclk: every fb period after reset is 16 fbclk periods
    fr = crossings(t, fb, h, True)
    fr = fr[fr > 1.05e-9]
    cr = crossings(t, fbclk, h, True)
    counts = [int(np.sum((cr > fr[j]) & (cr <= fr[j + 1]))) for j in range(len(fr) - 1)]
    ok16 = len(counts) >= 1 and all(n == 16 for n in counts) and fb.max() > 0.9 * vdd and fb.min() < 0.1 * vdd
    print(f"# fbclk rising edges per fb period: {counts}")
    print(f"fb_periods_ok = {int(ok16)}")
    if not ok16:
        print("FAIL: div16 does not divide fbclk by 16")
        sys.exit(1)

    # power of divbuf over the window, from its own supply
    tw = t[m]
    print(f"power_mw = {-vdd * np.trapezoid(ivdd[m], tw) / (tw[-1] - tw[0]) * 1e3:.3f}")

    # tank-side input at 3.2 GHz: first harmonic of each source's current against its voltage
    w = 2 * np.pi * F_IN
    n_in = int(np.floor((tw[-1] - tw[0]) / T_IN))
    mi = (t >= t0) & (t <= t0 + n_in * T_IN)
    ti = t[mi]
    e = np.exp(-1j * w * ti)
    for nm, ii, sign in [("inp", iinp, 1), ("inn", iinn, -1)]:
        i1 = np.trapezoid(-ii[mi] * e, ti)
        v1 = np.trapezoid((vinp[mi] - VCM) * sign * e, ti)
        y = i1 / v1
        print(f"cin_{nm}_ff = {y.imag / w * 1e15:.2f}")
        print(f"rin_{nm}_kohm = {(1 / y.real if y.real > 0 else float('inf')) / 1e3:.2f}")

    # stress: worst |V(a) - V(b)| over the terminals of each divbuf device, after the first nanosecond
    st = np.loadtxt(folder / "stress.txt", skiprows=1)
    ms = st[:, 0] >= 1e-9
    col = {n: st[ms, i + 1] for i, n in enumerate(nodes)}
    worst, where = 0.0, ""
    for name, nets in devs:
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                d = np.abs(col[nets[i]] - col[nets[j]]).max()
                if d > worst:
                    worst, where = d, f"{name}:{nets[i]}-{nets[j]}"
    print(f"stress_v = {worst:.4f}")
    print(f"# worst stress at {where}; source {VCM} V common mode, {swing} V differential peak; sample {seed}")
    print(f"run_seconds = {time.time() - T0:.1f}")


if __name__ == "__main__":
    main()
