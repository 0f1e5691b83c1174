#!/usr/bin/env python3
"""pfd reset reference current against the corner"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib as sl  # noqa: E402

# constant-gm cell: I = 2 / (k' (W/L) R^2) (1 - 1/sqrt(4))^2
DECK = """* pfd reset reference, constant-gm cell
{header}
vdd vdd 0 {{vdd}}
xm1 ng ng 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xm2 pg ng s 0 sky130_fd_pr__nfet_01v8 L=1 W=16
xr s 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.5
xm3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
.nodeset v(ng)=0.6 v(pg)=1.0
.op
.control
run
print -i(vdd)/2
.endc
.end
"""


def main():
    c = sl.corner()
    folder = sl.run_folder(f"pfd-ref-{c['name']}")
    deck = DECK.format(header=sl.header_text(c))
    print(f"# constant-gm reference at {c['name']}", flush=True)
    sl.run(deck, folder, "ref")
    for line in (folder / "ref.log").read_text().splitlines():
        if "-i(vdd)/2" in line:
            print(f"ref_current_a = {line.split('=')[1].strip()}")


if __name__ == "__main__":
    main()
