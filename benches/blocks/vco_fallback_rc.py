#!/usr/bin/env python3
"""vco fallback filter: AC of the tail gate tg against the replica's gate rg in sb = 0 (band 7, vtune = vdd/2), at
$CORNER: the -3 dB corner and the attenuation at 1 MHz.

    CORNER=tt python3 benches/blocks/vco_fallback_rc.py
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

c = sl.corner()
print(f"# vco fallback filter at {c['name']}", flush=True)

# AC current into rg, both nodes read
deck = osc.circuit(c, 7, 0, f"{c['vdd'] / 2:.4f}") + """
Iac 0 xvco.rg dc 0 ac 1
.control
op
ac dec 20 100 100meg
wrdata rc.txt vm(xvco.rf) vm(xvco.rg) vm(xvco.tg)
.endc
.end
"""
folder = sl.run_folder(f"vco-fallback-rc-{c['name']}")
sl.run(deck, folder, "rc")
a = np.loadtxt(folder / "rc.txt", skiprows=1)
f, h = a[:, 0], a[:, 5] / a[:, 3]
db = 20 * np.log10(h)
print(f"corner_khz = {np.interp(-3, db[::-1], f[::-1]) / 1e3:.2f}")
print(f"atten_1mhz_db = {np.interp(1e6, f, db):.2f}")
