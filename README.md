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

## Quick start

On a fresh clone (a Debian machine with the EDA image: ngspice 45, xschem, Magic, netgen, KLayout, Icarus,
Verilator, Yosys and the sky130A kit under `$PDK_ROOT`, default `/opt/pdk`; and the sign-off command `signoff`), two
commands do all the set-up and the work. Each builds the Python venv (`build/venv`, from `requirements.txt`), the
netlists and divbuf's layout with its extraction first, and runs every script in that venv.

    make lock    # the lock bench at tt, printing each calibration run and each simulated reference cycle
                 # (21 to 25 minutes on 2 cores; its whole-loop ngspice run peaked at 1.2 GB in CI's run)
    make test    # what CI runs: ports, the model's tests, the logic's synthesis, the whole sign-off and the
                 # pending list, closing with 'N passed, N failed' (about 50 minutes on 8 cores; the benches'
                 # processes together peaked at 4.0 GB, sampled every 5 s during CI's second run)

`bash .ci/run` installs what is missing (make, rsync, the venv module) and runs `make test`. Other targets:
`make netlist` (xschem → `build/netlist/NAME.spice`), `make layout` (divbuf's layout and its extraction, in
`build/layout/`), `make layout-plot` (`doc/plots/layout_divbuf.png`), `make tuning` (tuning curves of every band at
tt, `doc/plots/tuning_tt.png`), `make signoff` (the loop's sign-off alone).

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
| Cold start (stretch) | to lock within 40 µs | model driving the RTL |
| Swing (stretch) | self-biased swing within ±10% of 0.70 V across corners | transistors, oscillator bench |

Corners: tt (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, resistors and capacitors high), fast (ff, 1.89 V, −40 °C,
resistors and capacitors low); the model's rows also at −40, 27 and 125 °C at each. The locked limits are
`signoff/kul-strobe-pll.limits.toml` (an unchanged copy); rows the project adds (the lock bench's count and
correction, the osc bench's start-up and temperature-drift margins, the pump's reset window) are in
`signoff/parts/`.

## Results

<!-- results:begin -->
Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/kul-strobe-pll.toml` (doc/runs/signoff/: `SIGNOFF FAIL kul-strobe-pll (not signed off): 1 passed; failed: faults; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`); each bench's printed output is in doc/runs/signoff/BENCH-CORNER.txt.

| Row | Limit | Figure (worst, where) | Status | Bench |
|---|---|---|---|---|
| range_low | at most 3.12 GHz | 3.103 GHz (fast) | met on the schematic | osc |
| range_high | at least 3.28 GHz | 3.3651 GHz (slow) | met on the schematic | osc |
| band_overlap | at least 30 % | 35.051 % (slow) | met on the schematic | osc |
| ref_spur | at most -42 dBc | -74.2 dBc (slow) | met on the schematic | spur |
| det_jitter | at most 5 ps | 59.363 ps (slow) | missed on the schematic; pending: 23.99 ps at tt, 59.36 ps at slow, 7.18 ps at fast against 5 ps (sign-off record doc/runs/signoff/lock-*.txt): the ten cycles begin about 31 ns after the tank starts, while the vco's slow nodes (the bank's off cells on 100 kOhm, the varactor gates) still move the tank 1 to 3 MHz over its first 100 ns (freq_error_ppm -188 at tt, -597 at slow, -11 at fast); attempts (fitted calibration, vtune held through start-up, a warm-up snapshot) in doc/failures/lock-vco-start-drift.md; next: a faster off-state bias in the vco | lock |
| rand_jitter | at most 2 ps | 0.59208 ps (slow temp=-40) | met on the schematic | model |
| static_phase | at least -50, at most 50 ps | 28.188 ps (tt, 3sigma of 30 samples) | met on the schematic | pump |
| bw_low | at least 2 MHz | 1.8237 MHz (fast temp=125) | missed on the schematic; pending: 1.824 MHz at fast 125 C and 1.956 MHz at tt 125 C against 2 MHz (sign-off record doc/runs/signoff/, model-fast_temp_125.txt, model-tt_temp_125.txt): a band's KVCO at its lock point moves with temperature more than ICP_TABLE, made from each corner's records at their own temperatures, allows for; five attempts (the table from tt alone, one constant, the corners' lock points, the lock points over temperature, the table regenerated from the final osc records) in doc/failures/model-icp-table-corners.md and doc/failures/modelbench-bw-low-hot.md; the table over temperature met fast 125 C (2.085 MHz) but missed slow 125 C (1.928 MHz) | model |
| bw_high | at most 3.5 MHz | 3.5979 MHz (tt temp=-40) | missed on the schematic; pending: 3.598 MHz at tt -40 C against 3.5 MHz (doc/runs/signoff/model-tt_temp_-40.txt), the other side of the same spread as bw_low (doc/failures/modelbench-bw-low-hot.md) | model |
| peaking | at most 1.5 dB | 0.94442 dB (fast temp=125) | met on the schematic | model |
| quadrature | at most 5 deg | 3.5026 deg (tt, 3sigma of 30 samples) | met on the schematic | quad |
| power | at most 19 mW | 12.741 mW (tt) | met on the schematic | lock |
| logic_power | at most 1 mW | not measured | not measured; pending: pll_ctrl's OpenROAD flow not built yet | flow |
| agreement | at most 20 % | not measured | not measured; pending: the agree bench is built (benches/model_bench.py --agree, benches/agree.py) but not run by the sign-off: its 400 ns of the whole transistor loop take 15 to 70 minutes a corner on top of calibration; a 4-cycle check of its plumbing only (not the row's figure) read 14.7 % at tt (doc/runs/agree-tt-short.txt) | agree |
| lock_typical | at most 200 ps | 29.71 ps (tt) | met on the schematic | lock |
| lock_corners | at most 200 ps | 51.19 ps (slow) | met on the schematic | lock |
| rtl_bench | at most 0  | 0  (tt) | met | rtl |
| setup_slack | at least 0 ns | not measured | not measured; pending: pll_ctrl's OpenROAD flow not built yet (the step after the layout); Yosys maps it to 990 sky130hd cells with the table now committed (tests/rtl/synth.sh, run by make test; 955 with the earlier table, doc/runs/rtl-synth.txt) | flow |
| hold_slack | at least 0 ns | not measured | not measured; pending: pll_ctrl's OpenROAD flow not built yet | flow |
| flow_drc | at most 0  | not measured | not measured; pending: pll_ctrl's OpenROAD flow not built yet | flow |
| flow_lvs | at most 0  | not measured | not measured; pending: pll_ctrl's OpenROAD flow not built yet | flow |
| stress | at most 1.95 V | 1.9153 V (fast) | met on the schematic | osc |
| lock_time (stretch) | at most 40 us | 37.05 us (tt temp=125) | met on the schematic (stretch) | model |
| swing_low (stretch) | at least 0.63 V | 0.60234 V (fast) | missed on the schematic (stretch) | osc |
| swing_high (stretch) | at most 0.77 V | 0.92534 V (slow) | missed on the schematic (stretch) | osc |
| fallback_range_low (stretch) | at most 3.12 GHz | 3.1051 GHz (fast) | met on the schematic (stretch) | osc |
| fallback_range_high (stretch) | at least 3.28 GHz | 3.3654 GHz (slow) | met on the schematic (stretch) | osc |
| fallback_rj (stretch) | at most 2 ps | 1.927 ps (fast temp=125) | met on the schematic (stretch) | model |
| isf_dc_self (stretch) | no limit  | not measured | not measured (stretch) | isf |
| isf_dc_mirror (stretch) | no limit  | not measured | not measured (stretch) | isf |
| isf_peak_self (stretch) | no limit  | not measured | not measured (stretch) | isf |
| isf_peak_mirror (stretch) | no limit  | not measured | not measured (stretch) | isf |
| lock_correction (project) | at least 1  | 1  (tt) | met on the schematic | lock |
| lock_fb_edges (project) | at least 10, at most 10  | 10  (tt) | met on the schematic | lock |
| lock_fb_count (project) | at most 0  | 0  (tt) | met on the schematic | lock |
| lock_settled (project) | at least 1  | 1  (tt) | met on the schematic | lock |
| lock_settle_time (project) | at most 3 us | 2.72 us (tt) | met on the schematic | lock |
| lock_duty_low (project) | at least 48 % | 48.985 % (fast) | met on the schematic | lock |
| lock_duty_high (project) | at most 52 % | 50.898 % (slow) | met on the schematic | lock |
| lock_spacing (project) | at most 5 deg | 0.35 deg (slow) | met on the schematic | lock |
| lock_period (project) | at most 1 ps | 0.379 ps (slow) | met on the schematic | lock |
| temp_drift (project) | at least 0 V | 0.18447 V (tt) | met on the schematic | osc |
| startup_margin (project) | at least 1.2  | 1.3847  (slow) | met on the schematic | osc |
| kvco_flat (project) | at most 10 % | 8.0299 % (slow) | met on the schematic | osc |
| kvco_monotonic (project) | at least 1  | 1  (tt) | met on the schematic | osc |
| fallback_startup (stretch) (project) | at least 1.2  | 1.2675  (slow) | met on the schematic (stretch) | osc |
| reset_max (project) | at most 200 ps | 194.93 ps (slow) | met on the schematic | pump |
| reset_min (project) | at least 150 ps | 116.99 ps (fast) | missed on the schematic; pending: the plan's window for the detector's reset (150 to 200 ps at every corner): 117.0 ps at fast (doc/runs/pump-fast.txt; pfd_check 114.5 ps, doc/runs/pfd-fast.txt); gate delays spread 1.65x over the corners against the window's 1.33x, and the pulse is sized for at most 200 ps at slow (194.9 ps) and slow-cold (197.9 ps); three attempts in doc/failures/pfd-reset-width-corners.md; no dead zone at any corner | pump |
| pump_matching (project) | at least -2, at most 2 % | -0.825 % (fast) | met on the schematic | pump |
| dummy_held (project) | at most 10 mV | 2.08 mV (slow) | met on the schematic | pump |
| window_on_vtune (project) | at least 1  | 1  (tt) | met on the schematic | pump |
| spur_line (project) | at most 3 mV | 0.6026 mV (slow) | met on the schematic | spur |
| duty_min (project) | at least 48 % | 48.822 % (tt, 3sigma of 30 samples) | met on the schematic | quad |
| duty_max (project) | at most 52 % | 50.339 % (tt, 3sigma of 30 samples) | met on the schematic | quad |
| icp_r1_low (project) | at least 0.216 V | 0.21674 V (slow temp=-40) | met on the schematic | model |
| icp_r1_high (project) | at most 0.234 V | 0.22986 V (fast temp=-40) | met on the schematic | model |
| pump_mismatch (project) | at most 2 % | 2.7344 % (fast temp=125) | missed on the schematic; pending: the pump's up/down DC mismatch with no device mismatch is 2.73 % at fast 125 C at vtune 0.4 V against 2 % (doc/runs/signoff/model-fast_temp_125.txt); the pump bench's own matching row, at the corners' own temperatures, is met (-0.83 % at fast) | model |

Generated by `doc/make_results.py` from the committed record of the last whole `signoff run signoff/divbuf.toml` (doc/runs/signoff-divbuf/: `SIGNOFF OPEN divbuf (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals`); each bench's printed output is in doc/runs/signoff-divbuf/BENCH-CORNER.txt.

| Row | Limit | Figure (worst, where) | Status | Bench |
|---|---|---|---|---|
| quadrature | at most 5 deg | 5.3484 deg (fast, 3sigma of 30 samples) | missed; pending: 5.34 deg at tt and 5.96 deg at fast against 5 deg (4.97 deg at slow, met), mean + 3 sigma of 30 samples on the drawing's extraction (signoff run signoff/divbuf.toml, 22:16 UTC, record doc/runs/signoff-divbuf/); nominal 0.33 / 0.16 / 0.61 deg: mismatch on edges slowed by the routes sets it (doc/failures/divbuf-quadrature-mismatch.md: each device's share); the buffers resized against it read 4.99 / 5.02 / 5.01 deg, but that drawing is held back with the loop's failures it met (divbuf-in-loop); three attempts recorded | quad |

Pending rows and their reasons are in `signoff/pending`.
<!-- results:end -->

The lock bench at each corner, from the same sign-off run (doc/runs/signoff/lock-CORNER.txt): the settling run
(transistor pfd, cp and lpf with a behavioural oscillator fitted at the corner, from vtune = vdd/2 and fb 1 ns late),
then ten reference cycles of the whole transistor loop started at the transistor pump's zero-charge skew, then one
cycle with a known 40 ps error.

| Corner | band / code | vtune (V) | settle_us | fb count | correction (fC, needs ≥ 2.1) | fb_offset_ps | dj_pp_ps | freq_error_ppm | power_mw | duty (%) | spacing error (°) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 / 15 | 0.765 | 2.72 | 10, 0 errors | 2.97 | 29.71 | 23.99 | −188 | 12.74 | 49.59 to 49.60 | 0.14 |
| slow | 3 / 17 | 0.832 | 1.18 | 10, 0 errors | 2.95 | 51.19 | 59.36 | −597 | 12.12 | 50.89 to 50.90 | 0.35 |
| fast | 13 / 15 | 0.892 | 2.02 | 10, 0 errors | 3.57 | 26.16 | 7.18 | −11 | 14.45 | 48.99 | 0.06 |

What stands open, in short (each with its figure, run and attempts in `signoff/pending` and `doc/failures/`):

- **det_jitter** (5 ps): 24.0 / 59.4 / 7.2 ps in the record above; the oscillator's faster settling read 11.2 ps at
  tt and 10.5 ps at slow (doc/runs/lock-tt-drift.txt, lock-slow-drift.txt) but is held back (below).
- **bw_low, bw_high** (2 to 3.5 MHz): 1.82 MHz at fast 125 °C, 1.96 MHz at tt 125 °C, 3.60 MHz at tt −40 °C; the
  other points 2.04 to 3.48 MHz, peaking at most 0.94 dB. ICP_TABLE does not follow the KVCO's temperature spread.
- **quadrature of the drawn divider** (5°, mean + 3σ of 30 samples, divbuf's own configuration): 5.34° / 4.97° /
  5.96° at tt / slow / fast on the drawing's extraction (doc/runs/signoff-divbuf/); the buffers resized against it
  read 4.99° / 5.02° / 5.01° but are held back.
- **the loop on divbuf's extraction**: held back with the oscillator's settling change and the resized buffers after
  CI's run failed at three places (doc/failures/divbuf-extraction-in-loop.md); the loop's rows are judged on
  divbuf's schematic.
- **agreement**: the agree bench is built but its 400 ns of the whole transistor loop do not fit a bench run.
- The plan's own rows: the detector's reset 117 ps at fast (window 150 to 200 ps), the pump's DC mismatch 2.7% at
  fast 125 °C; the stretch swing rows (0.56 V at fast, 0.88 V at slow against 0.63 to 0.77 V).
- Not built yet: the logic's OpenROAD flow, the ISF bench, the datasheet.

The logic: `pll_ctrl` (doc/pll_ctrl.md: ports, sequencer, search and lock rules, register map) passes its 22 cocotb
cases against the edge model as its plant (doc/runs/signoff/rtl-tt.txt); a cold start locks in 35.2 to 37.1 µs
(model bench, all nine points); Yosys maps it to 990 sky130hd cells with no latch (tests/rtl/synth.sh). The
model's tests (tests/model) check the loop against closed forms. Four planted faults: a swapped pump in the loop and fb's count
sampled on the wrong edge were caught in an earlier CI run (doc/runs/signoff/verdict.txt); R1 drawn narrow caught
nothing there for want of a netlist step, and with the step added it moved peaking to 3.4 to 5.7 dB (limit 1.5) at the seven points finished in a
fault-only run (doc/runs/fault-model-r1-narrow.txt, not finished when recorded); slice c's inputs crossed in the
divider's layout script is caught by LVS (doc/runs/divbuf-layout-checks.txt).

Tuning curves at tt, every band in both modes, the tank loaded with divbuf's netlist and its routes, drawn by
`benches/osc.py --tuning` on the oscillator as it now stands (its run: `doc/runs/osc-tt-tuning.txt`; that bench's tt
figures: `doc/runs/osc-tt-schematic.txt`); the
lock bench's transistor run at tt (`doc/plots/lock_tt.png`); the phase noise
by source at tt, an estimate from `.noise` and the ISF (`doc/plots/phase_noise_tt.png`):

![tuning curves at tt](doc/plots/tuning_tt.png)

![lock transient at tt](doc/plots/lock_tt.png)

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

## The drawn block: divbuf

divbuf (the CML divide-by-2 and its four CML-to-CMOS buffers) is the one block drawn, because its layout sets the
quadrature, the duty cycle the PHY sees and the tank's load. `layout/divbuf.tcl` is a short Magic script that places
the kit's device generators and draws the wires: four identical buffer slices in a row (ph0, ph180, ph90, ph270,
each output straight down to the bottom edge, shields between the slices), the latch-output bus above them with
equal drops to every slice, the master and slave latches mirror images with their pairs common-centroid and dummies
at the row ends inside p-tap rings, and the AC couplings of the two clock inputs mirror images about the axis with
the bias replica between them. **84.26 × 100.98 µm (8509 µm²)**; DRC clean (Magic's full rules and the kit's
KLayout deck), LVS matched by netgen, 681.5 fF of wiring capacitance; the planted slip (slice c's inputs crossed)
is caught by LVS (doc/runs/divbuf-layout-checks.txt). `make layout` draws it (build/layout/divbuf.gds, not kept)
and extracts it for simulation (`layout/extract.tcl`, `layout/pex_merge.py`: Magic's capacitance netlist with each
device's fingers merged into one instance, the same figures at a third of the run time,
doc/failures/divbuf-extraction-runtime.md). `signoff/divbuf.toml` judges it alone (quadrature at tt, slow and fast,
30 samples each). The loop's configuration still simulates divbuf's schematic: the loop on the extraction, with the
oscillator's faster settling and resized buffers of the same step, failed in CI at three places (the osc bench's
time under load, the lock bench's operating point at fast, divbuf's count at slow −40 °C in the model bench), so
those changes are held back until each is traced (doc/failures/divbuf-extraction-in-loop.md).

![divbuf's layout](doc/plots/layout_divbuf.png)

(`make layout-plot`, KLayout's Python module, `layout/plot_layout.py`.)

What the drawing moved (runs named beside each figure):

| Figure | Schematic | Extracted layout |
|---|---|---|
| tank-side input of divbuf, each of inp / inn (quad bench, tt) | 25.6 fF ∥ 32 kΩ (doc/runs/divbuf-quad-tt-schematic.txt) | 44.4 fF ∥ 56 kΩ (doc/runs/divbuf-quad-tt-extracted.txt) |
| tuning cover, tt / slow / fast (osc bench) | 2.922–3.553 / 2.761–3.365 / 3.103–3.767 GHz (doc/runs/signoff/osc-*.txt) | 2.911–3.540 / 2.751–3.354 / 3.092–3.753 GHz (doc/runs/osc-*-extracted.txt) |
| KVCO, bands 0 / 7 / 15 at tt | 144.4 / 113.7 / 89.1 MHz/V | 147.7 / 115.9 / 90.6 MHz/V |
| quadrature, nominal, tt / slow / fast | 0.07° at tt | 0.32° / 0.12° / 0.60° (doc/runs/divbuf-quadmm-2-nominal.txt) |
| quadrature, mean + 3σ of 30 samples | 3.50° at tt (doc/runs/signoff/) | 5.34° / 4.97° / 5.96° at tt / slow / fast, the drawing as it stands (doc/runs/signoff-divbuf/; 6.06° / 5.87° / 6.06° on Magic's own netlist, doc/runs/divbuf-quadmm-0.txt); 4.99° / 5.02° / 5.01° with the buffers resized (CI's run of ba45138), held back |
| duty of the four phases, nominal, tt | 49.56 to 49.59 % | 50.35 to 50.44 % (doc/runs/divbuf-quad-tt-extracted.txt) |
| divbuf's power, tt | 6.77 mW | 7.39 mW |

The tuning and KVCO of the extraction's column also carry the oscillator's faster settling (held back with it; doc/failures/lock-vco-start-drift.md):
on divbuf's schematic that change alone read 2.920–3.557 GHz and 149.9 / 117.2 / 91.5 MHz/V at tt
(doc/runs/osc-tt-drift.txt), so the drawing's own share is the range moved down by 9 to 17 MHz and KVCO by 1 to 1.5%.
ICP_TABLE regenerated from these records went back with the loop. The resized drawing's figures on Magic's own
netlist were 5.51° / 5.85° at tt / fast (doc/runs/divbuf-quadmm-2.txt): the merged netlist draws each device's
mismatch once for its whole width, Magic's each finger, so the same seeds give other samples, and 30 samples know
the mean + 3σ figure to about ±0.5°.

## Run times

<!-- runtimes:begin -->
Each bench's run time in that run (its own `run_seconds`, wall time of one run; the mismatch samples' times are in values.csv):

| Bench | Where | run_seconds |
|---|---|---|
| lock | fast | 1556 |
| lock | slow | 1667 |
| lock | tt | 1430 |
| model | fast_temp_-40 | 347 |
| model | fast_temp_125 | 295 |
| model | fast_temp_27 | 280 |
| model | slow_temp_-40 | 325 |
| model | slow_temp_125 | 266 |
| model | slow_temp_27 | 296 |
| model | tt_temp_-40 | 554 |
| model | tt_temp_125 | 412 |
| model | tt_temp_27 | 448 |
| osc | fast | 878 |
| osc | slow | 745 |
| osc | tt | 723 |
| pump | fast | 22 |
| pump | slow | 16 |
| pump | tt | 23 |
| rtl | tt | 170 |
| spur | slow | 367 |
<!-- runtimes:end -->

The mismatch samples of that run: 33 pump runs (nominal and 30 samples at tt, nominal at slow and fast) of 18 s
and 30 quad samples of 29 s on average (their folders' `run_seconds`). The whole `.ci/run` of that run took about 47 minutes on 8 cores (16:00 to 16:47 UTC, commit 2f82e9a); its verdict was SIGNOFF FAIL for one reason: the planted fault model_r1_narrow had no `build` step, so its patched lpf schematic was never netlisted and it caught nothing; the step was added after that run.

## Layout of the repository

| Where | What |
|---|---|
| `xschem/NAME.sch`, `.sym` | the seven leaf blocks: bias, pfd, cp, lpf, vco, divbuf, div16 (kit devices, the reason for each size beside the device) |
| `spice/pll.spice`, `spice/coil.spice` | the loop's top level with its wire loads, and the coil's pi model (2.0 nH, Q = 11) |
| `spice/behav/` | behavioural stand-ins that closed the loop before the transistor blocks existed |
| `rtl/` | `pll_ctrl.sv` and its synchroniser; `icp_table.svh` is generated by `model/make_icp_table.py` |
| `model/` | the Python model: parameters, linear loop, noise, edge-by-edge loop, the plant of the logic's bench, ICP_TABLE |
| `benches/` | the sign-off benches (`lock`, `osc`, `pump`, `spur`, `quad`, `model` with `--agree`, `rtl`) and block benches (`benches/blocks/`) |
| `layout/` | divbuf's layout script (Magic), its extraction for simulation, the plot of the layout |
| `signoff/` | the sign-off configuration (`kul-strobe-pll.toml` and one part a bench in `parts/`), the locked limits, the pending list |
| `tests/` | port check, the model's tests (`tests/model`), the logic's cocotb bench and synthesis test (`tests/rtl`), test inputs (`tests/cases`), planted faults (`tests/faults`) |
| `doc/` | the review table (`design_review.rst`), the logic's description and register map (`pll_ctrl.md`), design failures (`failures/`), run records (`runs/`), plots, the bring-up log |
