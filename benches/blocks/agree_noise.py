#!/usr/bin/env python3
# agree bench's numerical noise floor: a near-zero reference step against a base run
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import agree  # noqa: E402
import lock  # noqa: E402
import spicelib as sl  # noqa: E402


def main():
    if len(sys.argv) not in (7, 9):
        raise SystemExit("usage: agree_noise.py PARAMS.json BAND CODE VTUNE BASE_RUN_FOLDER STEP_PS "
                         "[STEP_RUN_FOLDER ITS_STEP_PS]")
    sys.path.insert(0, str(sl.ROOT))
    from model.params import load
    params, band, code, vt = load(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4])
    base_dir, step = Path(sys.argv[5]), float(sys.argv[6]) * 1e-12
    c = sl.corner()
    folder = sl.run_folder(f"agree-noise-{c['name']}")

    # same hand-over as the base run
    lock.freeze_cells(folder)
    _, before = agree.model_response(params, band, code, agree.N_CYCLES)
    slope = agree.HANDOVER_GAIN * code * float(params["icp_unit_a"])
    print(f"# agree noise floor: band {band}, code {code}, vtune {vt:.4f} V, reference {step * 1e12:g} ps late "
          f"after edge {agree.PRE}, against the base run {base_dir.name}", flush=True)
    offs, q, sec = agree.run_loop(c, band, code, vt, before, slope, step, lock.lpf_c1_node(), folder / "tiny")
    base, q_base, _ = agree.read_loop(c, base_dir)

    # difference less the step itself
    diff = (offs - base)[agree.PRE:]
    print(f"# difference after the step (ps): {np.round(diff * 1e12, 4).tolist()}")
    print(f"pre_step_diff_ps = {np.max(np.abs((offs - base)[:agree.PRE])) * 1e12:.4f}")
    print(f"noise_peak_ps = {np.max(np.abs(diff)) * 1e12:.4f}")
    # less the larger step's response scaled down: what is left is the simulator's noise
    if len(sys.argv) == 9:
        big, _, _ = agree.read_loop(c, Path(sys.argv[7]))
        scaled = (big - base)[agree.PRE:] * step / (float(sys.argv[8]) * 1e-12)
        print(f"# the {sys.argv[8]} ps response scaled by {step * 1e12:g} / {sys.argv[8]} (ps): "
              f"{np.round(scaled * 1e12, 4).tolist()}")
        print(f"residual_peak_ps = {np.max(np.abs(diff - scaled)) * 1e12:.4f}")
    print(f"charge_diff_peak_fc = {np.max(np.abs(q - q_base)[agree.PRE:]) * 1e15:.4f}")
    print(f"run_seconds = {sec:.0f}")


if __name__ == "__main__":
    main()
