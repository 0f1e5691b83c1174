"""The vco's capacitance on vtune (pF): small-signal AC current into vtune at 1 MHz (far below the varactor
gate corner of about 20 MHz and the loop's 1.8 MHz crossover), at the balanced operating point with the tail on
(en = 1; the tank is not oscillating at the operating point), band $BAND (default 8), sb = $SB (default 1),
vtune = 0.4, 0.9 and 1.4 V (vdd-0.4 at other corners). C = Im(I)/(2 pi f V).
A first try measured the charge drawn over 40 ns after a 50 mV step while oscillating; the tank's 2f
common-mode current through the wells swamped it (3.98, 1.57, -0.45 pF; build/runs/vco-cvtune, overwritten)."""
import os
import sys
sys.path.insert(0, "benches")
import spicelib as sl
band = int(os.environ.get("BAND", 8))
sb = int(os.environ.get("SB", 1))
c = sl.corner()
vdd = c["vdd"]
bits = [(band >> b) & 1 for b in (3, 2, 1, 0)]
pts = [0.4, vdd / 2, vdd - 0.4]
deck = sl.header_text(c) + ".option seed=1\n" + sl.cells_text(["vco"]) + f""".include {sl.ROOT}/spice/coil.spice
Vdd vdd 0 {{vdd}}
Iib vdd ib dc 50u
Vb3 b3 0 {bits[0] * vdd}
Vb2 b2 0 {bits[1] * vdd}
Vb1 b1 0 {bits[2] * vdd}
Vb0 b0 0 {bits[3] * vdd}
Vsb sb 0 {sb * vdd}
Ven en 0 {{vdd}}
Vtune vtune 0 dc 0.9 ac 1
Xvco outp outn ct vtune b3 b2 b1 b0 sb en ib vdd 0 vco
Xcoil outp outn ct coil
Crp outp 0 20f
Crn outn 0 20f
Csp outp dvp 150f
Csp2 dvp 0 30f
Csn outn dvn 150f
Csn2 dvn 0 30f
.control
"""
for i, v in enumerate(pts):
    deck += (f"alter vtune dc = {v}\nac lin 1 1e6 1e6\nlet cv{i} = imag(-i(vtune))/(2*pi*1e6)*1e12\n"
             f"print cv{i}\nlet dcv = i(vtune)\n")
deck += ".endc\n.end\n"
f = sl.run_folder("vco-cvtune")
sl.run(deck, f, "cvtune")
log = (f / "cvtune.log").read_text()
import re
print(f"# corner {c['name']}, band {band}, sb {sb}, folder {f}")
for i, v in enumerate(pts):
    m = re.findall(rf"cv{i}\s*=\s*({sl.NUM})", log)
    if not m:
        raise RuntimeError(f"no figure for vtune = {v}")
    print(f"c_vtune_pf_{v:.2f}".replace(".", "p") + f" = {float(m[-1]):.4f}")
