#!/usr/bin/env python3
"""Pump hold levels for the KVCO calibration

bias + cp + lpf with hold = 1 and the detector's reset levels on up/dn (up = dn = 0). At each of the corners tt,
slow and fast (their process, supply and resistor corner) and at -40, 27 and 125 C, for codes 8, 6 and 10:
vtune with en = 0 (level A, vdd/2) and en = 1 (level B, vdd/2 - dV), dV = A - B, the pump's current into vtune
at level B and the bias block's ib_cp. dV at code 8 must stay within 2 % of its tt 27 C value at every point.
A transient at each corner's own temperature, code 8, steps en 0 -> 1 -> 0 with each level held for
KCAL_SETTLE + W_KCAL reference cycles, as the calibration does: vtune's error against the level's operating point
at the end of the settling wait and averaged over the count window. One ngspice run a corner, two at once. Run folders: build/runs/cp-hold-level-CORNER.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402

CODES = (8, 6, 10)
TEMPS = (-40, 27, 125)
KCAL_CODE = 8
IB_NOM = 6.25e-6
R_HOLD = 5e3            # the hold divider's Thevenin resistance
TOL_PCT = 2.0
T_REF = 10e-9
KCAL_SETTLE, W_KCAL = 512, 8192
T_LEVEL = (KCAL_SETTLE + W_KCAL) * T_REF
T_ON = 1e-6
T_OFF = T_ON + T_LEVEL
T_STOP = T_OFF + T_LEVEL


def tag(t):
    return f"m{-t}" if t < 0 else str(t)


def deck(c):
    vdd = c["vdd"]
    lines = [f"* pump hold levels at {c['name']}", sl.header_text(c) + sl.cells_text(["bias", "cp", "lpf"]),
             ".option method=trap",
             f"Vdd vdd 0 {vdd}", f"Venb en_bias 0 {vdd}", f"Vhold hold 0 {vdd}",
             f"Ven en 0 dc 0 pulse(0 {vdd} {T_ON} 1n 1n {T_OFF - T_ON} 1)",
             "* detector held reset by hold",
             "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}"]
    lines += [f"Vi{b} icp{b} 0 {vdd * ((KCAL_CODE >> b) & 1)}" for b in range(5)]
    lines += ["xbias en_bias ib_vco ib_cp ib_div vdd 0 bias",
              "Rlv ib_vco 0 10k", "Rld ib_div 0 5k",
              "Vmib ib_cp ibc 0",
              "xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ibc vtcp vt_hi vt_lo vdd 0 cp",
              "Vm vtcp vtune 0",
              "xlpf vtune 0 lpf"]
    ctl = [".control", "set wr_singlescale"]
    for t in TEMPS:
        ctl.append(f"option temp={t}")
        for code in CODES:
            ctl += [f"alter Vi{b} dc={vdd * ((code >> b) & 1)}" for b in range(5)]
            s = f"_c{code}_{tag(t)}"
            ctl += ["alter Ven dc=0", "op", f"let va{s} = v(vtune)",
                    f"let rp{s} = (v(vdd) - v(xcp.hp)) / abs(@m.xcp.xmhp.msky130_fd_pr__pfet_01v8[id])",
                    f"let rn{s} = v(xcp.hn) / @m.xcp.xmhn.msky130_fd_pr__nfet_01v8[id]",
                    f"let rh1{s} = (v(xcp.hp) - v(vtune)) / abs(@m.xcp.xmhp.msky130_fd_pr__pfet_01v8[id])",
                    f"let rh2{s} = (v(vtune) - v(xcp.hn)) / @m.xcp.xmhn.msky130_fd_pr__nfet_01v8[id]",
                    f"print va{s} rp{s} rn{s} rh1{s} rh2{s}"]
            ctl += [f"alter Ven dc={vdd}", "op", f"let vb{s} = v(vtune)", f"let idn{s} = @m.xcp.xmda.msky130_fd_pr__nfet_01v8_lvt[id]",
                    f"let ibcp{s} = i(Vmib)", f"let dum{s} = v(xcp.dum) - v(vtune)",
                    f"let hi{s} = v(vt_hi)", f"let lo{s} = v(vt_lo)",
                    f"print vb{s} idn{s} ibcp{s} dum{s} hi{s} lo{s}"]
    # settling at the corner's own temperature, code 8 (the op above leaves en's dc value; the pulse drives tran)
    ctl += [f"option temp={c['temp']}"] + [f"alter Vi{b} dc={vdd * ((KCAL_CODE >> b) & 1)}" for b in range(5)]
    ctl += ["alter Ven dc=0", f"tran 10n {T_STOP} 0 20n", "wrdata settle.txt v(vtune)"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def window_errors(t, v, t0, target):
    """vtune minus target at t0 + KCAL_SETTLE cycles, and averaged over the W_KCAL window after it."""
    ts = t0 + KCAL_SETTLE * T_REF
    te = ts + W_KCAL * T_REF
    sel = (t >= ts) & (t <= te)
    if not sel.any() or t[-1] < te * (1 - 1e-9):
        raise RuntimeError("the transient does not cover the count window")
    resid = np.interp(ts, t, v) - target
    mean = np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]) - target
    return resid, mean


def run_corner(name):
    c = dict(sl.CORNERS[name])
    c["name"] = name
    folder = sl.run_folder(f"cp-hold-level-{name}")
    print(f"running {name}\n", end="", flush=True)
    vals = sl.run(deck(c), folder, "hold")
    own = tag(int(c["temp"]))
    for key in (f"va_c{KCAL_CODE}_{own}", f"vb_c{KCAL_CODE}_{own}"):
        if key not in vals:
            raise RuntimeError(f"{key} missing from {name}'s run")
    tt, vt = sl.read_wrdata(folder / "settle.txt")
    va, vb = vals[f"va_c{KCAL_CODE}_{own}"], vals[f"vb_c{KCAL_CODE}_{own}"]
    vals["resid_b"], vals["mean_b"] = window_errors(tt, vt, T_ON, vb)
    vals["resid_a"], vals["mean_a"] = window_errors(tt, vt, T_OFF, va)
    print(f"done {name}\n", end="", flush=True)
    return c, vals


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run_corner, ("tt", "slow", "fast")))
    nominal = None
    for c, v in results:
        if c["name"] == "tt":
            nominal = v[f"va_c{KCAL_CODE}_27"] - v[f"vb_c{KCAL_CODE}_27"]
    print(f"# dV nominal (tt, 27 C, code {KCAL_CODE}) = {nominal * 1e3:.2f} mV; "
          f"design value {KCAL_CODE} x 6.25 uA x 5 kOhm = {KCAL_CODE * IB_NOM * R_HOLD * 1e3:.1f} mV")
    print(f"dv_nominal_mv = {nominal * 1e3:.3f}")
    print("# corner vdd  temp code  vA V    vA-vdd/2 mV  vB V    dV mV   dV/nom-1 %  I_dn uA  I_dn/(code ib_cp)-1 %  "
          "ib_cp uA  R_th kOhm  Rp Ohm  Rn Ohm  RH kOhm  ib_cp x RH mV  dum-vt mV  flags V")
    worst = 0.0
    fails = []
    for c, v in results:
        for t in TEMPS:
            for code in CODES:
                s = f"_c{code}_{tag(t)}"
                for key in ("va", "vb", "idn", "ibcp", "dum", "hi", "lo", "rp", "rn", "rh1", "rh2"):
                    if key + s not in v:
                        raise RuntimeError(f"{key}{s} missing from {c['name']}'s run")
                va, vb, idn, ibcp = v["va" + s], v["vb" + s], v["idn" + s], v["ibcp" + s]
                rp, rn, rh = v["rp" + s], v["rn" + s], (v["rh1" + s] + v["rh2" + s]) / 2
                rth = 1 / (1 / (v["rh1" + s] + rp) + 1 / (v["rh2" + s] + rn))
                dv = va - vb
                dev = 100 * (dv / (nominal * code / KCAL_CODE) - 1)
                if code == KCAL_CODE:
                    worst = max(worst, dev, key=abs)
                    if abs(dev) > TOL_PCT:
                        fails.append(f"{c['name']} {t} C: dV {dv * 1e3:.2f} mV, {dev:+.2f} %")
                print(f"  {c['name']:6s} {c['vdd']:.2f} {t:4d} {code:4d}  {va:.4f}  {(va - c['vdd'] / 2) * 1e3:+7.2f}     "
                      f"{vb:.4f}  {dv * 1e3:7.2f}  {dev:+7.2f}     {idn * 1e6:7.3f}  {100 * (idn / (code * ibcp) - 1):+7.3f}"
                      f"                {ibcp * 1e6:6.4f}   {rth / 1e3:7.4f}  {rp:6.1f}  {rn:6.1f}  {rh / 1e3:7.4f}  "
                      f"{ibcp * rh * 1e3:8.4f}       {v['dum' + s] * 1e3:+6.2f}    {max(v['hi' + s], v['lo' + s]):.2f}")
                print(f"dv_{c['name']}{s}_mv = {dv * 1e3:.3f}")
    print(f"# count windows at each corner's own temperature, code {KCAL_CODE}: vtune minus the level's operating point "
          f"after {KCAL_SETTLE} cycles and averaged over {W_KCAL}, in mV; the mean as a share of dV in %")
    for c, v in results:
        own = tag(int(c["temp"]))
        dv = v[f"va_c{KCAL_CODE}_{own}"] - v[f"vb_c{KCAL_CODE}_{own}"]
        for lv in ("b", "a"):
            print(f"resid_{lv}_{c['name']}_mv = {v['resid_' + lv] * 1e3:.4f}")
            print(f"mean_{lv}_{c['name']}_mv = {v['mean_' + lv] * 1e3:.4f}")
            print(f"mean_{lv}_{c['name']}_pct_of_dv = {100 * v['mean_' + lv] / dv:.4f}")
    print(f"# code 6 and 10 deviations are from nominal x code / {KCAL_CODE}")
    print(f"dv_worst_dev_pct = {worst:.3f}")
    if fails:
        for f in fails:
            print(f"FAIL: {f} (limit {TOL_PCT} %)")
        sys.exit(1)
    print(f"PASS: dV at code {KCAL_CODE} within {TOL_PCT} % of nominal at every corner and temperature")


if __name__ == "__main__":
    main()
