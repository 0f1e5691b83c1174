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

On a fresh clone (a Debian machine with the EDA image: ngspice 45, xschem, Icarus, Verilator, Yosys and the
sky130A kit under `$PDK_ROOT`, default `/opt/pdk`; and the sign-off command `signoff`), two commands do all the
set-up and the work. Each builds the Python venv (`build/venv`, from `requirements.txt`) and the netlists first and
runs every script in that venv.

    make lock    # the lock bench at tt, printing each calibration run and each simulated reference cycle
                 # (about 21 minutes on 2 cores, under 2 GB of memory)
    make test    # what CI runs: ports, the model's tests, the logic's synthesis, the whole sign-off and the
                 # pending list, closing with 'N passed, N failed' (see "Run times" below; 8 cores, under 8 GB)

`bash .ci/run` installs what is missing (make, rsync, the venv module) and runs `make test`. Other targets:
`make netlist` (xschem → `build/netlist/NAME.spice`), `make tuning` (tuning curves of every band at tt,
`doc/plots/tuning_tt.png`), `make signoff` (the sign-off alone).

**The sign-off is `signoff`**, a tool that this project needs and does not contain: `signoff run
signoff/kul-strobe-pll.toml` judges every row of the specification at every corner. **Only `SIGNOFF PASS`, its last
line, is signed off**; `SIGNOFF OPEN` means that everything that failed stands on the pending list
`signoff/pending`, which CI prints.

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

- **det_jitter** (5 ps): 24.0 / 59.4 / 7.2 ps. The ten cycles begin about 31 ns after the tank starts, while the
  oscillator's slow nodes (the bank's off cells, the varactor gates) still move it 1 to 3 MHz; the loop acts (the
  correction row), but the cycles carry that drift (freq_error_ppm −188 / −597 / −11).
- **bw_low, bw_high** (2 to 3.5 MHz): 1.82 MHz at fast 125 °C, 1.96 MHz at tt 125 °C, 3.60 MHz at tt −40 °C; the
  other points 2.04 to 3.48 MHz, peaking at most 0.94 dB. ICP_TABLE does not yet follow the KVCO's temperature
  spread.
- **agreement**: the agree bench is built but its 400 ns of the whole transistor loop do not fit a bench run.
- The plan's own rows: the detector's reset 117 ps at fast (window 150 to 200 ps), the pump's DC mismatch 2.7% at
  fast 125 °C; the stretch swing rows (0.60 to 0.93 V against 0.63 to 0.77 V).
- Not built yet: the divider's layout (quadrature and spur are judged on the schematic), the logic's OpenROAD
  flow, the ISF bench, the datasheet.

The logic: `pll_ctrl` (doc/pll_ctrl.md: ports, sequencer, search and lock rules, register map) passes its 22 cocotb
cases against the edge model as its plant (doc/runs/signoff/rtl-tt.txt); a cold start locks in 35.2 to 37.1 µs
(model bench, all nine points); Yosys maps it to 990 sky130hd cells with no latch (tests/rtl/synth.sh). The
model's tests (tests/model) check the loop against closed forms. Three planted faults (a swapped pump in the loop,
R1 drawn narrow, fb's count sampled on the wrong edge) are each caught by the sign-off.

Tuning curves at tt, every band in both modes, the tank loaded with divbuf's netlist and its routes, drawn by
`benches/osc.py --tuning` on the oscillator as it now stands (that bench's tt figures: `doc/runs/osc-tt.txt`); the
lock bench's transistor run at tt (`doc/plots/lock_tt.png`); the phase noise
by source at tt, an estimate from `.noise` and the ISF (`doc/plots/phase_noise_tt.png`):

![tuning curves at tt](doc/plots/tuning_tt.png)

![lock transient at tt](doc/plots/lock_tt.png)

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Run times

<!-- runtimes:begin -->
<!-- runtimes:end -->

## Layout of the repository

| Where | What |
|---|---|
| `xschem/NAME.sch`, `.sym` | the seven leaf blocks: bias, pfd, cp, lpf, vco, divbuf, div16 (kit devices, the reason for each size beside the device) |
| `spice/pll.spice`, `spice/coil.spice` | the loop's top level with its wire loads, and the coil's pi model (2.0 nH, Q = 11) |
| `spice/behav/` | behavioural stand-ins that closed the loop before the transistor blocks existed |
| `rtl/` | `pll_ctrl.sv` and its synchroniser; `icp_table.svh` is generated by `model/make_icp_table.py` |
| `model/` | the Python model: parameters, linear loop, noise, edge-by-edge loop, the plant of the logic's bench, ICP_TABLE |
| `benches/` | the sign-off benches (`lock`, `osc`, `pump`, `spur`, `quad`, `model` with `--agree`, `rtl`) and block benches (`benches/blocks/`) |
| `signoff/` | the sign-off configuration (`kul-strobe-pll.toml` and one part a bench in `parts/`), the locked limits, the pending list |
| `tests/` | port check, the model's tests (`tests/model`), the logic's cocotb bench and synthesis test (`tests/rtl`), test inputs (`tests/cases`), planted faults (`tests/faults`) |
| `doc/` | the review table (`design_review.rst`), the logic's description and register map (`pll_ctrl.md`), design failures (`failures/`), run records (`runs/`), plots, the bring-up log |
