# kul-strobe-pll

A 3.2 GHz integer-N LC PLL in SKY130 that clocks the DRAM PHY of a memory-controller chip: a 100 MHz reference in,
a 1.6 GHz clock out as four quadrature strobe phases (ph0, ph90, ph180, ph270), 1.8 V ±5%, −40 to 125 °C.
N = 32 (a CML divide-by-2 and a TSPC divide-by-16). The oscillator is an NMOS cross-coupled LC tank with a
dynamically self-biased PMOS tail (a plain current-mirror tail is the debug fallback), a pfet_01v8 varactor and a
4-bit MIM bank; a TSPC phase-frequency detector drives a current-steering pump into a passive second-order filter;
a beta-multiplier bias feeds it all. The specification is `../shared/specification.md`, the plan
`../shared/architecture.md`.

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

pll_ctrl (the SystemVerilog logic) and the Python model are not built yet: in the transistor loop the band, the
pump code, the bias mode and the enables are static levels (see `signoff/pending`).

## Results

<!-- results:begin -->
<!-- results:end -->

## First-cut blocks (issue 2)

Each block's operating point at tt from its own bench (`benches/blocks/`, run folders under `build/runs/`, not
committed); the figures at slow and fast, and what each block still misses, are in `signoff/pending` and
`docs/failures/`.

| Block | First-cut operating point at tt | Bench |
|---|---|---|
| bias | ib_cp 6.20 µA, ib_vco 49.6 µA, ib_div 99.2 µA; I_cp·R1 within −3.0% / +1.5% over the corners, −40/27/125 °C and ±5% supply; settles in 1.17 µs at worst; 70 µW of its own | `bias_check.py` |
| pfd | reset pulse 175 ps (224 ps at slow, 135 ps at fast: pending); net up−dn width follows the phase through zero; 80 µW | `pfd_check.py` |
| cp | code 18: UP / DN 113.5 / 113.6 µA at vtune 0.9 V, mismatch within 0.73% over 0.4 to 1.4 V; vt_lo / vt_hi trip at 0.496 / 1.303 V; 0.39 mW | `cp_check.py` |
| lpf | R1 35.95 kΩ, C1 30.0 pF, C2 0.712 pF; zero at 147.5 kHz | `lpf_check.py` |
| vco | self-biased tail 2.36 to 2.84 mA, swing ≥ 0.647 V, tank common mode 0.71 to 0.82 V, KVCO 89 to 133 MHz/V from band 15 to band 0, stress 1.919 V, with divbuf's netlist as the load (`docs/runs/osc-tt-tuning.txt`) | `osc.py` |
| divbuf | divides 3.2 GHz to 1.6 GHz; worst spacing error 0.03° with no mismatch; 4.76 mW; input 25.5 fF ∥ 33.4 kΩ a side; divides down to 80 mV a side | `divbuf_check.py` |
| div16 | divides up to 6.0 GHz (5.0 GHz at slow: 212% margin over 1.6 GHz); fb duty 49.5%; 0.19 mW | `div16_check.py` |

Tuning curves at tt, every band in both modes, the tank loaded with divbuf's netlist and its routes
(`CORNER=tt python3 benches/osc.py --tuning --jobs 5 --folder osc-tt-tuning`, output `docs/runs/osc-tt-tuning.txt`):
every curve rises monotonically from vtune = 0 to vdd; 3.12 and 3.28 GHz are the dashed lines, the tuning window's
edges the dotted ones.

![tuning curves at tt](docs/plots/tuning_tt.png)

## Set-up and use

The machine needs the EDA tools of its image (ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`) and the
sign-off command `signoff`, a tool that this project needs and does not contain. **Only `SIGNOFF PASS`, the last
line of `signoff run`, is signed off**; `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`.

On a fresh machine, two commands do all the set-up and work:

    make lock        # netlists, then the typical-corner lock run (benches/lock.py), printing its figures
    make test        # what CI runs: ports of every block, signoff run, the pending list; 'N passed, N failed'

(`bash .ci/run` first makes a venv with `requirements.txt` and then runs `make test`.) Other targets:
`make netlist` (xschem → `build/netlist/NAME.spice`), `make tuning` (tuning curves at tt,
`docs/plots/tuning_tt.png`), `make signoff`.

## Layout of the repository

| Where | What |
|---|---|
| `xschem/NAME.sch`, `.sym` | the seven leaf blocks: bias, pfd, cp, lpf, vco, divbuf, div16 (kit devices, sizes explained beside each device) |
| `spice/pll.spice`, `spice/coil.spice` | the loop's top level with its wire loads, and the coil's pi model (2.0 nH, Q = 11) |
| `spice/behav/` | behavioural stand-ins used to close the loop before the transistor blocks existed |
| `benches/` | the sign-off benches (`lock.py`, `osc.py`) and block benches (`benches/blocks/`) |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| `docs/` | review table (`review.md`), design failures (`failures/`), plots, the bring-up log (`bringup.md`) |
| `doc/design_review.rst` | cases of the second review of the plan and what became of each |
