#!/usr/bin/env python3
"""agree bench: the transistor loop's response to a reference phase step against the edge model's.

run_agree(c, params, folder) makes the lock bench's hand-over (benches/lock.py: calibration of the loaded tank at
this corner, the vco's vtune capacitance, the transistor detector and pump's zero-charge skew), runs the whole
transistor loop (spice/pll.spice) from it, delays every reference edge by STEP_S from the PRE-th counted cycle on
(the reference moves later, so fb - ref first drops by STEP_S and the loop pulls it back), for N_CYCLES reference
cycles (>= 400 ns), and compares fb - ref at each reference edge after the step, less the offset before it, with
model.edge.phase_step_response(params, band, icp_code, STEP_S, N_CYCLES) less the model's own offset before its
step: step_error_pct = 100 x max|transistor - model| / max|model|.

It is called by benches/model_bench.py --agree after that script has measured the blocks at this corner and built
params; it prints its figures as `name = value` lines (step_error_pct, and band, icp_code, handover_skew_ps,
step_peak_ps, model_peak_ps, run_seconds for the record) and returns them as a dict. Run alone
(`python3 benches/agree.py PARAMS.json`), it reads the parameter set from a JSON file (model.params.load).
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import spicelib as sl  # noqa: E402

STEP_S = 100e-12       # the reference phase step (reference later)
PRE = 2                # counted cycles on the hand-over before the step
N_CYCLES = 40          # reference cycles after the step: 400 ns


def model_response(params, band, code, n):
    """The edge model's fb - ref after the step, less its offset before the step (s)."""
    if str(sl.ROOT) not in sys.path:
        sys.path.insert(0, str(sl.ROOT))
    mod = sys.modules.get("model")
    if mod is not None and not hasattr(mod, "__path__"):
        del sys.modules["model"]
    from model.edge import phase_step_response
    resp, before = phase_step_response(params, band, code, STEP_S, n, return_lock_offset=True)
    return np.asarray(resp, float) - before


def start_band(params):
    """The calibration's first band: the self-biased band of the set whose tuning points reach nearest
    32 f_ref at vdd/2 (the calibration then moves to the band nearest the target by its own runs)."""
    best = None
    for b in params["bands"]:
        if b.get("sb", 1) != 1:
            continue
        f = float(np.interp(params["vdd"] / 2, b["vtune"], b["freq_hz"]))
        if best is None or abs(f - lock.F_VCO) < best[0]:
            best = (abs(f - lock.F_VCO), int(b["band"]))
    if best is None:
        raise SystemExit("agree: the parameter set has no self-biased band")
    return best[1]


def run_agree(c, params, folder):
    start = time.time()
    vdd = c["vdd"]
    folder = Path(folder)
    lock.freeze_cells(folder)
    c1_node = lock.lpf_c1_node()
    with ThreadPoolExecutor(max_workers=lock.JOBS) as pool:
        cal = lock.calibrate(c, start_band(params), c1_node, folder, pool)
        cvt = lock.c_vtune(c, cal["band"], cal["vt"], folder)
        f_conf = pool.submit(lock.confirm, c, cal, c1_node, folder)
        f_ho = pool.submit(lock.handover, c, cal, cvt, c1_node, folder)
        skew0, slope = f_ho.result()
        conf = f_conf.result()
    if not slope > 0.5 * cal["code"] * 6.25e-6:
        raise SystemExit(f"agree: the detector and pump do not correct a phase error (slope {slope * 1e6:.2f} uA)")
    # the model, before the long transistor run, so that a missing or garbled parameter fails at once
    m = model_response(params, cal["band"], cal["code"], N_CYCLES)
    edges, t, w = lock.transistor_run(c, cal, conf, skew0, slope, c1_node, folder, extra_cycles=(PRE, N_CYCLES),
                                      step=STEP_S)
    offs, _, _ = lock.fb_offsets(t, w, edges[lock.PRE_EDGES:], vdd)
    if np.any(np.isnan(offs)):
        raise SystemExit(f"agree: an fb edge is missing near a reference edge: {np.round(offs * 1e12, 1).tolist()}")
    tr = offs[PRE:PRE + N_CYCLES] - offs[:PRE].mean()
    err = 100 * np.max(np.abs(tr - m)) / np.max(np.abs(m))
    if N_CYCLES * lock.T_REF < 400e-9:
        print(f"# agree: only {N_CYCLES} cycles after the step: a development check, under the 400 ns required")
    print(f"# agree: transistor fb - ref after the step, less the offset before it (ps): "
          f"{np.round(tr * 1e12, 2).tolist()}")
    print(f"# agree: model (ps): {np.round(m * 1e12, 2).tolist()}", flush=True)
    figs = dict(band=cal["band"], icp_code=cal["code"], handover_skew_ps=skew0 * 1e12,
                step_peak_ps=float(np.max(np.abs(tr))) * 1e12, model_peak_ps=float(np.max(np.abs(m))) * 1e12,
                step_error_pct=float(err), run_seconds=time.time() - start)
    for k, v in figs.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    return figs


def main():
    """agree.py PARAMS.json [N_CYCLES]: N_CYCLES below 40 is a short check of the plumbing, never a figure."""
    global N_CYCLES
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: agree.py PARAMS.json [N_CYCLES] (benches/model_bench.py --agree builds the set and "
                         "calls run_agree)")
    if len(sys.argv) == 3:
        N_CYCLES = int(sys.argv[2])
        if os.environ.get("SIGNOFF_NETLIST"):
            raise SystemExit("a shortened agree run is a development check, never under signoff")
    if str(sl.ROOT) not in sys.path:
        sys.path.insert(0, str(sl.ROOT))
    from model.params import load
    c = sl.corner()
    run_agree(c, load(sys.argv[1]), sl.run_folder(f"agree-{c['name']}"))


if __name__ == "__main__":
    main()
