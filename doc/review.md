# The project's review table

One line for each finding of the design review of the plan (`design-review.md` in the shared folder, findings
DR-1 to DR-8): the test or run that shows it fixed, and its status now. Statuses: **built and passing**,
**built and failing**, **not built yet** (with why). Figures name the run that made them.

| Finding | Shown by (architecture's check) | Test or run here | Status now |
|---|---|---|---|
| DR-1 Band overlap collapses at the slow corner | band_overlap at every corner | `benches/osc.py` (overlap_min_pct); `signoff run` rows range_low, range_high, band_overlap | **built; passing at tt and slow, fast not run with divbuf; not in the sign-off**: least overlap 52.6% over the span lock accepts (0.5 V to vdd − 0.5 V), step/span ≤ 0.414, with divbuf's netlist (`doc/runs/osc-tt-tuning.txt`); 37.9% at slow with divbuf's netlist (`doc/runs/osc-slow.txt`). The osc bench is pending in the sign-off (too slow with divbuf's netlist) |
| DR-2 Loop gain and peaking drift | bw_low, bw_high, peaking at 3 corners × 3 temperatures; I_cp·R1 printed | bias: ib_cp = V_ref/R_rep with R_rep a res_high_po replica of R1 (`benches/blocks/bias_check.py`); lpf C2 counts the vco's vtune capacitance | **not built yet** for its rows (the model bench): bias built, I_cp × R1 within −3.0% / +1.5% over corners, −40/27/125 °C and ±5% supply (`benches/blocks/bias_check.py`, `build/runs/bias-check-*`); the vco's vtune capacitance is 0.23 to 0.65 pF, not 0.3 pF (pending `vtune-capacitance`) |
| DR-3 Band search and lock detector misjudge lock | cocotb cases (10 MHz beyond band 0 and 15, 0.3% slip, fb within ±100 ps, timeout, vtune leaving the window) | cp's window comparators vt_hi / vt_lo (`benches/blocks/cp_check.py`) | **not built yet**: pll_ctrl and its cocotb cases are pending; the comparators are built (trip points 0.496 / 1.303 V at tt, `benches/blocks/cp_check.py`) |
| DR-4 Systematic up/down mismatch across the window | static_phase (3σ, 30 samples, three vtune points); ref_spur at three vtune points | cp's replica servo at the live vtune (`benches/blocks/cp_check.py`, UP/DN at 0.4, 0.9, 1.4 V) | **built and failing** at the block level, row not built: UP/DN within 0.87% over the window at all three corners, but net charge 1.4 fC a cycle (12 ps) at slow and pfd reset 224 ps at slow (pending `cp-slow-charge`, `pfd-reset-corners`); the pump bench is pending |
| DR-5 Lock and agree benches measure their own hand-over | lock.freq_error_ppm ≤ 50 beside dj_pp_ps; fb_offset_ps; det_jitter; agreement | `benches/lock.py`: calibration of the loaded transistor tank to 30 kHz at the loop's step, precharged C1/C2/tank, drift below 0.5 ps a cycle before the ten measured | **built; passing at slow, failing at tt and fast**: calibration to within 30 kHz at every corner (cal_error 0.4 to 23 kHz), freq_error_ppm 1.3 (tt), 3.8 (slow), 50.5 (fast), dj_pp_ps 2.30 / 1.69 / 6.30; the loop settled at cycle 11 at slow but was still pulling in at cycle 20 at tt and fast because the settled offset it starts from misses the transistor loop's own (sign-off run, report 2026-12-20 10:19 UTC; pending `lock-handover`, `kul-strobe-pll:spec:det_jitter`) |
| DR-6 The oscillator bench measures an unloaded tank | range_low, range_high, band_overlap with divbuf in the osc bench's cells | `benches/osc.py` with divbuf's netlist and the routes as the tank's load | **built, outside the sign-off**: `benches/osc.py` loads the tank with divbuf's netlist and 20 fF routes (the tt tuning run); the osc bench is pending in the sign-off for its run time |
| DR-7 The tank sits at vdd | stress at every corner; swing_low, swing_high; quad with the tank's real common mode | vco: PMOS tail into the centre tap, tank at V_GS; divbuf AC-coupled to a replica bias; `benches/osc.py` stress_v | **built and failing at fast**: tank common mode 0.71 to 0.82 V; stress 1.919 V at tt with divbuf (`doc/runs/osc-tt-tuning.txt`) but 1.989 V at fast (stand-in load, `build/runs/vco-fast-standin`); divbuf AC-coupled to a 1.20 V replica bias; stress row pending |
| DR-8 The varactor's C-V can fold inside the window | osc tuning curves (monotonic, KVCO per band) and the model's loop rows | `benches/osc.py --tuning` (doc/plots/tuning_tt.png), `benches/blocks/vco_cv.py` | **built and passing for monotonicity, failing for flatness at the corners**: every band rises with vtune from 0 to vdd in both modes at tt (monotonic_rails = 1, `doc/runs/osc-tt-tuning.txt`, `doc/plots/tuning_tt.png`), also at slow and fast (stand-in load); KVCO flat within ±9.2% at tt self-biased, ±11.1% mirror, ±11.8% slow, ±21.8% fast (pending `kvco-flatness`) |
