#!/usr/bin/env python3
"""Each block's netlist has one .subckt with the architecture's ports in the architecture's order."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The architecture's table "Blocks and ports".
PORTS = {
    "bias": "en ib_vco ib_cp ib_div vdd vss",
    "pfd": "ref fb rst up upb dn dnb vdd vss",
    "cp": "up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold en ib vtune vt_hi vt_lo vdd vss",
    "lpf": "vtune vss",
    "vco": "outp outn ct vtune b3 b2 b1 b0 sb en ib vdd vss",
    "divbuf": "inp inn ph0 ph90 ph180 ph270 fbclk en ib vdd vss",
    "div16": "clk rstb fb vdd vss",
}
bad = 0
for cell, ports in PORTS.items():
    f = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not f.exists():
        print(f"{cell}: no netlist {f}")
        bad += 1
        continue
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", f.read_text(), re.M | re.I)
    got = m.group(1).split() if m else None
    if got != ports.split():
        print(f"{cell}: ports {got}, the architecture has {ports.split()}")
        bad += 1
    if re.search(r"^\s*[RCLVIEGFHB]\w*\s", f.read_text(), re.M):
        print(f"{cell}: an ideal element (R, C, L, source or B-source) in the block")
        bad += 1
sys.exit(1 if bad else 0)
