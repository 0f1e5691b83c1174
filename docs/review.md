# The project's review table

One line for each finding of the design review of the plan (`design-review.md` in the shared folder, findings
DR-1 to DR-8): the test or run that shows it fixed, and its status now. Statuses: **built and passing**,
**built and failing**, **not built yet** (with why). Figures name the run that made them.

| Finding | Shown by (architecture's check) | Test or run here | Status now |
|---|---|---|---|
| DR-1 Band overlap collapses at the slow corner | band_overlap at every corner | `benches/osc.py` (overlap_min_pct); `signoff run` rows range_low, range_high, band_overlap | STATUS_DR1 |
| DR-2 Loop gain and peaking drift | bw_low, bw_high, peaking at 3 corners × 3 temperatures; I_cp·R1 printed | bias: ib_cp = V_ref/R_rep with R_rep a res_high_po replica of R1 (`benches/blocks/bias_check.py`); lpf C2 counts the vco's vtune capacitance | STATUS_DR2 |
| DR-3 Band search and lock detector misjudge lock | cocotb cases (10 MHz beyond band 0 and 15, 0.3% slip, fb within ±100 ps, timeout, vtune leaving the window) | cp's window comparators vt_hi / vt_lo (`benches/blocks/cp_check.py`) | STATUS_DR3 |
| DR-4 Systematic up/down mismatch across the window | static_phase (3σ, 30 samples, three vtune points); ref_spur at three vtune points | cp's replica servo at the live vtune (`benches/blocks/cp_check.py`, UP/DN at 0.4, 0.9, 1.4 V) | STATUS_DR4 |
| DR-5 Lock and agree benches measure their own hand-over | lock.freq_error_ppm ≤ 50 beside dj_pp_ps; fb_offset_ps; det_jitter; agreement | `benches/lock.py`: calibration of the loaded transistor tank to 30 kHz at the loop's step, precharged C1/C2/tank, drift below 0.5 ps a cycle before the ten measured | STATUS_DR5 |
| DR-6 The oscillator bench measures an unloaded tank | range_low, range_high, band_overlap with divbuf in the osc bench's cells | `benches/osc.py` with divbuf's netlist and the routes as the tank's load | STATUS_DR6 |
| DR-7 The tank sits at vdd | stress at every corner; swing_low, swing_high; quad with the tank's real common mode | vco: PMOS tail into the centre tap, tank at V_GS; divbuf AC-coupled to a replica bias; `benches/osc.py` stress_v | STATUS_DR7 |
| DR-8 The varactor's C-V can fold inside the window | osc tuning curves (monotonic, KVCO per band) and the model's loop rows | `benches/osc.py --tuning` (docs/plots/tuning_tt.png), `benches/blocks/vco_cv.py` | STATUS_DR8 |
