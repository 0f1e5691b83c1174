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
