# pll_ctrl: the loop's control logic

`rtl/pll_ctrl.sv` (with its synchroniser cell `rtl/pll_sync.sv` and the generated pump-code table
`rtl/icp_table.svh`) is synthesisable SystemVerilog clocked by the 100 MHz reference. It brings the loop up
(bias, oscillator amplitude), picks the oscillator's band by counting fb against the reference, closes the loop,
detects lock and loss of lock, and holds an 8-bit register file. It follows the architecture's "Logic: pll_ctrl"
section with the rules of the second review of the plan (`doc/design_review.rst`, cases 1 and 4) and the design
review's DR-3 (sampling, lock criterion, timeout).

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | the reference, 100 MHz (97.5 to 102.5 MHz); the architecture's `ref` (a SystemVerilog keyword, so renamed) |
| `rst_n` | in | 1 | reset, active low: asserted asynchronously, released through a two-flop synchroniser on `ref_clk` |
| `fb` | in | 1 | div16's output, asynchronous to `ref_clk` (its own clock domain inside the logic) |
| `vt_hi`, `vt_lo` | in | 1 each | the pump's window comparators (vtune above vdd − 0.5 V, below 0.5 V), asynchronous; two flops each |
| `reg_we` | in | 1 | register write, taken on `ref_clk`'s rising edge |
| `reg_addr` | in | 4 | register address (write and read) |
| `reg_wdata` | in | 8 | write data |
| `reg_rdata` | out | 8 | read data: a combinational read of the register at `reg_addr` |
| `band` | out | 4 | bank code b3..b0 (1 = capacitor in: a higher code is a lower frequency; band 0 is the highest) |
| `icp` | out | 5 | pump code icp4..icp0, I_cp = code × 6.25 µA: `icp_table(band)`, or ICP.code when ICP.override is set |
| `sb` | out | 1 | oscillator tail: 1 self-biased, 0 mirror (CTRL.sb) |
| `en_bias` | out | 1 | bias block on (every state but RESET) |
| `en_vco` | out | 1 | oscillator on (AMP onwards) |
| `hold` | out | 1 | 1: vtune tied to vdd/2 and the detector held reset (every state but CLOSE, LOCKING, LOCKED) |
| `cp_en` | out | 1 | pump on (CLOSE, LOCKING, LOCKED) |
| `rstb_div` | out | 1 | 0: div16 held at 0 (released in SEARCH and after) |
| `locked` | out | 1 | STATUS.locked |

Every output to the analog blocks comes straight from a flop. Module parameter `TOL_CNT` (default 10) is the
NO_BAND limit below.

## Clock domains

- **fb**: a 4-bit binary counter, its Gray copy (a flop, one bit changes an fb edge) and a toggle bit, clocked by
  fb's rising edge. The Gray count and the toggle are sampled through two flops on `ref_clk`'s **falling** edge
  and then taken into the rising-edge domain; each reference cycle the logic takes the difference of two
  successive Gray samples (the fb edges in that cycle) and whether the toggle changed. In lock fb's rising edges
  sit at ref's rising edges, so every sample is taken half a period from any change of the count (DR-3); during
  the search, when fb's edges are anywhere, a sample taken during a change is the old or the new count (Gray
  code), never a third value.
- **vt_hi, vt_lo**: two flops on the rising edge.
- Everything else runs on `ref_clk`'s rising edge, reset by the synchronised reset.

## Sequencer

| State (STATUS.state) | Outputs | Leaves |
|---|---|---|
| 0 RESET | everything off, hold = 1 | to BIAS once CTRL.enable = 1 |
| 1 BIAS | en_bias | after BIAS_WAIT: 208 × (BIAS_WAIT + 1) cycles, at least 2.03 µs even at 102.5 MHz (the bias block settles in 1.17 µs at worst) |
| 2 AMP | + en_vco, hold = 1 | after AMP_WAIT (32 × 2^AMP_WAIT cycles), to SEARCH, or to CLOSE on CTRL.band when CTRL.manual_band |
| 3 SEARCH | + rstb_div, hold = 1 | band search, below; to CLOSE, or NO_BAND |
| 4 CLOSE | hold = 0, cp_en = 1 | one cycle; the divider keeps running: no phase alignment (second review, case 4) |
| 5 LOCKING | as CLOSE | LOCK_CNT good windows in a row: LOCKED; LOCK_TIMEOUT: the neighbouring band once, then NO_BAND |
| 6 LOCKED | as CLOSE, locked = 1 | a window that misses: loss of lock |
| 7 NO_BAND | hold = 1, cp_en = 0: the loop stays open | only by clearing CTRL.enable (to RESET) or a new CTRL.sb (to AMP) |

Clearing CTRL.enable returns to RESET from any state. A write that changes CTRL.sb in any state from AMP on
restarts at AMP (a new bias mode is a new tuning curve: the amplitude settles again and the band is searched
again); locked falls and, being commanded, it is no loss of lock (lol unchanged).

**Band search** (vtune held at vdd/2, the pump off). Counting windows start 8 cycles after each band change (the
synchroniser's latency is 3). A binary search over the four bits, from band 8: each trial counts fb over
W = 256 reference cycles (12.5 MHz of VCO a count at 100 MHz) and keeps its bit when the count is at least 256
(frequency at or above 32·f_ref: more capacitance is needed). The result b is the highest code whose frequency is
at or above the target, within one count; the nearest band is b or b + 1 (14 and 15 when b = 15). Both are then
counted over W = 1024 (3.125 MHz a count) and the one whose count is nearest 1024 is kept: the band whose
frequency at vdd/2 is nearest 32·f_ref. Search time: 4 × 264 + 2 × 1032 = 3120 cycles (31.2 µs at 100 MHz).

**NO_BAND and TOL** (second review, case 1): the kept band's count must be within `TOL_CNT` = 10 counts of 1024
(31.25 MHz of VCO at 100 MHz): half the largest band step at any corner (44.6, 44.7 and 45.3 MHz at vdd/2 at tt,
slow and fast in the plant sets made from the osc runs) plus the count error. Otherwise NO_BAND: no_band = 1, the loop stays open and locked never rises.
A target between two bands misses the nearer by at most half a step plus a count, so it is never rejected;
what a band cannot hold inside its window is left to the window comparators and LOCK_TIMEOUT.

**Lock detector.** Back-to-back windows of 64 reference cycles from CLOSE on. A window is good when the fb count is
exactly 64, the toggle changed every cycle (one fb edge in every reference cycle) and neither vt_hi nor vt_lo was
seen during the window. LOCK_WIN > 0 (debug only) accepts a count within ±LOCK_WIN and drops the toggle check;
the window comparators still apply. LOCK_CNT + 1 good windows in a row: LOCKED.

**LOCKING timeout.** LOCK_TIMEOUT (512 × 2^LOCK_TIMEOUT cycles) after CLOSE without lock, the logic tries the
neighbouring band once: one step towards higher frequency (a lower code) when vt_hi is set, towards lower when
vt_lo is set, else the runner-up of the band comparison; vtune is held at vdd/2 for 512 cycles (about 5 R1·C1,
shown as SEARCH) and the loop closed again. A second timeout, no neighbour on that side, or a manual band gives
NO_BAND.

**Loss of lock.** In LOCKED any window that misses sets STATUS.lol (sticky: write 1 to clear) and drops locked.
With CTRL.auto_relock (and no manual band) the search runs again from SEARCH; otherwise the loop stays closed on
its band and returns to LOCKING (with its timeout and neighbour).

## Register map

8-bit registers at addresses 0 to 5; writes on `ref_clk`'s rising edge while `reg_we` is high; `reg_rdata` is the
register at `reg_addr`. Reserved bits read 0 and ignore writes; addresses 6 to 15 read 0 and ignore writes.
Access: RW read/write, RO read-only, W1C read, write 1 to clear.

| Addr | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | RW | 0 | 1 starts the sequencer; 0 returns to RESET |
| | | 1 | sb | RW | 1 | oscillator tail: 1 self-biased, 0 mirror; a change from AMP on restarts at AMP |
| | | 2 | auto_relock | RW | 0 | after loss of lock, search again (else stay on the band, back to LOCKING) |
| | | 3 | manual_band | RW | 0 | skip the search: close on BAND.band (no neighbour after a timeout) |
| | | 7:4 | — | RO | 0 | reserved |
| 0x1 | BAND | 3:0 | band | RW | 8 | the band used when CTRL.manual_band = 1 |
| | | 7:4 | band_now | RO | 8 | the band driven on `band` |
| 0x2 | ICP | 4:0 | code | RW | 18 | pump code used when override = 1 |
| | | 6:5 | — | RO | 0 | reserved |
| | | 7 | override | RW | 0 | 1: `icp` = code; 0: `icp` = icp_table(band) |
| 0x3 | LOCKWIN | 2:0 | LOCK_WIN | RW | 0 | count tolerance of a lock window (0: exact; > 0 debug only, toggle check off) |
| | | 3 | — | RO | 0 | reserved |
| | | 6:4 | LOCK_CNT | RW | 3 | good windows in a row for lock, less one (4 windows, 2.56 µs) |
| | | 7 | — | RO | 0 | reserved |
| 0x4 | WAITS | 2:0 | BIAS_WAIT | RW | 0 | 208 × (BIAS_WAIT + 1) cycles: 2.08 to 16.6 µs |
| | | 4:3 | AMP_WAIT | RW | 2 | 32 × 2^AMP_WAIT cycles: 0.32 to 2.56 µs (1.28 µs) |
| | | 7:5 | LOCK_TIMEOUT | RW | 2 | 512 × 2^LOCK_TIMEOUT cycles: 5.12 µs to 655 µs (20.5 µs) |
| 0x5 | STATUS | 0 | locked | RO | 0 | the loop is locked |
| | | 1 | lol | W1C | 0 | a loss of lock happened since the last clear (sticky) |
| | | 2 | no_band | RO | 0 | NO_BAND: no band holds the target; the loop is open |
| | | 3 | vt_hi | RO | 0 | vt_hi, synchronised |
| | | 4 | vt_lo | RO | 0 | vt_lo, synchronised |
| | | 7:5 | state | RO | 0 | the sequencer's state (table above) |

Reset values: CTRL 0x02, BAND 0x88, ICP 0x12, LOCKWIN 0x30, WAITS 0x50, STATUS 0x00. With the defaults one write
starts the loop and locks it: CTRL = 0x03 (the reset value with enable set).

## Cold start

At 100 MHz with the defaults: BIAS 2.08 µs, AMP 1.28 µs, SEARCH 31.2 µs, then the pull-in and four good windows
(at least 2.56 µs). The rtl bench's cold starts with the tt set read 38.77, 37.80 and 36.25 µs from the enable
write to locked at 97.5, 100 and 102.5 MHz (`doc/runs/rtl.txt`), against the stretch row lock_time's 40 µs.

## Tests

- `tests/rtl/test_pll_ctrl.py`: cocotb in Icarus, the loop closed around the edge model (`model.plant.Plant`)
  with the parameter sets `tests/cases/plant_<corner>.json` (written by `model/make_cases.py`). The harness
  (`tests/rtl/harness.py`) drives ref and fb from the plant: one plant step a reference period, from one falling
  edge of ref to the next, with the logic's outputs of that moment as the plant's controls; fb high for 40% of a
  period; edge times rounded to the 1 ps simulator step. Every test starts from reset with a fixed seed and waits
  for nothing without a bound in reference cycles. Cases:
  - reset: no X or Z on any output during and after reset, and the reset values above;
  - registers: every field, reserved bits, unused addresses, STATUS read-only;
  - cold start with defaults and one write of enable: 97.5, 100 and 102.5 MHz (tt set), 100 MHz (slow and fast
    sets); the band kept must be the one nearest the target at vdd/2;
  - every reference midway between two bands inside 97.5 to 102.5 MHz, with the slow set's band table and with
    the tt set's: never NO_BAND, locked on one of the two (second review, case 1);
  - targets 10 MHz beyond the highest frequency of band 0 and the lowest of band 15 (no band covers them), and no
    fb at all: NO_BAND, locked never rises, the logic stays put;
  - band 0 forced with the target 0.3% beyond its reach and LOCK_WIN = 1 (most windows count 64, vtune at its
    rail), and band 0 forced with vtune locked beyond vt_hi: locked never rises, LOCKING times out (DR-3 case A);
  - fb edges within ±100 ps of ref's rising edge for 40 windows: lock holds (DR-3 case B), in both builds;
  - a LOCKING timeout that locks on the neighbouring band, and one where the neighbour fails too (NO_BAND);
  - vtune drifting out of its window while locked: loss of lock, lol sticky and write-1-to-clear, relock on the
    neighbouring band; loss of lock with auto_relock: a new search and relock;
  - a change from self-biased to mirror while locked: a new search, relock, lol unchanged;
  - bad register writes while locked (unused addresses, reserved and read-only bits): nothing changes.
- `tests/rtl/runner.py` runs two builds: the product, and one with the fb synchroniser replaced by
  `tests/rtl/pll_sync_meta.sv`, whose first flop resolves at random (seeded) when its input changes within 150 ps
  before or 50 ps after the sampling edge (it runs the ±100 ps case). `benches/rtl.py` is the sign-off bench
  `rtl`: it prints each test's outcome and findings, then `tests`, `failures` and `run_seconds`; the row
  rtl_bench asks failures = 0.
- `tests/rtl/synth.sh`: Verilator lint (-Wall), then Yosys (read_slang) to sky130_fd_sc_hd at tt 25 °C 1.80 V,
  failing on any warning, latch or unmapped cell: 955 cells, 165 flip-flops, 8955 µm² (`doc/runs/rtl-synth.txt`).
- Fault `tests/faults/rtl_fb_sample_edge.patch` (in `signoff/parts/rtl.toml`): the Gray count sampled on ref's
  rising edge. Applied to a copy, the bench reads 5 failures of 22 against none unpatched, the ±100 ps case
  failing in both builds (`doc/runs/rtl-fault-fb-sample-edge.txt`).

## Results

The rtl bench (`PATH=build/venv/bin:$PATH signoff sim signoff/kul-strobe-pll.toml rtl`, `doc/runs/rtl.txt`):
22 test runs (21 tests in the main build, the ±100 ps case again in the meta build), 0 failures, 216 s on one
core; rtl_bench met. From that run:

| Case | Outcome |
|---|---|
| cold start, tt, 97.5 / 100 / 102.5 MHz | locked 38.77 / 37.80 / 36.25 µs after enable on bands 9 / 7 / 5, the nearest at vdd/2 |
| cold start, 100 MHz, slow / fast | locked 37.80 µs on band 3 / 13, the nearest |
| midway between bands, slow (1/2, 2/3, 3/4, 4/5) | all locked, 19.3 to 22.2 MHz off at vdd/2, vtune 0.65 to 0.66 V (vt_lo 0.5 V) |
| midway between bands, tt (5/6 to 8/9) | all locked, 17.0 to 19.3 MHz off at vdd/2, vtune 0.73 to 0.75 V |
| beyond band 0 / band 15 by 10 MHz; fb dead | NO_BAND, locked never rose |
| 0.3% slip, LOCK_WIN = 1 | windows counted 63 and 64 with vtune at 1.78 to 1.80 V: no lock, NO_BAND after the timeout |
| band 0 with vtune beyond vt_hi | windows counted 64 with vtune 1.40 to 1.45 V: no lock |
| fb within ±100 ps of ref | lock held 40 windows; meta build: 124 randomised captures during the cold start, none in the 40 windows |
| LOCKING timeout | neighbouring band 6 locked (vtune 1.05 V); with the target 3.5 steps away, NO_BAND on band 6 |
| vtune leaving its window | loss of lock at vtune 1.312 V, lol sticky, relock on the neighbouring band |
| auto_relock after a 2.5-step jump | relock on the nearest band 33.4 µs after the loss of lock |
| self-biased to mirror while locked | relock in mirror mode 35.7 µs after the write, lol 0 |
