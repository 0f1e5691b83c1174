"""Block measurements for the model bench (benches/model_bench.py): each a short ngspice run of this corner.

    pump(c, code, folder)          bias + cp (DC: up alone, dn alone, both, at 0.4 V, vdd/2, vdd - 0.4 V), the
                                   pump's .noise with up and dn on, pfd driving a cp (reset pulse, transient),
                                   lpf alone (AC: R1, C1, C2)
    dividers(c, f0, vpk, cm, folder)  bias + divbuf + div16 driven by a tank-like differential sine: delays from
                                   the tank's rising zero crossing to fbclk and on to fb
    cvtune(c, bands, sb, folder)   the vco's capacitance on vtune: AC at 1 MHz at the balanced operating point
                                   (tail on, tank not oscillating), as benches/blocks/vco_cvtune.py, per band at
                                   0.4 V, vdd/2 and vdd - 0.4 V

Each raises RuntimeError when a run fails, a figure is missing, or a block is dead.
"""
import math
import re
from pathlib import Path

import numpy as np

import spicelib as sl
import isf

ROOT = sl.ROOT


def bits(value, n):
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


def _figs(log, names):
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{n}\s*=\s*({sl.NUM})", log, re.M | re.I)
        if not m:
            raise RuntimeError(f"figure {n} missing from the run's log")
        out[n] = float(m[-1])
    return out


# ---- pump, detector, filter --------------------------------------------------------------------------------

PFD_T = 10e-9
PFD_SKEW = [0.0, 0.0, 1e-9, -1e-9]     # fb - ref of each cycle: aligned twice, fb late (up wins), fb early


def pump_deck(c, code):
    vdd = c["vdd"]
    cb = bits(code, 5)
    pts = [0.4, vdd / 2, vdd - 0.4]
    d = [f"* model bench: pump, detector and filter, {c['name']}", sl.header_text(c),
         sl.cells_text(["bias", "pfd", "cp", "lpf"]), f"""
Vdd vdd 0 {vdd}
Xbias vdd ib_vco ib_cp ib_div vdd 0 bias
* the vco's and divbuf's bias inputs are diode-connected nfets; resistors hold those outputs near 0.6 V
Rlv ib_vco 0 12k
Rld ib_div 0 6k
""" + "\n".join(f"Vc{4 - i} icp{4 - i} 0 {vdd * cb[i]}" for i in range(5)) + f"""
* pump with its switches driven by sources; Vo reads its current into vtune (positive: charge into vtune)
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 0
Ven en 0 {vdd}
Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ib_cp cpo vth vtl vdd 0 cp
Vo cpo vt 0
Vvt vt 0 dc {vdd / 2:.4f} ac 1
Hcp hcp 0 Vo 1
""" + filter_elements(vdd) + """.option method=trap
.control
option numdgt=8
"""]
    # first (plot names count across analyses: this one's spectrum is noise1): .noise of the pump's output
    # current with up and dn on, at vdd/2 (default solver)
    ctl = [f"alter vup dc = {vdd}", "alter vupb dc = 0", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
           "noise v(hcp) vvt dec 2 1e4 1e9", "setplot noise1", "wrdata cpnoise.txt onoise_spectrum"]
    for i, v in enumerate(pts):
        ctl.append(f"alter vvt dc = {v:.4f}")
        for name, (u, dn) in (("up", (1, 0)), ("dn", (0, 1)), ("both", (1, 1))):
            ctl += [f"alter vup dc = {u * vdd}", f"alter vupb dc = {(1 - u) * vdd}",
                    f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}", "op",
                    f"let i_{name}{i} = i(vo)", f"print i_{name}{i}"]
    ctl += filter_control()
    return "\n".join(d) + "\n".join(ctl) + "\n.endc\n.end\n", pts


def filter_elements(vdd):
    return f"""* filter alone, driven by its own source: Y(f) = -i(Vl)
Xlpf vl 0 lpf
Vl vl 0 dc {vdd / 2:.4f} ac 1
"""


def filter_control():
    """The filter's admittance at 1 kHz and 100 MHz."""
    ctl = []
    for k, f in enumerate((1e3, 1e8)):
        ctl += [f"ac lin 1 {f:.0e} {f:.0e}", f"let yre{k} = real(-i(vl))", f"let yim{k} = imag(-i(vl))",
                f"print yre{k} yim{k}"]
    return ctl


def filter_fit(v):
    """R1, C1, C2 from the admittance: Y = jw C2 + jw C1 / (1 + jw R1 C1); 1 kHz gives C1 + C2, 100 MHz gives
    1/R1 and C2."""
    w0, w1 = 2 * np.pi * 1e3, 2 * np.pi * 1e8
    ctot = v["yim0"] / w0
    c2 = v["yim1"] / w1
    r1 = 1 / v["yre1"]
    for _ in range(4):
        c1 = ctot - c2
        x = w1 * r1 * c1
        r1 = (x * x / (1 + x * x)) / v["yre1"]
        c2 = (v["yim1"] - w1 * c1 / (1 + x * x)) / w1
    if not (1e3 < r1 < 1e6 and 1e-12 < ctot - c2 < 1e-9 and 0 <= c2 < 1e-11):
        raise RuntimeError(f"filter fit out of range: R1 {r1:.4g}, C1 {ctot - c2:.4g}, C2 {c2:.4g}")
    return dict(r1_ohm=r1, c1_f=ctot - c2, c2_f=c2)


def filter_rc(c, folder):
    """lpf alone at this corner: R1, C1, C2 (the pump bench's loop-gain row)."""
    deck = (f"* lpf alone, {c['name']}\n{sl.header_text(c)}{sl.cells_text(['lpf'])}\n" + filter_elements(c["vdd"]) +
            ".control\noption numdgt=8\n" + "\n".join(filter_control()) + "\n.endc\n.end\n")
    sl.run(deck, folder, "lpf", timeout=300)
    return filter_fit(_figs((Path(folder) / "lpf.log").read_text(), ["yre0", "yim0", "yre1", "yim1"]))


def pfd_deck(c, code):
    """The detector driving a pump (its own ideal 6.25 uA bias, vtune held at vdd/2) as in the loop, up/dn wires
    5 fF; ref and fb ideal clocks with 40 ps edges, fb - ref of each cycle in PFD_SKEW."""
    vdd = c["vdd"]
    cb = bits(code, 5)
    return f"""* model bench: detector reset pulse, {c['name']}
{sl.header_text(c)}{sl.cells_text(["pfd", "cp"])}
Vdd vdd 0 {vdd}
""" + "\n".join(f"Vc{4 - i} icp{4 - i} 0 {vdd * cb[i]}" for i in range(5)) + f"""
Vref ref 0 {pwl_clock([2e-9 + k * PFD_T for k in range(len(PFD_SKEW))], vdd)}
Vfb fb 0 {pwl_clock([2e-9 + k * PFD_T + s for k, s in enumerate(PFD_SKEW)], vdd)}
Xpfd ref fb 0 pu pub pd pdb vdd 0 pfd
Cwu pu 0 5f
Cwub pub 0 5f
Cwd pd 0 5f
Cwdb pdb 0 5f
Ven en 0 {vdd}
Iib2 vdd ib2 6.25u
Xcp2 pu pub pd pdb icp4 icp3 icp2 icp1 icp0 0 en ib2 vt2 vth2 vtl2 vdd 0 cp
Vvt2 vt2 0 {vdd / 2:.4f}
.option method=trap
.control
save v(ref) v(fb) v(pu) v(pd)
tran 2p {2e-9 + len(PFD_SKEW) * PFD_T:.4e} 0 4p
wrdata pfd.txt v(ref) v(fb) v(pu) v(pd)
.endc
.end
"""


def pwl_clock(edges, vdd, high=3e-9, tr=40e-12):
    pts = ["0 0"]
    for t in edges:
        pts.append(f"{t:.6e} 0 {t + tr:.6e} {vdd} {t + high:.6e} {vdd} {t + high + tr:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def pulses(t, v, level):
    """(rise, fall) times of the pulses of v above level."""
    r = isf.crossings(t, v, level, True)
    f = isf.crossings(t, v, level, False)
    out = []
    for a in r:
        b = f[f > a]
        if len(b):
            out.append((a, b[0]))
    return out


def pump(c, code, folder):
    folder = Path(folder)
    deck, pts = pump_deck(c, code)
    sl.run(deck, folder, "pump", timeout=900)
    log = (folder / "pump.log").read_text()
    names = [f"i_{n}{i}" for i in range(3) for n in ("up", "dn", "both")] + ["yre0", "yim0", "yre1", "yim1"]
    v = _figs(log, names)
    vdd = c["vdd"]
    out = dict(code=code, vpoints=pts, i_up=[], i_dn=[], i_net=[], mismatch=[])
    for i in range(3):
        iu, idn = v[f"i_up{i}"], -v[f"i_dn{i}"]
        if iu < 0.5 * code * 6.25e-6 or idn < 0.5 * code * 6.25e-6:
            raise RuntimeError(f"pump dead or reversed at vtune {pts[i]:.2f} V: up {iu * 1e6:.1f} uA, "
                               f"dn {idn * 1e6:.1f} uA (code {code})")
        icp = (iu + idn) / 2
        out["i_up"].append(iu)
        out["i_dn"].append(idn)
        out["i_net"].append(v[f"i_both{i}"])
        # fractional up-minus-down mismatch while both are on (the state of every lock cycle's reset pulse)
        out["mismatch"].append(v[f"i_both{i}"] / icp)
    out["icp_a"] = (out["i_up"][1] + out["i_dn"][1]) / 2
    out["icp_unit_a"] = out["icp_a"] / code
    # the pump's noise current with up and dn on: white level plus flicker, as the equivalent white density
    # over 10 kHz .. 3 MHz (the loop passes the pump's noise up to its bandwidth)
    a = np.loadtxt(folder / "cpnoise.txt")
    f, s = a[:, 0], a[:, 1] ** 2
    sw, kf = isf.white_fit(f, s, 1e4, 1e9)
    out["cp_white_a2_hz"] = sw
    out["cp_flicker_a2"] = kf
    out["cp_in2_a2_hz"] = sw + kf * np.log(3e6 / 1e4) / (3e6 - 1e4)
    out.update(filter_fit(v))
    # detector: up and dn pulses of each cycle
    sl.run(pfd_deck(c, code), folder, "pfd", timeout=900)
    a = np.loadtxt(folder / "pfd.txt")
    t, vu, vd = a[:, 0], a[:, 5], a[:, 7]
    pu, pd = pulses(t, vu, vdd / 2), pulses(t, vd, vdd / 2)
    wu, wd = [], []
    for k, skew in enumerate(PFD_SKEW):
        t0 = 2e-9 + k * PFD_T - PFD_T / 2
        u = [b - a_ for a_, b in pu if t0 <= a_ < t0 + PFD_T]
        dn = [b - a_ for a_, b in pd if t0 <= a_ < t0 + PFD_T]
        if len(u) != 1 or len(dn) != 1:
            raise RuntimeError(f"pfd cycle {k}: {len(u)} up and {len(dn)} dn pulses (one each expected)")
        wu.append(u[0])
        wd.append(dn[0])
    reset = float(np.mean(wu[:2] + wd[:2]))
    # fb late by 1 ns: up must outlast dn by about 1 ns; fb early: dn by about 1 ns
    if not (0.7e-9 < wu[2] - wd[2] < 1.3e-9 and 0.7e-9 < wd[3] - wu[3] < 1.3e-9):
        raise RuntimeError(f"pfd: up - dn widths {1e12 * (wu[2] - wd[2]):.0f} ps (fb 1 ns late) and "
                           f"{1e12 * (wu[3] - wd[3]):.0f} ps (fb 1 ns early): not a detector")
    out.update(pfd_reset_s=reset, pfd_up_aligned_s=float(np.mean(wu[:2])), pfd_dn_aligned_s=float(np.mean(wd[:2])))
    if not 20e-12 < reset < 1e-9:
        raise RuntimeError(f"pfd reset pulse {reset * 1e12:.0f} ps out of range")
    return out


# ---- dividers ----------------------------------------------------------------------------------------------

DIV_MAIN = 26e-9         # steady running at f0: fbclk's offset and two fb periods
DIV_D0_FROM = 18e-9      # fbclk's offset read from here (divbuf's AC-coupled input settles for about 15 ns)
DIV_SLOW_SETTLE = 2.5e-9 # at f0/2: settle, then read the offset over the rest
DIV_STOP = DIV_MAIN + 7.5e-9
DIV_STEP = 4e-12
DIV_T0 = 0.2e-9
DIV_COUNT_FROM = 8e-9    # fbclk's edges counted from here to DIV_MAIN (the other readings start at DIV_T0 + 3 ns): at
                         # ss, 1.71 V, -40 C the divide-by-2 takes about 3.6 ns to start from a 0.66 V swing
                         # (doc/failures/modelbench-divider-start.md)


def slow_time(f0):
    """The first rising crossing after DIV_MAIN: the sine runs at f0/2 from here."""
    T = 1 / f0
    return DIV_T0 + math.ceil((DIV_MAIN - DIV_T0) / T) * T


def dividers_deck(c, f0, vpk, cm):
    vdd = c["vdd"]
    a = vpk / 2
    t1 = slow_time(f0)
    return f"""* model bench: divbuf + div16 from a tank-like source, {c['name']}
{sl.header_text(c)}{sl.cells_text(["bias", "divbuf", "div16"])}
Vdd vdd 0 {vdd}
Xbias vdd ib_vco ib_cp ib_div vdd 0 bias
Rlv ib_vco 0 12k
Rlc ib_cp 0 100k
* the tank: a differential sine of the measured frequency f0, differential peak and common mode, with its rising
* zero crossings at DIV_T0 + k T; from t1 (a rising crossing) on, at f0/2, phase-continuous
Bp outp 0 v = {cm:.4f} + {a:.4f} * sin(2 * pi * {f0:.6e} * (time - {DIV_T0:.4e} - 0.5 * max(time - {t1:.6e}, 0)))
Bn outn 0 v = {cm:.4f} - {a:.4f} * sin(2 * pi * {f0:.6e} * (time - {DIV_T0:.4e} - 0.5 * max(time - {t1:.6e}, 0)))
Xdivbuf outp outn ph0 ph90 ph180 ph270 fbclk vdd ib_div vdd 0 divbuf
Xdiv16 fbclk vdd fb vdd 0 div16
* routes (spice/pll.spice) and the PHY's 40 fF on each phase
Cw_fb fb 0 20f
Cw_fbclk fbclk 0 15f
Cw_ibdiv ib_div 0 15f
Cw_outp outp 0 22f
Cw_outn outn 0 22f
""" + "".join(f"Cw_ph{p} ph{p} 0 50f\n" for p in (0, 90, 180, 270)) + f""".option method=trap klu
.control
set wr_singlescale
option numdgt=12
save v(fbclk) v(fb) v(ph0)
tran {DIV_STEP} {DIV_STOP} 0 {DIV_STEP}
wrdata div.txt v(fbclk) v(fb) v(ph0)
.endc
.end
"""


def dividers(c, f0, vpk, cm, folder):
    """Delays (s) of the dividers, from a tank-like sine (rising zero crossings at DIV_T0 + k T):
      divbuf: tank rising zero crossing -> fbclk rising edge, d = d0 + k T. d0 (0 <= d0 < T) is the circular mean
              of fbclk's rising edges' offset from the crossings in settled running at f0; the whole periods k
              come from the same offset at f0/2 (T' = 2 T, so latencies up to 625 ps are read whole), run on in
              the same transient: k = round((d_half - d0) / T) (the latency moves little with the clock's slope);
      div16:  fbclk rising -> fb rising (the latest fbclk edge before it; fbclk's period is 625 ps).
    Raises when a divider is dead or miscounts (fbclk edges against f0/2, fb periods against 32 tank cycles)."""
    folder = Path(folder)
    sl.run(dividers_deck(c, f0, vpk, cm), folder, "div", timeout=900)
    a = np.loadtxt(folder / "div.txt")
    t, fbclk, fb, ph0 = a[:, 0], a[:, 1], a[:, 2], a[:, 3]
    vdd = c["vdd"]
    T = 1 / f0
    t_from, t1 = DIV_T0 + 3e-9, slow_time(f0)
    ec_all = isf.crossings(t, fbclk, vdd / 2)
    ec = ec_all[(ec_all > t_from) & (ec_all < DIV_MAIN)]
    ef = isf.crossings(t, fb, vdd / 2)
    ef = ef[(ef > t_from) & (ef < DIV_MAIN)]
    n_count = int(np.sum(ec > DIV_COUNT_FROM))
    n_expect = (DIV_MAIN - DIV_COUNT_FROM) * f0 / 2
    if n_count < 0.9 * n_expect or n_count > 1.1 * n_expect + 1:
        raise RuntimeError(f"divbuf dead or miscounting: {n_count} fbclk edges from {DIV_COUNT_FROM * 1e9:g} ns, "
                           f"{n_expect:.0f} expected")
    sw = ph0[(t > t_from) & (t < DIV_MAIN)]
    if sw.max() - sw.min() < 0.8 * vdd:
        raise RuntimeError(f"divbuf's ph0 swings {sw.max() - sw.min():.2f} V only")
    if len(ef) < 2:
        raise RuntimeError(f"div16 dead: {len(ef)} fb edges in {DIV_MAIN * 1e9:.0f} ns")
    per = np.diff(ef)
    if np.any(np.abs(per * f0 - 32) > 0.5):
        raise RuntimeError(f"div16 miscounts: fb periods {per * f0} tank cycles")

    def offset(edges, t_ref0, period):
        ang = 2 * np.pi * (edges - t_ref0) / period
        return (np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi)) * period / (2 * np.pi)

    d0 = offset(ec[ec > DIV_D0_FROM], DIV_T0, T)
    slow = ec_all[ec_all > t1 + DIV_SLOW_SETTLE]
    if len(slow) < 2 or np.any(np.abs(np.diff(slow) * f0 / 4 - 1) > 0.1):
        raise RuntimeError(f"divbuf at f0/2: fbclk edges {np.diff(slow) * 1e12} ps apart, {4e12 / f0:.0f} expected")
    d_half = offset(slow, t1, 2 * T)
    d_buf = d0 + T * round((d_half - d0) / T)
    d16 = []
    for e in ef:
        prev = ec[ec < e]
        if len(prev):
            d16.append(e - prev[-1])
    if not d16:
        raise RuntimeError("no fbclk edge before an fb edge")
    d_16 = float(np.mean(d16))
    return dict(divbuf_delay_s=float(d_buf), div16_delay_s=d_16, div_delay_s=float(d_buf) + d_16,
                divbuf_delay_half_s=float(d_half), fb_edges=len(ef), fbclk_edges=len(ec))


# ---- the vco's capacitance on vtune ------------------------------------------------------------------------

def cvtune(c, bands, sb, folder):
    """{band: [C at 0.4 V, vdd/2, vdd - 0.4 V] (F)} at the balanced operating point, AC at 1 MHz."""
    folder = Path(folder)
    vdd = c["vdd"]
    pts = [0.4, vdd / 2, vdd - 0.4]
    d = [f"* model bench: the vco's capacitance on vtune, {c['name']}", sl.header_text(c),
         sl.cells_text(["bias", "vco"]), f".include {ROOT / 'spice' / 'coil.spice'}",
         isf.tank_body(drop=("xdivbuf", "xdiv16", "xlpf")), isf.STANDIN,
         isf.statics(c, bands[0], sb, vdd / 2).replace(f"Vtune vtune 0 {vdd / 2:.5f}",
                                                      f"Vtune vtune 0 dc {vdd / 2:.5f} ac 1"),
         ".option method=trap", ".control", "option numdgt=8"]
    for band in bands:
        b = bits(band, 4)
        d += [f"alter vb{3 - i} dc = {vdd * b[i]}" for i in range(4)]
        for i, v in enumerate(pts):
            d += [f"alter vtune dc = {v:.4f}", "ac lin 1 1e6 1e6",
                  f"let cv_{band}_{i} = imag(-i(vtune))/(2*pi*1e6)", f"print cv_{band}_{i}"]
    d += [".endc", ".end"]
    sl.run("\n".join(d) + "\n", folder, "cvtune", timeout=900)
    log = (folder / "cvtune.log").read_text()
    out = {}
    for band in bands:
        v = _figs(log, [f"cv_{band}_{i}" for i in range(3)])
        cs = [v[f"cv_{band}_{i}"] for i in range(3)]
        if any(not 0 < x < 5e-12 for x in cs):
            raise RuntimeError(f"band {band}: vtune capacitance {cs} out of range")
        out[band] = cs
    return out
