"""Varactor segment study (sizing aid): one tank side's effective capacitance at 3.2 GHz through
the MIM coupling cap into three pfet_01v8 segments (gate AC-coupled, gate DC from a bias tap via
res_high_po, well on vtune, source/drain on vss), vtune swept 0..vdd. Prints Ceff (fF) and the
estimated KVCO shape for a fixed single-ended tank capacitance C0."""
import sys, os
sys.path.insert(0, "benches")
import numpy as np
import spicelib as sl
VB = [float(x) for x in os.environ.get("VB", "0.95 1.2 1.45").split()]
WV, LV, NFV = float(os.environ.get("WV", 28)), float(os.environ.get("LV", 0.5)), int(os.environ.get("NFV", 14))
WM = float(os.environ.get("WM", 11.6))
segs = ""
for i, vb in enumerate(VB):
    segs += f"""Vb{i} t{i} 0 {vb}
XC{i} x g{i} sky130_fd_pr__cap_mim_m3_1 W={WM} L={WM} MF=1 m=1
XM{i} 0 g{i} 0 vt sky130_fd_pr__pfet_01v8 W={WV} L={LV} nf={NFV} ad='int((nf+1)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' as='int((nf+2)/2)*W/nf*0.29' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
XR{i} g{i} t{i} 0 sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1
"""
deck = sl.header_text() + ".option seed=1\n" + segs + """
Vx x 0 dc 0.8 ac 1
Vt vt 0 0
.control
let v = 0
while v le 1.801
  alter vt dc = $&v
  ac lin 1 3.2e9 3.2e9
  let c = imag(-i(vx))/(2*pi*3.2e9)*1e15
  let g = real(-i(vx))*1e6
  echo cv $&v $&c $&g
  destroy
  let v = v + 0.05
end
.endc
.end
"""
f = sl.run_folder("vco-varseg")
sl.run(deck, f, "varseg")
rows = [list(map(float, l.split()[1:])) for l in open(f / "varseg.log") if l.startswith("cv ")]
a = np.array(rows)
C0 = 2480.0 - 0  # single-ended tank capacitance at mid band, fF (2 x 1.24 pF)
cs = C0 - np.interp(0.9, a[:, 0], a[:, 1]) + a[:, 1]
fr = 3.2e3 * np.sqrt(2480.0 / cs)  # MHz
k = np.gradient(fr, a[:, 0])
for (v, c, g), ff, kk in zip(rows, fr, k):
    print(f"v={v:.2f} C={c:7.1f}fF G={g:7.1f}uS f={ff:7.1f}MHz k={kk:6.1f}")
win = (a[:, 0] > 0.64) & (a[:, 0] < 1.16)
print("span_0p4_1p4 =", np.interp(1.4, a[:, 0], fr) - np.interp(0.4, a[:, 0], fr))
print("kmid_min =", k[win].min(), " kmid_max =", k[win].max(), " flat_pct =", 100*(k[win].max()-k[win].min())/(k[win].max()+k[win].min()))
