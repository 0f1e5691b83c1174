#!/usr/bin/env python3
"""cp netlist variants for the gain attempts"""
import argparse
import re
from pathlib import Path

GEO = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
       "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
OLD_DRIVERS = ["MG1P1", "MG1P2", "MG1N1", "MG1N2", "MG2P1", "MG2P2", "MG2N1", "MG2N2", "MG3P1", "MG3P2", "MG3N1",
               "MG3N2", "MG4P1", "MG4P2", "MG4N1", "MG4N2", "MFD", "MPK", "MHD", "MNK"]


def dev(name, d, g, s, b, model, length, width, mult=1):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={length} W={width} nf=1 {GEO} mult={mult} m={mult}"


def inv(name, out, inp, wp, wn):
    return [dev(name + "P", out, inp, "vdd", "vdd", "pfet_01v8", 0.15, wp),
            dev(name + "N", out, inp, "vss", "vss", "nfet_01v8", 0.15, wn)]


def tgate(name, a, b, wp, wn):
    return [dev(name + "N", b, "vdd", a, "vss", "nfet_01v8", 0.15, wn),
            dev(name + "P", b, "vss", a, "vdd", "pfet_01v8", 0.15, wp)]


def load(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line)
    return lines


def add(lines, new):
    i = max(j for j, line in enumerate(lines) if line.startswith(".ends"))
    return lines[:i] + new + lines[i:]


def set_param(lines, name, **kw):
    out = []
    for line in lines:
        if line.split()[0] == "X" + name:
            for k, v in kw.items():
                line = re.sub(rf"\b{k}=\S+", f"{k}={v}", line)
        out.append(line)
    return out


def scale_width(lines, factors):
    for name, f in factors.items():
        width = next(float(re.search(r"\bW=(\S+)", line)[1]) for line in lines if line.split()[0] == "X" + name)
        lines = set_param(lines, name, W=round(width * f, 3))
    return lines


def rename_drain(lines, names, new):
    out = []
    for line in lines:
        w = line.split(" ")
        if w[0] in {"X" + n for n in names}:
            w[1] = new
            line = " ".join(w)
        out.append(line)
    return out


def one_edge_drivers(p):
    """xu = NAND(up, ena), xd = AOI(kcal, dn ena); each split into two inverters and a TG + inverter"""
    n = [dev("MXUP1", "xu", "up", "vdd", "vdd", "pfet_01v8", 0.15, 2), dev("MXUP2", "xu", "ena", "vdd", "vdd", "pfet_01v8", 0.15, 2),
         dev("MXUN1", "xu", "up", "xun", "vss", "nfet_01v8", 0.15, 2), dev("MXUN2", "xun", "ena", "vss", "vss", "nfet_01v8", 0.15, 2)]
    n += inv("MUI1", "xua", "xu", 2, 1) + tgate("MUT", "xu", "xub", p["tg_p"], p["tg_n"])
    n += inv("MUI2", "upeb", "xua", p["up_p"], p["up_n"]) + inv("MUI3", "upe", "xub", p["up_p"], p["up_n"])
    n += [dev("MXDP1", "xdp", "kcal", "vdd", "vdd", "pfet_01v8", 0.15, 4), dev("MXDP2", "xd", "dn", "xdp", "vdd", "pfet_01v8", 0.15, 4),
          dev("MXDP3", "xd", "ena", "xdp", "vdd", "pfet_01v8", 0.15, 4), dev("MXDN1", "xd", "kcal", "vss", "vss", "nfet_01v8", 0.15, 2),
          dev("MXDN2", "xd", "dn", "xdn", "vss", "nfet_01v8", 0.15, 2), dev("MXDN3", "xdn", "ena", "vss", "vss", "nfet_01v8", 0.15, 2)]
    n += inv("MDI1", "xda", "xd", 2, 1) + tgate("MDT", "xd", "xdb", p["tg_p"], p["tg_n"])
    n += inv("MDI2", "dneb", "xda", p["dn_p"], p["dn_n"]) + inv("MDI3", "dne", "xdb", p["dn_p"], p["dn_n"])
    if p.get("cross"):
        wp, wn = p["cross"]
        n += inv("MUX1", "xub", "xua", wp, wn) + inv("MUX2", "xua", "xub", wp, wn)
        n += inv("MDX1", "xdb", "xda", wp, wn) + inv("MDX2", "xda", "xdb", wp, wn)
    return n


def cascode(lines, ref=True, width=4, mult=8, bias_l=2):
    """DN cascodes between sn and the main array, n2 and the replica array, and (ref) ib and its diode"""
    lines = rename_drain(lines, [f"MN1{b}" for b in range(5)], "sna")
    lines = rename_drain(lines, [f"MN2{b}" for b in range(5)], "n2a")
    n = [dev("MCN", "sn", "vcn", "sna", "vss", "nfet_01v8_lvt", 0.15, width, mult),
         dev("MCP", "vcn", "vbp", "vdd", "vdd", "pfet_01v8", 1, 6),
         dev("MCB", "vcn", "vcn", "vss", "vss", "nfet_01v8_lvt", bias_l, 0.42)]
    if ref:
        lines = rename_drain(lines, ["MB0"], "ibc")
        n += [dev("MCNR", "n2", "vcn", "n2a", "vss", "nfet_01v8_lvt", 0.15, width, mult // 4),
              dev("MCI", "ib", "vcn", "ibc", "vss", "nfet_01v8_lvt", 0.15, 2)]
    else:
        n += [dev("MCNR", "n2", "vcn", "n2a", "vss", "nfet_01v8_lvt", 0.15, width)]
    return add(lines, n)


def gates(up_p, up_n, dn_p, dn_n):
    """width factors of the NAND / NOR steering gates, pull-up and pull-down apart"""
    f = {}
    for g, (fp, fn) in (("MG1", (up_p, up_n)), ("MG2", (up_p, up_n)), ("MG3", (dn_p, dn_n)), ("MG4", (dn_p, dn_n))):
        f.update({g + x: fp for x in ("P1", "P2")})
        f.update({g + x: fn for x in ("N1", "N2")})
    return f


ONE_EDGE = dict(tg_p=2, tg_n=1, up_p=6, up_n=3, dn_p=3, dn_n=1.5)
SMALL_TG = dict(ONE_EDGE, tg_p=1, tg_n=0.5)
NF2 = {n: dict(nf=2) for n in ("MPU", "MPR", "MPD")}

VARIANTS = {
    "v1": dict(drivers=dict(ONE_EDGE, cross=(0.6, 0.42))),
    "v2": dict(drivers=dict(SMALL_TG, up_p=2, up_n=3, dn_p=3, dn_n=0.75)),
    "v3": dict(drivers=SMALL_TG),
    "v4": dict(drivers=SMALL_TG, cascode=dict(ref=False, mult=4, bias_l=1)),
    "v7": dict(cascode=dict(ref=False, mult=4, bias_l=1)),
    "v8": dict(cascode=dict(ref=False, mult=8, bias_l=2)),
    "vC": dict(cascode=dict(ref=False), params=NF2, widths=gates(2, 2, 2, 2)),
    "vD": dict(cascode=dict(ref=False), params=NF2, widths=gates(1, 3, 2, 2)),
    "vH": dict(cascode=dict(), params=NF2, widths=gates(2, 2, 2, 2)),
    "vI": dict(cascode=dict(), params=NF2, widths=gates(1.5, 2.5, 2, 2)),
    "vJ": dict(cascode=dict(), params=dict(NF2, MBA1=dict(W=8), MBB1=dict(W=16)), widths=gates(1, 3, 2, 2)),
}


def build(base, name, out):
    v = VARIANTS[name]
    lines = load(base)
    if "drivers" in v:
        lines = [line for line in lines if line.split()[0] not in {"X" + n for n in OLD_DRIVERS}]
        lines = add(lines, one_edge_drivers(v["drivers"]))
    for n, kw in v.get("params", {}).items():
        lines = set_param(lines, n, **kw)
    lines = scale_width(lines, v.get("widths", {}))
    if "cascode" in v:
        lines = cascode(lines, **v["cascode"])
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("base", help="the cp netlist the variants start from")
    ap.add_argument("folder")
    ap.add_argument("names", nargs="*", default=list(VARIANTS))
    a = ap.parse_args()
    Path(a.folder).mkdir(parents=True, exist_ok=True)
    for name in a.names:
        build(a.base, name, Path(a.folder) / f"{name}.spice")
        print(f"wrote {a.folder}/{name}.spice", flush=True)


if __name__ == "__main__":
    main()
