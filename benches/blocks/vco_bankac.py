"""Sizing aid: small-signal differential capacitance of the vco at 3.2 GHz per band code, tail off
(en = 0, tank DC held at 0.7 V by the two AC sources), vtune = vdd/2. Prints C_diff (fF)."""
import sys
sys.path.insert(0, "benches")
import spicelib as sl
deck = sl.header_text() + ".option seed=1\n" + sl.cells_text(["vco"]) + """
Vdd vdd 0 {vdd}
Iib vdd ib dc 50u
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vsb sb 0 {vdd}
Ven en 0 0
Vtune vtune 0 0.9
Xvco outp outn ct vtune b3 b2 b1 b0 sb en ib vdd 0 vco
Vcm cm 0 0.7
Vac outp cm dc 0 ac 0.5
Van outn cm dc 0 ac 0.5 180
.control
foreach band 0 1 2 3 4 8 15
  let b = $band
  let b3v = 1.8*floor(b/8)
  let r = b - 8*floor(b/8)
  let b2v = 1.8*floor(r/4)
  let r = r - 4*floor(r/4)
  let b1v = 1.8*floor(r/2)
  let b0v = 1.8*(r - 2*floor(r/2))
  alter vb3 dc = $&b3v
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  ac lin 1 3.2e9 3.2e9
  let cd = imag(-i(vac))/(2*pi*3.2e9)*1e15
  let q = imag(-i(vac))/real(-i(vac))
  echo band $band cdiff $&cd q $&q
  destroy
end
.endc
.end
"""
f = sl.run_folder("vco-bankac")
sl.run(deck, f, "bankac")
for l in open(f / "bankac.log"):
    if l.startswith("band"):
        print(l.strip())
