#!/usr/bin/env python3
"""Block bench of bias at $CORNER (tt, slow, fast; default tt).

Each output sources its current from vdd into a diode-connected nfet_01v8 load sized like the consumers'
(pin at about 0.7 V), with a 0 V ammeter in series. Printed, each as 'name = number':
  ib_cp_ua, ib_vco_ua, ib_div_ua, pin voltages, at vdd = 1.71 / 1.80 / 1.89 V (suffix _lo, _nom, _hi),
  at the corner's temperature and at the other two of -40, 27, 125 C (suffix _m40, _27, _125);
  icp_r1_v_*: ib_cp times R1 at that corner and temperature, R1 being a res_high_po of R1's size
  (W = 1.41, L = 156.2 um: 36 kOhm at 325 ohm/sq) in the same deck; icp_r1_dev_pct: the worst
  deviation of icp_r1_v over this corner's conditions (supplies and temperatures) from
  6.25 uA x 36 kOhm = 0.225 V (icp_r1_dev_pct_own_temp: at the corner's own temperature only);
  t_settle_us: time from en's edge until all three outputs stay within 1% of their final value;
  *_corner: at the corner's own supply and temperature; ib_*_pin05 / _pin09: outputs held at 0.5 / 0.9 V
  (copies of the block on their own supply); i_off_na: supply current with en = 0; p_block_uw: the block's own supply power (vdd current minus
  the three output currents, which are counted in the consumers); p_total_uw: with the outputs.
Run folder: build/runs/bias-check-<corner>/.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402

R1_L = 156.2      # R1 = 36 kOhm at 325 ohm/sq, W = 1.41 um
TEN = 100e-9      # en rises at 100 ns (1 ns edge)
TSTOP = 5e-6


def main():
    c = sl.corner()
    vdd = c["vdd"]
    # the corner's own temperature (no suffix), then the other two of -40, 27, 125 C
    temps = [("", c["temp"])] + [(f"_{'m40' if t < 0 else t}", t) for t in (-40, 27, 125)
                                 if t != c["temp"]]
    # the specification's supply range 1.8 V +-5% at every corner (the corner's own supply is one of them;
    # 5% around 1.89 V would pass the 1.95 V device limit)
    supplies = [("_lo", 1.71), ("_nom", 1.80), ("_hi", 1.89)]

    ctl = []
    names = []
    for tsuf, t in temps:
        ctl.append(f"option temp={t}")
        for vsuf, v in supplies:
            s = f"{vsuf}{tsuf}"
            ctl += [f"alter Vdd dc={v:.4f}", f"alter Vdd2 dc={v:.4f}", f"alter Ven dc={v:.4f}", "op",
                    f"let ib_cp_ua{s} = i(Vmcp)*1e6",
                    f"let ib_vco_ua{s} = i(Vmvco)*1e6",
                    f"let ib_div_ua{s} = i(Vmdiv)*1e6",
                    f"let v_cp{s} = v(ib_cp)",
                    f"let v_vco{s} = v(ib_vco)",
                    f"let v_div{s} = v(ib_div)",
                    f"let r1_kohm{s} = 0.225/(-i(Vr1))/1e3",
                    f"let icp_r1_v{s} = i(Vmcp)*0.225/(-i(Vr1))",
                    f"let p_total_uw{s} = -i(Vdd)*{v:.4f}*1e6",
                    f"let p_block_uw{s} = (-i(Vdd)-i(Vmcp)-i(Vmvco)-i(Vmdiv))*{v:.4f}*1e6",
                    f"let vx_mv{s} = v(x1.x)*1e3", f"let vxy_mv{s} = (v(x1.x)-v(x1.y))*1e3",
                    f"let vs{s} = v(x1.s)"]
            new = [f"{k}{s}" for k in ["ib_cp_ua", "ib_vco_ua", "ib_div_ua", "v_cp", "v_vco", "v_div",
                                       "r1_kohm", "icp_r1_v", "p_total_uw", "p_block_uw", "vx_mv",
                                       "vxy_mv", "vs"]]
            ctl += [f"print {n}" for n in new]  # each op is a new plot: print before the next one
            names += new
    # en = 0 at the corner's temperature and nominal supply
    ctl += [f"option temp={c['temp']}", f"alter Vdd dc={vdd}", f"alter Vdd2 dc={vdd}", f"alter Ven dc={vdd}",
            "op",
            "let ib_cp_ua_corner = i(Vmcp)*1e6", "let icp_r1_v_corner = i(Vmcp)*0.225/(-i(Vr1))",
            "let p_block_uw_corner = (-i(Vdd)-i(Vmcp)-i(Vmvco)-i(Vmdiv))*{vdd}*1e6",
            "print ib_cp_ua_corner", "print icp_r1_v_corner", "print p_block_uw_corner",
            "let ib_cp_ua_pin05 = i(Vc05)*1e6", "let ib_vco_ua_pin05 = i(Vv05)*1e6",
            "let ib_div_ua_pin05 = i(Vd05)*1e6", "let ib_cp_ua_pin09 = i(Vc09)*1e6",
            "let ib_vco_ua_pin09 = i(Vv09)*1e6", "let ib_div_ua_pin09 = i(Vd09)*1e6",
            "print ib_cp_ua_pin05", "print ib_vco_ua_pin05", "print ib_div_ua_pin05",
            "print ib_cp_ua_pin09", "print ib_vco_ua_pin09", "print ib_div_ua_pin09",
            "alter Ven dc=0", "op",
            "let i_off_na = -i(Vdd)*1e9", "let iout_off_na = (i(Vmcp)+i(Vmvco)+i(Vmdiv))*1e9"]
    names += ["ib_cp_ua_corner", "icp_r1_v_corner", "p_block_uw_corner",
              "ib_cp_ua_pin05", "ib_vco_ua_pin05", "ib_div_ua_pin05",
              "ib_cp_ua_pin09", "ib_vco_ua_pin09", "ib_div_ua_pin09", "i_off_na", "iout_off_na"]
    ctl += ["print i_off_na", "print iout_off_na"]
    # start-up after en, from the en = 0 state, at each temperature and supply extreme
    runs = []
    for tsuf, t in temps:
        for vsuf, v in [("_lo", 1.71), ("_hi", 1.89)]:
            tag = f"tran{vsuf}{tsuf}"
            ctl += [f"option temp={t}", f"alter Vdd dc={v:.4f}", f"alter Vdd2 dc={v:.4f}",
                    f"alter @Ven[pwl] = [ 0 0 {TEN} 0 {TEN + 1e-9} {v:.4f} ]",
                    f"tran 2n {TSTOP} 0 2n",
                    f"wrdata {tag}.txt i(Vmcp) i(Vmvco) i(Vmdiv)"]
            runs.append(tag)

    deck = f"""* bias block check at {c['name']}
{sl.header_text()}{sl.cells_text(['bias'])}
Vdd vdd 0 {vdd}
Ven en 0 DC {vdd} PWL(0 0 {TEN} 0 {TEN + 1e-9} {vdd})
* consumer-like loads: diode-connected nfet_01v8, W/L = 4/2 per 6.25 uA (pin near 0.7 V), ammeters in series
Vmcp ib_cp dcp 0
XLcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
Vmvco ib_vco dvco 0
XLvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=8 m=8
Vmdiv ib_div ddiv 0
XLdiv ddiv ddiv 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=16 m=16
* R1's size, for I_cp x R1 at this corner and temperature
Vr1 r1p 0 0.225
XR1 r1p 0 0 sky130_fd_pr__res_high_po W=1.41 L={R1_L} mult=1 m=1
x1 en ib_vco ib_cp ib_div vdd 0 bias
* output compliance: two more copies on their own supply, outputs held at 0.5 V and at 0.9 V
Vdd2 vdd2 0 {vdd}
x2 en v05 c05 d05 vdd2 0 bias
Vc05 c05 0 0.5
Vv05 v05 0 0.5
Vd05 d05 0 0.5
x3 en v09 c09 d09 vdd2 0 bias
Vc09 c09 0 0.9
Vv09 v09 0 0.9
Vd09 d09 0 0.9
.option method=trap
.control
{chr(10).join(ctl)}
.endc
.end
"""
    folder = sl.run_folder(f"bias-check-{c['name']}")
    vals = sl.run(deck, folder, name="bias_check")
    missing = [n for n in names if n.lower() not in vals]
    if missing:
        raise RuntimeError(f"figures missing from {folder}: {missing}")
    for n in names:
        print(f"{n} = {vals[n.lower()]:.6g}")

    # I_cp x R1 against 6.25 uA x 36 kOhm over this corner's conditions
    icr = [vals[n.lower()] for n in names if n.startswith("icp_r1_v")]
    dev = max(abs(x / 0.225 - 1) for x in icr) * 100
    own = [vals[n.lower()] for n in names if n.startswith("icp_r1_v") and n.count("_") == 3]
    print(f"icp_r1_dev_pct_own_temp = {max(abs(x / 0.225 - 1) for x in own) * 100:.4g}")
    print(f"icp_r1_v_min = {min(icr):.6g}")
    print(f"icp_r1_v_max = {max(icr):.6g}")
    print(f"icp_r1_dev_pct = {dev:.4g}")

    # settling after en: last time any output is outside 1% of its final value
    worst = 0.0
    for tag in runs:
        t, a, b, d = sl.read_wrdata(folder / f"{tag}.txt")
        if t[-1] < 0.99 * TSTOP:
            raise RuntimeError(f"{tag}: transient stopped at {t[-1]}")
        tset = 0.0
        vsuf, tsuf = tag[len("tran"):].split("_")[1], tag[len("tran"):][len("_lo"):]
        for y, k in ((a, "ib_cp_ua"), (b, "ib_vco_ua"), (d, "ib_div_ua")):
            fin = y[-1]
            dc = vals[f"{k}_{vsuf}{tsuf}".lower()] * 1e-6
            err = (fin / dc - 1) * 100
            print(f"tran_end_err_pct_{k}_{tag} = {err:.4g}")
            if abs(err) > 1:   # the transient did not reach the operating point: never settled
                tset = max(tset, TSTOP - TEN)
            if fin <= 0:
                raise RuntimeError(f"{tag}: an output is off at the end ({fin})")
            out = [ti for ti, yi in zip(t, y) if abs(yi / fin - 1) > 0.01]
            tset = max(tset, (max(out) if out else 0.0) - TEN)
        print(f"t_settle_us_{tag} = {tset * 1e6:.4g}")
        worst = max(worst, tset)
    print(f"t_settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main()
