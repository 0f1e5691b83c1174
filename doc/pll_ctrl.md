# pll_ctrl: the loop's control logic

`rtl/pll_ctrl.sv` (with its synchroniser cell `rtl/pll_sync.sv` and the generated pump-code table
`rtl/icp_table.svh`) is synthesisable SystemVerilog clocked by the 100 MHz reference. It brings the loop up
(bias, oscillator amplitude), picks the oscillator's band by counting fb against the reference, measures the kept
band's KVCO and sets the pump code from it (KCAL), closes the loop, detects lock and loss of lock, drops `locked`
when the reference stops, and holds an 8-bit register file. It follows the architecture's "Logic: pll_ctrl"
section, the second review of the plan (cases 1 and 4) and the design review's DR-3 and C-13 to C-16.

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
| `icp` | out | 5 | pump code icp4..icp0: I_cp is code × 6.25 µA at tt for codes 8 and up; lower codes give more than that, and across corners I_cp follows the resistor corner, so that I_cp·R1 stays flat (see "Pump code") |
| `sb` | out | 1 | oscillator tail: 1 self-biased, 0 mirror (CTRL.sb) |
| `en_bias` | out | 1 | bias block on (every state but RESET) |
| `en_vco` | out | 1 | oscillator on (AMP onwards) |
| `hold` | out | 1 | 1: vtune tied to vdd/2 and the detector held reset (every state but CLOSE, LOCKING, LOCKED); with `cp_en` in KCAL the tie moves to vdd/2 − ΔV |
| `cp_en` | out | 1 | pump on (CLOSE, LOCKING, LOCKED, and KCAL's level B) |
| `rstb_div` | out | 1 | 0: div16 held at 0 (released in SEARCH and after) |
| `locked` | out | 1 | STATUS.locked |

Every output to the analog blocks comes straight from a flop. `locked` is the ref-domain lock flop gated by the
fb-domain reference watchdog, so that it can fall with no `ref_clk` edge. Module parameter `TOL_CNT` (default 10)
is the NO_BAND limit below.

## Clock domains

- **fb**: a 4-bit binary counter, its Gray copy (a flop, one bit changes an fb edge) and a toggle bit, clocked by
  fb's rising edge. The Gray count and the toggle are sampled through two flops on `ref_clk`'s **falling** edge
  and then taken into the rising-edge domain; each reference cycle the logic takes the difference of two
  successive Gray samples (the fb edges in that cycle) and whether the toggle changed. In lock fb's rising edges
  sit at ref's rising edges, so every sample is taken half a period from any change of the count (DR-3); during
  the search, when fb's edges are anywhere, a sample taken during a change is the old or the new count (Gray
  code), never a third value. The reference watchdog also runs here (see "Lost reference").
- **vt_hi, vt_lo**: two flops on the rising edge.
- Everything else runs on `ref_clk`'s rising edge, reset by the synchronised reset.

## Sequencer

| State | STATUS.state | Outputs | Leaves |
|---|---|---|---|
| RESET | 0 | everything off, hold = 1 | to BIAS once CTRL.enable = 1 |
| BIAS | 1 | en_bias | after BIAS_WAIT: 208 × (BIAS_WAIT + 1) cycles, at least 2.03 µs even at 102.5 MHz (the bias block settles in 1.17 µs at worst) |
| AMP | 2 | + en_vco, hold = 1 | after AMP_WAIT (256 × 2^AMP_WAIT cycles), to SEARCH, or to CLOSE on BAND.band when CTRL.manual_band |
| SEARCH | 3 | + rstb_div, hold = 1 | band search, below; to KCAL, or NO_BAND |
| KCAL | 3, with KCAL.busy = 1 | hold = 1; level B adds cp_en = 1, icp = 8 | after both counts and the divide, to CLOSE |
| CLOSE | 4 | hold = 0, cp_en = 1 | one cycle; the divider keeps running: no phase alignment (second review, case 4) |
| LOCKING | 5 | as CLOSE | LOCK_CNT + 1 good windows in a row: LOCKED; LOCK_TIMEOUT: the neighbouring band once (through KCAL), then NO_BAND |
| LOCKED | 6 | as CLOSE, locked = 1 | two bad windows in a row, or a lost reference: loss of lock |
| NO_BAND | 7 | hold = 1, cp_en = 0: the loop stays open | only by clearing CTRL.enable (to RESET) or a new CTRL.sb (to AMP) |

STATUS.state has three bits, so KCAL reads as 3 there and KCAL.busy tells it apart from SEARCH. Clearing
CTRL.enable returns to RESET from any state. A write that changes CTRL.sb in any state from AMP on restarts at AMP
(a new bias mode is a new tuning curve: the amplitude settles again, the band is searched and measured again);
locked falls and, being commanded, it is no loss of lock (lol unchanged).

**Band search** (vtune held at vdd/2, the pump off). Counting windows start SETTLE = 256 cycles (2.56 µs) after
each band change. The oscillator's amplitude loop is slow (it crosses below 1 MHz), and in the amp bench its swing
settles within 1 % in 1 to 3 µs after a band switch, so a window that started earlier would count a frequency still
moving with the swing. A binary search over the four bits, from band 8: each trial counts fb over
W = 256 reference cycles (12.5 MHz of VCO a count at 100 MHz) and keeps its bit when the count is at least 256
(frequency at or above 32·f_ref: more capacitance is needed). The result b is the highest code whose frequency is
at or above the target, within one count; the nearest band is b or b + 1 (14 and 15 when b = 15). Both are then
counted over W = 1024 (3.125 MHz a count) and the one whose count is nearest 1024 is kept: the band whose
frequency at vdd/2 is nearest 32·f_ref. Search time: 4 × 512 + 2 × 1280 = 4608 cycles (46.08 µs at 100 MHz).

**NO_BAND and TOL** (second review, case 1): the kept band's count must be within `TOL_CNT` = 10 counts of 1024
(31.25 MHz of VCO at 100 MHz): half the largest band step at any corner (44.6, 44.7 and 45.3 MHz at vdd/2 at tt,
slow and fast in the plant sets made from the osc runs) plus the count error. Otherwise NO_BAND: no_band = 1, the
loop stays open, the pump is never enabled and locked never rises. NO_BAND then comes 5330 cycles after the
enable write at the defaults (BIAS, AMP and the search). A target between two bands misses the nearer by at most
half a step plus a count, so it is never rejected; what a band cannot hold inside its window is left to the
window comparators and LOCK_TIMEOUT.

## KCAL: the pump code from the measured KVCO

After the search keeps a band, KCAL counts it at two vtune levels set by the hold circuit and derives the pump
code for a flat I_cp·KVCO:

1. Level A: hold = 1, cp_en = 0 (vtune at vdd/2). After KCAL_SETTLE = 512 cycles, fb is counted over
   W_KCAL = 8192 cycles: n_a.
2. Level B: hold = 1, cp_en = 1, icp = KCAL_ICP = 8. The pump's DN current (50 µA) flows into the hold divider
   (5 kΩ Thévenin), so vtune sits at vdd/2 − ΔV with ΔV = 8 × 6.25 µA × 5 kΩ = 0.25 V. The detector stays reset.
   After 512 cycles, fb is counted over 8192 cycles: n_b.
3. delta = n_a − n_b (the curve rises with vtune). One count is 32 × f_ref / 8192 / ΔV = 1.5625 MHz/V of KVCO at
   100 MHz.
4. code = round(KCAL_NUM / delta), KCAL_NUM = 1065 (the table rule code ≈ 1620 / KVCO[MHz/V] would give 1037;
   1065 centres the loop's bandwidth at the nine model points, doc/failures/model-kcal-varactor-hot.md),
   clamped to 1..31. A sequential divider (repeated subtraction of 2·delta from 2·KCAL_NUM + delta, at most
   32 steps) forms it.
5. delta inside 26..192 (KVCO 40 to 300 MHz/V) is in range: the code drives the pump from CLOSE on. Outside it,
   ICP_TABLE's code for the band is kept. A delta of zero or less reads as code 31, out of range.

KCAL takes 2 × (512 + 8192) cycles plus the divide and two hand-overs: 17 423 to 17 425 cycles in the bench
(174.2 µs at 100 MHz). It runs after every search that keeps a band: the cold start, auto_relock's search, a
mode change, and the neighbouring band of a LOCKING retry (its level A then also returns vtune and C1 to vdd/2
from the rail where the timeout left them). A manual band skips the search and KCAL and runs on ICP_TABLE's code
(or ICP.code). The loop closes from where level B leaves vtune and C1, vdd/2 − 0.25 V. Note that the counts scale
with the reference: at 97.5 or 102.5 MHz the code reads 2.5 % lower or higher than at 100 MHz.

**Pump code.** `icp` is, in order of priority: 8 during KCAL's level B; ICP.code when ICP.override is set; KCAL's
code when the last measurement was in range; ICP_TABLE's code for the band. The override therefore bypasses both
KCAL and the table, while KCAL still measures and reports its code in the KCAL register.

## Lock and loss of lock

**Lock detector.** Back-to-back windows of 64 reference cycles from CLOSE on. A window is good when the fb count is
exactly 64, the toggle changed every cycle (one fb edge in every reference cycle), neither vt_hi nor vt_lo was
seen during the window and the reference watchdog is quiet. LOCK_WIN > 0 (debug only) accepts a count within
±LOCK_WIN and drops the toggle check; the window comparators still apply. LOCK_CNT + 1 good windows in a row:
LOCKED. STATUS.locked therefore marks exact frequency counts, not a settled phase. The loop closes
from KCAL's level B (vdd/2 − 0.25 V), and at slow the phase is still settling when locked rises, so the output's
jitter exceeds the jitter row for some microseconds after it. The jitter figures hold once the phase has settled.

**LOCKING timeout.** LOCK_TIMEOUT (512 × 2^LOCK_TIMEOUT cycles) after CLOSE without lock, the logic tries the
neighbouring band once and runs KCAL on it before closing the loop again. A second timeout, no neighbour on that
side, or a manual band gives NO_BAND. The side is taken from every comparator sample over LOCKING, not from the
sample at the timeout: a saturating count (±511) goes up each cycle vt_hi is seen and down each cycle vt_lo is
seen. A positive count steps one band towards higher frequency (a lower code), a negative one towards lower, and
zero takes the runner-up of the band comparison. A comparator that chatters while vtune sits at a rail still
gives the right side, and a pull-in that touches the other comparator briefly is outweighed.

The timeout never cuts a run of good windows short: it fires only when the last window was bad (or none has
ended). LOCK_CNT 7 (eight windows, 512 cycles) with LOCK_TIMEOUT 0 (512 cycles) therefore locks, up to eight
windows after the timeout's count.

**Loss of lock.** In LOCKED two bad windows in a row set STATUS.lol (sticky: write 1 to clear) and drop locked; a
single bad window, such as a comparator that chatters for a few cycles, is ignored. With CTRL.auto_relock (and no
manual band) the search runs again from SEARCH, then KCAL; otherwise the loop stays closed on its band and
returns to LOCKING (with its timeout and neighbour).

**Lost reference.** A ref-domain bit toggles every second reference cycle. The fb domain samples it through two
flops and counts its own edges since the bit last changed. After 16 fb edges with no change it sets ref_lost,
which drops `locked` at once with no `ref_clk` edge needed. In the bench `locked` falls 19 fb cycles after the
reference stops. ref_lost clears after the fb domain has seen the bit change twice, long enough for the ref
domain to see it through its own two flops when the reference returns: LOCKED then takes a loss of lock (lol
set). When fb stops as well, nothing clocks the watchdog, and `locked` keeps its last value.

**Timers.** Every wait compares with `>=`, so writing a shorter BIAS_WAIT, AMP_WAIT or LOCK_TIMEOUT while a wait is
running ends it within two cycles instead of waiting for the timer to wrap.

**Order of the outputs.** `band` and `sb` follow the sequencer only while `hold` is already high and `cp_en` low:
neither changes on the edge that raises hold, nor with the loop closed. A CTRL write of sb while locked raises
hold and drops cp_en two edges after the write's edge, and sb changes one edge later; a retry's new band reaches
`band` one cycle after hold rises.

## Register map

8-bit registers at addresses 0 to 6; writes on `ref_clk`'s rising edge while `reg_we` is high; `reg_rdata` is the
register at `reg_addr`. Reserved bits read 0 and ignore writes; addresses 7 to 15 read 0 and ignore writes.
Access: RW read/write, RO read-only, W1C read, write 1 to clear.

| Addr | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | RW | 0 | 1 starts the sequencer; 0 returns to RESET |
| | | 1 | sb | RW | 1 | oscillator tail: 1 self-biased, 0 mirror; a change from AMP on restarts at AMP |
| | | 2 | auto_relock | RW | 0 | after loss of lock, search again (else stay on the band, back to LOCKING) |
| | | 3 | manual_band | RW | 0 | skip the search and KCAL: close on BAND.band (no neighbour after a timeout) |
| | | 7:4 | — | RO | 0 | reserved |
| 0x1 | BAND | 3:0 | band | RW | 8 | the band used when CTRL.manual_band = 1 |
| | | 7:4 | band_now | RO | 8 | the sequencer's band (reaches `band` once hold is high) |
| 0x2 | ICP | 4:0 | code | RW | 18 | pump code used when override = 1 |
| | | 6:5 | — | RO | 0 | reserved |
| | | 7 | override | RW | 0 | 1: `icp` = code (KCAL still measures); 0: KCAL's code, else icp_table(band) |
| 0x3 | LOCKWIN | 2:0 | LOCK_WIN | RW | 0 | count tolerance of a lock window (0: exact; > 0 debug only, toggle check off) |
| | | 3 | — | RO | 0 | reserved |
| | | 6:4 | LOCK_CNT | RW | 3 | good windows in a row for lock, less one (4 windows, 2.56 µs) |
| | | 7 | — | RO | 0 | reserved |
| 0x4 | WAITS | 2:0 | BIAS_WAIT | RW | 0 | 208 × (BIAS_WAIT + 1) cycles: 2.08 to 16.6 µs |
| | | 4:3 | AMP_WAIT | RW | 1 | 256 × 2^AMP_WAIT cycles: 2.56 to 20.48 µs (5.12 µs); the oscillator's slow amplitude loop takes a few µs to settle its swing after a start from en = 0 (amp bench) |
| | | 7:5 | LOCK_TIMEOUT | RW | 2 | 512 × 2^LOCK_TIMEOUT cycles: 5.12 µs to 655 µs (20.5 µs); a run of good windows extends it |
| 0x5 | STATUS | 0 | locked | RO | 0 | the loop is locked (the `locked` port) |
| | | 1 | lol | W1C | 0 | a loss of lock happened since the last clear (sticky) |
| | | 2 | no_band | RO | 0 | NO_BAND: no band holds the target; the loop is open |
| | | 3 | vt_hi | RO | 0 | vt_hi, synchronised |
| | | 4 | vt_lo | RO | 0 | vt_lo, synchronised |
| | | 7:5 | state | RO | 0 | the sequencer's state (table above; KCAL reads 3) |
| 0x6 | KCAL | 4:0 | code | RO | 0 | the last measurement's code, round(1065 / delta) clamped to 1..31 |
| | | 5 | in_range | RO | 0 | 1: delta was inside 26..192 and the code drives the pump (cleared by a new search, a mode change or enable = 0) |
| | | 6 | — | RO | 0 | reserved |
| | | 7 | busy | RO | 0 | KCAL is running |

Reset values: CTRL 0x02, BAND 0x88, ICP 0x12, LOCKWIN 0x30, WAITS 0x48, STATUS 0x00, KCAL 0x00. With the defaults
one write starts the loop and locks it: CTRL = 0x03 (the reset value with enable set).

## Cold start

At 100 MHz with the defaults: BIAS 2.08 µs, AMP 5.12 µs, SEARCH 46.08 µs, KCAL 174.2 µs, then the pull-in and four
good windows (at least 2.56 µs). The rtl bench's cold starts at 100 MHz read 230.75 µs with the tt and slow sets
and 230.76 µs with the fast set (`doc/runs/rtl-slow-amp-wait.txt`). The amplitude wait and the search's settling
for the slow amplitude loop add 1872 cycles (18.7 µs) to the cold start, and KCAL adds about 174 µs. An earlier
run with the shorter waits, on earlier plant sets, read 212.04 µs at tt (`doc/runs/rtl-kcal.txt`), and the cold
start took 37.8 µs before KCAL (`doc/runs/rtl.txt`). The stretch row lock_time's 40 µs is not met with KCAL. The
finer count from div16's state (16× finer, 512-cycle windows) would take 2 × (512 + 512) cycles, about 20 µs,
but needs a port the architecture's pll_ctrl does not have.

## Tests

- `tests/rtl/test_pll_ctrl.py`: cocotb in Icarus, the loop closed around the edge model (`model.plant.Plant`)
  with the parameter sets `tests/cases/plant_<corner>.json` (written by `model/make_cases.py`). The harness
  (`tests/rtl/harness.py`) drives ref and fb from the plant: one plant step a reference period, from one falling
  edge of ref to the next, with the logic's outputs of that moment as the plant's controls; fb high for 40% of a
  period; edge times rounded to the 1 ps simulator step. The plant models KCAL's level B (hold and cp_en tie vtune
  to vdd/2 − code × 31.25 mV, C1 following through R1). The harness can drop, double or delay fb edges on their
  way to the logic, make a comparator chatter (seeded), force vt_hi, and stop the reference (the plant's detector
  then sees no reference edge either). Every period it checks that `band` and `sb` move only while hold was high
  and the pump off in the period before. Every test starts from reset with a fixed seed and waits for nothing
  without a bound in reference cycles. Cases:
  - reset: no X or Z on any output during and after reset, and the reset values above;
  - registers: every field, reserved bits, KCAL and unused addresses, STATUS read-only;
  - cold start with defaults and one write of enable: 97.5, 100 and 102.5 MHz (tt set), 100 MHz (slow and fast
    sets); the band kept must be the one nearest the target at vdd/2; KCAL runs once on it with icp 8 and vtune
    at vdd/2 − 0.25 V in level B, its code in range, within 1 of round(1065 / delta) for the plant's secant
    between vdd/2 − 0.25 V and vdd/2 (scaled by f_ref / 100 MHz), and driving `icp`;
  - every reference midway between two bands inside 97.5 to 102.5 MHz, with the slow and the tt set's band
    tables: never NO_BAND, locked on one of the two (second review, case 1);
  - targets 10 MHz beyond the reach of band 0 and band 15, and no fb at all: NO_BAND within 5344 cycles of the
    enable write, cp_en never rises, locked never rises, the logic stays put (C-14);
  - band 0 forced with the target 0.3% beyond its reach and LOCK_WIN = 1, and band 0 forced with vtune locked
    beyond vt_hi: locked never rises, LOCKING times out (DR-3 case A);
  - a slip with LOCK_WIN = 0 and vtune inside its window: every 40th fb edge reaches the logic 0.7 of a period
    late, so windows count 64 with the toggle broken; locked never rises (C-14);
  - fb edges within ±100 ps of ref's rising edge for 40 windows: lock holds (DR-3 case B), in both builds;
  - KCAL with 2 fb edges dropped in level A and 1 doubled in level B: the code stays within 1; with 60 dropped:
    out of range, ICP_TABLE's code;
  - KVCO 3.2 and 0.3 times the plant's: out of range, ICP_TABLE's code;
  - ICP.override with code 5: KCAL measures, the loop runs and locks on 5;
  - a LOCKING timeout that locks on the neighbouring band after KCAL on it, and one where the neighbour fails
    too (NO_BAND);
  - vt_hi chattering through LOCKING (read 0 with probability 0.2) with vtune at the rail, 20 seeds: the retry
    takes the band on vt_hi's side in every seed (C-13);
  - vt_hi high for 20 cycles inside one window, three times while locked: lock holds, lol 0; 200 cycles: loss of
    lock (C-13);
  - vtune drifting out of its window while locked: loss of lock, lol sticky and write-1-to-clear, relock on the
    neighbouring band; loss of lock with auto_relock: a new search, KCAL on the new band, relock;
  - LOCK_TIMEOUT written from 7 to 0 2000 cycles into LOCKING, and BIAS_WAIT from 7 to 0 500 cycles into BIAS:
    each wait ends within 2 cycles; LOCK_CNT 7 with LOCK_TIMEOUT 0 locks (C-15);
  - the reference stopped while locked: locked falls within 40 fb cycles; when it returns, lol is set and the
    loop relocks (C-15);
  - a change from self-biased to mirror while locked, with a plant whose mirror bands sit 2.5 % lower: sb
    changes only after hold rose and cp_en fell, a new search and KCAL, relock on the mirror's nearest band, lol
    unchanged (C-15);
  - rst_n asserted in KCAL's level B and while locked: every output at its reset value within 1 ns, every
    register at its reset value, and the loop locks again;
  - bad register writes while locked (KCAL, unused addresses, reserved and read-only bits): nothing changes.
- `tests/rtl/runner.py` runs two builds: the product, and one with the fb synchroniser replaced by
  `tests/rtl/pll_sync_meta.sv`, whose first flop resolves at random (seeded) when its input changes within 150 ps
  before or 50 ps after the sampling edge (it runs the ±100 ps case). It also runs the mutations below.
- Mutations `tests/rtl/mutations/*.patch`: deliberate test bugs, each applied to a copy of `rtl/` in a temporary
  folder; the copy is built and only the cases its header names ("Aimed at:") run. A mutation is caught when one
  of them fails on its own check (an assertion; a crash is no catch). Every mutation must be caught.

  | Mutation | What it breaks | Case that catches it |
  |---|---|---|
  | m01_kcal_level_b_icp4 | level B at icp 4 | test_cold_start_tt_100m |
  | m02_kcal_no_dmin | no lower bound on delta | test_kcal_glitch |
  | m03_kcal_no_dmax | no upper bound on delta | test_kcal_kvco_high |
  | m04_override_after_kcal | KCAL's code wins over ICP.override | test_icp_override |
  | m05_kcal_once | no KCAL after a search once a code exists | test_lol_auto_relock |
  | m06_retry_skips_kcal | a retry closes at once on the neighbour | test_locking_timeout_neighbour (hold never rises, so the new band never reaches `band`, and no lock) |
  | m07_retry_side_last_sample | the retry's side from the timeout's sample | test_chatter_retry_side |
  | m08_lol_one_window | loss of lock on one bad window | test_chatter_window_keeps_lock |
  | m09_no_tol_reject | no TOL_CNT rejection | test_beyond_band0 |
  | m10_no_toggle_check | no toggle check at LOCK_WIN = 0 | test_slip_toggle |
  | m11_locked_ungated | `locked` without the watchdog | test_ref_lost |
  | m12_lock_timer_equal | LOCKING's timeout by equality | test_wait_shortened |
  | m13_timeout_cuts_run | the timeout cuts a run of good windows | test_lock_cnt_long_timeout_short |
  | m14_sb_ungated | sb changes with the loop closed | test_mode_change |
  | m15_band_ungated | band changes on the edge hold rises | test_locking_timeout_neighbour |
  | m16_reset_sync_assert | reset asserted on the clock edge | test_reset_mid_run (its outputs are unknown before the first reference edge) |

- `benches/rtl.py` is the sign-off bench `rtl`: it prints each test's outcome and findings, one line a
  mutation (caught or NOT CAUGHT), then `tests` (test runs plus mutations), `failures` (failed runs plus
  mutations not caught) and `run_seconds`; the row rtl_bench asks failures = 0. It runs the builds and the
  mutations two at a time (`RTL_JOBS`, default 2), each in its own folder: 265 s in all
  (`doc/runs/rtl-two-jobs.txt`, the same 49 runs and 0 failures as the one-core run of `doc/runs/rtl-kcal.txt`).
- `tests/rtl/synth.sh`: Verilator lint (-Wall), then Yosys (read_slang) to sky130_fd_sc_hd at tt 25 °C 1.80 V,
  failing on any warning, latch or unmapped cell (`doc/runs/rtl-synth.txt`).
- Fault `tests/faults/rtl_fb_sample_edge.patch` (in `signoff/parts/rtl.toml`): the Gray count sampled on ref's
  rising edge; the ±100 ps case fails on it in both builds (`doc/runs/rtl-fault-fb-sample-edge.txt`, a run before
  KCAL).

## Results

The rtl bench (`signoff sim signoff/kul-strobe-pll.toml rtl -j 2`, `doc/runs/rtl-slow-amp-wait.txt`): 49 test
runs (32 tests in the main build, the ±100 ps case again in the meta build, and 16 mutations), 0 failures, 205 s
with two simulations at a time. The plant sets are generated from the osc records of the vco with the
faster taps. From that run:

| Case | Outcome |
|---|---|
| cold start, 100 MHz, tt / slow / fast | locked 230.75 / 230.75 / 230.76 µs after enable on bands 8 / 4 / 13; KCAL codes 14 / 14 / 15, as round(1065 / delta) of the plant's secant (116.1 / 119.0 / 113.1 MHz/V) gives; KCAL took 17 423 to 17 424 cycles |
| cold start, tt, 97.5 / 102.5 MHz | 236.68 / 225.12 µs on bands 10 / 6, codes 15 / 14 (15 / 14 expected with the reference's scaling) |
| midway between bands, slow (2/3 to 4/5) | all locked, 227.2 to 234.0 µs, 21.7 to 24.1 MHz off at vdd/2, vtune 0.674 to 1.058 V |
| midway between bands, tt (6/7 to 9/10) | all locked, 227.1 to 236.5 µs, 18.7 to 21.1 MHz off at vdd/2, vtune 0.733 to 1.088 V |
| beyond band 0 / band 15; fb dead | NO_BAND 5330 cycles after enable (bound 5344); cp_en and locked never rose |
| 0.3 % slip with LOCK_WIN = 1; band 0 beyond vt_hi | windows counted 61 to 64 with vtune at 1.798 to 1.800 V, and 1.400 to 1.431 V: no lock |
| slip with LOCK_WIN = 0, vtune inside its window | windows counted 64 (the first 61) with vtune 0.712 to 0.721 V: no lock, NO_BAND |
| fb within ±100 ps of ref | lock held 40 windows in both builds; meta build: 874 randomised captures during the cold start, none in the 40 windows |
| KCAL glitches | 2 edges dropped and 1 doubled: code 15 (14 without them); 60 dropped: out of range, ICP_TABLE's 15 |
| KVCO × 3.2 / × 0.3 | count difference about 238 / 22: out of range, ICP_TABLE's 15 |
| ICP.override, code 5 | KCAL code 14 in range, icp 5 with the loop closed, locked |
| LOCKING timeout | the neighbouring band 7 measured (code 14) and locked; with the target 3.5 steps away, NO_BAND |
| vt_hi chattering, 20 seeds | vt_hi high in 77 to 83 % of LOCKING's cycles, every retry on band 7 |
| vt_hi for 20 cycles in one window, three times | lock held, lol 0; 200 cycles: loss of lock |
| vtune leaving its window | loss of lock at vtune 1.311 V, lol sticky, relock on the neighbouring band |
| auto_relock after a jump to 102.7 MHz | a new search and KCAL (code 13), relock on band 5, 217.7 µs after the loss of lock |
| shortened waits | AMP 2 cycles after BIAS_WAIT 7 to 0, NO_BAND 2 cycles after LOCK_TIMEOUT 7 to 0; LOCK_CNT 7 with LOCK_TIMEOUT 0 locked 576 cycles into LOCKING |
| reference stopped | locked fell 19 fb cycles later; lol set and relock when it returned |
| self-biased to mirror, mirror bands 2.5 % lower | sb fell 3 edges after the write, hold already high; relock on band 6 (self-biased 8) with KCAL code 14, 228.6 µs after the write |
| rst_n in KCAL's level B and while locked | every output at reset within 1 ns, every register at its reset value, locked again 230.75 µs after enable |
| mutations | all 16 caught |

The synthesis test maps pll_ctrl to 1590 cells with 241 flip-flops, 13 848 µm² (`doc/runs/rtl-synth-slow-amp-wait.txt`; 1593 before the sequencer's longer waits), against 955 cells before KCAL, the
watchdog and the other changes above. The fb edge count of each cycle (`fb_delta`) and the toggle's flip are registered from
the samples one cycle ahead, which gives the same values in every cycle, so that the Gray decode stays off the window count's path at
the slow corner (`doc/failures/flow-fb-delta-path.md`).
