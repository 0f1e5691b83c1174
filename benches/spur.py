#!/usr/bin/env python3
"""spur bench: the reference spur from vtune's 100 MHz line in lock, at the corner of $SIGNOFF_CORNER / $CORNER.

1. The pump bench's zero-charge skew s0 at vtune = 0.4 V, vdd/2 and vdd - 0.4 V (pfd + cp + lpf with the bias,
   vtune held; benches/pump.py, with fb an ideal clock as in the lock runs below), with the pump code of band
   MID_BAND from the pump-code table.
2. At each point, pfd + cp + lpf in lock: ref and fb ideal 100 MHz clocks with fb s0 after ref, the filter free
   (only 1 MOhm to the point's voltage, 30 us with C1, to set the operating point), N_CYCLES reference cycles.
   The loop at lock repeats the same pulse every cycle, so the open run at s0 is the locked waveform; the small
   residual drift is removed by a straight-line fit before the Fourier coefficient. vtune's 100 MHz line A (peak)
   is the Fourier coefficient over the last N_MEAS cycles (an integer number of periods, uniform resampling).
   The oscillator's own capacitance on vtune is left out, so the ripple is read on the filter's C2 alone: an
   overestimate of the line (the oscillator adds 0.23 to 0.65 pF beside C2).
3. KVCO of band MID_BAND at each point from the vco bench's staircase (osc.measure, self-biased mode) at
   v - 0.05 V and v + 0.05 V: the slope of f(vtune).
spur_dbc = 20 log10(KVCO A / (2 f_ref)) (narrow-band FM sideband). Prints spur_dbc (the worst of the three), the
three lines (mV), the three KVCOs and spurs, run_seconds. Exits non-zero on a failed run or a dead circuit
(the pump bench's checks, an oscillator that does not swing, vtune leaving its point by more than 20 mV).
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))          # the project root, for the package model/
import spicelib as sl  # noqa: E402
import pump  # noqa: E402
import osc  # noqa: E402

F_REF = 100e6
N_CYCLES = 44          # reference cycles in lock at each point
N_MEAS = 32            # the last N_MEAS cycles give the line (the first 12 let the filter's ripple settle)
DV_KVCO = 0.05         # half the vtune step for KVCO


def line_100mhz(t, v, t0, t1):
    """Peak amplitude of the F_REF component of v over [t0, t1] (an integer number of periods), after
    removing a straight line (the residual drift)."""
    n = int(round((t1 - t0) * F_REF)) * 200
    tu = t0 + (t1 - t0) * np.arange(n) / n
    vu = np.interp(tu, t, v)
    vu = vu - np.polyval(np.polyfit(tu, vu, 1), tu)
    return 2 * abs(np.mean(vu * np.exp(-2j * np.pi * F_REF * tu)))


def main():
    start = time.time()
    c = sl.corner()
    vdd = c["vdd"]
    folder = sl.run_folder(f"spur-{c['name']}")
    band = pump.MID_BAND
    code = pump.pump_code(band)
    vts = pump.vpoints(vdd)
    res, _ = pump.zero_skews(c, code, folder / "zero", vts, fb_div16=False)
    print(f"# spur bench, corner {c['name']}, band {band}, code {code}")
    lines = []
    for i, (v, r) in enumerate(zip(vts, res)):
        s0 = r["s0"]
        tstop = pump.T0 + N_CYCLES * pump.T_REF
        d = pump.deck(c, code, [s0] * N_CYCLES, [v], hold="free", tstop=tstop)
        f = folder / f"lock{i}"
        sl.run(d, f, "lock")
        w = pump.read(f, 0)
        t, vt = w["t"], w["vtune"]
        t1 = pump.T0 + (N_CYCLES - 0.5) * pump.T_REF
        t0 = t1 - N_MEAS * pump.T_REF
        sel = t >= t0
        if np.max(np.abs(vt[sel] - v)) > 0.02:
            raise RuntimeError(f"vtune left its point {v} V by {np.max(np.abs(vt[sel] - v)) * 1e3:.1f} mV: "
                               "not in lock")
        ur = pump.crossings(t, w["up"], vdd / 2, True)
        if np.count_nonzero(ur > t0) < N_MEAS - 1:
            raise RuntimeError("too few up pulses in the lock run: detector dead")
        a = line_100mhz(t, vt, t0, t1)
        drift = np.polyfit(t[sel], vt[sel], 1)[0] * pump.T_REF
        lines.append((a, drift, s0))
    # KVCO of the band at each point, self-biased mode
    vk = []
    for v in vts:
        vk += [v - DV_KVCO, v + DV_KVCO]
    tune = osc.measure(c, [band], 1, vk, folder / "kvco", jobs=1)[band]
    if len(tune) != len(vk):
        raise RuntimeError(f"osc.measure returned {len(tune)} points for {len(vk)}")
    spurs = []
    for i, v in enumerate(vts):
        (v1, f1, s1), (v2, f2, s2) = tune[2 * i], tune[2 * i + 1]
        kvco = (f2 - f1) / (v2 - v1)
        if not kvco > 0:
            raise RuntimeError(f"KVCO {kvco:.3e} Hz/V at {v} V is not positive")
        a, drift, s0 = lines[i]
        spur = 20 * np.log10(kvco * a / (2 * F_REF))
        spurs.append(spur)
        n = ["lo", "mid", "hi"][i]
        print(f"# vtune {v} V: fb {s0 * 1e12:.2f} ps after ref, residual drift {drift * 1e6:.1f} uV a cycle, "
              f"f {f1 / 1e9:.4f} / {f2 / 1e9:.4f} GHz, swing {min(s1, s2):.3f} V")
        print(f"line_{n}_mv = {a * 1e3:.4f}")
        print(f"kvco_{n}_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"spur_{n}_dbc = {spur:.2f}")
    print(f"spur_dbc = {max(spurs):.2f}")
    print(f"line_mv = {max(x[0] for x in lines) * 1e3:.4f}")
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
