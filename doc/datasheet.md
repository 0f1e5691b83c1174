# kul-strobe-pll datasheet

kul-strobe-pll is a 3.2 GHz integer-N LC PLL for SKY130 that clocks a DRAM PHY. You give it a 100 MHz reference
and it gives you a 1.6 GHz clock as four quadrature strobe phases (ph0, ph90, ph180, ph270). It runs from one
1.8 V supply (±5 %) over −40 to 125 °C. The control logic, `pll_ctrl`, brings the loop up by itself: it waits for
the bias, starts the oscillator, searches the band by counting, measures the oscillator's gain to set the pump
current (KCAL), closes the loop and reports lock and loss of lock.

```
 ref ──► pfd (TSPC) ──► cp (current steering) ──► lpf ──vtune──► vco + coil ──► divbuf (CML ÷2, 4 buffers) ──► ph0..ph270
          ▲                                                       ▲   3.2 GHz          │ fbclk 1.6 GHz
          └──────────────────────── fb ◄── div16 (TSPC ÷16) ◄─────┼────────────────────┘
 pll_ctrl (SystemVerilog, on ref): sequencer, band search, KCAL, lock detect, registers ──► band, icp, sb, hold, cp_en
 bias (beta multiplier) ──► every block's reference current
```

## Ports

The analog part of the macro (spice/pll.spice, subcircuit `pll`):

| Port | Direction | Function |
|---|---|---|
| `ref` | in | reference clock, 100 MHz (97.5 to 102.5 MHz) |
| `ph0`, `ph90`, `ph180`, `ph270` | out | the four 1.6 GHz strobe phases, each rated for 40 fF |
| `fb` | out | div16's output, 100 MHz in lock, to `pll_ctrl` |
| `b3` .. `b0` | in | bank code from `pll_ctrl` (a higher code is a lower frequency) |
| `icp4` .. `icp0` | in | pump code: I_cp is code × 6.25 µA at tt for codes 8 and up; lower codes give more than that, and across corners I_cp follows the resistor corner, so that I_cp·R1 stays flat |
| `sb` | in | oscillator tail: 1 self-biased, 0 current mirror (fallback) |
| `en_bias`, `en_vco` | in | bias block and oscillator enables |
| `hold` | in | 1: vtune held at vdd/2 and the detector held reset |
| `cp_en` | in | pump enable |
| `rstb_div` | in | 0 holds div16 at 0 |
| `vt_hi`, `vt_lo` | out | vtune above vdd − 0.5 V, below 0.5 V |
| `vdd`, `vss` | supply | 1.8 V ±5 % |

The logic (rtl/pll_ctrl.sv) on the reference clock:

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | the reference |
| `rst_n` | in | 1 | reset, active low, released through two flops |
| `fb`, `vt_hi`, `vt_lo` | in | 1 each | from the analog part, synchronised inside |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 4, 8 | register write |
| `reg_rdata` | out | 8 | register read |
| `band`, `icp`, `sb`, `en_bias`, `en_vco`, `hold`, `cp_en`, `rstb_div` | out | 4, 5, 1 each | to the analog part |
| `locked` | out | 1 | the loop is locked |

## Registers

| Address | Register | Fields |
|---|---|---|
| 0x0 | CTRL | enable (0), sb (1, reset 1), auto_relock (2), manual_band (3) |
| 0x1 | BAND | band for manual_band (3:0, reset 8), band_now (7:4, read only) |
| 0x2 | ICP | code (4:0, reset 18), override (7) |
| 0x3 | LOCKWIN | LOCK_WIN (2:0), LOCK_CNT (6:4, reset 3) |
| 0x4 | WAITS | BIAS_WAIT (2:0), AMP_WAIT (4:3, reset 1: 5.12 µs; 2.56 µs << code), LOCK_TIMEOUT (7:5, reset 2) |
| 0x5 | STATUS | locked (0), lol (1, write 1 to clear), no_band (2), vt_hi (3), vt_lo (4), state (7:5) |
| 0x6 | KCAL | code (4:0), in_range (5), busy (7), all read only |

Every field, its reset value and the sequencer's states are described in doc/pll_ctrl.md.

## Operating modes

You start the PLL by writing CTRL.enable = 1. The sequencer then runs BIAS, AMP, SEARCH, KCAL, CLOSE and
LOCKING, and STATUS.locked rises once four lock windows in a row count exactly. STATUS.locked marks exact frequency counts, not a settled
phase. At slow the phase is still settling when it rises, and the output's jitter exceeds the jitter row for some
microseconds after it; the jitter figures hold once the phase has settled. The lock_settle_time row is measured
from vtune = vdd/2, while pll_ctrl closes the loop from KCAL's level B (vdd/2 − 0.25 V), from where the settling
takes longer at slow. A cold start takes about 230 µs
at tt, 27 °C (doc/runs/model-tt-tt27-slowloop-l4.txt), most of it KCAL's two 8192-cycle counts; the sequencer waits
5.12 µs for the oscillator's swing after enable (AMP_WAIT) and 2.56 µs after each band switch of its search. If the loop loses lock, STATUS.lol is set; with CTRL.auto_relock = 1 the
band search runs again. The search counts fb through the transistor dividers: at 1.71 V, −40 and 125 °C at every
corner, fb counts 32 tank cycles an edge in every band the search visits for a reference up to 102.5 MHz, and in
band 0 up to vtune = vdd (doc/runs/search-signoff-sim.txt).

The oscillator has two modes. In the self-biased mode (CTRL.sb = 1, the reset value) an amplitude loop sets the
tail current, which holds the swing across corners. The loop is slow: it crosses near 0.35 MHz, under the PLL's
bandwidth, so the swing settles within 1 % about 0.8 µs after a band switch and 1.5 µs after enable at tt (the
amp bench on the loop's first cut, doc/runs/amp-tt-slowloop.txt). Every binding row of the specification applies in this mode.
The fallback mode (CTRL.sb = 0) replaces the amplitude loop with a plain current-mirror tail. It is meant for
debug, and its figures are listed beside the self-biased ones below. Note that in the fallback mode the tank
does not start in the model bench's deck at slow, so its random jitter is not given there.

## Performance

Every row of the specification and of the project, with the figure at each corner. tt is typical silicon at
1.8 V and 27 °C, slow is ss at 1.71 V and 125 °C, fast is ff at 1.89 V and −40 °C; the loop-gain and noise rows
also run at −40, 27 and 125 °C at each corner, and their ranges cover those temperatures. "From" says what the
figure was simulated on: the model (with each block's parameters measured on transistors), the schematics, or
divbuf's extracted layout. Each figure's record names the bench's printed output. Rows marked pending are missed;
their reasons and best figures are in signoff/pending.

<!-- rows:begin -->
Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/kul-strobe-pll.toml` (doc/runs/signoff/); a range is over the row's temperatures or samples at that corner.

| Row | Limit | tt | slow | fast | From | Record |
|---|---|---|---|---|---|---|
| range_low | at most 3.12 GHz | 2.9 | 2.741 | 3.076 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| range_high | at least 3.28 GHz | 3.61 | 3.426 | 3.816 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| band_overlap | at least 30 % | 56 | 43.28 | 65.02 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| ref_spur | at most -42 dBc | not measured | -69.07 | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/spur-CORNER.txt |
| det_jitter | at most 5 ps | 0.244 | 0.784 | 0.116 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| rand_jitter | at most 2 ps | 0.5012 to 0.5126 | 0.5853 to 0.5897 | 0.4362 to 0.4496 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| static_phase | at least -50 and at most 50 ps | -31.87 to -1.317 (mean ± 3σ) | -36.51 to -0.4575 (mean ± 3σ) | -36.18 to -11.16 (mean ± 3σ) | schematics | doc/runs/signoff/pump-CORNER.txt |
| bw_low | at least 2 MHz | 2.764 to 3.348 | 2.768 to 3.345 | 2.745 to 3.628 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| bw_high | at most 3.5 MHz | 2.764 to 3.348 | 2.768 to 3.345 | 2.745 to 3.628 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt; pending |
| peaking | at most 1.5 dB | 0.8551 to 0.9035 | 1.024 to 1.132 | 0.8491 to 0.8824 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| quadrature | at most 5 deg | -1.372 to 5.36 (mean ± 3σ) | not measured | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv; pending |
| power | at most 19 mW | 16.05 | not measured | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| logic_power | at most 1 mW | 3.581 | not measured | not measured | no transistor netlist | doc/runs/signoff/flow-CORNER.txt; pending |
| agreement | at most 20 % | 3.917 | 3.147 | 13.37 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/agree-CORNER.txt |
| lock_typical | at most 200 ps | 16.89 | not measured | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_corners | at most 200 ps | 16.89 | 23.77 | 16.49 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| rtl_bench | at most 0  | 0 | not measured | not measured | RTL, with the edge model as its plant | doc/runs/signoff/rtl-CORNER.txt |
| setup_slack | at least 0 ns | 0.446 | not measured | not measured | no transistor netlist | doc/runs/signoff/flow-CORNER.txt |
| hold_slack | at least 0 ns | 0.096 | not measured | not measured | no transistor netlist | doc/runs/signoff/flow-CORNER.txt |
| flow_drc | at most 0  | 0 | not measured | not measured | no transistor netlist | doc/runs/signoff/flow-CORNER.txt |
| flow_lvs | at most 0  | 0 | not measured | not measured | no transistor netlist | doc/runs/signoff/flow-CORNER.txt |
| stress | at most 1.95 V | 1.82 | 1.73 | 1.916 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| lock_time (stretch) | at most 40 us | 229.6 to 230 | 230.3 to 230.5 | 228.9 to 229.2 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| swing_low (stretch) | at least 0.63 V | 0.733 | 0.6386 | 0.7181 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| swing_high (stretch) | at most 0.77 V | 0.733 | 0.6386 | 0.7181 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| fallback_range_low (stretch) | at most 3.12 GHz | 2.9 | 2.741 | 3.078 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| fallback_range_high (stretch) | at least 3.28 GHz | 3.611 | 3.426 | 3.819 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| fallback_rj (stretch) | at most 2 ps | 0.4673 to 0.4687 | 0.5331 to 0.5531 | 0.401 to 0.4148 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| isf_dc_self (stretch) | no limit  | -0.01876 | -0.002105 | -0.01839 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/isf-CORNER.txt |
| isf_dc_mirror (stretch) | no limit  | -0.01943 | -0.01103 | -0.01174 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/isf-CORNER.txt |
| isf_peak_self (stretch) | no limit  | 1.045 | 1.059 | 1.043 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/isf-CORNER.txt |
| isf_peak_mirror (stretch) | no limit  | 1.048 | 1.039 | 1.027 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/isf-CORNER.txt |
| lock_correction (project) | at least 1  | 1 | 1 | 1 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_fb_edges (project) | at least 10 and at most 10  | 10 | 10 | 10 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_fb_count (project) | at most 0  | 0 | 0 | 0 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_settled (project) | at least 1  | 1 | 1 | 1 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_settle_time (project) | at most 3 us | 2.93 | 3.48 | 1.42 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt; pending |
| lock_duty_low (project) | at least 48 % | 49.49 | 50.79 | 49.11 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_duty_high (project) | at most 52 % | 49.52 | 50.84 | 49.12 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_spacing (project) | at most 5 deg | 0.408 | 0.183 | 0.336 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| tank_drift (project) | at most 1 ps | 0.297 | 0.576 | 0.638 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| lock_period (project) | at most 1 ps | 0.001 | 0.004 | 0.001 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/lock-CORNER.txt |
| icp_r1_low (project) | at least 0.216 V | 0.2212 to 0.2249 | 0.2185 to 0.2209 | 0.2239 to 0.2275 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| icp_r1_high (project) | at most 0.234 V | 0.2212 to 0.2249 | 0.2185 to 0.2209 | 0.2239 to 0.2275 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| pump_mismatch (project) | at most 2 % | 0.04098 to 0.371 | 0.02426 to 0.3911 | 0.08522 to 0.3395 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt |
| l1m_selfbias (project) | at least 0  | -1.186 | 0.3981 | -2.533 | model, from blocks measured on divbuf extracted, the other blocks' schematics | doc/runs/signoff/model-CORNER.txt; pending |
| temp_drift (project) | at least 0 V | 0.2091 | 0.1857 | 0.3094 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| startup_margin (project) | at least 1.2  | 1.652 | 1.276 | 2.002 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| kvco_flat (project) | at most 10 % | 2.162 | 1.218 | 5.855 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| kvco_monotonic (project) | at least 1  | 1 | 1 | 1 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| fallback_startup (stretch) | at least 1.2  | 1.469 | 1.077 | 1.9 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| kvco_window (project) | at most 10 % | 5.992 | 11.69 | 6.8 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt; pending |
| stress_crossings (project) | at most 1.95 V | 1.905 | 1.902 | 1.92 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/osc-CORNER.txt |
| isf_dc_selfbias (project) | at least 0  | 0.0006742 | 0.008925 | -0.00665 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/isf-CORNER.txt; pending |
| amp_step_settle (project) | at most 2.56 us | 0.802 | 0.987 | 0.267 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/amp-CORNER.txt |
| amp_step_overshoot (project) | at most 1 % | 0.014 | 0.035 | 0.002 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/amp-CORNER.txt |
| amp_start_settle (project) | at most 5.12 us | 1.527 | 2.177 | 0.837 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/amp-CORNER.txt |
| vco_mm_tail (project) | at most 0.08  | 0.02335 | 0.0297 | 0.02647 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| vco_mm_swing (project) | at least 0.63 and at most 0.77 V | 0.6462 to 0.7531 (mean ± 3σ) | 0.641 to 0.7439 (mean ± 3σ) | 0.6473 to 0.7671 (mean ± 3σ) | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| vco_mm_startup (project) | at least 1.2  | 1.595 to 1.716 (mean ± 3σ) | 1.252 to 1.304 (mean ± 3σ) | 1.9 to 2.113 (mean ± 3σ) | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| vco_mm_mirror_startup (stretch) | at least 1.2  | 1.391 to 1.563 (mean ± 3σ) | 1.028 to 1.139 (mean ± 3σ) | 1.789 to 2.031 (mean ± 3σ) | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| reset_max (project) | at most 200 ps | 158.3 | 197.6 | 118.2 | schematics | doc/runs/signoff/pump-CORNER.txt |
| detector_deadzone (project) | at least 1  | 1 | 1 | 1 | schematics | doc/runs/signoff/pump-CORNER.txt |
| detector_gain (project) | at least 0.9 and at most 1.1 I_cp | 1.147 | 1.189 | 1.272 | schematics | doc/runs/signoff/pump-CORNER.txt; pending |
| pump_matching (project) | at least -2 and at most 2 % | -0.138 | -0.022 | -0.34 | schematics | doc/runs/signoff/pump-CORNER.txt |
| dummy_held (project) | at most 10 mV | 1.1 | 1.81 | 0.98 | schematics | doc/runs/signoff/pump-CORNER.txt |
| window_on_vtune (project) | at least 1  | 1 | 1 | 1 | schematics | doc/runs/signoff/pump-CORNER.txt |
| spur_line (project) | at most 3 mV | not measured | 0.6788 | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/spur-CORNER.txt |
| pump_icp_r1 (project) | at least 0.216 and at most 0.234 V | 0.2238 | 0.2187 | 0.2275 | schematics | doc/runs/signoff/pump-CORNER.txt |
| duty_min (project) | at least 48 % | 48.45 to 49.95 (mean ± 3σ) | not measured | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| duty_max (project) | at most 52 % | 49.05 to 50.62 (mean ± 3σ) | not measured | not measured | divbuf extracted, the other blocks' schematics | doc/runs/signoff/values.csv |
| antenna (project) | at most 0  | 0 | not measured | not measured | no transistor netlist | doc/runs/signoff/antenna-CORNER.txt |
| fb_count (project) | at most 0  | 0 | 0 | 0 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/search-CORNER.txt |
| search_top (project) | at least 1  | 1 | 1 | 1 | divbuf extracted, the other blocks' schematics | doc/runs/signoff/search-CORNER.txt |
<!-- rows:end -->

The drawn divider, divbuf, is also judged alone in its own configuration (signoff/divbuf.toml): its layout's
DRC and LVS, and quadrature on its extraction at every corner.

<!-- divbuf-rows:begin -->
Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/divbuf.toml` (doc/runs/signoff-divbuf/); a range is over the row's temperatures or samples at that corner.

| Row | Limit | tt | slow | fast | From | Record |
|---|---|---|---|---|---|---|
| quadrature | at most 5 deg | -1.372 to 5.36 (mean ± 3σ) | -1.33 to 5.355 (mean ± 3σ) | -1.25 to 5.035 (mean ± 3σ) | extracted layout | doc/runs/signoff-divbuf/values.csv; pending |
<!-- divbuf-rows:end -->

## The fallback mode beside the self-biased mode

<!-- modes:begin -->
Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/kul-strobe-pll.toml` (doc/runs/signoff/); a range is over the row's temperatures or samples at that corner.

| Figure | Mode | tt | slow | fast |
|---|---|---|---|---|
| range_low | self-biased | 2.9 | 2.741 | 3.076 |
| range_low | fallback (mirror tail) | 2.9 | 2.741 | 3.078 |
| range_high | self-biased | 3.61 | 3.426 | 3.816 |
| range_high | fallback (mirror tail) | 3.611 | 3.426 | 3.819 |
| rand_jitter | self-biased | 0.5012 to 0.5126 | 0.5853 to 0.5897 | 0.4362 to 0.4496 |
| rand_jitter | fallback (mirror tail) | 0.4673 to 0.4687 | 0.5331 to 0.5531 | 0.401 to 0.4148 |
| startup_margin | self-biased | 1.652 | 1.276 | 2.002 |
| startup_margin | fallback (mirror tail) | 1.469 | 1.077 | 1.9 |
| vco_mm_startup | self-biased | 1.595 to 1.716 (mean ± 3σ) | 1.252 to 1.304 (mean ± 3σ) | 1.9 to 2.113 (mean ± 3σ) |
| vco_mm_startup | fallback (mirror tail) | 1.391 to 1.563 (mean ± 3σ) | 1.028 to 1.139 (mean ± 3σ) | 1.789 to 2.031 (mean ± 3σ) |
<!-- modes:end -->

## The ISF in both modes

The reference paper ("A Single-Event Immune Oscillator for On-Chip Clock Systems", section 2.1) finds that its
dynamic self-bias removes the ISF's DC term and so the flicker upconversion. In this oscillator the amplitude
loop is slow, so the tail stays still within the cycle in both modes and the two ISFs are much alike. Neither
DC term is near zero. The isf bench's figures at the tank, self-biased / fallback, in the band nearest 3.2 GHz at
vdd/2 (CI's run of commit 3648b36, doc/runs/ci-3648b36-isf-tt.txt, -slow.txt, -fast.txt):

| Corner | DC term | Peak | Swing (V) |
|---|---|---|---|
| tt (band 7) | −0.0188 / −0.0194 | 1.045 / 1.048 | 0.709 / 0.635 |
| slow (band 4) | −0.0021 / −0.0110 | 1.059 / 1.039 | 0.714 / 0.540 |
| fast (band 13) | −0.0184 / −0.0117 | 1.043 / 1.027 | 0.709 / 0.889 |

At 1 MHz offset and 27 °C, each mode at its own lock point, the self-biased oscillator reads −120.17 / −119.10 /
−119.86 dBc/Hz and the fallback −120.91 / −118.49 / −121.43 dBc/Hz at tt / slow / fast; in the self-biased band
and vtune the fallback reads −121.29 / −118.99 / −122.35 dBc/Hz (the model bench, doc/runs/ci-3648b36-model-tt-27.txt,
-slow-27.txt, -fast-27.txt). The self-bias's drive noise on the tail gate, and the fallback's larger swing on its
flat current at tt and fast, make the fallback the quieter mode there. The random jitter reads 0.513 / 0.588 /
0.436 ps self-biased and 0.469 / 0.553 / 0.405 ps in the fallback. Note that the generated tables above come from
the last whole sign-off record saved with `doc/make_results.py --save`, which is older than that run.

## Plots

The tuning curves of every band at tt in both modes, from the osc bench:

![tuning curves at tt](plots/tuning_tt.png)

The lock transient at tt from the lock bench: the settling run, then the transistor loop's measured cycles:

![lock transient at tt](plots/lock_tt.png)

The phase noise by source at tt, an estimate from `.noise` and the ISF (model bench):

![phase noise by source at tt](plots/phase_noise_tt.png)

The ISF of both modes at tt, from the isf bench:

![ISF of both modes at tt](plots/isf_modes_tt.png)

The drawn divider, divbuf:

![divbuf layout](plots/layout_divbuf.png)
