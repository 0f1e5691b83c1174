#!/usr/bin/env python3
"""div16 block bench at $CORNER (default tt). One deck, one ngspice start, one transient per input frequency.

clk: ideal 0/vdd pulse in the bench (edges 10% of the period, 40 ps at 1.6 GHz), rstb low for the first 3 ns
(clock running), then high. fb loaded with 15 fF (the pfd's fb input + 10 fF wire).
Per frequency, from the waveforms (no .meas): the clk edges between successive fb rising edges must be exactly 16
for every fb period after the first (it divides), fb must stay low while rstb = 0.
At 1.6 GHz also: fb duty, the delay from the triggering clk edge (falling: c1 = NOR(clk, rs)) to fb's edges,
through the internal chain, and the block's power from its own supply.
Prints name = value lines; 'fmax_ghz' is the highest swept frequency below which every frequency divided.
Usage: div16_check.py [--parse-only] (re-reads the last run's data).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib  # noqa: E402

C = spicelib.corner()
VDD = C["vdd"]
F0 = 1.6e9
SWEEP = [1.6e9, 2.08e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9, 5.5e9, 6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9,
         9.0e9, 10.0e9]
T_RST = 3e-9
NCYC = 96  # input cycles after reset: 6 fb periods


def deck():
    lines = [f"* div16 check, corner {C['name']}", spicelib.header_text(), spicelib.cells_text(["div16"]),
             ".option method=trap",
             ".param fin=1.6e9",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vclk clk 0 PULSE(0 {vdd} 0.2n {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})",
             f"Vrstb rstb 0 PWL(0 0 {T_RST} 0 {T_RST + 50e-12} {{vdd}})",
             "Xdut clk rstb fb vdd vss div16",
             "* bench load: pfd fb input + 10 fF wire",
             "Cfb fb 0 15f",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for i, f in enumerate(SWEEP):
        tstop = T_RST + NCYC / f
        step = (1 / f) / 200 if f == F0 else (1 / f) / 50
        lines += [f"alterparam fin={f:.6e}", "reset", f"tran {step / 2:.4e} {tstop:.6e} 0 {step:.4e}"]
        if f == F0:
            lines.append(f"wrdata div_{i}.dat v(clk) v(fb) v(rstb) i(Vdd) v(xdut.c1) v(xdut.q1) v(xdut.q2) "
                         "v(xdut.q3) v(xdut.q4)")
        else:
            lines.append(f"wrdata div_{i}.dat v(clk) v(fb) v(rstb)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def main():
    folder = spicelib.run_folder(f"div16-check-{C['name']}")
    if "--parse-only" not in sys.argv:
        spicelib.run(deck(), folder, name="div16")
    h = VDD / 2
    out, fails, divides = {}, [], {}
    for i, f in enumerate(SWEEP):
        a = np.loadtxt(folder / f"div_{i}.dat", skiprows=1)
        t, clk, fb, rstb = a[:, 0], a[:, 1], a[:, 2], a[:, 3]
        inrst = t < T_RST
        fb_low_in_reset = fb[inrst].max() < 0.1 * VDD
        fr = crossings(t, fb, h, True)
        cf = crossings(t, clk, h, False)
        counts = [int(np.sum((cf > fr[j]) & (cf <= fr[j + 1]))) for j in range(len(fr) - 1)]
        ok = fb_low_in_reset and len(counts) >= 4 and all(c == 16 for c in counts[1:])
        # fb's swing must be full rail, else the count means nothing
        ok = ok and fb[t > T_RST + 20 / f].max() > 0.9 * VDD and fb[t > T_RST + 20 / f].min() < 0.1 * VDD
        divides[f] = ok
        print(f"# fin {f / 1e9:.3f} GHz: clk falls per fb period {counts}, fb low in reset {fb_low_in_reset},"
              f" divides {ok}")
        if f == F0:
            if not ok:
                fails.append("does not divide by 16 at 1.6 GHz")
            ff = crossings(t, fb, h, False)
            # the first fb rise after reset: how many clk falling edges after rstb rose
            out["first_rise_clk_falls"] = int(np.sum((cf > T_RST) & (cf <= fr[0]))) if len(fr) else -1
            per = np.diff(fr[1:])
            out["fb_period_ns"] = per.mean() * 1e9
            highs = [ff[ff > r][0] - r for r in fr[1:-1] if np.any(ff > r)]
            out["fb_duty_pct"] = 100 * np.mean(highs) / per.mean()
            # delay chain: clk fall -> c1 rise -> q1 -> q2 -> q3 -> q4 -> fb, at the fb rising edge
            names = ["c1", "q1", "q2", "q3", "q4"]
            cols = {n: a[:, 5 + k] for k, n in enumerate(names)}
            r_last = fr[-2]
            tprev = r_last
            # walk back: q4 rose before fb; q3 rose before q4 (q4 toggles on q3 rising), etc.
            chain = [("fb", r_last)]
            for n in ["q4", "q3", "q2", "q1", "c1"]:
                rr = crossings(t, cols[n], h, True)
                rr = rr[rr < tprev]
                tprev = rr[-1]
                chain.append((n, tprev))
            cfall = cf[cf < tprev][-1]
            chain.append(("clk_fall", cfall))
            out["fb_rise_delay_ps"] = (r_last - cfall) * 1e12
            # falling edge of fb: the same walk from fb's last fall
            f_last = ff[ff < fr[-1]][-1]
            tprev = f_last
            q4f = crossings(t, cols["q4"], h, False)
            tprev = q4f[q4f < tprev][-1]
            for n in ["q3", "q2", "q1", "c1"]:
                rr = crossings(t, cols[n], h, True)
                tprev = rr[rr < tprev][-1]
            out["fb_fall_delay_ps"] = (f_last - cf[cf < tprev][-1]) * 1e12
            for (n1, t1), (n2, t2) in zip(chain[:-1], chain[1:]):
                out[f"d_{n2}_to_{n1}_ps"] = (t1 - t2) * 1e12
            ivdd = a[:, 4]
            w = (t >= fr[1]) & (t <= fr[-1])
            iav = -np.trapezoid(ivdd[w], t[w]) / (t[w][-1] - t[w][0])
            out["power_uw"] = iav * VDD * 1e6
            out["fb_max_v"] = fb[t > fr[1]].max()
            out["fb_min_v"] = fb[t > fr[1]].min()
    fmax = 0.0
    for f in SWEEP:
        if divides[f]:
            fmax = f
        else:
            break
    out["fmax_ghz"] = fmax / 1e9
    out["fmax_is_sweep_top"] = int(fmax == SWEEP[-1])
    out["divides_2p08_ghz"] = int(divides[2.08e9])
    out["margin_pct_over_1p6"] = (fmax / 1.6e9 - 1) * 100
    if not divides[2.08e9]:
        fails.append("does not divide at 2.08 GHz")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    print(f"failures = {len(fails)}")
    for m in fails:
        print("FAIL:", m)
    print(f"run_folder: {folder}")


if __name__ == "__main__":
    main()
