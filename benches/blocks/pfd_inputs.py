#!/usr/bin/env python3
"""pfd input stages at $CORNER (default tt): threshold and delay against the input's ramp.

One transient, ref and fb driven alike. First a linear ramp of 50 ps and then one of 220 ps (0 to 100 %, the
latter about div16's old 190 ps 10-90 edge at tt), crossing vdd/2 at the same time: the delay from the input's
vdd/2 crossing to the flop's clock (refc, fbc) at vdd/2, and its growth from the fast to the slow ramp, for each
input. Then a 200 ns ramp gives the threshold of each first inverter (where its output equals its input). Loads
as in the loop: 15 fF on up, upb, dn, dnb. Prints name = value lines.
With --fb-edge, only div16's fb edge as the pump bench takes it (pump.div16_edge): its rise time (10-90 %).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import pump  # noqa: E402

RAMPS = [50e-12, 220e-12]
T_EDGE = [2e-9, 12e-9]   # the vdd/2 crossings of the two ramps


def main():
    c = sl.corner()
    vdd = c["vdd"]
    folder = sl.run_folder(f"pfd-inputs-{c['name']}")
    if "--fb-edge" in sys.argv:
        e = pump.div16_edge(c, folder)
        print(f"# div16's fb edge, corner {c['name']}")
        print(f"fb_rise_ps = {e['rise_1090'] * 1e12:.1f}")
        return
    pwl = ["0 0"]
    for t, r in zip(T_EDGE, RAMPS):
        pwl += [f"{t - r / 2:.4e} 0", f"{t + r / 2:.4e} {vdd}", f"{t + 5e-9:.4e} {vdd}", f"{t + 5.05e-9:.4e} 0"]
    # then a 200 ns ramp for the first inverter's threshold (a DC sweep stalled at fast)
    pwl += ["20n 0", f"220n {vdd}"]
    src = " ".join(pwl)
    d = [f"* pfd input stages, {c['name']}", sl.header_text(c) + sl.cells_text(["pfd"]), f"Vdd vdd 0 {vdd}",
         "Vh hold 0 0", f"Vref ref 0 PWL({src})", f"Vfb fb 0 PWL({src})",
         "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
         "Cu up 0 15f", "Cub upb 0 15f", "Cd dn 0 15f", "Cdb dnb 0 15f",
         ".control", "option numdgt=8", "tran 1p 230n 0 10p"]
    for k in range(2):
        d += [f"meas tran tin{k} when v(ref)={vdd / 2} rise={k + 1}",
              f"meas tran tr{k} when v(xpfd.refc)={vdd / 2} rise={k + 1}",
              f"meas tran tf{k} when v(xpfd.fbc)={vdd / 2} rise={k + 1}",
              f"let ref_delay{k}_ps = (tr{k} - tin{k}) * 1e12", f"print ref_delay{k}_ps",
              f"let fb_delay{k}_ps = (tf{k} - tin{k}) * 1e12", f"print fb_delay{k}_ps"]
    d += ["let ref_ramp_growth_ps = ref_delay1_ps - ref_delay0_ps", "print ref_ramp_growth_ps",
          "let fb_ramp_growth_ps = fb_delay1_ps - fb_delay0_ps", "print fb_ramp_growth_ps",
          "meas tran ref_t when v(xpfd.refi)=v(ref) from=20n", "meas tran fb_t when v(xpfd.fbi)=v(fb) from=20n",
          f"let ref_vm = {vdd} * (ref_t - 20e-9) / 200e-9", "print ref_vm",
          f"let fb_vm = {vdd} * (fb_t - 20e-9) / 200e-9", "print fb_vm",
          ".endc", ".end"]
    v = sl.run("\n".join(d) + "\n", folder, "inputs")
    print(f"# pfd input stages, corner {c['name']}: delay from the input at vdd/2 to the flop's clock at vdd/2")
    for n in ("ref_delay0_ps", "ref_delay1_ps", "ref_ramp_growth_ps", "fb_delay0_ps", "fb_delay1_ps",
              "fb_ramp_growth_ps", "ref_vm", "fb_vm"):
        if n not in v:
            raise RuntimeError(f"{n} missing from the run's output")
        print(f"{n} = {v[n]:.4f}")
    print(f"vdd_half = {vdd / 2:.4f}")


if __name__ == "__main__":
    main()
