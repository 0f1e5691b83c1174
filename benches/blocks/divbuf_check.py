"""divbuf block check at $CORNER (default tt).

Drives inp/inn with ideal antiphase 3.2 GHz sines (common mode 0.8 V, 0.35 V amplitude each side), ib from
an ideal 100 uA source from its own vdd copy, 40 fF on each phase output and 8 fF on fbclk. One ngspice
start: the nominal transient, a sweep of smaller input amplitudes (sensitivity) and an en = 0 run.
Prints `name = number` lines. Every figure is computed here from the waveforms; a missing edge raises.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spicelib as sl  # noqa: E402

F_IN = 3.2e9
T_IN = 1 / F_IN
T_OUT = 2 * T_IN
STEP = T_IN / 200                       # timing step: 200 points an input cycle
T_NOM = 40e-9                           # nominal run (the AC couplings settle with tau ~4 ns at slow)
WIN = (T_NOM - 40 * T_IN, T_NOM)        # last 40 input cycles = 20 output cycles
T_SENS = 12e-9                          # each sensitivity run
AMPS = [0.25, 0.18, 0.12, 0.08, 0.05, 0.03]
T_OFF = 6e-9

c = sl.corner()
VDD = c["vdd"]
folder = sl.run_folder(f"divbuf-check-{c['name']}")

# every device's terminals, from the block's netlist, for the stress figure (worst voltage across any two
# terminals of any device, bulk included)
PORTS = "inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss".split()
DEVS = []
for line in (sl.ROOT / "build" / "netlist" / "divbuf.spice").read_text().splitlines():
    if line.startswith("X"):
        tok = line.split()
        k = next(i for i, x in enumerate(tok) if x.startswith("sky130_fd_pr__"))
        DEVS.append((tok[0], tok[1:k]))
NODES = sorted({n for _, nets in DEVS for n in nets})
VEC = {n: (f"v({n})" if n in PORTS else f"v(x1.{n})") for n in NODES}

SIGS = "v(ph0) v(ph90) v(ph180) v(ph270) v(fbclk) i(vdd) i(vinp) i(vinn) v(inp) " \
       "v(x1.mq) v(x1.mqb) v(x1.sq) v(x1.sqb) v(x1.ck) v(x1.ckb) v(ib) v(x1.vcb) v(x1.xa) v(x1.tm)"
deck = f"""* divbuf check, corner {c['name']}
{sl.header_text(c)}
{sl.cells_text(['divbuf'])}
.param amp=0.35 ven={VDD}
X1 inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss divbuf
Vdd vdd 0 {VDD}
Vss vss 0 0
Vib vddib 0 {VDD}
Iib vddib ib 100u
Ven en 0 {{ven}}
Vinp inp 0 sin(0.8 {{amp}} {F_IN} 0 0 0)
Vinn inn 0 sin(0.8 {{amp}} {F_IN} 0 0 180)
C0 ph0 0 40f
C90 ph90 0 40f
C180 ph180 0 40f
C270 ph270 0 40f
Cfb fbclk 0 8f
* break the divider's symmetric start with a small offset near the CML common mode, and hold the slave's
* outputs at the common mode during the operating point, so every coupling cap starts near its running
* charge (a full-swing start settles out of the quadrature with tau ~5 ns at slow)
.ic v(x1.mq)={VDD - 0.22} v(x1.mqb)={VDD - 0.26} v(x1.sq)={VDD - 0.24} v(x1.sqb)={VDD - 0.24}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {T_NOM} 0 {STEP}
wrdata nom.txt {SIGS}
wrdata stress.txt {" ".join(VEC[n] for n in NODES)}
"""
for a in AMPS:
    deck += f"""alterparam amp={a}
reset
tran {STEP} {T_SENS} 0 {STEP}
wrdata sens_{int(a * 1000)}.txt v(ph0) v(ph90) v(ph180) v(ph270)
"""
deck += f"""alterparam amp=0.35
alterparam ven=0
reset
tran {STEP} {T_OFF} 0 {STEP}
wrdata off.txt v(ph0) v(ph90) v(ph180) v(ph270) v(fbclk) i(vdd) v(ib)
.endc
.end
"""


def load(name):
    a = np.loadtxt(folder / name, skiprows=1)
    return a


def crossings(t, v, level, rising=True, t0=None, t1=None):
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    if t0 is not None:
        tc = tc[tc >= t0]
    if t1 is not None:
        tc = tc[tc <= t1]
    return tc


def divides(t, v, t0, t1):
    """True when v toggles at F_IN/2 (period within 1%, edges regular) between t0 and t1."""
    r = crossings(t, v, VDD / 2, True, t0, t1)
    if len(r) < 4:
        return False, float("nan")
    p = np.diff(r)
    ok = abs(p.mean() / T_OUT - 1) < 0.01 and p.std() < 0.02 * T_OUT and v[t >= t0].max() > 0.9 * VDD \
        and v[t >= t0].min() < 0.1 * VDD
    return ok, 1 / p.mean()


sl.run(deck, folder, "divbuf_check")

# ---- nominal run
a = load("nom.txt")
t = a[:, 0]
ph = {k: a[:, i] for k, i in zip(["ph0", "ph90", "ph180", "ph270"], [1, 2, 3, 4])}
fb, ivdd, iinp, iinn, vinp = a[:, 5], a[:, 6], a[:, 7], a[:, 8], a[:, 9]
mq, mqb, sq, sqb, ck, ckb, vib, vcb, xa, tm = (a[:, i] for i in range(10, 20))
m = (t >= WIN[0]) & (t <= WIN[1])
tw = t[m]

ok, f0 = divides(t, ph["ph0"], *WIN)
print(f"divides = {int(ok)}")
print(f"f_ph0_ghz = {f0 / 1e9:.5f}")
okfb, ffb = divides(t, fb, *WIN)
print(f"fbclk_divides = {int(okfb)}")

names = ["ph0", "ph90", "ph180", "ph270"]
rise = {k: crossings(t, ph[k], VDD / 2, True, *WIN) for k in names}
spac = []
for i, k in enumerate(names):
    nxt = names[(i + 1) % 4]
    d = []
    for te in rise[k][:-2]:
        later = rise[nxt][rise[nxt] > te]
        if len(later) == 0:
            raise RuntimeError("missing edge")
        d.append(later[0] - te)
    s = np.mean(d) / T_OUT * 360
    spac.append(s)
    print(f"spacing_{k}_{nxt}_deg = {s:.3f}")
print(f"spacing_sum_deg = {sum(spac):.3f}")
print(f"quad_error_deg = {max(abs(s - 90) for s in spac):.3f}")

# duty and edges of every phase
for k in names:
    r = crossings(t, ph[k], VDD / 2, True, *WIN)
    f = crossings(t, ph[k], VDD / 2, False, *WIN)
    hi = [f[f > x][0] - x for x in r[:-1] if np.any(f > x)]
    print(f"duty_{k}_pct = {100 * np.mean(hi) / T_OUT:.2f}")
r10 = crossings(t, ph["ph0"], 0.1 * VDD, True, *WIN)
r90 = crossings(t, ph["ph0"], 0.9 * VDD, True, *WIN)
f90 = crossings(t, ph["ph0"], 0.9 * VDD, False, *WIN)
f10 = crossings(t, ph["ph0"], 0.1 * VDD, False, *WIN)
tr = np.mean([r90[r90 > x][0] - x for x in r10[:-1]])
tf = np.mean([f10[f10 > x][0] - x for x in f90[:-1]])
print(f"rise_ps = {tr * 1e12:.2f}")
print(f"fall_ps = {tf * 1e12:.2f}")
print(f"ph0_min_v = {ph['ph0'][m].min():.3f}")
print(f"ph0_max_v = {ph['ph0'][m].max():.3f}")


def mean_w(y):
    return np.trapezoid(y[m], tw) / (tw[-1] - tw[0])


p = -VDD * mean_w(ivdd)
print(f"power_mw = {p * 1e3:.3f}")
print(f"power_with_ib_mw = {(p + VDD * 100e-6) * 1e3:.3f}")

# input admittance at 3.2 GHz from the sources' currents (current into the block = -i(v))
w = 2 * np.pi * F_IN
for nm, ii, sign in [("inp", iinp, 1), ("inn", iinn, -1)]:
    e = np.exp(-1j * w * tw)
    I1 = 2 * np.trapezoid(-ii[m] * e, tw) / (tw[-1] - tw[0])
    V1 = 2 * np.trapezoid((vinp[m] - 0.8) * sign * e, tw) / (tw[-1] - tw[0])
    Y = I1 / V1
    print(f"cin_{nm}_ff = {Y.imag / w * 1e15:.2f}")
    print(f"rin_{nm}_kohm = {(1 / Y.real if Y.real > 0 else float('inf')) / 1e3:.2f}")

# internal levels (for the design, not limits)
print(f"vib_v = {mean_w(vib):.3f}")
print(f"vcb_v = {mean_w(vcb):.3f}")
print(f"tail_node_min_v = {tm[m].min():.3f}")
print(f"cml_mq_hi_v = {mq[m].max():.3f}")
print(f"cml_mq_lo_v = {mq[m].min():.3f}")
print(f"ck_pk_v = {(ck[m].max() - ck[m].min()) / 2:.3f}")
print(f"xa_min_v = {xa[m].min():.3f}")
print(f"xa_max_v = {xa[m].max():.3f}")

# stress: worst |V(a) - V(b)| over the terminals of each device, after the first nanosecond
st = load("stress.txt")
ms = st[:, 0] >= 1e-9
col = {n: st[ms, i + 1] for i, n in enumerate(NODES)}
worst, wdev = 0.0, ""
for name, nets in DEVS:
    for i in range(len(nets)):
        for j in range(i + 1, len(nets)):
            d = np.abs(col[nets[i]] - col[nets[j]]).max()
            if d > worst:
                worst, wdev = d, f"{name}:{nets[i]}-{nets[j]}"
print(f"stress_v = {worst:.3f}")
print(f"# worst stress at {wdev}")

# ---- sensitivity: lowest amplitude (per side) at which all four phases still divide, every larger one too
lowest = 0.35 if ok else float("nan")
for amp in AMPS:
    s = load(f"sens_{int(amp * 1000)}.txt")
    ts = s[:, 0]
    oks = [divides(ts, s[:, i], T_SENS - 16 * T_IN, T_SENS)[0] for i in range(1, 5)]
    print(f"divides_at_{int(amp * 1000)}mv = {int(all(oks))}")
    if not all(oks):
        break
    lowest = amp
print(f"sensitivity_mv = {lowest * 1000:.0f}")

# ---- en = 0
o = load("off.txt")
mo = o[:, 0] >= T_OFF - 2e-9
for i, k in enumerate(names + ["fbclk"]):
    v = o[mo, i + 1]
    print(f"off_{k}_v = {v.mean():.3f}")
    print(f"off_{k}_swing_v = {v.max() - v.min():.3f}")
print(f"off_power_uw = {-VDD * o[mo, 6].mean() * 1e6:.2f}")
print(f"off_vib_v = {o[mo, 7].mean():.3f}")
