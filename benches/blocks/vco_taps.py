#!/usr/bin/env python3
"""Operating point of the vco's varactor gate bias (bias + vco, tank at rest, vtune 0.9 V, band 0, sb = 1) at
the named corners (spicelib corner names or crossings PROCESS,VDD,TEMP,RES,CAP): the reference rfs, the top tap
t4, the bottom tap t1, the pnp's emitter rfe, the follower's gate rfd, and the vco's supply current.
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
echo t4 = $&v(xvco.t4)
echo t1 = $&v(xvco.t1)
echo rfs = $&v(xvco.rfs)
echo rfe = $&v(xvco.rfe)
echo rfd = $&v(xvco.rfd)
let ivdd = -i(vdd)*1e6
echo ivdd_ua = $&ivdd
.endc
.end
"""
        v = sl.run(deck, sl.run_folder(f"vco-taps-{c['name']}"), "op")
        miss = [k for k in ("t4", "t1", "rfs", "rfe", "rfd", "ivdd_ua") if k not in v]
        if miss:
            raise RuntimeError(f"{c['name']}: {miss} not printed")
        print(f"{c['name']:32s} t4 {v['t4']:.4f} t1 {v['t1']:.4f} rfs {v['rfs']:.4f} rfe {v['rfe']:.4f} "
              f"rfd {v['rfd']:.4f} ivdd_ua {v['ivdd_ua']:.0f}")


if __name__ == "__main__":
    main()
