# kul-strobe-pll

A 3.2 GHz integer-N LC PLL in SKY130 that clocks the DRAM PHY of a memory-controller chip: a 100 MHz reference in,
a 1.6 GHz clock out as four quadrature strobe phases (ph0, ph90, ph180, ph270), 1.8 V ±5%, −40 to 125 °C.
N = 32 (a CML divide-by-2 and a TSPC divide-by-16). The oscillator is an NMOS cross-coupled LC tank with a
dynamically self-biased PMOS tail (a plain current-mirror tail is the debug fallback), a pfet_01v8 varactor and a
4-bit MIM bank; a TSPC phase-frequency detector drives a current-steering pump into a passive second-order filter;
a beta-multiplier bias feeds it all; `pll_ctrl`, SystemVerilog clocked by the reference, brings the loop up,
searches the band by frequency count, detects lock and loss of lock and holds the registers; a Python model of the
loop (edge by edge and linear) takes its parameters from the benches of each corner.

```
 ref 100M ──►┌─────┐ up/upb ┌──────┐ vtune ┌──────────────────┐  outp/outn   ┌────────────────────┐ ph0 ph90
             │ pfd │───────►│  cp  │──┬───►│ vco  + coil (pi) │─────────────►│ divbuf: CML ÷2 and │ ph180 ph270 ──► PHY
   fb ──────►│TSPC │ dn/dnb │steer │  │    │ PMOS top tail,   │  3.2 GHz     │ 4 CML→CMOS buffers │
   │         └─────┘───────►└──┬───┘ ┌┴──┐ │ self-biased      │              └─────────┬──────────┘
   │            ▲ rst   icp,hold│vt_hi│lpf│ └────────▲─────────┘      fbclk 1.6 GHz     │
   │            │        vt_lo ▼     └───┘          │ band[3:0] sb en                  ▼
   │         ┌──┴─────────────────────────────────────┴──┐   ib_*  ┌──────┐         ┌──────────┐
   └─────────┤ pll_ctrl (SV, ref clock): sequencer,      │◄───────►│ bias │         │ div16    │
     100 MHz │ band search, lock/LOL, registers          │         │ beta │         │ TSPC ÷16 │──► fb
             └───────────────────────────────────────────┘         └──────┘         └──────────┘
```

## Ports

The loop's top level, `pll` in spice/pll.spice, and its control logic, `pll_ctrl` in rtl/pll_ctrl.sv, which runs on
the reference. The registers, the modes and every figure at each corner are in the datasheet (doc/datasheet.md).

| Port | Direction | Function |
|---|---|---|
| `ref` | in | reference clock, 100 MHz |
| `ph0`, `ph90`, `ph180`, `ph270` | out | the four 1.6 GHz strobe phases, 40 fF each |
| `fb` | out | div16's output, to `pll_ctrl` |
| `b3` .. `b0`, `icp4` .. `icp0` | in | bank code and pump code, from `pll_ctrl` |
| `sb`, `en_bias`, `en_vco`, `hold`, `cp_en`, `rstb_div` | in | tail mode, enables, vtune hold, pump enable, divider reset, from `pll_ctrl` |
| `vt_hi`, `vt_lo` | out | vtune above vdd − 0.5 V, below 0.5 V, to `pll_ctrl` |
| `vdd`, `vss` | supply | 1.8 V ±5 % |
| `ref_clk`, `rst_n` | in | `pll_ctrl`'s clock (the reference) and reset |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_rdata[7:0]` | in, out | `pll_ctrl`'s register port |
| `locked` | out | `pll_ctrl`: the loop is locked |

## Quick start

On a fresh clone (a Debian machine with the EDA image: ngspice 45, xschem, Magic, netgen, KLayout, Icarus,
Verilator, Yosys and the sky130A kit under `$PDK_ROOT`, default `/opt/pdk`; and the sign-off command `signoff`), two
commands do all the set-up and the work. Each builds the Python venv (`build/venv`, from `requirements.txt`), the
netlists and divbuf's layout with its extraction first, and runs every script in that venv.

    make lock    # the lock bench at tt as the sign-off runs it (divbuf extracted): its figures, then each row
                 # with its limit and verdict; each calibration run, the warm-up's vtune corrections and each
                 # simulated reference cycle go to build/lock-tt/spec/lock/tt/command.log (three processes;
                 # the same command made CI's record, doc/runs/signoff/lock-tt.txt)
    make test    # what CI runs: ports, the model's tests, the logic's synthesis, both sign-offs and the
                 # pending list, each step's time, and 'N passed, N failed' (99 minutes on 8 cores in CI's run of
                 # commit 0a4ddd1, see Run times; the benches' processes together peaked at 4.0 GB in an earlier CI run)

`bash .ci/run` installs what is missing (make, rsync, the venv module) and runs `make test`. Other targets:
`make netlist` (xschem → `build/netlist/NAME.spice`), `make layout` (divbuf's layout and its extraction, in
`build/layout/`), `make layout-plot` (`doc/plots/layout_divbuf.png`), `make tuning` (tuning curves of every band at
tt, `doc/plots/tuning_tt.png`), `make flow` (the logic's flow bench and `doc/plots/layout_pll_ctrl.png`), `make signoff`
(the loop's sign-off alone).

**The sign-off is `signoff`**, a tool that this project needs and does not contain: `signoff run
signoff/kul-strobe-pll.toml` judges every row of the specification at every corner, and `signoff run
signoff/divbuf.toml` the drawn divider alone (DRC, LVS, its extraction and its quadrature row); `make test` runs
both. **Only `SIGNOFF PASS`, its last line, is signed off**; `SIGNOFF OPEN` means that everything that failed stands
on the pending list `signoff/pending`, which CI prints.

## The specification's rows

| Row | Limit | Judged on |
|---|---|---|
| Range | 3.12 to 3.28 GHz covered at every corner, at least 30% overlap between adjacent bands | transistors, oscillator bench (osc) |
| Reference spur | at most −42 dBc at 100 MHz offset, slow corner, extracted | pump and PFD bench with the oscillator's KVCO (spur) |
| Deterministic jitter | at most 5 ps peak-to-peak at the 1.6 GHz output | transistors, ten cycles in lock, noiseless (lock) |
| Random jitter | at most 2 ps rms integrated from 10 kHz to 50 MHz at the worst corner | model estimate from .noise and the ISF (model) |
| Static phase error | at most 50 ps, untrimmed, under mismatch | transistors, pump bench (pump) |
| Loop dynamics | bandwidth of 2 to 3.5 MHz and peaking of at most 1.5 dB at every corner | model (model) |
| Quadrature spacing | 90° ±5° under mismatch, extracted | transistors, divider and buffer bench (quad) |
| Power | at most 20 mW at typical (19 mW analog, 1 mW logic) | transistors (lock) plus the logic's flow |
| Agreement | model and transistors within 20% on a phase-step response | model against the transistor loop (agree) |
| Cold start (stretch) | to lock within 40 µs | model driving the RTL (here the edge model plus the logic's counted cycles before it closes the loop, not an RTL run) |
| Swing (stretch) | self-biased swing within ±10% of 0.70 V across corners | transistors, oscillator bench |

Corners: tt (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high), fast (ff, 1.89 V, −40 °C,
resistors and capacitors low); the model's rows also at −40, 27 and 125 °C at each. The locked limits are
`signoff/kul-strobe-pll.limits.toml` (an unchanged copy); rows the project adds (the lock bench's count and
correction, the osc bench's start-up and temperature-drift margins, KVCO over the whole window and the stress at
the crossings of supply and temperature, the vco under mismatch, the detector's dead zone and gain) are in `signoff/parts/`.

## Results

<!-- results:begin -->
Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/kul-strobe-pll.toml` (doc/runs/signoff/: `SIGNOFF OPEN kul-strobe-pll (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`); each bench's printed output is in doc/runs/signoff/BENCH-CORNER.txt.

| Row | Limit | Figure (worst, where) | Status (signoff's words) | Bench | Simulated on |
|---|---|---|---|---|---|
| range_low | at most 3.12 GHz | 3.076 GHz (fast) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| range_high | at least 3.28 GHz | 3.4259 GHz (slow) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| band_overlap | at least 30 % | 43.278 % (slow) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| ref_spur | at most -42 dBc | -69.07 dBc (slow) | met on the schematic | spur | divbuf extracted, the other blocks' schematics |
| det_jitter | at most 5 ps | 0.784 ps (slow) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| rand_jitter | at most 2 ps | 0.58973 ps (slow temp=125) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| static_phase | at least -50, at most 50 ps | -36.512 ps (slow, 3sigma of 30 samples) | met on the schematic | pump | schematics |
| bw_low | at least 2 MHz | 2.7454 MHz (fast temp=125) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| bw_high | at most 3.5 MHz | 3.6279 MHz (fast temp=-40) | missed on the schematic; pending: 3.635 MHz at fast -40 C and 3.572 MHz at fast 27 C against 3.5 MHz, now that the model takes the detector's measured gain (1.208 and 1.160 at the lock point and KCAL's code; 3.33 MHz at fast 125 C; 2.75 to 3.46 MHz at the six tt and slow points, peaking at most 1.14 dB; doc/runs/model-gain-nine.txt): the row was met with the DC current alone (2.99 MHz at fast -40 C, doc/runs/signoff/model-fast_temp_-40.txt); it follows detector_gain, whose nineteen recorded attempts are in doc/failures/pfd-deadzone-gain.md | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| peaking | at most 1.5 dB | 1.1324 dB (slow temp=125) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| quadrature | at most 5 deg | 5.3598 deg (tt, 3sigma of 30 samples) | missed on the schematic; pending: 5.36 deg at tt against 5 deg (5.36 at slow, 5.04 at fast), mean + 3 sigma of 30 samples, the loop's quad bench on divbuf's extraction with the buffers' tails at 3 x MIB (doc/runs/quad-tails3x.txt; 5.20 deg at tt with the tails at 2 x MIB in CI's sign-off record doc/runs/signoff/): see divbuf:spec:quadrature; 3.50 deg on the schematic (doc/runs/signoff-schematic/) | quad | divbuf extracted, the other blocks' schematics |
| power | at most 19 mW | 16.052 mW (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| logic_power | at most 1 mW | 3.581 mW (tt) | missed; pending: 3.581 mW at tt, 100 MHz, against 1 mW (CI's run of commit 3648b36, doc/runs/signoff/flow-tt.txt; 4.136 mW in CI's run of commit 0050d11 and 4.575 mW in the flow's first run, doc/runs/flow.txt): OpenSTA's estimate of the routed pll_ctrl with its default activity; with every data input held still it is still 2.11 mW, of which the 241 registers' clock pins draw about 0.98 mW and the clock tree 1.14 mW, so only clock gating in pll_ctrl (not built) and a figure taken with the lock's own activity could approach 1 mW (doc/failures/flow-logic-power.md) | flow | no transistor netlist |
| agreement | at most 20 % | 13.371 % (fast) | met on the schematic | agree | divbuf extracted, the other blocks' schematics |
| lock_typical | at most 200 ps | 16.89 ps (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_corners | at most 200 ps | 23.77 ps (slow) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| rtl_bench | at most 0  | 0  (tt) | met | rtl | RTL, with the edge model as its plant |
| setup_slack | at least 0 ns | 0.446 ns (tt) | met | flow | no transistor netlist |
| hold_slack | at least 0 ns | 0.096 ns (tt) | met | flow | no transistor netlist |
| flow_drc | at most 0  | 0  (tt) | met | flow | no transistor netlist |
| flow_lvs | at most 0  | 0  (tt) | met | flow | no transistor netlist |
| stress | at most 1.95 V | 1.9163 V (fast) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| lock_time (stretch) | at most 40 us | 230.46 us (slow temp=125) | missed on the schematic (stretch) | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| swing_low (stretch) | at least 0.63 V | 0.63856 V (slow) | met on the schematic (stretch) | osc | divbuf extracted, the other blocks' schematics |
| swing_high (stretch) | at most 0.77 V | 0.73296 V (tt) | met on the schematic (stretch) | osc | divbuf extracted, the other blocks' schematics |
| fallback_range_low (stretch) | at most 3.12 GHz | 3.0776 GHz (fast) | met on the schematic (stretch) | osc | divbuf extracted, the other blocks' schematics |
| fallback_range_high (stretch) | at least 3.28 GHz | 3.4255 GHz (slow) | met on the schematic (stretch) | osc | divbuf extracted, the other blocks' schematics |
| fallback_rj (stretch) | at most 2 ps | 0.5531 ps (slow temp=27) | met on the schematic (stretch) | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| isf_dc_self (stretch) | no limit  | -0.01876  (tt) | measured on the schematic (stretch) | isf | divbuf extracted, the other blocks' schematics |
| isf_dc_mirror (stretch) | no limit  | -0.019434  (tt) | measured on the schematic (stretch) | isf | divbuf extracted, the other blocks' schematics |
| isf_peak_self (stretch) | no limit  | 1.0454  (tt) | measured on the schematic (stretch) | isf | divbuf extracted, the other blocks' schematics |
| isf_peak_mirror (stretch) | no limit  | 1.0481  (tt) | measured on the schematic (stretch) | isf | divbuf extracted, the other blocks' schematics |
| lock_correction (project) | at least 1  | 1  (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_fb_edges (project) | at least 10, at most 10  | 10  (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_fb_count (project) | at most 0  | 0  (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_settled (project) | at least 1  | 1  (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_settle_time (project) | at most 3 us | 3.48 us (slow) | missed on the schematic; pending: 3.48 us at slow against 3 us (2.93 us at tt, 1.42 us at fast; CI's run of commit 0a4ddd1, doc/runs/signoff/lock-slow.txt); 3.46 us on the redesigned detector and pump (doc/runs/lock-slow-gain.txt, lock-tt-gain.txt, lock-fast-gain.txt); 3.19 us on the detector and pump before (doc/runs/lock-slow-handover.txt) and 3.12 us before the held calibration; one attempt: the settling run with pump codes 14 / 15 / 16 reads 3.120 / 3.110 / 3.040 us (doc/runs/lock-settle-code-slow.txt), so the code is not the lever: the tail is the filter's zero crossing the 10 ps band late (doc/failures/lock-settle-slow-tracking.md); two more attempts are still to be made | lock | divbuf extracted, the other blocks' schematics |
| lock_duty_low (project) | at least 48 % | 49.107 % (fast) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_duty_high (project) | at most 52 % | 50.835 % (slow) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_spacing (project) | at most 5 deg | 0.408 deg (tt) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| tank_drift (project) | at most 1 ps | 0.638 ps (fast) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| lock_period (project) | at most 1 ps | 0.004 ps (slow) | met on the schematic | lock | divbuf extracted, the other blocks' schematics |
| temp_drift (project) | at least 0 V | 0.18574 V (slow) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| startup_margin (project) | at least 1.2  | 1.276  (slow) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| kvco_flat (project) | at most 10 % | 5.8548 % (fast) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| kvco_monotonic (project) | at least 1  | 1  (tt) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| fallback_startup (stretch) (project) | at least 1.2  | 1.0769  (slow) | missed on the schematic (stretch) | osc | divbuf extracted, the other blocks' schematics |
| kvco_window (project) | at most 10 % | 11.69 % (slow) | missed on the schematic; pending: 11.68 % at slow in band 15 at -40 C against 10 % (window slopes 87.2 79.1 82.7 90.7 87.8 74.6 72.7 83.9 MHz/V, secant 82.3; doc/runs/osc-slow-slowloop-l4.txt), the fallback there 11.55 %: the start-up clamp holds tg at 0.35 V there, the tail at 2.6 mA and the swing at 0.45 to 0.48 V, so the varactor's steps are averaged over less swing (a staircase from the rest at each lock point reads the same, doc/runs/osc-window-rests-slow-b15-m40.txt); three recorded attempts on the clamp's reference (doc/failures/vco-slowloop-regressions.md): at 1/200 of the tail the point reads 5.3 % (doc/runs/osc-window-rests-slow-b15-m40-clamp.txt, every osc row at slow met, doc/runs/osc-slow-clamp.txt), but the old clamp's soft current had trimmed the swing at every rest, and without it the swing rises 11 to 31 mV (doc/runs/vco-clamp-swing-shift.txt), past 0.77 V under mismatch at fast (vco_mm_swing 0.791 V in CI's run of commit 88adc7b, doc/runs/ci-88adc7b-signoff.txt), with no sensing divider that fits the three corners; not kept | osc | divbuf extracted, the other blocks' schematics |
| stress_crossings (project) | at most 1.95 V | 1.9198 V (fast) | met on the schematic | osc | divbuf extracted, the other blocks' schematics |
| isf_dc_selfbias (project) | at least 0  | -0.00665  (fast) | missed on the schematic; pending: |ISF DC term| with the mirror tail less self-biased reads -0.0066 at fast against 0 (+0.0007 at tt and +0.0089 at slow, met): -0.0188 / -0.0194, -0.0021 / -0.0110, -0.0184 / -0.0117 self / mirror at tt / slow / fast (CI's run of commit 3648b36, doc/runs/ci-3648b36-isf-tt.txt, -slow.txt, -fast.txt); at fast the fallback swings 0.889 V against the self-bias's 0.709 V on that deck, since it takes its current from the flat source alone (commit 8e881fa); with the slow amplitude loop both modes hold the tail still within the cycle and their DC terms come out alike, within the bench's resolution (about 0.002; -0.170 / -0.021 at tt with the fast loop, doc/runs/isf-tt-standin.txt); six recorded attempts in doc/failures/vco-selfbias-flicker.md, the best at tt +0.0016 (the sensing units at L=4 before the divider's retune, swing 0.731 V) | isf | divbuf extracted, the other blocks' schematics |
| amp_step_settle (project) | at most 2.56 us | 0.987 us (slow) | met on the schematic | amp | divbuf extracted, the other blocks' schematics |
| amp_step_overshoot (project) | at most 1 % | 0.035 % (slow) | met on the schematic | amp | divbuf extracted, the other blocks' schematics |
| amp_start_settle (project) | at most 5.12 us | 2.177 us (slow) | met on the schematic | amp | divbuf extracted, the other blocks' schematics |
| vco_mm_tail (project) | at most 0.08  | 0.0297  (slow, sigma/mean of 30 samples) | met on the schematic | vco_mm | divbuf extracted, the other blocks' schematics |
| vco_mm_swing (project) | at least 0.63, at most 0.77 V | 0.76712 V (fast, 3sigma of 30 samples) | met on the schematic | vco_mm | divbuf extracted, the other blocks' schematics |
| vco_mm_startup (project) | at least 1.2  | 1.2523  (slow, 3sigma of 30 samples) | met on the schematic | vco_mm | divbuf extracted, the other blocks' schematics |
| vco_mm_mirror_startup (stretch) (project) | at least 1.2  | 1.0278  (slow, 3sigma of 30 samples) | missed on the schematic (stretch) | vco_mm | divbuf extracted, the other blocks' schematics |
| reset_max (project) | at most 200 ps | 197.61 ps (slow) | met on the schematic | pump | schematics |
| detector_deadzone (project) | at least 1  | 1  (tt) | met on the schematic | pump | schematics |
| detector_gain (project) | at least 0.9, at most 1.1 I_cp | 1.2722 I_cp (fast) | missed on the schematic; pending: the net charge's slope between s0 - 2 ps and s0 + 2 ps about the zero-charge skew s0, against the pump's DC current, at vtune 0.4 V, vdd/2 and vdd - 0.4 V and at the lock band's and KCAL's lowest code, reads 1.147 / 1.189 / 1.272 at tt / slow / fast against 0.9 to 1.1 (doc/runs/pump-gain-tt.txt, pump-gain-slow.txt, pump-gain-fast.txt; 1.461 / 1.39 / 1.63 on the circuit before, the worst at 0.4 V and vdd/2 where the UP switch works as a follower): nineteen recorded attempts in doc/failures/pfd-deadzone-gain.md (NMOS cascodes keep the array's drains off sn, kept; one-edge complementary drivers, a longer or current-set reset, a PMOS cascode on sp, not kept); the model takes the measured gain at each corner (doc/failures/model-loop-detector-gain.md) | pump | schematics |
| pump_matching (project) | at least -2, at most 2 % | -0.34 % (fast) | met on the schematic | pump | schematics |
| dummy_held (project) | at most 10 mV | 1.81 mV (slow) | met on the schematic | pump | schematics |
| window_on_vtune (project) | at least 1  | 1  (tt) | met on the schematic | pump | schematics |
| spur_line (project) | at most 3 mV | 0.6788 mV (slow) | met on the schematic | spur | divbuf extracted, the other blocks' schematics |
| pump_icp_r1 (project) | at least 0.216, at most 0.234 V | 0.21869 V (slow) | met on the schematic | pump | schematics |
| duty_min (project) | at least 48 % | 48.452 % (tt, 3sigma of 30 samples) | met on the schematic | quad | divbuf extracted, the other blocks' schematics |
| duty_max (project) | at most 52 % | 50.616 % (tt, 3sigma of 30 samples) | met on the schematic | quad | divbuf extracted, the other blocks' schematics |
| antenna (project) | at most 0  | 0  (tt) | met | antenna | no transistor netlist |
| fb_count (project) | at most 0  | 0  (tt temp=-40 vdd=1.71) | met on the schematic | search | divbuf extracted, the other blocks' schematics |
| search_top (project) | at least 1  | 1  (tt temp=-40 vdd=1.71) | met on the schematic | search | divbuf extracted, the other blocks' schematics |
| icp_r1_low (project) | at least 0.216 V | 0.21853 V (slow temp=125) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| icp_r1_high (project) | at most 0.234 V | 0.22752 V (fast temp=-40) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| pump_mismatch (project) | at most 2 % | 0.39105 % (slow temp=-40) | met on the schematic | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |
| l1m_selfbias (project) | at least 0  | -2.5327  (fast temp=27) | missed on the schematic; pending: L(1 MHz) with the mirror tail less self-biased, same band and vtune, at 27 C reads -1.12 dB at tt and -2.49 dB at fast against 0 (+0.11 dB at slow, met): -121.29 / -120.17, -118.99 / -119.10, -122.35 / -119.86 dBc/Hz mirror / self (CI's run of commit 3648b36, doc/runs/ci-3648b36-model-tt-27.txt, -slow-27.txt, -fast-27.txt; -0.51 / +1.05 / -2.47 dB before the fallback took its current from the flat source alone, commit 8e881fa, which raised its swing: 0.734 and 0.908 V against the self-bias's 0.731 and 0.730 V at tt's and fast's lock points); the fallback filters its tail's drive through a 10 kHz RC, while the self-bias integrates its drive's current noise on the same 54 pF, and at a given crossover that noise voltage falls only as 1/sqrt(C): on the loop's first cut rf at 108 and 216 pF read -0.57 and -0.27 dB at tt (doc/runs/l1m-variant-tt-c108.txt, l1m-variant-tt-c216.txt), the rest being the tank's own terms; four recorded attempts after the fast loop in doc/failures/vco-selfbias-flicker.md | model | model, from blocks measured on divbuf extracted, the other blocks' schematics |

Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/divbuf.toml` (doc/runs/signoff-divbuf/: `SIGNOFF OPEN divbuf (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals`); each bench's printed output is in doc/runs/signoff-divbuf/BENCH-CORNER.txt.

| Row | Limit | Figure (worst, where) | Status (signoff's words) | Bench | Simulated on |
|---|---|---|---|---|---|
| quadrature | at most 5 deg | 5.3598 deg (tt, 3sigma of 30 samples) | missed; pending: 5.36 deg at tt, 5.36 deg at slow and 5.04 deg at fast against 5 deg, mean + 3 sigma of 30 samples on the drawing's extraction with the buffers' tails at 3 x MIB (signoff run signoff/divbuf.toml, record doc/runs/signoff-divbuf/; the loop's quad bench reads the same, doc/runs/quad-tails3x.txt); 5.20 / 5.13 / 5.35 deg with the tails at 2 x MIB (divbuf's configuration in CI's run of commit 3648b36, doc/runs/ci-3648b36-signoff.txt); nominal 0.20 / 0.25 / 0.36 deg (doc/runs/quad-tails3x-nominal.txt): mismatch on edges slowed by the routes sets it (doc/failures/divbuf-quadrature-mismatch.md: each device's share); the buffers resized against it read 4.99 / 5.02 / 5.01 deg but miscounted in the model bench at slow -40 C (doc/failures/divbuf-extraction-in-loop.md); three attempts recorded | quad | extracted layout |

Pending rows and their reasons are in `signoff/pending`.
<!-- results:end -->

That record is CI's run of commit 0a4ddd1 (99 minutes on 8 cores, 00:15 to 01:58 UTC,
doc/runs/ci-0a4ddd1-signoff.txt). It reads SIGNOFF OPEN: everything that fails stands on the pending list. Eight
rows fail: quadrature, logic_power, lock_settle_time at slow, detector_gain, bw_high at fast, kvco_window at slow,
and the self-bias's benefit rows isf_dc_selfbias at fast and l1m_selfbias at tt and fast. The lock rows det_jitter,
lock_corners, lock_period, lock_correction and the project rows tank_drift, fb_count and search_top are met at every
corner. The faults check caught all four planted faults in 401 s: the up/dn swap at the lock bench's polarity
check, fb's count sampled on the wrong edge (rtl), R1 drawn narrow (the pump bench's loop-gain row) and a metal3
ladder on divbuf's en (the antenna row).

The lock bench at each corner, from the same sign-off run (doc/runs/signoff/lock-CORNER.txt), runs a polarity check
of the detector and pump, the calibration on the held tank, and the settling run (transistor pfd, cp and lpf with a
behavioural oscillator fitted at the corner, from vtune = vdd/2 and fb 1 ns late). Its settle_us, the lock_settle_time row, is
measured from vdd/2. pll_ctrl closes the loop from KCAL's level B (vdd/2 − 0.25 V), from where the settling takes
longer at slow, and STATUS.locked, which rises on exact frequency counts, can come before the phase has settled
there. The jitter figures hold once the phase has settled. Then it runs the whole
transistor loop. A settled lead-in holds vtune with the pump off and corrects the held vtune twice from ph0's
measured frequency. The loop closes on the next fb edge, one cycle's net charge places the later reference edges,
and ten measured cycles and one cycle with a known 40 ps error follow. The open twin (the tank deck through the
same lead-in, held) gives tank_drift, the tank's own TIE over the measured span.

| Corner | band / code | vtune (V) | hand-over (ns) | settle_us | fb count | correction (fC) | fb_offset_ps | dj_pp_ps | tank_drift_ps | freq_error_ppm | power_mw | duty (%) | spacing error (°) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 / 15 | 1.075 | 100.9 | 2.93 | 10, 0 errors | 3.00 | 16.89 | 0.24 | 0.297 | −1.8 | 16.05 | 49.49 to 49.52 | 0.41 |
| slow | 4 / 14 | 1.039 | 261.1 | 3.48 | 10, 0 errors | 2.23 | 23.77 | 0.78 | 0.576 | +6.6 | 14.43 | 50.79 to 50.84 | 0.18 |
| fast | 13 / 15 | 1.042 | 100.7 | 1.42 | 10, 0 errors | 3.79 | 16.49 | 0.12 | 0.638 | +0.5 | 17.99 | 49.11 to 49.12 | 0.34 |

The correction column is the known-error cycle's extra charge (it must reach half the hand-over's slope × 40 ps,
2.08 / 1.55 / 2.64 fC at tt / slow / fast). With the pump's enable held low in the whole loop
(tests/lock_dead_pump.sh) the bench read correction_ok = 0 while dj_pp was 1.28 ps and every count and duty row
was met, on the design before the tracking taps (doc/runs/lock-tt-dead-pump.txt), so lock_correction is the row
that tells a locked loop from an open one. The held tank settles within a few ppm by 50 to 100 ns at tt and fast
but rises 158 ppm with a 46 ns time constant at slow (doc/runs/lock-tank-settle-*.txt), so the slow hand-over
comes at 261 ns; attempts in doc/failures/lock-fast-tap-drift.md. The same command as `make lock` gave the same
figures at each corner before CI (doc/runs/lock-tt-servo.txt, lock-slow-servo.txt, lock-fast-servo.txt).

The agree bench checks the model against the transistors. After the model bench's measurements at the corner,
including the detector's gain at the lock point, it runs the whole loop on transistors twice side by side
(the pll top level with div16 on its own devices), identical but for a 10 ps reference step, and takes the
response as the difference of the two runs. At 10 ps the detector works about its small-signal gain. It reads
6.86 / 2.17 / 11.6 % at tt / slow / fast against 20 % (doc/runs/agree-10ps-tt.txt, agree-10ps-slow.txt,
agree-10ps-fast-gain.txt), with the time to 50 % 77.9 / 75.1 / 75.4 ns against the model's 70.1 / 74.8 /
62.6 ns. The transistor loop recovers more slowly than the model at fast, where the in-loop charge a cycle is
0.83 of the pump's current against the pump bench's 1.21 (pending detector-gain-in-loop). You can run the same
bench with a 100 ps step with `make agree-100 CORNER=tt` (records doc/runs/agree-100ps-*.txt, taken on the
detector and pump before their redesign).

What stands open, in short (each with its figure, run and attempts in `signoff/pending` and `doc/failures/`):

- **lock_time** (stretch, 40 µs): the cold start takes 229.8 µs at tt, 27 °C (doc/runs/model-tt-tt27-slowloop-l4.txt;
  210.3 to 212.0 µs before the sequencer's longer waits for the slow amplitude loop), of which KCAL's two
  8192-cycle counts take 174 µs; KCAL keeps the loop's bandwidth inside 2.36 to 3.08 MHz at the nine points (see Results).
- **quadrature on the drawn divider** (5°, mean + 3σ of 30 samples): 5.36° / 5.36° / 5.04° at tt / slow / fast on
  the extraction, in the loop's quad bench (doc/runs/quad-tails3x.txt).
- The detector's gain about its zero-charge skew is 1.147 / 1.189 / 1.272 times the pump's current at tt / slow /
  fast against 0.9 to 1.1 (doc/runs/pump-gain-tt.txt, -slow.txt, -fast.txt), and with it bw_high reads 3.62 MHz at
  fast, −40 °C against 3.5 MHz (doc/failures/pfd-deadzone-gain.md).
- lock_settle_time at slow, 3.46 µs against 3 µs (doc/runs/lock-slow-gain.txt; doc/failures/lock-settle-slow-tracking.md).
- The stretch row fallback_startup (1.07 at slow).
- The self-bias's benefit rows: isf_dc_selfbias is missed by 0.0066 at fast, and l1m_selfbias reads −1.12 dB at
  tt and −2.49 dB at fast (the self-bias's drive noise, and the fallback's larger swing on its flat current;
  doc/failures/vco-selfbias-flicker.md, doc/runs/ci-3648b36-isf-*.txt, ci-3648b36-model-*-27.txt).

Of the three rows that the slow amplitude loop broke, two are mended and met in CI's run of commit 3648b36, and
one stays open (doc/failures/vco-slowloop-regressions.md):

- stress_crossings at fast read 1.963 V in the fallback at 1.89 V, 125 °C (doc/runs/ci-5fb00f7-osc-fast.txt); the
  fallback now takes its current from the flat source alone, and the row reads 1.905 / 1.902 / 1.920 V at tt /
  slow / fast (doc/runs/ci-3648b36-osc-*.txt).
- tank_drift at slow read 1.031 ps in the landing CI's run of commit d0702ac; with the transistor run's tail gate at its
  rest on the loaded tank it reads 0.353 / 0.555 / 0.652 ps at tt / slow / fast (doc/runs/ci-3648b36-lock-*.txt;
  0.067 ps at slow with every calibration run's rest searched there as well, doc/runs/lock-slow-loaded-rest.txt, at
  twice the bench's time).
- kvco_window at slow reads 11.7 % in band 15 at −40 °C, where the start-up clamp holds the tail at 2.6 mA and the
  swing at 0.45 V (doc/runs/ci-3648b36-osc-slow.txt, osc-window-rests-slow-b15-m40.txt). A lower clamp mends that
  point (5.3 %) but lifts the regulated swing at every corner by 11 to 31 mV, past the swing row under mismatch
  (doc/runs/vco-clamp-swing-shift.txt); not kept.

The logic: `pll_ctrl` (doc/pll_ctrl.md: ports, sequencer, search, KCAL, lock rules, register map) measures the
kept band's KVCO after the search (KCAL: two 8192-cycle counts at vdd/2 and vdd/2 − 0.25 V, the second level the
pump's own DN current into its hold divider) and sets the pump code for a flat I_cp·KVCO. Its rtl bench passes 32
cocotb cases against the edge model as its plant and catches all 16 planted mutations of the RTL, each aimed at one
case, two simulations at a time (doc/runs/rtl-slow-amp-wait.txt); a cold start at 100 MHz locks in about 231 µs in that bench, of which KCAL takes
174 µs; the sequencer waits 5.12 µs for the swing after enable and 2.56 µs after each band switch. Yosys maps it to 1590 sky130hd cells with no latch (tests/rtl/synth.sh, doc/runs/rtl-synth-slow-amp-wait.txt). The
model's tests (tests/model) check the loop against closed forms. Four planted faults, all caught in CI's run of the
record above: a swapped pump in the loop, fb's count sampled on the wrong edge and R1 drawn narrow in the loop's
configuration (doc/runs/signoff/verdict.txt: faults 3 of 3), and slice c's inputs crossed in the divider's layout
script, caught by LVS in divbuf's (doc/runs/signoff-divbuf/verdict.txt). A fifth, the pump held off in the whole
loop, needs the whole lock bench and is run by tests/lock_dead_pump.sh outside CI (doc/runs/lock-tt-dead-pump.txt).

`pll_ctrl` goes through OpenROAD-flow-scripts on sky130hd (`flow/config.mk`, `flow/constraint.sdc`), routed
and timed at the standard cells' slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with a
5 % derate. Magic's full DRC and extraction and Netgen's LVS against the routed netlist then check the GDS.
`make flow` runs the flow bench (`flow/run.sh`, about 7 minutes on 2 cores) and draws
`doc/plots/layout_pll_ctrl.png`. The block is 227 × 227 µm at 41 % utilisation. Power is OpenSTA's estimate at
tt with its default activity, and it misses the 1 mW row because every register is clocked every cycle; clock
gating is not built (doc/failures/flow-logic-power.md). To meet setup at the slow corner, the fb count's
difference and toggle are registered one cycle early (doc/failures/flow-fb-delta-path.md).

| Figure (CI's run of commit 3648b36, doc/runs/signoff/flow-tt.txt) | Result | Limit |
|---|---|---|
| setup slack, worst of slow and fast | 0.446 ns | at least 0 |
| hold slack, worst of slow and fast | 0.096 ns | at least 0 |
| DRC violations (router, KLayout, Magic) | 0 | 0 |
| LVS mismatches (Netgen) | 0 | 0 |
| power at 100 MHz, tt | 3.581 mW | at most 1 mW (missed) |

The flow's first run, before the pump-code table was regenerated, read 0.440 ns, 0.122 ns and 4.575 mW
(doc/runs/flow.txt).

![pll_ctrl routed](doc/plots/layout_pll_ctrl.png)

Tuning curves at tt, every band in both modes, from the osc bench's run in doc/runs/osc-tt.txt (divbuf extracted;
drawn from that run's tuning.csv by `benches/osc.py --replot`; each curve starts where the varactors' vtune_eff
stands at the staircase's first point; the plot is redrawn from CI's run of commit 0050d11, whose osc figures are
the same); the lock bench at tt in CI's run of commit 0050d11 (divbuf extracted; `doc/plots/lock_tt.png`, drawn by
`benches/lock.py --plot` from that run's folder: the settling run, then the transistor loop's ten measured cycles
and the known-error cycle after the settled hand-over); the phase noise by source at tt, an estimate from `.noise` and the
ISF (`doc/plots/phase_noise_tt.png`, drawn by `benches/model_bench.py --plots` at tt, 27 °C on the cells and models of
CI's run of commit 0050d11; its printed output is doc/runs/model-plots-tt.txt):

![tuning curves at tt](doc/plots/tuning_tt.png)

![lock transient at tt](doc/plots/lock_tt.png)

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

## The oscillator

The vco is an NMOS cross-coupled pair under a PMOS tail into the coil's centre tap. In self-biased mode (sb = 1,
every binding row) an amplitude loop sets the tail: a sensing pair, two of the pair's own 2 µm fingers a side, has
its gates AC-coupled to the tank and biased at 0.67 of a replica's V_GS, so it conducts only near the peaks. A
tenth of its mean current is held against ib/10 (plus 0.2 and 0.05 of that on b3 and b2) on the tail gate, which
integrates on about 54 pF of pfet gate, so the loop crosses near 0.35 MHz, under the PLL's bandwidth, and holds
the tail still within the cycle. While en is low that capacitor follows the fallback's tail gate, so a start
lands within about 10 to 20 % of the swing and the loop trims the rest in about 1.5 µs. A clamp holds the tail
near 4.4 mA at tt (2.6 mA at ss, 1.71 V, −40 °C; doc/runs/vco-clamp-op-tt-before.txt, -ssm40-before.txt) if the
tail gate falls that far. The fallback (sb = 0) mirrors a temperature-flat current (an lvt
V_GS on a res_high_po, 1.25 times, and 0.45 and 0.225 of it more on b3 and b2) into the tail at 1/122, through a 26 kHz RC. The varactor is six
pfet segments a side, wells on vtune. Five gates sit on taps of a resistor string (0.50 to 1.27 V at tt, 27 °C)
that rise about +1.1 to +1.5 mV/K and follow 0.2 to 0.6 of the supply's change, as the varactor's C-V steps do.
The sixth sits on vdd − 0.18 V rising +1.6 mV/K, made by a CTAT current less a PTAT one sunk through 2.5 kΩ from
vdd, with its source and drain on vtune, so that no gate faces vss at a rail. Note that the taps therefore
follow the supply in part, where the architecture asks for a supply-independent reference. The attempts behind it are in doc/failures/vco-selfbias-amplitude.md, vco-kvco-whole-window.md and
vco-mismatch-dead-sample.md.

| Figure (self-biased unless named) | tt | slow | fast |
|---|---|---|---|
| cover over vt_lo..vt_hi (GHz) | 2.900–3.610 | 2.741–3.426 | 3.076–3.815 |
| least band overlap (%) | 55.8 | 43.2 | 64.8 |
| KVCO over the bands at vdd/2 (MHz/V) | 92–159 | 80–142 | 106–180 |
| swing, every band and window point (V, differential peak) | 0.682–0.719 | 0.652–0.726 | 0.669–0.698 |
| tail current (mA) | 1.92–3.38 | 2.23–4.44 | 1.70–2.75 |
| start-up margin, least band, self / mirror | 1.69 / 1.45 | 1.30 / 1.07 | 2.06 / 1.86 |
| stress, both modes, vtune up to the rail (V) | 1.820 | 1.728 | 1.915 |
| stress at 1.71 V and 1.89 V, 125 °C, both modes (V) | 1.903 | 1.901 | 1.920 |
| KVCO over the middle half of the window (%) | 2.4 | 0.9 | 6.4 |
| KVCO over the whole window, the corner's temperature / the other end(s) (%) | 2.5 / 5.6 | 3.1 / 9.8 | 7.6 / 5.3 |
| under mismatch (30 samples): tail σ/mean (%) | 2.5 | 3.4 | 2.7 |
| under mismatch: swing mean − 3σ .. mean + 3σ (V) | 0.639–0.753 | 0.650–0.764 | 0.635–0.757 |
| under mismatch: start-up mean − 3σ, self / mirror | 1.64 / 1.38 | 1.28 / 1.02 | 1.96 / 1.77 |

Runs: the osc bench at each corner with the tracking taps (doc/runs/osc-tt.txt, osc-slow.txt, osc-fast.txt, divbuf
extracted; CI's run of commit 0050d11 gave the same figures); the mismatch rows are from that CI run
(its values.csv, committed then as doc/runs/signoff/values.csv and replaced since by the record of commit 3648b36). On the vco before the amplitude loop the same vco_mm bench found one
of 11 samples at tt dead in self-biased mode and the others' tail spread 11 % (doc/runs/vco-mm-tt-before.txt).

KVCO stays within 10 % of its mean over the whole window at every corner and from −40 to 125 °C. The taps
return within a few mV about 40 ns after the tank starts, and the osc bench's staircase starts at 40 ns
(doc/failures/vco-tap-settle.md). The margin is thinnest at slow, −40 °C, band 15 (9.8 %), where segment 6's
gate capacitance lifts t6 by about 15 mV while vtune ramps. The taps that did not track (+0.2 to +0.5 mV/K
against the C-V steps' +1.3 mV/K) read 24.9 / 24.9 / 26.5 % (doc/runs/osc-*-before-tracking.txt); the attempts
are in doc/failures/vco-kvco-whole-window.md and vco-kvco-tracking-taps.md.
The same slow start moved the tank over the lock bench's first 100 ns (freq_error_ppm +774 at tt,
doc/runs/lock-tt-ampvco.txt); the lock bench now waits it out with vtune held (C-1: the held tank settles within a
few ppm by 50 to 100 ns at tt and fast and by about 250 ns at slow, doc/runs/lock-tank-settle-*.txt). At slow the fallback
tank does not start in the model bench's tank deck, where its tail gate sits 86 mV off its diode
(doc/failures/vco-fallback-slow-isf.md); the model bench then leaves the fallback's figures unprinted and judges
the self-biased rows.

The isf bench measures the ISF of both modes with 32 charge kicks a mode, alternately at the tank and into the
tail, in the band nearest 3.2 GHz at vdd/2, each self-biased run started at the amplitude loop's rest. The
reference paper ("A Single-Event Immune Oscillator for On-Chip Clock Systems", section 2.1) finds that its dynamic
self-bias makes the ISF odd-symmetric with a DC term near zero, so less flicker noise is upconverted. Here the
slow amplitude loop keeps the tail still within the cycle, so the self-biased ISF is much like the fallback's:
their DC terms at the tank lie within 0.01 of each other, and neither is near zero. What is left is the tank's own
asymmetry. The self-bias no longer adds a DC term of its own: with the loop crossing near 100 MHz it read −0.170 /
−0.056 / −0.128 (doc/runs/isf-*-standin.txt). The project row isf_dc_selfbias asks that the self-biased DC term
be no larger than the fallback's. It is met at tt (by 0.0007) and at slow (by 0.0089) and missed by 0.0066 at fast,
where the fallback swings 0.89 V against the self-bias's 0.71 V (pending; the attempts are in
doc/failures/vco-selfbias-flicker.md).

| Corner | DC at the tank, self / fallback | DC at the tail, self / fallback | Peak at the tank, self / fallback | Swing, self / fallback (V) |
|---|---|---|---|---|
| tt (band 7) | −0.0188 / −0.0194 | +0.012 / +0.017 | 1.045 / 1.048 | 0.709 / 0.635 |
| slow (band 4) | −0.0021 / −0.0110 | +0.005 / +0.010 | 1.059 / 1.039 | 0.714 / 0.540 |
| fast (band 13) | −0.0184 / −0.0117 | +0.024 / +0.007 | 1.043 / 1.027 | 0.709 / 0.889 |

The figures are CI's run of commit 3648b36 (doc/runs/ci-3648b36-isf-tt.txt, -slow.txt, -fast.txt). In phase
noise, the self-bias's drive (the sensing pair, its mirror and the ib/10 reference, integrated on the tail gate's
54 pF) is counted in the model's `.noise`. The fallback filters its tail's drive through a 300 kΩ, 54 pF RC (a
10 kHz corner), while the self-bias integrates its drive's current noise on the same capacitor. At 27 °C, each
mode at its own lock point (the model bench, doc/runs/ci-3648b36-model-tt-27.txt, -slow-27.txt, -fast-27.txt):

| Corner | L(1 MHz), self / fallback (dBc/Hz) | fallback in the self-biased band and vtune | l1m_selfbias | rand_jitter / fallback_rj (ps) | FOM at 1 MHz, self / fallback |
|---|---|---|---|---|---|
| tt | −120.17 / −120.91 | −121.29 | −1.12 dB | 0.513 / 0.469 | 183.2 / 184.0 |
| slow | −119.10 / −118.49 | −118.99 | +0.11 dB | 0.588 / 0.553 | 182.2 / 182.6 |
| fast | −119.86 / −121.43 | −122.35 | −2.49 dB | 0.436 / 0.405 | 183.0 / 183.6 |

The figure of merit is 20 log(f0 / 1 MHz) − L(1 MHz) − 10 log(P / 1 mW), with P the tail's current (the osc bench's
staircase at the lock band and vdd/2, doc/runs/ci-3648b36-osc-*.txt) times vdd: 5.18 / 5.07 / 5.05 mW self-biased
and 5.11 / 4.05 / 6.25 mW in the fallback. Since the fallback takes its current from the flat source alone (commit
8e881fa) it swings more at tt and fast, and it is the quieter mode there; l1m_selfbias is met at slow only
(pending). The start-up margins (startup_margin and fallback_startup) read 1.65 / 1.28 / 2.00 self-biased and
1.47 / 1.08 / 1.90 in the fallback; the amplitude settles within 1 % of a band switch's step in 0.80 / 0.99 /
0.27 µs, and from start-up in 1.53 / 2.18 / 0.84 µs (amp bench, the same run).

![ISF of both modes at tt](doc/plots/isf_modes_tt.png)

## The drawn block: divbuf

divbuf (the CML divide-by-2 and its four CML-to-CMOS buffers) is the one block drawn, because its layout sets the
quadrature, the duty cycle the PHY sees and the tank's load. `layout/divbuf.tcl` is a short Magic script that places
the kit's device generators and draws the wires: four identical buffer slices in a row (ph0, ph180, ph90, ph270,
each output straight down to the bottom edge, shields between the slices), the latch-output bus above them with
equal drops to every slice, the master and slave latches mirror images with their pairs common-centroid and dummies
at the row ends inside p-tap rings, and the AC couplings of the two clock inputs mirror images about the axis with
the bias replica between them. **84.26 × 100.98 µm (8509 µm²)**; DRC clean under Magic's full rules and the kit's
KLayout deck (density rules not run, signoff/pending), within the kit's antenna ratios under Magic's antenna check (the loop's antenna bench and row antenna: 0 violations; a metal3 ladder planted on the en input reads 892.7 against 400 and is caught, doc/runs/fault-divbuf-antenna.txt), LVS matched by netgen, 673.4 fF of wiring capacitance, and the planted slip (slice c's inputs crossed)
is caught by LVS (doc/runs/divbuf-layout-tails3x.txt). `make layout` draws it (build/layout/divbuf.gds, not kept)
and extracts it for simulation (`layout/extract.tcl`, `layout/pex_merge.py`: Magic's capacitance netlist with each
device's fingers merged into one instance, the same figures at a third of the run time,
doc/failures/divbuf-extraction-runtime.md). `signoff/divbuf.toml` judges it alone (quadrature at tt, slow and fast,
30 samples each), and the loop's configuration lists its layout too, so every bench that lists divbuf (lock, osc,
quad, model, spur) simulates that extraction; the routes between blocks keep their wire loads in `spice/pll.spice`.
Each buffer's tail runs at 3 × MIB (300 µA at tt), so that the swing reaching inv1 past o's pole still drives it
to the rails at ss, 1.71 V, −40 °C, and inv1's NMOS at W 5.3 centres the duty (doc/failures/divbuf-fb-stops-slow-cold.md).
The oscillator's faster settling and the buffers resized against mismatch stay out (doc/failures/divbuf-extraction-in-loop.md).

The search bench (`benches/search.py`) runs the loaded tank as `pll_tank` wires it (bias, vco, coil, divbuf on the
bias block's ib_div, div16 and the routes, 40 fF on every phase), vtune held and the tail gate preset at its rest.
It counts fb against the tank in bands 0 to 2 and in every band that pll_ctrl's search visits at a 102.5 MHz
reference (vtune at vdd/2), and in band 0 with vtune at vdd, then keeps a band as the search does. Its rows fb_count
(no fb interval other than 32 tank cycles) and search_top (the kept band within TOL_CNT) run at 1.71 V, −40 and
125 °C at each corner. All six runs count right and keep bands 6 / 2 / 10 at tt / slow / fast, at most 6 counts from
1024; band 0 at vtune = vdd still divides at 3.67 / 3.49 / 3.88 GHz. ph0's highest duty in bands 0 to 2 reads
49.7 to 52.9 % over the six runs, the highest at fast, 125 °C (doc/runs/search-signoff-sim.txt). The crossings with the passives opposite the transistors are in
doc/runs/crossings-divbuf-tails3x.txt.

![divbuf's layout](doc/plots/layout_divbuf.png)

(`make layout-plot`, KLayout's Python module, `layout/plot_layout.py`.)

What the drawing moved (runs named beside each figure; the oscillator is the same in both columns):

| Figure | Schematic (first sizes, tails at 2 × MIB) | Extracted layout |
|---|---|---|
| tank-side input of divbuf, each of inp / inn (quad bench, tt) | 25.6 fF ∥ 32 kΩ (doc/runs/divbuf-quad-tt-schematic.txt) | 44.4 fF ∥ 56 kΩ (doc/runs/quad-tails3x-nominal.txt) |
| tuning cover, tt / slow / fast (osc bench) | 2.922–3.553 / 2.761–3.365 / 3.103–3.767 GHz (doc/runs/osc-*-schematic.txt) | 2.913–3.536 / 2.752–3.350 / 3.093–3.748 GHz (doc/runs/osc-tt-fourseg.txt, osc-slow-fourseg.txt, osc-fast-fourseg.txt) |
| least band overlap, tt / slow / fast | 53.8 / 35.1 / 65.2 % | 53.8 / 35.1 / 65.1 % |
| KVCO, bands 0 / 7 / 15 at tt | 144.4 / 113.7 / 89.1 MHz/V | 142.6 / 112.5 / 88.2 MHz/V |
| quadrature, nominal, tt / slow / fast | 0.07° at tt | 0.20° / 0.25° / 0.36° (doc/runs/quad-tails3x-nominal.txt) |
| quadrature, mean + 3σ of 30 samples, tt / slow / fast | 3.50° at tt (doc/runs/signoff-schematic/) | 5.36° / 5.36° / 5.04° (doc/runs/quad-tails3x.txt) |
| duty of the four phases, nominal, tt / slow / fast | 49.56 to 49.59 % at tt | 49.42–49.50 / 50.19–50.33 / 49.48–49.52 % (doc/runs/quad-tails3x-nominal.txt) |
| divbuf's power, tt | 6.77 mW | 7.99 mW |

ICP_TABLE stays as made from the schematic's osc records: the extraction moved KVCO by 1 to 1.3 %, and the table
regenerated from its records changed three bands' codes for a reason of the rule's own (band 10 leaves tt's reach
at 27 °C) and read a lower loop bandwidth at tt 125 °C, 1.64 against 1.92 MHz (doc/failures/model-icp-table-corners.md,
attempt 6). The resized buffers' figures on Magic's own netlist were 5.51° / 5.85° at tt / fast
(doc/runs/divbuf-quadmm-2.txt): the merged netlist draws each device's mismatch once for its whole width, Magic's
each finger, so the same seeds give other samples, and 30 samples know the mean + 3σ figure to about ±0.5°.

## Run times

<!-- runtimes:begin -->
Each bench's run time in that run (its own `run_seconds`, or `total_seconds` where it prints both, wall time of one run; the mismatch samples' times are in values.csv):

| Bench | Where | run_seconds |
|---|---|---|
| agree | fast | 955 |
| agree | slow | 907 |
| agree | tt | 830 |
| amp | fast | 393 |
| amp | slow | 347 |
| amp | tt | 296 |
| antenna | tt | not printed |
| flow | tt | not printed |
| isf | fast | 114 |
| isf | slow | 103 |
| isf | tt | 94 |
| lock | fast | 1488 |
| lock | slow | 1889 |
| lock | tt | 1463 |
| model | fast_temp_-40 | 527 |
| model | fast_temp_125 | 463 |
| model | fast_temp_27 | 512 |
| model | slow_temp_-40 | 571 |
| model | slow_temp_125 | 488 |
| model | slow_temp_27 | 501 |
| model | tt_temp_-40 | 556 |
| model | tt_temp_125 | 477 |
| model | tt_temp_27 | 505 |
| osc | fast | 1483 |
| osc | slow | 1366 |
| osc | tt | 1303 |
| pump | fast | 137 |
| pump | slow | 126 |
| pump | tt | 130 |
| rtl | tt | 166 |
| search | fast_temp_-40_vdd_1.71 | not printed |
| search | fast_temp_125_vdd_1.71 | not printed |
| search | slow_temp_-40_vdd_1.71 | not printed |
| search | slow_temp_125_vdd_1.71 | not printed |
| search | tt_temp_-40_vdd_1.71 | not printed |
| search | tt_temp_125_vdd_1.71 | not printed |
| spur | slow | 177 |
<!-- runtimes:end -->

That run is CI's `.ci/run` on a clean clone of commit 0a4ddd1 (00:15 to 01:58 UTC, 99 minutes on 8 cores,
doc/runs/ci-0a4ddd1-signoff.txt): divbuf's configuration 213 s, the loop's spec check 88 minutes (5306 s) and its
faults 401 s, with `-j 6` for the loop (tests/run.sh, which prints each step's time). The lock bench is the long
pole (1463 to 1889 s a corner, two processes side by side: the loop and its open twin); the osc bench takes 1303
to 1483 s, the agree bench 830 to 955 s (two processes), each model point 463 to 571 s, and a vco_mm sample
about a minute. The search bench prints no run_seconds; its own progress lines end at 260 to 373 s a run, and its
six runs came last in that run. What was cut to bring the run under 90 minutes before the search bench is in
doc/failures/ci-runtime.md.

## Layout of the repository

| Where | What |
|---|---|
| `xschem/NAME.sch`, `.sym` | the seven leaf blocks: bias, pfd, cp, lpf, vco, divbuf, div16 (kit devices, the reason for each size beside the device) |
| `spice/pll.spice`, `spice/coil.spice` | the loop's top level with its wire loads, and the coil's pi model (2.0 nH, Q = 11) |
| `spice/behav/` | behavioural stand-ins that closed the loop before the transistor blocks existed |
| `rtl/` | `pll_ctrl.sv` and its synchroniser; `icp_table.svh` is generated by `model/make_icp_table.py` |
| `model/` | the Python model: parameters, linear loop, noise, edge-by-edge loop, the plant of the logic's bench, ICP_TABLE |
| `benches/` | the sign-off benches (`lock`, `osc`, `vco_mm`, `pump`, `spur`, `quad`, `search`, `antenna`, `model` with `--agree`, `rtl`) and block benches (`benches/blocks/`) |
| `layout/` | divbuf's layout script (Magic), its extraction for simulation, the plot of the layout |
| `signoff/` | the sign-off configuration (`kul-strobe-pll.toml` and one part a bench in `parts/`), the locked limits, the pending list |
| `tests/` | port check, the model's tests (`tests/model`), the logic's cocotb bench and synthesis test (`tests/rtl`), test inputs (`tests/cases`), planted faults (`tests/faults`) |
| `doc/` | the review table (`design_review.rst`), the logic's description and register map (`pll_ctrl.md`), design failures (`failures/`), run records (`runs/`), plots, the bring-up log |
