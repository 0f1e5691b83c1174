#!/usr/bin/env python3
"""Operating point of the varactor's tap reference: the taps and the reference's supply current.

    CORNER=tt [VCO=<variant>] build/venv/bin/python benches/blocks/vco_ref_op.py

The osc bench's circuit (benches/osc.py circuit(): bias, vco, divbuf, coil) at band 8, self-biased, vtune 0.9 V.
Prints t1 .. t6 (and td where QD is), the currents the reference's pfet mirrors draw from vdd (MRP, MS1, MS2, and MS3, MSA, MSF,
MSQ where the netlist has them), the t6 sink MN6 where it is, and the whole circuit's supply current.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402

if os.environ.get("VCO"):
    import vco_variant  # noqa: E402,F401  (swaps the vco netlist for $VCO)

c = sl.corner()
text = Path(os.environ.get("VCO", sl.ROOT / "build" / "netlist" / "vco.spice")).read_text()
PFET = {"mrp": "pfet_01v8", "ms1": "pfet_01v8", "ms2": "pfet_01v8"}
for m in ("ms3", "msa", "msf", "msq"):
    if f"X{m.upper()} " in text:
        PFET[m] = "pfet_01v8"
SINK = "XMN6 " in text
lines = [".control", "op"]
for m, model in list(PFET.items()) + ([("mn6", "nfet_01v8")] if SINK else []):
    lines += [f"let i_{m} = @m.xvco.x{m}.msky130_fd_pr__{model}[id]", f"echo i_{m} = $&i_{m}"]
NODES = ["t1", "t2", "t3", "t4", "t5", "t6"] + (["td"] if "XQD " in text else [])
for n in NODES:
    lines.append(f"echo {n} = $&v(xvco.{n})")
lines.append("echo idd = $&i(vdd)")
lines += [".endc", ".end"]

# run the operating point
print(f"# {c['name']}: band 8, sb = 1, vtune 0.9 V", flush=True)
vals = sl.run(osc.circuit(c, 8, 1, "0.9") + "\n".join(lines) + "\n", sl.run_folder(f"vco-ref-op-{c['name']}"), "op")
need = [f"i_{m}" for m in PFET] + (["i_mn6"] if SINK else []) + NODES + ["idd"]
missing = [k for k in need if k not in vals]
if missing:
    raise SystemExit(f"not in the log: {missing}")

# taps and currents
for k in NODES:
    print(f"{k} {vals[k]:.4f} V")
ref = sum(abs(vals[f"i_{m}"]) for m in PFET)
for m in PFET:
    print(f"i_{m} {abs(vals[f'i_{m}']) * 1e6:.1f} uA")
print(f"mirrors from vdd {ref * 1e6:.1f} uA, {ref * c['vdd'] * 1e3:.3f} mW (the t6 divider or RA6 not included)")
if SINK:
    sink = abs(vals["i_mn6"])
    print(f"t6 sink (MN6 through RA6) {sink * 1e6:.1f} uA; with the mirrors {(ref + sink) * 1e6:.1f} uA, "
          f"{(ref + sink) * c['vdd'] * 1e3:.3f} mW (RG not included)")
print(f"whole circuit from vdd {abs(vals['idd']) * 1e3:.3f} mA")
