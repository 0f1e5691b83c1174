"""divbuf quadrature under device mismatch at $CORNER (default tt): a few fixed-seed samples.

Same drive and loads as divbuf_check.py (3.2 GHz antiphase sines, 0.8 V common mode, 0.35 V per side;
ib 100 uA; 40 fF per phase, 8 fF on fbclk), with the kit's mismatch switched on (MC_MM_SWITCH=1) and
one ngspice run a seed (seeds fixed below, run one after the other). Prints, per seed, the worst
|spacing - 90| and ph0's duty, then the worst over the seeds. A design aid ahead of the lead's quad bench,
not that bench.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spicelib as sl  # noqa: E402

F_IN = 3.2e9
T_IN = 1 / F_IN
T_OUT = 2 * T_IN
STEP = T_IN / 200
T_RUN = 40e-9
WIN = (T_RUN - 40 * T_IN, T_RUN)
SEEDS = [11, 22, 33, 44, 55]
if len(sys.argv) > 1:                      # a subset of the fixed seeds, for quick looks
    SEEDS = [int(x) for x in sys.argv[1:]]

c = sl.corner()
VDD = c["vdd"]
folder = sl.run_folder(f"divbuf-mismatch-{c['name']}")
hdr = sl.header_text(c)
if "MC_MM_SWITCH=0" not in hdr:
    raise RuntimeError("cannot switch mismatch on in this header")
hdr = hdr.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")


def crossings(t, v, level, rising, t0, t1):
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    return tc[(tc >= t0) & (tc <= t1)]


worst_q, worst_d = 0.0, 0.0
for seed in SEEDS:
    deck = f"""* divbuf mismatch sample, seed {seed}, corner {c['name']}
.option seed={seed}
{hdr}
{sl.cells_text(['divbuf'])}
X1 inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss divbuf
Vdd vdd 0 {VDD}
Vss vss 0 0
Vib vddib 0 {VDD}
Iib vddib ib 100u
Ven en 0 {VDD}
Vinp inp 0 sin(0.8 0.35 {F_IN} 0 0 0)
Vinn inn 0 sin(0.8 0.35 {F_IN} 0 0 180)
C0 ph0 0 40f
C90 ph90 0 40f
C180 ph180 0 40f
C270 ph270 0 40f
Cfb fbclk 0 8f
.ic v(x1.mq)={VDD - 0.22} v(x1.mqb)={VDD - 0.26} v(x1.sq)={VDD - 0.24} v(x1.sqb)={VDD - 0.24}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {T_RUN} 0 {STEP}
wrdata mm_{seed}.txt v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
"""
    sl.run(deck, folder, f"mm_{seed}")
    a = np.loadtxt(folder / f"mm_{seed}.txt", skiprows=1)
    t = a[:, 0]
    names = ["ph0", "ph90", "ph180", "ph270"]
    rise = [crossings(t, a[:, i + 1], VDD / 2, True, *WIN) for i in range(4)]
    if min(len(r) for r in rise) < 10:
        raise RuntimeError(f"seed {seed}: too few edges (does not divide)")
    per = np.diff(rise[0]).mean()
    if abs(per / T_OUT - 1) > 0.01:
        raise RuntimeError(f"seed {seed}: ph0 period {per} is not 2 input cycles")
    err = 0.0
    for i in range(4):
        nxt = rise[(i + 1) % 4]
        d = np.mean([nxt[nxt > x][0] - x for x in rise[i][:-2]]) / T_OUT * 360
        err = max(err, abs(d - 90))
    f0 = crossings(t, a[:, 1], VDD / 2, False, *WIN)
    duty = 100 * np.mean([f0[f0 > x][0] - x for x in rise[0][:-1]]) / T_OUT
    print(f"quad_error_deg_seed{seed} = {err:.3f}")
    print(f"duty_ph0_pct_seed{seed} = {duty:.2f}")
    worst_q = max(worst_q, err)
    worst_d = max(worst_d, abs(duty - 50))
print(f"quad_error_deg_worst = {worst_q:.3f}")
print(f"duty_error_pct_worst = {worst_d:.2f}")
print(f"samples = {len(SEEDS)}")
