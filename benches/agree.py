#!/usr/bin/env python3
# agree bench: the loop's phase-step response, transistors against the edge model
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import isf  # noqa: E402
import lock  # noqa: E402
import spicelib as sl  # noqa: E402

STEP_S = 100e-12       # reference phase step, the reference later
PRE = 2                # closed-loop reference cycles before the step
N_CYCLES = 28          # reference cycles after the step
T_VCO = 1 / lock.F_VCO
T_LEAD = 30e-9         # vtune held and the pump off while the tank starts
FB_RAMP = 200e-12      # fb's edge, 0 to 100 %: about div16's 10-90 % rise
STEP = 3e-12           # the runs' largest step: its frequency error is common to both runs


def model_response(params, band, code, n):
    """The edge model's fb - ref after the step less its offset before it (s), and that offset."""
    if str(sl.ROOT) not in sys.path:
        sys.path.insert(0, str(sl.ROOT))
    mod = sys.modules.get("model")
    if mod is not None and not hasattr(mod, "__path__"):
        del sys.modules["model"]
    from model.edge import phase_step_response
    resp, before = phase_step_response(params, band, code, STEP_S, n, return_lock_offset=True)
    return np.asarray(resp, float) - before, before


def statics(c, band, code):
    vdd = c["vdd"]
    b, cb = lock.bits(band, 4), lock.bits(code, 5)
    s = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vsb sb 0 {vdd}", f"Venb en_bias 0 {vdd}", f"Venv en_vco 0 {vdd}",
         "Vhold hold 0 0"]
    s += [f"Vb{3 - i} b{3 - i} 0 {vdd * b[i]}" for i in range(4)]
    s += [f"Vi{4 - i} icp{4 - i} 0 {vdd * cb[i]}" for i in range(5)]
    return "\n".join(s) + "\n"


def loop_deck(c, band, code, vt, delay, skew0, step, c1_node, progress):
    """pll_tank's bias, vco, coil, divbuf and lpf, with pll_pd, on transistors, the PHY's 40 fF on each phase;
    div16 as its delay: ngspice stops after each 16th rising edge of fbclk and places fb's edge `delay` after it.
    The reference's edges are placed once the first fb edge is known: the first resets the detector, the pump
    and the hold are released 1 ns after it, PRE cycles follow, then every later edge comes `step` late."""
    vdd = c["vdd"]
    n_ref = 1 + PRE + N_CYCLES
    n_fb = n_ref + 1
    # fb's pwl: its edges filled in as the run goes, placeholders after the tran's end
    ctl = ["let pw = vector(" + str(2 * (1 + 4 * n_fb)) + ")", "let pw[0] = 0", "let pw[1] = 0"]
    for j in range(1, 1 + 4 * n_fb):
        ctl += [f"let pw[{2 * j}] = {1.001e-6 + j * 1e-12:.6e}", f"let pw[{2 * j + 1}] = 0"]

    # lead-in, then the first counted fbclk edge
    ctl += [f"stop when time > {T_LEAD:.6e}", f"tran {STEP:.3e} 1e-6 0 {STEP:.3e}",
            f"meas tran tz when v(fbclk)={vdd / 2:.4f} rise=1 td={T_LEAD - 3 * T_VCO:.6e}", "let kf = 0"]

    # each fb edge from fbclk's 16th rising edge after the last
    ctl += [f"while kf < {n_fb}",
            "delete all",
            f"let ts = tz + {32 * T_VCO + delay / 2:.6e}",
            "stop when time > ts",
            "resume",
            f"let tq = tz + {T_VCO:.6e}",
            f"meas tran zk when v(fbclk)={vdd / 2:.4f} rise=16 td=$&tq",
            f"let te = zk + {delay:.6e}",
            "let j = 2 * (1 + 4 * kf)",
            f"let pw[j] = te - {FB_RAMP / 2:.6e}", "let pw[j + 1] = 0",
            f"let pw[j + 2] = te + {FB_RAMP / 2:.6e}", f"let pw[j + 3] = {vdd:.5f}",
            f"let pw[j + 4] = te + {5e-9 - FB_RAMP / 2:.6e}", f"let pw[j + 5] = {vdd:.5f}",
            f"let pw[j + 6] = te + {5e-9 + FB_RAMP / 2:.6e}", "let pw[j + 7] = 0",
            "alter @vfb[pwl] = pw"]

    # hand-over: the reference from the first fb edge
    offsets = [m * lock.T_REF + (step if m > PRE else 0.0) for m in range(n_ref)]
    ctl += ["if kf = 0", f"let th = te + {lock.T_REF:.6e} - ({skew0:.6e})"]
    ctl += lock.closing_lines(vdd, offsets, "pr")
    ctl += [f"let tend = th + {(n_ref - 1) * lock.T_REF + 3e-9:.6e}",
            "end",
            f'echo "# fb edge $&kf at $&te s" >> {progress}',
            "let tz = zk",
            "let kf = kf + 1",
            "end",
            "delete all", "stop when time > tend", "resume",
            "wrdata wave.txt v(ref) v(fb) v(ph0) i(v.xpd.vicp)"]

    ic = f"v(outp)={lock.KICK[0]} v(outn)={lock.KICK[1]} v(vtune)={vt:.6f} v(xlpf.{c1_node})={vt:.6f}"
    return f"""* agree bench: transistor loop, reference step {step * 1e12:.0f} ps, {c['name']}
{sl.header_text(c)}{lock.cells()}.include {sl.ROOT}/spice/coil.spice
.include {sl.ROOT}/spice/pll.spice
{isf.tank_body(drop=('xdiv16',))}{statics(c, band, code)}{lock.hold_lines(vt, 'vtune', f'xlpf.{c1_node}', 1e-6)}Vref ref 0 pwl(0 0 1e-6 0)
Vcpen cp_en 0 pwl(0 0 1e-6 0)
Vfb fb 0 pwl(0 0 1e-6 0)
Cphy0 ph0 0 40f
Cphy90 ph90 0 40f
Cphy180 ph180 0 40f
Cphy270 ph270 0 40f
xpd ref fb icp4 icp3 icp2 icp1 icp0 hold cp_en ib_cp vtune vt_hi vt_lo vdd vss pll_pd
Cw_ref ref 0 15f
Cw_vtune vtune 0 10f
Cw_ibcp ib_cp 0 15f
.ic {ic}
.option method=trap klu
.save v(ref) v(fb) v(fbclk) v(ph0) i(v.xpd.vicp)
.control
set num_threads=1
""" + "\n".join(ctl) + """
.endc
.end
"""


def run_loop(c, band, code, vt, delay, skew0, step, c1_node, folder):
    """One loop run: fb - ref (s) and the pump's net charge (C) at each reference edge after the detector's
    reset edge."""
    vdd = c["vdd"]
    d = Path(folder)
    with lock.Progress(d / "progress.txt") as pg:
        sl.run(loop_deck(c, band, code, vt, delay, skew0, step, c1_node, str(pg.path)), d, "loop", timeout=3600)
    t, (ref, fb, ph0, icp) = lock.read_wave(d, 4)
    re_ = lock.crossings(t, ref, vdd / 2)
    fe = lock.crossings(t, fb, vdd / 2)
    if len(re_) != 1 + PRE + N_CYCLES:
        raise SystemExit(f"agree: {len(re_)} reference edges in {d.name}, {1 + PRE + N_CYCLES} expected")
    offs = []
    for r in re_[1:]:
        near = fe[np.abs(fe - r) < 0.5 * lock.T_REF]
        if len(near) != 1:
            raise SystemExit(f"agree: {len(near)} fb edges within half a cycle of the reference edge at "
                             f"{r * 1e9:.3f} ns in {d.name}")
        offs.append(near[0] - r)
    q = lock.cycle_charges(t, dict(ph0=ph0, icp=icp), re_[1:], vdd)
    return np.array(offs), q


def crossing_time(resp, level):
    """First time (s, from the first delayed edge) at which the response rises through level, interpolated."""
    k = np.nonzero(resp >= level)[0]
    if not len(k) or k[0] == 0:
        return float("nan")
    i = k[0]
    return float((i - 1 + (level - resp[i - 1]) / (resp[i] - resp[i - 1])) * lock.T_REF)


def run_agree(c, params, band, code, vt, delay, folder):
    start = time.time()
    folder = Path(folder)
    lock.freeze_cells(folder)
    c1_node = lock.lpf_c1_node()
    m, before = model_response(params, band, code, N_CYCLES)
    print(f"# agree: band {band}, pump code {code}, vtune {vt:.4f} V; divbuf on transistors, div16 behavioural: fb "
          f"{delay * 1e12:.1f} ps (div16's measured delay) after each 16th rising edge of fbclk, a {FB_RAMP * 1e12:.0f} ps "
          f"edge", flush=True)
    print(f"# agree: two runs side by side, the reference {STEP_S * 1e12:.0f} ps late in the second from its "
          f"{PRE + 2}th edge; the response is their difference", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_loop, c, band, code, vt, delay, before, s, c1_node, folder / name)
                for name, s in (("base", 0.0), ("step", STEP_S))]
        (base, q_base), (stepped, q_step) = (r.result() for r in runs)
    diff = stepped - base
    pre_err = float(np.max(np.abs(diff[:PRE])))
    if pre_err > 0.5e-12:
        raise SystemExit(f"agree: the two runs differ by {pre_err * 1e12:.2f} ps before the step")
    tr = diff[PRE:]
    # the detector and pump's gain in the loop: the extra charge a cycle over the extra phase error, first ten cycles
    dq, dp = (q_step - q_base)[PRE:PRE + 10], tr[:10]
    gain = float(np.sum(dq * dp) / np.sum(dp * dp))
    err = 100 * np.max(np.abs(tr - m)) / np.max(np.abs(m))
    print(f"# agree: base run fb - ref (ps): {np.round(base * 1e12, 2).tolist()}")
    print(f"# agree: transistor response (ps): {np.round(tr * 1e12, 2).tolist()}")
    print(f"# agree: model response (ps): {np.round(m * 1e12, 2).tolist()}", flush=True)
    # the figure's reach: the same response against the model with the pump's current off by -20 % and +20 %
    for scale in (0.8, 1.2):
        m_off, _ = model_response(dict(params, icp_unit_a=params["icp_unit_a"] * scale), band, code, N_CYCLES)
        print(f"# agree: against the model with I_cp x {scale}: "
              f"{100 * np.max(np.abs(tr - m_off)) / np.max(np.abs(m_off)):.2f} %", flush=True)
    figs = dict(band=band, icp_code=code, div16_delay_ps=delay * 1e12, model_offset_ps=before * 1e12,
                detector_gain_ua=gain * 1e6, model_icp_ua=code * float(params["icp_unit_a"]) * 1e6,
                pre_step_diff_ps=pre_err * 1e12,
                t50_ns=crossing_time(tr, -STEP_S / 2) * 1e9, t50_model_ns=crossing_time(m, -STEP_S / 2) * 1e9,
                tzero_ns=crossing_time(tr, 0.0) * 1e9, tzero_model_ns=crossing_time(m, 0.0) * 1e9,
                step_peak_ps=float(np.max(np.abs(tr))) * 1e12, model_peak_ps=float(np.max(np.abs(m))) * 1e12,
                step_error_pct=float(err), run_seconds=time.time() - start)
    for k, v in figs.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    return figs


def main():
    """agree.py PARAMS.json BAND CODE VTUNE DIV16_DELAY: the transistor part alone on a saved parameter set."""
    if len(sys.argv) != 6:
        raise SystemExit("usage: agree.py PARAMS.json BAND CODE VTUNE DIV16_DELAY (benches/model_bench.py --agree "
                         "builds the set and calls run_agree)")
    if str(sl.ROOT) not in sys.path:
        sys.path.insert(0, str(sl.ROOT))
    from model.params import load
    c = sl.corner()
    run_agree(c, load(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4]),
              float(sys.argv[5]), sl.run_folder(f"agree-{c['name']}"))


if __name__ == "__main__":
    main()
