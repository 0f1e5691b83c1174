#!/usr/bin/env python3
# cp servo scan: the pump's DC up/down match across the window at one corner
#   python3 benches/blocks/cp_servo.py [--codes 12-18] [--step 0.1]   (corner from $CORNER, $SIGNOFF_TEMP honoured)
# Prints the mismatch both ways: the model bench's (both on, net over I_cp) and the pump bench's (UP alone less
# DN alone). The idle leak enters the first with its sign and the second twice.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402


def arg(name, default):
    return sys.argv[sys.argv.index(name) + 1] if name in sys.argv else default


def main():
    c = sl.corner()
    vdd = c["vdd"]
    lo, hi = (int(x) for x in arg("--codes", "12-18").split("-"))
    step = float(arg("--step", "0.1"))
    pts = [0.4]
    while pts[-1] + step < vdd - 0.4 - 1e-6:
        pts.append(round(pts[-1] + step, 4))
    pts.append(round(vdd - 0.4, 4))
    codes = list(range(lo, hi + 1))
    folder = sl.run_folder(f"cp-servo-{c['name']}-{int(c['temp'])}")
    deck = [f"* cp servo scan, {c['name']} at {c['temp']} C", sl.header_text(c), sl.cells_text(["bias", "cp"]),
            f"Vdd vdd 0 {vdd}", "Xbias vdd ib_vco ib_cp ib_div vdd 0 bias", "Rlv ib_vco 0 12k", "Rld ib_div 0 6k"]
    deck += [f"Vc{b} icp{b} 0 0" for b in range(5)]
    deck += ["Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}", "Vhold hold 0 0",
             f"Ven en 0 {vdd}", "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ib_cp cpo vth vtl vdd 0 cp",
             "Vo cpo vt 0", f"Vvt vt 0 {vdd / 2:.4f}", ".control", "option numdgt=8"]
    for code in codes:
        deck += [f"alter vc{b} dc = {vdd * ((code >> b) & 1)}" for b in range(5)]
        for i, v in enumerate(pts):
            deck.append(f"alter vvt dc = {v:.4f}")
            for name, (u, d) in (("up", (1, 0)), ("dn", (0, 1)), ("both", (1, 1)), ("idle", (0, 0))):
                deck += [f"alter vup dc = {u * vdd}", f"alter vupb dc = {(1 - u) * vdd}",
                         f"alter vdn dc = {d * vdd}", f"alter vdnb dc = {(1 - d) * vdd}", "op",
                         f"let i_{name}_{code}_{i} = i(vo)", f"print i_{name}_{code}_{i}"]
            deck += [f"let mid_{code}_{i} = v(xcp.mid) - v(vt)", f"print mid_{code}_{i}",
                     f"let vbp_{code}_{i} = v(xcp.vbp)", f"print vbp_{code}_{i}"]
    deck += [".endc", ".end"]
    v = sl.run("\n".join(deck) + "\n", folder, "servo", timeout=1800)
    print(f"# cp servo scan, corner {c['name']} at {c['temp']:g} C, vdd {vdd} V")
    print("# code vtune_V  iup_uA  idn_uA  both_pct  updn_pct  idle_nA  mid_mV  vbp_V")
    worst = {"both": 0.0, "updn": 0.0}
    for code in codes:
        for i, p in enumerate(pts):
            iu, idn, ib = v[f"i_up_{code}_{i}"], -v[f"i_dn_{code}_{i}"], v[f"i_both_{code}_{i}"]
            icp = (iu + idn) / 2
            both, updn = 100 * ib / icp, 100 * (iu - idn) / icp
            worst["both"] = max(worst["both"], both, key=abs)
            worst["updn"] = max(worst["updn"], updn, key=abs)
            print(f"  {code:2d}  {p:.3f}  {iu * 1e6:7.2f}  {idn * 1e6:7.2f}  {both:+7.3f}  {updn:+7.3f}  "
                  f"{v[f'i_idle_{code}_{i}'] * 1e9:+8.1f}  "
                  f"{v[f'mid_{code}_{i}'] * 1e3:+7.1f}  {v[f'vbp_{code}_{i}']:.3f}")
    print(f"mismatch_both_worst_pct = {worst['both']:.3f}")
    print(f"mismatch_updn_worst_pct = {worst['updn']:.3f}")


if __name__ == "__main__":
    main()
