#!/usr/bin/env python3
"""pfd and cp variants for the gain attempts 16 to 19"""
import argparse
import re
from pathlib import Path


def dev(name, d, g, s, b, model, width, length=0.15, mult=1):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={length} W={width} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
            f"+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult} m={mult}\n")


def append(text, devices):
    return re.sub(r"^\.ends", "".join(devices) + ".ends", text, flags=re.M)


def reset_pullup(text, width):
    # narrower MR9: r rises later, a longer reset at every corner
    return text.replace("XMR9 r n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ",
                        f"XMR9 r n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={width} ")


def up_cascode(text, diode_width, diode_length, width, mult):
    # PMOS cascode between MPU and sp, and its quarter in the replica
    text = text.replace("XMPU sp vbp vdd vdd", "XMPU spc vbp vdd vdd").replace("XMPR rp vbp vdd vdd", "XMPR rpc vbp vdd vdd")
    return append(text, [dev("MCU", "sp", "vcp", "spc", "vdd", "pfet_01v8_lvt", width, 0.35, mult),
                         dev("MCUR", "rp", "vcp", "rpc", "vdd", "pfet_01v8_lvt", width, 0.35, mult // 4),
                         dev("MVP", "vcp", "vcp", "vdd", "vdd", "pfet_01v8_lvt", diode_width, diode_length),
                         dev("MVN", "vcp", "ib", "vss", "vss", "nfet_01v8", 1.6, 2)])


def end_on_r(text, delay_length, delay_width, second_width, delayed=True):
    # up = NOR(ut, r), dn = NOR(dt, r); r = NAND(n1 through two inverters, rstb)
    devices = []
    if delayed:
        text = text.replace("XMR9 r n1 vdd vdd", "XMR9 r n1d vdd vdd").replace("XMR11 r n1 m2 vss", "XMR11 r n1d m2 vss")
        devices += [dev("ME1", "n1b", "n1", "vdd", "vdd", "pfet_01v8", 2 * delay_width, delay_length),
                    dev("ME2", "n1b", "n1", "vss", "vss", "nfet_01v8", delay_width, delay_length),
                    dev("ME3", "n1d", "n1b", "vdd", "vdd", "pfet_01v8", 2 * second_width),
                    dev("ME4", "n1d", "n1b", "vss", "vss", "nfet_01v8", second_width)]
    text = text.replace("XMU14 up ut vdd vdd", "XMU14 up ut upx vdd").replace("XMD14 dn dt vdd vdd", "XMD14 dn dt dnx vdd")
    devices += [dev("MU16", "upx", "r", "vdd", "vdd", "pfet_01v8", 8), dev("MU17", "up", "r", "vss", "vss", "nfet_01v8", 2),
                dev("MD16", "dnx", "r", "vdd", "vdd", "pfet_01v8", 8), dev("MD17", "dn", "r", "vss", "vss", "nfet_01v8", 2)]
    return append(text, devices)


VARIANTS = {
    "pfd_mr9w2": ("pfd", lambda t: reset_pullup(t, 2)),
    "pfd_mr9w1": ("pfd", lambda t: reset_pullup(t, 1)),
    "cpA": ("cp", lambda t: up_cascode(t, 2, 2, 4, 8)),
    "cpB": ("cp", lambda t: up_cascode(t, 2, 2, 4, 16)),
    "pfd_nor": ("pfd", lambda t: end_on_r(t, 0, 0, 0, delayed=False)),
    "pfd_e1": ("pfd", lambda t: end_on_r(t, 0.15, 0.42, 1)),
    "pfd_e2": ("pfd", lambda t: end_on_r(t, 0.3, 0.42, 1.5)),
    "pfd_e4": ("pfd", lambda t: end_on_r(t, 0.15, 0.42, 2)),
    "pfd_e5": ("pfd", lambda t: end_on_r(t, 0.15, 0.84, 3)),
}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("pfd", help="the pfd netlist the variants start from")
    ap.add_argument("cp", help="the cp netlist the variants start from")
    ap.add_argument("folder")
    ap.add_argument("names", nargs="*", default=list(VARIANTS))
    a = ap.parse_args()
    Path(a.folder).mkdir(parents=True, exist_ok=True)
    for name in a.names:
        block, change = VARIANTS[name]
        base = a.pfd if block == "pfd" else a.cp
        (Path(a.folder) / f"{name}.spice").write_text(change(Path(base).read_text()))
        print(f"wrote {a.folder}/{name}.spice", flush=True)


if __name__ == "__main__":
    main()
