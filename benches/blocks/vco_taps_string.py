#!/usr/bin/env python3
"""String-form tap reference as a vco netlist variant, and its taps over supply and temperature.

    build/venv/bin/python benches/blocks/vco_taps_string.py <variant.spice> [--t6]
    build/venv/bin/python benches/blocks/vco_taps_string.py --today      (the committed netlist's taps)

The variant takes build/netlist/vco.spice and changes the reference: RX and QR go, a shunt RS (rfs to vss) and
a supply resistor RG (vdd to rfs) set rfs (and the follower's t5) to about 0.48 vdd plus a PTAT part, MS3 (a copy
of MS1 on rfp) injects a PTAT current at t1, and the string R2 .. R6 is re-proportioned. The segments take
the weights below. t6 is an ideal B-source, or with --t6 a circuit in place of QD, MZ, RA and RB: V_EB of a
second pnp (QR2) copied by a replica follower (MR2, MF2) onto RC gives a CTAT current, a PTAT current from rfp
is taken from it (MND, MNM, MSQ, MNE), and MN6 sinks the difference through RA6 from vdd.
Once the schematic holds the reference (xschem/vco.sch), the variant is that netlist as it is (--t6) or with t6
an ideal B-source in place of its circuit.
Prints t1 .. t6 at 27 C and 1.8 V, their slopes from -40 to 125 C (end points) and their supply coefficients
from 1.71 to 1.89 V, at tt, slow and fast, and vdd - t6 at -40, -10, 27, 75 and 125 C.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402
from vco_taps_model import resize_segments  # noqa: E402

NET = sl.ROOT / "build" / "netlist"
PFET = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
        "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
STRING = {"R2": ("t4", "t5", 15.33), "R3": ("t3", "t4", 18.25), "R4": ("t2", "t3", 28.40),
          "R5": ("t1", "t2", 16.51), "R6": ("vss", "t1", 26.51)}
LS, LG, W3 = 51.67, 56.54, 141.01
W_MS2, W_MF = 480, 200     # the t5 follower at 3/4 of the committed current
WEIGHTS = [1.6707, 0.7708, 0.5363, 1.0853, 0.3846, 1.8094]
T6 = (0.1804, 1.6368)          # t6 = vdd - 0.1804 V + 1.6368 mV/K (T - 27)
CONDS = [(1.8, -40), (1.8, 27), (1.8, 125), (1.71, 27), (1.89, 27), (1.8, -10), (1.8, 75)]
NODES = ["t1", "t2", "t3", "t4", "t5", "t6"]


T6_CIRCUIT = """XMSA e2 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=35 nf=1 {p}
XQR2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XMR2 h2 h2 e2 e2 sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 {p}
XMB2 h2 ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.6 nf=1 {p}
XMSF f6 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=80 nf=1 {p}
XMF2 d1 h2 f6 f6 sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=1 {p}
XRC f6 vss vss sky130_fd_pr__res_high_po W=1.41 L=98.31 mult=1 m=1
XMND d1 d1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMNM d2 d1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMSQ d2 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=33.76 nf=1 {p}
XMNE d2 d2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 {p}
XMN6 t6 d2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=1 {p}
XRA6 vdd t6 vss sky130_fd_pr__res_high_po W=1.41 L=9.69 mult=1 m=1
"""


def variant(out, t6_circuit=False):
    text = (NET / "vco.spice").read_text()

    # schematic that already holds the reference: at most t6 made ideal
    if "XRS " in text:
        if not t6_circuit:
            for name in re.findall(r"^X(\S+) ", T6_CIRCUIT, flags=re.M):
                text = re.sub(rf"^X{name} .*\n(\+.*\n)*", "", text, flags=re.M)
            text = text.replace("\n.ends", f"\nBt6 t6 vss V=v(vdd)-{T6[0]}+{T6[1] * 1e-3:.6g}*(temper-27)\n.ends", 1)
        Path(out).write_text(text)
        return

    # committed netlist before the reference was drawn
    text = re.sub(r"^XRX .*\n|^XQR .*\n|^XRA .*\n|^XRB .*\n", "", text, flags=re.M)
    if t6_circuit:
        text = re.sub(r"^XQD .*\n|^XMZ .*\n(\+.*\n)*", "", text, flags=re.M)
    for name, (a, b, length) in STRING.items():
        text = re.sub(rf"^X{name} {a} {b} vss sky130_fd_pr__res_high_po W=2.85 L=\S+",
                      f"X{name} {a} {b} vss sky130_fd_pr__res_high_po W=2.85 L={length:.2f}", text, flags=re.M)
    text = re.sub(r"^(XMS2 t5 rfp vdd vdd \S+ L=2) W=640", rf"\1 W={W_MS2}", text, flags=re.M)
    text = re.sub(r"^(XMF vss rfd t5 t5 \S+ L=1) W=304", rf"\1 W={W_MF}", text, flags=re.M)
    text = resize_segments(text, WEIGHTS)
    add = (f"XRS rfs vss vss sky130_fd_pr__res_high_po W=0.35 L={LS}\n"
           f"XRG vdd rfs vss sky130_fd_pr__res_high_po W=0.35 L={LG}\n"
           f"XMS3 t1 rfp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W={W3} nf=1 {PFET}\n")
    if t6_circuit:
        add += T6_CIRCUIT.format(p=PFET)
    else:
        add += f"Bt6 t6 vss V=v(vdd)-{T6[0]}+{T6[1] * 1e-3:.6g}*(temper-27)\n"
    Path(out).write_text(text.replace("\n.ends", "\n" + add + ".ends", 1))


def taps(path, corner):
    os.environ["CORNER"] = corner
    c = sl.corner()
    sl.cells_text = lambda blocks=sl.BLOCKS: "".join(
        f".include {path if b == 'vco' else NET / (b + '.spice')}\n" for b in blocks)
    ctl = [".control"]
    for k, (vdd, temp) in enumerate(CONDS):
        ctl += [f"option temp={temp}", f"alter vdd {vdd}", f"alter vsb {vdd}", f"alter ven {vdd}", "op"]
        ctl += [f"echo c{k}_{n} = $&v(xvco.{n})" for n in NODES]
        if "XMS3 " in Path(path).read_text():
            ctl += [f"echo c{k}_ms3 = $&@m.xvco.xms3.msky130_fd_pr__pfet_01v8[id]"]
    ctl += [".endc", ".end"]
    vals = sl.run(osc.circuit(c, 8, 1, "0.9") + "\n".join(ctl) + "\n",
                  sl.run_folder(f"vco-taps-string-{corner}"), "op")
    return {cond: np.array([vals[f"c{k}_{n}"] for n in NODES]) for k, cond in enumerate(CONDS)}, \
        abs(vals.get("c1_ms3", 0.0))


def main():
    if sys.argv[1] == "--today":
        out = NET / "vco.spice"
        print("# the committed netlist", flush=True)
    else:
        out = Path(sys.argv[1])
        variant(out, "--t6" in sys.argv)
        print(f"# variant written: {out.name}", flush=True)
    for corner in ("tt", "slow", "fast"):
        t, i3 = taps(out, corner)
        lev = t[(1.8, 27)]
        slope = (t[(1.8, 125)] - t[(1.8, -40)]) / 165 * 1e3
        coef = (t[(1.89, 27)] - t[(1.71, 27)]) / 0.18
        print(f"{corner}: taps at 27 C, 1.8 V " + " ".join(f"{x:.4f}" for x in lev)
              + " | mV/K " + " ".join(f"{x:.3f}" for x in slope)
              + " | V/V " + " ".join(f"{x:.3f}" for x in coef) + (f" | MS3 {i3 * 1e6:.1f} uA" if i3 else "")
              + " | vdd - t6 at -40, -10, 27, 75, 125 C "
              + " ".join(f"{1.8 - t[(1.8, k)][5]:.4f}" for k in (-40, -10, 27, 75, 125)),
              flush=True)


if __name__ == "__main__":
    main()
