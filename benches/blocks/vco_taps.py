#!/usr/bin/env python3
"""Operating point of the vco's varactor gate bias (bias + vco, tank at rest, vtune 0.9 V, band 0, sb = 1) at
the named corners (spicelib corner names or crossings PROCESS,VDD,TEMP,RES,CAP): the taps t1..t5 of the string
under the reference, the vdd-referred tap t6, the reference rfs, the pnp's emitter rfe, the follower's gate rfd,
and the vco's supply current.
$VCO names a vco netlist variant (default build/netlist/vco.spice).

    python3 benches/blocks/vco_taps.py tt slow fast tt,1.89,125,typical,typical
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402

VCO = Path(os.environ.get("VCO", sl.ROOT / "build" / "netlist" / "vco.spice"))


def main():
    for name in sys.argv[1:] or ["tt", "slow", "fast"]:
        os.environ["CORNER"] = name
        c = sl.corner()
        for f in (sl.ROOT / "build" / "netlist" / "bias.spice", VCO):
            if not f.exists():
                raise SystemExit(f"{f} is missing (make netlist)")
        deck = sl.header_text(c) + f""".include {sl.ROOT / 'build' / 'netlist' / 'bias.spice'}
.include {VCO}
.include {sl.ROOT / 'spice' / 'coil.spice'}
Vdd vdd 0 {c['vdd']}
Xbias vdd ib ibcp ibd vdd 0 bias
Rcp ibcp 0 100k
Rd ibd 0 7k
Xvco outp outn ct vtune 0 0 0 0 vdd vdd ib vdd 0 vco
Vt vtune 0 0.9
Xcoil outp outn ct coil
.control
op
echo t1 = $&v(xvco.t1)
echo t2 = $&v(xvco.t2)
echo t3 = $&v(xvco.t3)
echo t4 = $&v(xvco.t4)
echo t5 = $&v(xvco.t5)
echo t6 = $&v(xvco.t6)
echo rfs = $&v(xvco.rfs)
echo rfe = $&v(xvco.rfe)
echo rfd = $&v(xvco.rfd)
let ivdd = -i(vdd)*1e6
echo ivdd_ua = $&ivdd
.endc
.end
"""
        v = sl.run(deck, sl.run_folder(f"vco-taps-{c['name']}"), "op")
        keys = ("t1", "t2", "t3", "t4", "t5", "t6", "rfs", "rfe", "rfd")
        miss = [k for k in keys + ("ivdd_ua",) if k not in v]
        if miss:
            raise RuntimeError(f"{c['name']}: {miss} not printed")
        print(f"{c['name']:32s} " + " ".join(f"{k} {v[k]:.4f}" for k in keys) + f" ivdd_ua {v['ivdd_ua']:.0f}",
              flush=True)


if __name__ == "__main__":
    main()
