"""cp block bench at one corner ($CORNER, default tt): the pump with an ideal 6.25 uA into ib.

One ngspice run (cp + lpf netlists), several analyses:
  - op at vtune = 0.4 V, vdd/2 and vdd - 0.4 V (0.4, 0.9, 1.4 V at tt; held by a source): UP and DN currents
    into vtune, mismatch in %; vdum_minus_vt is read in the DN-only state, where the whole UP current is
    pushed into the dummy (the two-stage dummy buffer holds it within a few mV of its designed offset);
  - codes 14 and 24 at vdd/2;
  - en = 0 leakage into vtune (up and dn asserted);
  - supply current (vdd pin only; the ideal ib source is on its own supply);
  - vtune's capacitance from the pump (AC at 1 MHz, filter disconnected);
  - PFD-like pulses (up and dn both high 200 ps every 10 ns): net charge a cycle at the three points;
  - hold: vtune released from 0.4 V and vdd - 0.4 V with the lpf on it, hold = 1, en = 0; settling to vdd/2;
  - window comparators: DC sweep of vtune with the pump disabled, trip points of vt_hi and vt_lo.
Prints `name = value` lines.  Bench-only ideal parts: sources, two switches, the ib current source.
With --step (design aid, its own run): the pump idle (code 18), vtune driven 0.4 -> vdd - 0.4 V in 10 ns at 20 ns
and back at 220 ns; how long the dummy node and the replica's mid node take to come within 10 mV of vtune (of the
level they settle to, over the last 10 ns before the next edge: the buffer's designed offset and the servo's static
error at that vtune) after each edge.
"""
import sys
from pathlib import Path

import numpy as np
import re

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402

def read_table(path):
    """wrdata columns (single scale), skipping a header line if there is one."""
    with open(path) as f:
        first = f.readline()
    skip = 0 if first.split() and first.split()[0].lstrip("-+").replace(".", "").replace("e", "").replace("-", "").isdigit() else 1
    a = np.loadtxt(path, skiprows=skip)
    return [a[:, i] for i in range(a.shape[1])]


SCAN = "--scan" in sys.argv  # design aid: more vtune points in the --quick mode
QUICK = "--quick" in sys.argv


def main():
    c = spicelib.corner()
    vdd = c["vdd"]
    folder = spicelib.run_folder(f"cp-check-{c['name']}")
    # the tuning window's ends and middle at this corner: 0.4, vdd/2, vdd - 0.4 (0.4, 0.9, 1.4 V at tt)
    vpts = [0.4, round(vdd / 2, 3), round(vdd - 0.4, 3)]
    if SCAN:
        vpts = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.1, 1.3, round(vdd - 0.4, 3)]

    def dig(name, level, pulse=False):
        """alter line for a PFD-like source: constant level (0/1) or a 200 ps pulse every 10 ns."""
        hi, lo = (vdd, 0.0) if level else (0.0, vdd)
        if pulse:
            return f"alter @{name}[pulse] = [ {lo} {hi} 1n 20p 20p 180p 10n ]"
        v = hi if level else 0.0
        return f"alter @{name}[pulse] = [ {v} {v} 0 20p 20p 1n 2n ]"

    def state(up, dn, en=1, hold=0, pulse=False):
        up_l = [dig("Vup", up, pulse), dig("Vupb", 0 if pulse else (1 - up), False)]
        if pulse:  # complementary pulse on the bar input
            up_l[1] = f"alter @Vupb[pulse] = [ {vdd} 0 1n 20p 20p 180p 10n ]"
        dn_l = [dig("Vdn", dn, pulse), dig("Vdnb", 0 if pulse else (1 - dn), False)]
        if pulse:
            dn_l[1] = f"alter @Vdnb[pulse] = [ {vdd} 0 1n 20p 20p 180p 10n ]"
        return up_l + dn_l + [f"alter Ven dc={en * vdd}", dig("Vhold", hold)]

    def code(k):
        return [f"alter Vc{b} dc={vdd if (k >> b) & 1 else 0}" for b in range(5)]

    net = f"""* cp check at {c['name']}
{spicelib.header_text()}{spicelib.cells_text(['cp', 'lpf'])}
.option method=trap
Vdd vdd 0 {{vdd}}
Vdi vddi 0 {{vdd}}
Iib vddi ib 6.25u
Vup up 0 pulse(0 0 0 20p 20p 1n 2n)
Vupb upb 0 pulse(0 0 0 20p 20p 1n 2n)
Vdn dn 0 pulse(0 0 0 20p 20p 1n 2n)
Vdnb dnb 0 pulse(0 0 0 20p 20p 1n 2n)
Vhold hold 0 pulse(0 0 0 20p 20p 1n 2n)
Ven en 0 {{vdd}}
Vc4 icp4 0 {{vdd}}
Vc3 icp3 0 0
Vc2 icp2 0 0
Vc1 icp1 0 {{vdd}}
Vc0 icp0 0 0
Vt vts 0 dc 0.9 ac 1
Vcs vcs 0 pwl(0 1 1 1)
Vcf vcf 0 dc 0
Svt vts vtune vcs 0 swm
Rt vts vtune 1e12
Sf vtune lfv vcf 0 swm
.model swm sw vt=0.5 vh=0 ron=0.01 roff=1e12
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ib vtune vt_hi vt_lo vdd 0 cp
xf lfv 0 lpf
"""
    ctl = [".control", "set wr_singlescale"]
    ctl += code(18)
    for i, v in enumerate(vpts):
        ctl += [f"alter Vt dc={v}"] + state(1, 0) + ["op", f"let iup{i} = i(vt)", f"print iup{i}"]
        ctl += state(0, 1) + ["op", f"let idn{i} = -i(vt)", f"print idn{i}",
                              f"let vbp{i} = v(xcp.vbp)", f"let vmid{i} = v(xcp.mid)",
                              f"let vdum{i} = v(xcp.dum)", f"print vbp{i} vmid{i} vdum{i}", f"let vsp{i} = v(xcp.sp)", f"let vsn{i} = v(xcp.sn)", f"print vsp{i} vsn{i}"]
    ctl += [f"alter Vt dc={vpts[1]}"]
    for k in (14, 24):
        ctl += code(k) + state(1, 0) + ["op", f"let iup_c{k} = i(vt)", f"print iup_c{k}"]
        ctl += state(0, 1) + ["op", f"let idn_c{k} = -i(vt)", f"print idn_c{k}"]
    ctl += code(18)
    for i, v in enumerate(vpts):
        ctl += [f"alter Vt dc={v}"] + state(1, 0, en=0) + ["op", f"let ileak_up{i} = i(vt)", f"print ileak_up{i}"]
        ctl += state(0, 1, en=0) + ["op", f"let ileak_dn{i} = i(vt)", f"print ileak_dn{i}"]
    ctl += [f"alter Vt dc={vpts[1]}"] + state(0, 0) + ["op", "let idd = -i(vdd)", "let vib = v(ib)",
                                                 "print idd vib"]
    if "--step" in sys.argv:
        step(c, folder, net, code, state)
        return
    if QUICK:
        ctl += [".endc", ".end"]
        print(spicelib.run(net + "\n".join(ctl) + "\n", folder, "cpq"))
        return
    if "--pulse" in sys.argv:  # design aid: only the AC and pulse parts
        ctl = [".control", "set wr_singlescale"] + code(18) + [f"alter Vt dc={vpts[1]}"] + state(0, 0)
    ctl += ["alter Vt ac=1", "alter rt resistance=0.01", "ac lin 1 1e6 1e6",
            "let ccp = imag(-i(vt))/(2*pi*1e6)", "print ccp", "alter rt resistance=1e12"]
    for i, v in enumerate(vpts):
        ctl += [f"alter Vt dc={v}"] + state(1, 1, pulse=True)
        ctl += ["tran 20p 61n", f"meas tran qnet{i} integ i(vt) from=30n to=60n",
                f"meas tran iddavg{i} avg i(vdd) from=30n to=60n",
                f"wrdata pulse{i}.txt i(vt) v(xcp.dum) v(xcp.mid)"]
    if "--pulse" in sys.argv:
        ctl += [".endc", ".end"]
        print(spicelib.run(net + "\n".join(ctl) + "\n", folder, "cpp"))
        return
    ctl += ["alter vcf dc=1", "alter @Vcs[pwl] = [ 0 1 1n 1 1.01n 0 20u 0 ]"]
    for i, v in enumerate((0.4, round(vdd - 0.4, 3))):
        # en = 0 as in the band search: hold with en = 1 is the calibration level, vdd/2 - code x ib x 5 kOhm
        ctl += [f"alter Vt dc={v}"] + state(0, 0, en=0)
        ctl += [f"alter @Vhold[pulse] = [ 0 {vdd} 1n 50p 50p 1 2 ]", "tran 10n 8u 0 10n",
                f"wrdata hold{i}.txt v(vtune)"]
    ctl += ["alter vcf dc=0", "alter @Vcs[pwl] = [ 0 1 1 1 ]", "alter @Vhold[pulse] = [ 0 0 0 20p 20p 1n 2n ]"]
    ctl += state(0, 0, en=0) + ["dc Vt 0.1 1.7 0.002", "wrdata cmp.txt v(vt_hi) v(vt_lo)"]
    ctl += [".endc", ".end"]
    deck = net + "\n".join(ctl) + "\n"
    if "--reparse" in sys.argv:  # re-read the last run's log and tables (no new simulation)
        vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(
            rf"^\s*([A-Za-z_]\w*)\s*=\s*({spicelib.NUM})", (folder / "cp.log").read_text(), re.M)}
    else:
        vals = spicelib.run(deck, folder, "cp")

    out = {}
    for i, v in enumerate(vpts):
        iu, idn = vals[f"iup{i}"], vals[f"idn{i}"]
        out[f"iup_ua_{v}"] = iu * 1e6
        out[f"idn_ua_{v}"] = idn * 1e6
        out[f"mismatch_pct_{v}"] = 100 * (iu - idn) / ((iu + idn) / 2)
        out[f"vbp_{v}"] = vals[f"vbp{i}"]
        out[f"vmid_minus_vt_mv_{v}"] = 1e3 * (vals[f"vmid{i}"] - v)
        out[f"vdum_minus_vt_mv_{v}"] = 1e3 * (vals[f"vdum{i}"] - v)
    for k in (14, 24):
        iu, idn = vals[f"iup_c{k}"], vals[f"idn_c{k}"]
        out[f"iup_ua_code{k}"] = iu * 1e6
        out[f"idn_ua_code{k}"] = idn * 1e6
        out[f"mismatch_pct_code{k}"] = 100 * (iu - idn) / ((iu + idn) / 2)
    out["leak_en0_na_worst"] = 1e9 * max(abs(vals[f"ileak_{d}{i}"]) for d in ("up", "dn")
                                         for i in range(3))
    out["idd_ua"] = vals["idd"] * 1e6
    out["power_uw_static"] = vals["idd"] * vdd * 1e6
    out["ib_pin_v"] = vals["vib"]
    out["c_vtune_cp_ff"] = vals["ccp"] * 1e15
    icp = 18 * 6.25e-6
    for i, v in enumerate(vpts):
        q = vals[f"qnet{i}"] / 3
        out[f"qnet_fc_per_cycle_{v}"] = q * 1e15
        out[f"qnet_equiv_ps_{v}"] = q / icp * 1e12
        out[f"power_uw_pulsed_{v}"] = -vals[f"iddavg{i}"] * vdd * 1e6
        t, it, vd, vm = read_table(folder / f"pulse{i}.txt")
        sel = t > 30e-9
        out[f"dum_dev_mv_pk_{v}"] = 1e3 * np.max(np.abs(vd[sel] - v))
    for i, v in enumerate((0.4, round(vdd - 0.4, 3))):
        t, vt = read_table(folder / f"hold{i}.txt")
        err = np.abs(vt - vdd / 2)
        bad = np.where(err > 0.01)[0]
        ts = t[bad[-1]] - 1e-9 if len(bad) and bad[-1] < len(t) - 1 else float("nan")
        out[f"hold_settle_10mv_us_from_{v}"] = ts * 1e6
        out[f"hold_final_minus_half_mv_from_{v}"] = 1e3 * (vt[-1] - vdd / 2)
    vs, hi, lo = read_table(folder / "cmp.txt")
    for nm, y in (("vt_hi", hi), ("vt_lo", lo)):
        s = np.where(np.diff(np.sign(y - vdd / 2)) != 0)[0]
        if len(s) != 1:
            out[f"{nm}_trip_v"] = float("nan")
            out[f"{nm}_crossings"] = len(s)
        else:
            j = s[0]
            out[f"{nm}_trip_v"] = vs[j] + (vdd / 2 - y[j]) * (vs[j + 1] - vs[j]) / (y[j + 1] - y[j])
    out["vt_hi_target_v"] = vdd - 0.5
    out["vt_lo_target_v"] = 0.5
    print(f"corner = {c['name']}")
    for k, v in out.items():
        name = k.replace(".", "p")
        print(f"{name} = {v:.4g}")
    print(f"# run folder {folder}")


def step(c, folder, net, code, state):
    """vtune stepped by 1 V (0.4 <-> vdd - 0.4) with the pump idle: recovery of the dummy and the replica node."""
    vdd = c["vdd"]
    lo, hi = 0.4, round(vdd - 0.4, 3)
    deck = net.replace("Vt vts 0 dc 0.9 ac 1", f"Vt vts 0 pwl(0 {lo} 20n {lo} 30n {hi} 220n {hi} 230n {lo})")
    ctl = [".control", "set wr_singlescale"] + code(18) + state(0, 0)
    ctl += ["tran 0.1n 420n 0 0.5n", "wrdata step.txt v(vtune) v(xcp.dum) v(xcp.mid)", ".endc", ".end"]
    spicelib.run(deck + "\n".join(ctl) + "\n", folder, "step")
    t, vt, dum, mid = read_table(folder / "step.txt")
    print(f"corner = {c['name']}")
    for nm, x in (("dum", dum), ("mid", mid)):
        for edge, t0, t1 in (("rise", 30e-9, 220e-9), ("fall", 230e-9, 420e-9)):
            ref = np.mean((x - vt)[(t > t1 - 10e-9) & (t < t1)])   # the level it settles to (its static offset)
            w = (t > t0) & (t < t1)
            e = np.abs(x[w] - vt[w] - ref)
            bad = np.where(e > 0.01)[0]
            ts = t[w][bad[-1]] - t0 if len(bad) else 0.0
            print(f"{nm}_{edge}_peak_mv = {e.max() * 1e3:.1f}")
            print(f"{nm}_{edge}_within_10mv_ns = {ts * 1e9:.1f}" + ("" if len(bad) == 0 or bad[-1] < len(e) - 1
                                                                 else "  # not within 10 mV by the end"))
    print(f"# run folder {folder}")


if __name__ == "__main__":
    main()
