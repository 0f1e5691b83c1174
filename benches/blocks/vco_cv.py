"""C-V of a pfet_01v8 varactor candidate: gate on the AC node, source/drain/well tied at 0 V DC,
gate DC swept; C from a 3.2 GHz AC analysis. Prints the C-V table (fF) for the chosen geometry."""
import sys
sys.path.insert(0, "benches")
import spicelib as sl
W, L, NF = 10.0, 0.5, 10
deck = sl.header_text() + ".option seed=1\n" + f"""
* varactor C-V
Xv w g w w sky130_fd_pr__pfet_01v8 W={W} L={L} nf={NF} ad='int((nf+1)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' as='int((nf+2)/2)*W/nf*0.29' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Vw w 0 0
Vg g 0 dc 0 ac 1
.control
let vg = -2.0
while vg le 1.01
  alter vg dc = $&vg
  ac lin 1 3.2e9 3.2e9
  let c = imag(-i(vg))/(2*pi*3.2e9)*1e15
  let q = real(-i(vg))
  echo cv $&vg $&c
  destroy
  let vg = vg + 0.1
end
.endc
.end
"""
f = sl.run_folder("vco-cv")
sl.run(deck, f, "cv")
for line in open(f / "cv.log"):
    if line.startswith("cv "):
        print(line.strip())
