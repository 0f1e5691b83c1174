#!/usr/bin/env python3
"""lock bench: the whole transistor loop held in lock, with the hand-over of the design review's DR-5.

1. Calibration: open-loop runs of the loaded transistor tank (pll_tank of spice/pll.spice: bias, vco, coil,
   divbuf, div16, the routes and the loop filter, the PHY's 40 fF on each phase) at the loop's fixed step, with
   C1 and C2 precharged as in the loop, solve for the band and the vtune at which the tank runs at 32 * f_ref
   within 30 kHz (measured over the run's last 12 ns). Three vtune points of a
   band run side by side (one ngspice thread each); the solution is confirmed by a run of its own.
2. Behavioural settle: pfd + cp + lpf (transistors) with a behavioural oscillator and dividers, a phase integrator
   whose gain is the calibrated KVCO, from lock at the calibrated vtune, its fb edge given the rise time that fb
   has in the confirming calibration run (through an RC); the settled ref-to-fb offset (the static phase error the
   pump and detector leave) is the offset the transistor loop starts with.
3. Transistor loop: the whole pll with C1, C2 precharged to the calibrated vtune and the tank started as in the
   calibration; the reference's edges are placed on the fb edges that the confirming calibration run gave (less
   the settled offset); its first edge meets fb's first after div16's reset, which only resets the detector, and
   the pump is enabled 1 ns later. The simulation itself runs cycle by cycle until the offset's drift is below
   0.5 ps a cycle (mean over three cycles), or to cycle 20 at the latest (printed as settled = 0), then the next
   ten cycles, and stops.

Prints fb_offset_ps (largest |fb - ref| edge offset over the ten), dj_pp_ps (ph0 TIE against the ideal 625 ps
grid, peak to peak), freq_error_ppm (mean ph0 frequency over the ten against 1.6 GHz), power_mw (mean supply
power over the ten, the PHY's loads included), and band, vtune_v, kvco_mhz_per_v, cal_error_khz,
static_offset_ps, fb_rise_ps, settle_cycles, settled, run_seconds for the record.
"""
import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

F_REF = 100e6
N_DIV = 32
F_VCO = N_DIV * F_REF
T_OUT = 2.0 / F_VCO            # 625 ps: the 1.6 GHz output period
STEP = 1.5e-12                 # the loop's fixed step: T_vco/208, <= 2 ps (DR-5)
T_RST = 20e-9                  # div16's reset is released here, once the tank has settled
CAL_FROM = 20e-9               # calibration frequency measured from here to the run's end
CAL_STOP = T_RST + 13e-9       # a calibration run ends here, after the first two fb edges
CAL_TOL_HZ = 30e3
BAND_STEP_HZ = 40e6            # about one band's step, to move to the band nearest the target
CODE = 18                      # pump code: 18 x 6.25 uA = 112.5 uA (ICP_TABLE comes with the logic)
SETTLE_MAX = 20
MEASURED = 10
DRIFT_PS = 0.5
KICK = (0.95, 0.65)            # the tank's start: 0.3 V differential about its common mode


def bits(value, n):
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


def cells(behav):
    """The blocks' netlists: signoff's (all transistor cells), else build/netlist, with the behavioural stand-ins
    named in --behav (development only: the loop's bring-up, doc/bringup.md)."""
    if not behav:
        return sl.cells_text()
    if os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("behavioural stand-ins are for development, never under signoff")
    return "".join(f".include {sl.ROOT / 'spice' / 'behav' if b in behav else sl.ROOT / 'build' / 'netlist'}"
                   f"/{b}.spice\n" for b in sl.BLOCKS)


def lpf_c1_node(behav):
    """The lpf's inner node (R1 to C1), read from its netlist, so that C1 can be precharged."""
    src = Path(os.environ.get("SIGNOFF_NETLIST") or (sl.ROOT / ("spice/behav" if "lpf" in behav
                                                                else "build/netlist") / "lpf.spice"))
    m = re.search(r"^\.subckt\s+lpf\s+(.*?)$(.*?)^\.ends", src.read_text(), re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"no .subckt lpf in {src}")
    ports = m.group(1).split()
    for line in m.group(2).splitlines():
        t = line.split()
        if len(t) > 2 and "vtune" in t[1:3] and (t[0][0] in "rR" or (t[0][0] in "xX" and "res" in line.lower())):
            other = t[2] if t[1] == "vtune" else t[1]
            if other not in ports:
                return other
    raise SystemExit(f"lpf in {src}: no resistor from vtune to an inner node")


def controls(c, band):
    """Static levels: band, pump code, self-bias on, enables."""
    vdd = c["vdd"]
    b, code = bits(band, 4), bits(CODE, 5)
    lines = [f"Vb{3 - i} b{3 - i} 0 {vdd * b[i]}" for i in range(4)]
    lines += [f"Vi{4 - i} icp{4 - i} 0 {vdd * code[i]}" for i in range(5)]
    lines += [f"Vsb sb 0 {vdd}", f"Venb en_bias 0 {vdd}", f"Venv en_vco 0 {vdd}",
              f"Vrstb rstb_div 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + 50e-12:.4e} {vdd})",
              "Cphy0 ph0 0 40f", "Cphy90 ph90 0 40f", "Cphy180 ph180 0 40f", "Cphy270 ph270 0 40f"]
    return "\n".join(lines) + "\n"


def head(c, behav, title):
    return (f"* lock bench: {title}, {c['name']}\n{sl.header_text(c)}{cells(behav)}"
            f".include {sl.ROOT}/spice/coil.spice\n.include {sl.ROOT}/spice/pll.spice\nVdd vdd 0 {c['vdd']}\n")


def tank_deck(c, behav, band, vtune):
    """Open loop: the loaded tank and the dividers, vtune held by the precharged filter as in the loop."""
    ic = (f"v(xtank.outp)={KICK[0]} v(xtank.outn)={KICK[1]} v(vtune)={vtune:.6f} "
          f"v(xtank.xlpf.{lpf_c1_node(behav)})={vtune:.6f}")
    if "vco" in behav:
        ic += " v(xtank.xvco.phx)=0"
    return f"""{head(c, behav, 'calibration, open loop')}{controls(c, band)}Ribcp ib_cp 0 100k
xtank ph0 ph90 ph180 ph270 fb b3 b2 b1 b0 sb en_bias en_vco rstb_div vtune ib_cp vdd 0 pll_tank
.ic {ic}
.option method=trap klu
.control
set num_threads=1
tran {STEP:.3e} {CAL_STOP:.4e} 0 {STEP:.3e}
wrdata wave.txt v(fb) v(xtank.outp) v(xtank.outn)
.endc
.end
"""


def settle_control(t_ref1, vdd, t_stop):
    """ngspice control lines for the transistor loop: run cycle by cycle; after each reference edge k, measure the
    fb edge's offset; the loop has settled at the first k whose mean change over the next three cycles is below
    0.5 ps a cycle, and at cycle 20 at the latest (DR-5: at most 20 cycles); run on to the end of the ten cycles
    after it and stop there. Prints settle_k and settled (1, or 0 when cycle 20 was reached unsettled)."""
    return f"""let tref1 = {t_ref1:.6e}
let offs = vector({SETTLE_MAX + 4}) * 0
let k = 0
let kset = {SETTLE_MAX}
let settled = 0
let tnext = tref1 + 5n
stop when time > $&tnext
tran {STEP:.3e} {t_stop:.6e} 0 {STEP:.3e}
while k < {SETTLE_MAX + 3}
  let tfrom = tref1 + k * 10n - 5n
  let tfb = 0
  meas tran tfb when v(fb)={vdd / 2} rise=1 from=$&tfrom
  let offs[k] = tfb - (tref1 + k * 10n)
  if k >= 3
    if abs(offs[k] - offs[k - 3]) < {3 * DRIFT_PS}p
      let kset = k - 3
      let settled = 1
      break
    end
  end
  let k = k + 1
  delete all
  let tnext = tref1 + k * 10n + 5n
  stop when time > $&tnext
  resume
end
echo settle_k = $&kset
echo settled = $&settled
delete all
let tend = tref1 + (kset + {MEASURED}) * 10n + 1n
stop when time > $&tend
resume"""


def loop_deck(c, behav, band, vtune, c1_node, t_ref1, en_at):
    """The whole loop: pll.spice with its blocks, the PHY's 40 fF on each phase, static controls."""
    vdd = c["vdd"]
    t_stop = t_ref1 + (SETTLE_MAX + MEASURED + 4) * 10e-9
    ic = [f"v(xpll.vtune)={vtune:.6f}", f"v(xpll.xtank.xlpf.{c1_node})={vtune:.6f}",
          f"v(xpll.xtank.outp)={KICK[0]}", f"v(xpll.xtank.outn)={KICK[1]}"]
    if "vco" in behav:
        ic.append("v(xpll.xtank.xvco.phx)=0")
    return f"""{head(c, behav, 'transistor loop')}{controls(c, band)}Vref ref 0 pulse(0 {vdd} {t_ref1 - 10e-9:.6e} 20p 20p 4.98n 10n)
Vcpen cp_en 0 pwl(0 0 {en_at:.6e} 0 {en_at + 50e-12:.6e} {vdd})
Vhold hold 0 0
xpll ref ph0 ph90 ph180 ph270 fb b3 b2 b1 b0 icp4 icp3 icp2 icp1 icp0 sb en_bias en_vco hold cp_en rstb_div
+ vt_hi vt_lo vdd 0 pll
.ic {' '.join(ic)}
.option method=trap klu
.control
set num_threads=1
{settle_control(t_ref1, vdd, t_stop)}
wrdata wave.txt v(ref) v(fb) v(ph0) i(vdd) v(xpll.vtune)
.endc
.end
"""


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level (rising or falling)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def read_wave(folder, n):
    a = np.loadtxt(Path(folder) / "wave.txt")
    return a[:, 0], [a[:, 1 + 2 * i] for i in range(n)]


def calibrate(c, behav, band, folder):
    """Band, then vtune for 32 f_ref within 30 kHz, from open-loop runs of the loaded tank. Returns
    (band, vtune, f, kvco, second fb edge after div16's reset and its 10-90% rise time, of the confirming run)."""
    vdd = c["vdd"]
    runs = itertools.count()        # one folder a run; next() is atomic, so runs side by side get their own

    def measure(bd, v):
        d = Path(folder) / f"cal{next(runs):02d}"
        sl.run(tank_deck(c, behav, bd, v), d, "cal")
        t, (fb, op, on) = read_wave(d, 3)
        zc = crossings(t, op - on, 0.0)
        zc = zc[zc > CAL_FROM]
        if len(zc) < 20:
            raise SystemExit(f"calibration run {d}: the tank does not oscillate ({len(zc)} cycles)")
        f = (len(zc) - 1) / (zc[-1] - zc[0])
        fbe = crossings(t, fb, vdd / 2)
        fbe = fbe[fbe > T_RST]
        print(f"# calibration {d.name}: band {bd}, vtune {v:.5f} V: {f / 1e9:.6f} GHz", flush=True)
        # the second fb edge after div16's reset: the first period after the reset is short by a few hundred ps
        # (doc/failures/lock-first-fb-period.md), so the first edge is not on the grid of the later ones
        if len(fbe) < 2:
            return v, f, None, None
        r10 = crossings(t, fb, 0.1 * vdd)
        r90 = crossings(t, fb, 0.9 * vdd)
        rise = r90[r90 > fbe[1]][0] - r10[r10 < fbe[1]][-1]
        return v, f, fbe[1], rise

    def round_(bd, vs):
        with ThreadPoolExecutor(max_workers=len(vs)) as pool:
            return list(pool.map(lambda v: measure(bd, v), vs))

    # the band whose frequency at vdd/2 is nearest the target (the band search's rule), with three vtune
    # points of it run side by side
    lo, hi = 0.4, vdd - 0.4
    tried = {}
    while band not in tried:
        tried[band] = round_(band, [lo + 0.1, vdd / 2, hi - 0.1])
        shift = int(round((tried[band][1][1] - F_VCO) / BAND_STEP_HZ))
        if shift == 0 or not 0 <= band + shift <= 15:
            break
        band += shift
    band = min(tried, key=lambda b: abs(tried[b][1][1] - F_VCO))
    pts = tried[band]
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if not np.all(np.diff(f) > 0):
        raise SystemExit(f"calibration: f(vtune) is not rising in band {band}: {f}")
    poly = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots(poly - np.array([0, 0, F_VCO])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if 0.0 < r < vdd]
    if not roots:
        raise SystemExit("calibration: no vtune in the supply gives 3.2 GHz")
    vt = min(roots, key=lambda r: abs(r - vdd / 2))
    last = None
    for _ in range(4):
        last = measure(band, vt)
        if abs(last[1] - F_VCO) < CAL_TOL_HZ:
            break
        k = np.polyval(np.polyder(poly), vt)
        vt = vt + (F_VCO - last[1]) / k
    if abs(last[1] - F_VCO) >= CAL_TOL_HZ:
        raise SystemExit(f"calibration did not reach 30 kHz: {abs(last[1] - F_VCO) / 1e3:.1f} kHz")
    kvco = float(np.polyval(np.polyder(poly), vt))
    if last[2] is None:
        raise SystemExit("calibration: no second fb edge after div16's reset was released")
    return band, vt, last[1], kvco, last[2], last[3]


def behavioural_settle(c, behav, c1_node, vtune, kvco, fb_rise, folder, t_settle=0.6e-6):
    """pfd + cp + lpf on transistors, a phase integrator for the oscillator and dividers; returns the settled
    fb-minus-ref offset (s)."""
    vdd = c["vdd"]
    code = bits(CODE, 5)
    td = 5e-9
    deck = f"""* lock bench: behavioural settle, {c['name']}
{sl.header_text(c)}{cells(behav)}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {td} 20p 20p 4.98n 10n)
Vcpen cp_en 0 {vdd}
Vhold hold 0 0
Venb en_bias 0 {vdd}
{chr(10).join(f'Vi{4 - i} icp{4 - i} 0 {vdd * code[i]}' for i in range(5))}
xbias en_bias ib_vco ib_cp ib_div vdd 0 bias
Rlv ib_vco 0 10k
Rld ib_div 0 5k
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold cp_en ib_cp vtune vt_hi vt_lo vdd 0 cp
xlpf vtune 0 lpf
* the oscillator's own capacitance on vtune (the architecture's 0.3 pF)
Cvco vtune 0 0.3p
* oscillator and dividers: excess phase in VCO cycles, d(phx)/dt = KVCO (vtune - v_lock); volts = cycles
Bphx 0 phx I = {kvco:.6e}*(v(vtune)-{vtune:.6f})*1e-9
Cphx phx 0 1e-9
Rphx phx 0 1e12
Bfb fbs 0 V = {vdd}*(1+tanh(100*sin(2*pi*({F_REF}*(time-{td}) + v(phx)/{N_DIV}))))/2
* fb's edge: the rise time fb has in the transistor loop (10-90% = 2.2 RC into fb's route and the pfd's input)
Rfb fbs fb {max(fb_rise / (2.2 * 24e-15), 1.0):.1f}
Cfb fb 0 20f
Cw up 0 5f
Cw2 dn 0 5f
.ic v(phx)=0 v(vtune)={vtune:.6f} v(xlpf.{c1_node})={vtune:.6f}
.option method=trap klu
.control
set num_threads=1
tran 2p {t_settle:.4e} 0 20p
wrdata wave.txt v(ref) v(fb) v(vtune)
.endc
.end
"""
    sl.run(deck, Path(folder) / "settle", "settle")
    t, (ref, fb, vt) = read_wave(Path(folder) / "settle", 3)
    re_ = crossings(t, ref, vdd / 2)
    fe = crossings(t, fb, vdd / 2)
    off = np.array([fe[np.argmin(abs(fe - r))] - r for r in re_[-11:-1]])
    print(f"# behavioural settle: offset {off.mean() * 1e12:.2f} ps, drift over ten cycles "
          f"{(off[-1] - off[0]) * 1e12:.2f} ps, vtune {vt[-1]:.4f} V", flush=True)
    return float(off.mean())


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--behav", default="", help="blocks to take as behavioural stand-ins (development only)")
    ap.add_argument("--band", type=int, default=7, help="the band the calibration starts from")
    ap.add_argument("--tag", default="", help="a suffix for the run folder, so that runs can go side by side")
    args = ap.parse_args()
    behav = [b for b in args.behav.split(",") if b]
    c = sl.corner()
    vdd = c["vdd"]
    start = time.time()
    folder = sl.run_folder(f"lock-{c['name']}{'-' + args.tag if args.tag else ''}")
    c1_node = lpf_c1_node(behav)

    band, vt, f_cal, kvco, t_fb2, fb_rise = calibrate(c, behav, args.band, folder)
    off = behavioural_settle(c, behav, c1_node, vt, kvco, fb_rise, folder)

    # the reference's first edge pairs with fb's first (short-period) edge and only resets the detector: the pump
    # is enabled 1 ns after it, and the cycles counted start at the second edge, placed on fb's second edge less
    # the settled offset
    t_ref1 = t_fb2 - off
    d = Path(folder) / "loop"
    figs = sl.run(loop_deck(c, behav, band, vt, c1_node, t_ref1, t_ref1 - 9e-9), d, "loop")
    if "settle_k" not in figs or "settled" not in figs:
        raise SystemExit("the loop run printed no settle_k / settled")
    k0 = int(figs["settle_k"])
    t, (ref, fb, ph0, idd, vtl) = read_wave(d, 5)
    re_ = crossings(t, ref, vdd / 2)
    re_ = re_[re_ > t_ref1 - 1e-9]          # the counted edges: the first only reset the detector
    fe = crossings(t, fb, vdd / 2)
    if k0 + MEASURED >= len(re_):
        raise SystemExit(f"the loop run ended before the ten measured cycles ({len(re_)} reference edges)")
    offs = np.array([fe[np.argmin(abs(fe - r))] - r for r in re_])
    w0, w1 = re_[k0], re_[k0 + MEASURED]
    fb_offset = np.max(np.abs(offs[k0:k0 + MEASURED]))
    p0 = crossings(t, ph0, vdd / 2)
    p0 = p0[(p0 >= w0 - 1e-12) & (p0 < w1 - 1e-12)]
    if len(p0) < 16 * MEASURED - 1:
        raise SystemExit(f"ph0 has {len(p0)} rising edges in the ten measured cycles, not 160")
    n = np.round((p0 - p0[0]) / T_OUT)
    tie = p0 - (w0 + n * T_OUT)
    dj = tie.max() - tie.min()
    ppm = ((len(p0) - 1) / (p0[-1] - p0[0]) * T_OUT - 1) * 1e6
    sel = (t >= w0) & (t <= w1)
    p_mw = -np.trapezoid(idd[sel], t[sel]) / (w1 - w0) * vdd * 1e3
    print(f"# per-cycle fb - ref offsets (ps): {np.round(offs * 1e12, 2).tolist()}")
    print(f"band = {band}")
    print(f"vtune_v = {vt:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cal_error_khz = {(f_cal - F_VCO) / 1e3:.2f}")
    print(f"static_offset_ps = {off * 1e12:.2f}")
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    print(f"settle_cycles = {k0}")
    print(f"settled = {int(figs['settled'])}")
    print(f"fb_offset_ps = {fb_offset * 1e12:.2f}")
    print(f"dj_pp_ps = {dj * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.2f}")
    print(f"power_mw = {p_mw:.3f}")
    print(f"run_seconds = {time.time() - start:.0f}")


if __name__ == "__main__":
    main()
