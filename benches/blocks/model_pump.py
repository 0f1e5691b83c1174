#!/usr/bin/env python3
"""Model bench's pump deck alone: the pump_mismatch row's figure at one corner, temperature and code.

Runs measure.pump (benches/measure.py) as the model bench does and prints the net up-minus-down current with
both on over I_cp at 0.4 V, vdd/2 and vdd - 0.4 V, and the worst of the three (model.mismatch_worst_pct).
Corner from $CORNER with $SIGNOFF_TEMP honoured.
    python3 benches/blocks/model_pump.py CODE [CODE ...]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicelib as sl  # noqa: E402
import measure  # noqa: E402


def main():
    c = sl.corner()
    codes = [int(x) for x in sys.argv[1:]] or [17]
    for code in codes:
        print(f"# model bench's pump deck, corner {c['name']} at {c['temp']:g} C, code {code}", flush=True)
        out = measure.pump(c, code, sl.run_folder(f"model-pump-{c['name']}-{int(c['temp'])}-{code}"))
        for v, iu, idn, mm in zip(out["vpoints"], out["i_up"], out["i_dn"], out["mismatch"]):
            print(f"# vtune {v:.3f} V: up {iu * 1e6:.3f} uA, dn {idn * 1e6:.3f} uA, both on {100 * mm:+.3f} %")
        worst = max(out["mismatch"], key=abs)
        print(f"mismatch_worst_pct_{code} = {100 * worst:.3f}")


if __name__ == "__main__":
    main()
