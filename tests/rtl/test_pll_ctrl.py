"""cocotb bench of pll_ctrl (rtl/pll_ctrl.sv) in Icarus, the loop closed around the edge model as the plant.

Each test starts from reset with a fixed seed and is bounded by a count of reference cycles; the plant's
parameters are tests/cases/plant_<corner>.json (model/make_cases.py). Run by tests/rtl/runner.py (benches/rtl.py).
Figures worth keeping (the cold-start lock times) go to the file named by $PLL_CTRL_FIGURES as `name = value`.
"""
import os

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from harness import (A_BAND, A_CTRL, A_ICP, A_LOCKWIN, A_STATUS, A_WAITS, CTRL_AUTO, CTRL_ENABLE, CTRL_MANUAL,
                     CTRL_RESET, OUTPUTS, RESET_VALUES, S_LOCKED, S_LOCKING, S_NOBAND, Loop, Watch, bands_of, cycles,
                     f_at, fmid, load_case, now_us, reach, read, reset, value, wait_until, write)

N_DIV = 32
LOCK_BOUND = 9000        # reference cycles from enable to locked on a cold start (90 us; the row asks 40 us)


def figure(name, val):
    path = os.environ.get("PLL_CTRL_FIGURES")
    if path:
        with open(path, "a") as f:
            f.write(f"{name} = {val:.3f}\n")


def nearest_bands(p, f_vco, sb=1, tie_hz=4e6):
    """The bands whose frequency at vdd/2 is nearest f_vco (two when they are within tie_hz of a tie, the
    resolution of the 1024-cycle comparison)."""
    errs = sorted((abs(fmid(p, b, sb) - f_vco), b) for b in bands_of(p, sb))
    return {b for e, b in errs if e - errs[0][0] <= tie_hz}


async def start(dut, corner, f_ref, seed=1):
    p = load_case(corner)
    loop = Loop(dut, p, f_ref, seed=seed)
    await reset(dut, loop)
    return p, loop


async def cold_start(dut, loop, ctrl=CTRL_RESET | CTRL_ENABLE, bound=LOCK_BOUND):
    """Enable with the given CTRL (the reset value plus enable by default) and wait for locked; returns the lock
    time in us from the write to locked."""
    t0 = now_us()
    await write(dut, A_CTRL, ctrl)
    await wait_until(dut, lambda: dut.locked.value == 1, bound, "locked after enable")
    return now_us() - t0


async def check_locked(dut, loop, windows, what, lol=0):
    """locked stays high and vtune inside the window comparators for a number of 64-cycle windows; STATUS.lol as
    given (sticky: 1 after an earlier loss of lock)."""
    p = loop.p
    for _ in range(windows):
        for _ in range(64):
            await RisingEdge(dut.ref_clk)
            assert dut.locked.value == 1, f"{what}: locked fell at {now_us():.2f} us"
        v = loop.plant.vtune
        assert p["vt_lo_v"] < v < p["vt_hi_v"], f"{what}: vtune {v:.3f} V outside the window while locked"
    st = await read(dut, A_STATUS)
    assert (st >> 1) & 1 == lol, f"{what}: STATUS {st:#04x}, lol should be {lol}"


# ---------------------------------------------------------------------------------------------------------------
@cocotb.test()
async def test_reset_no_x(dut):
    """After reset every output is 0 or 1 (no X or Z), with the documented reset values."""
    p = load_case("tt")
    loop = Loop(dut, p, 100e6)
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    loop.start()
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    await ReadOnly()
    for name in OUTPUTS:
        value(getattr(dut, name))          # raises on X/Z while rst_n is low
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for k in range(20):
        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        for name in OUTPUTS:
            value(getattr(dut, name))
    exp = dict(en_bias=0, en_vco=0, hold=1, cp_en=0, rstb_div=0, locked=0, sb=1)
    for name, v in exp.items():
        assert value(getattr(dut, name)) == v, f"{name} = {value(getattr(dut, name))} after reset, expected {v}"
    for addr, v in RESET_VALUES.items():
        got = await read(dut, addr)
        assert got == v, f"register {addr}: {got:#04x} after reset, expected {v:#04x}"
    st = await read(dut, A_STATUS)
    assert st & 0xE7 == 0, f"STATUS {st:#04x} after reset: expected state RESET and no flags"
    for addr in range(6, 16):
        assert await read(dut, addr) == 0, f"unused address {addr} reads non-zero"


@cocotb.test()
async def test_registers(dut):
    """Each field writes and reads back; reserved bits read 0; unused addresses hold nothing; STATUS is read-only
    but for lol (write 1 to clear)."""
    p, loop = await start(dut, "tt", 100e6)
    writes = {A_BAND: (0xFF, 0x8F), A_ICP: (0xFF, 0x9F), A_LOCKWIN: (0xFF, 0x77), A_WAITS: (0xFF, 0xFF),
              A_CTRL: (0xF6, 0x06)}
    for addr, (w, exp) in writes.items():
        await write(dut, addr, w)
        got = await read(dut, addr)
        assert got == exp, f"register {addr}: wrote {w:#04x}, read {got:#04x}, expected {exp:#04x}"
    for addr, v in RESET_VALUES.items():
        await write(dut, addr, v)
    for addr, v in RESET_VALUES.items():
        assert await read(dut, addr) == v, f"register {addr} does not take back its reset value"
    # unused addresses: every write ignored, every read 0, nothing else moves
    for addr in range(6, 16):
        for w in (0xFF, 0x5A, 0x01):
            await write(dut, addr, w)
            assert await read(dut, addr) == 0, f"unused address {addr} holds {w:#04x}"
    for addr, v in RESET_VALUES.items():
        assert await read(dut, addr) == v, f"register {addr} changed after writes to unused addresses"
    # STATUS: read-only fields ignore writes; state stays RESET while disabled
    await write(dut, A_STATUS, 0xFD)
    assert await read(dut, A_STATUS) == 0, "STATUS took a write"
    assert value(dut.en_bias) == 0 and value(dut.locked) == 0


@cocotb.test()
async def test_cold_start_tt_100m(dut):
    """Cold start at 100 MHz, tt: defaults and a single write of enable; lock time printed."""
    await _cold(dut, "tt", 100e6, "cold_start_us_tt_100m")


async def _cold(dut, corner, f_ref, fig, seed=1):
    top_bottom(load_case(corner))
    p, loop = await start(dut, corner, f_ref, seed=seed)
    t = await cold_start(dut, loop)
    band = value(dut.band)
    ok = nearest_bands(p, N_DIV * f_ref)
    dut._log.info(f"{corner} {f_ref / 1e6:.2f} MHz: locked {t:.2f} us after enable, band {band} "
                  f"(nearest at vdd/2: {sorted(ok)}), vtune {loop.plant.vtune:.3f} V")
    figure(fig, t)
    assert band in ok, f"band {band} chosen, nearest at vdd/2 is {sorted(ok)}"
    await check_locked(dut, loop, 10, fig)


@cocotb.test()
async def test_cold_start_tt_97m5(dut):
    """Cold start at 97.5 MHz, tt."""
    await _cold(dut, "tt", 97.5e6, "cold_start_us_tt_97m5")


@cocotb.test()
async def test_cold_start_tt_102m5(dut):
    """Cold start at 102.5 MHz, tt."""
    await _cold(dut, "tt", 102.5e6, "cold_start_us_tt_102m5")


@cocotb.test()
async def test_cold_start_slow_100m(dut):
    """Cold start at 100 MHz with the slow corner's plant."""
    await _cold(dut, "slow", 100e6, "cold_start_us_slow_100m")


@cocotb.test()
async def test_cold_start_fast_100m(dut):
    """Cold start at 100 MHz with the fast corner's plant."""
    await _cold(dut, "fast", 100e6, "cold_start_us_fast_100m")


def midway_refs(p, lo=97.5e6, hi=102.5e6):
    """References whose target sits midway (at vdd/2) between two adjacent bands, inside lo .. hi."""
    out = []
    bs = bands_of(p)
    for a, b in zip(bs, bs[1:]):
        f = 0.5 * (fmid(p, a) + fmid(p, b)) / N_DIV
        if lo <= f <= hi:
            out.append((a, b, f))
    return out


async def _midway(dut, corner, seed):
    """Every reference in 97.5 .. 102.5 MHz whose target sits midway (at vdd/2) between two adjacent bands of the
    corner's band table: never NO_BAND, locks on one of the two with vtune inside the window (design review,
    case 1). Between references the logic is disabled, the reference changed and the logic enabled again."""
    p = load_case(corner)
    top_bottom(p)
    pts = midway_refs(p)
    assert pts, f"no pair of bands has its midpoint inside 97.5 .. 102.5 MHz at {corner}"
    loop = Loop(dut, p, pts[0][2], seed=seed)
    await reset(dut, loop)
    for i, (a, b, f) in enumerate(pts):
        if i:
            await write(dut, A_CTRL, CTRL_RESET)           # disable: back to RESET, everything off
            await cycles(dut, 8)
            loop.set_ref(f)
            await cycles(dut, 8)
        t = await cold_start(dut, loop)
        band = value(dut.band)
        miss = (fmid(p, band) - N_DIV * f) / 1e6
        dut._log.info(f"{corner}, reference {f / 1e6:.3f} MHz midway between bands {a} and {b}: locked {t:.2f} us, "
                      f"band {band}, miss at vdd/2 {miss:+.1f} MHz, vtune {loop.plant.vtune:.3f} V")
        figure(f"midway_{corner}_b{a:02d}_{b:02d}_lock_us", t)
        assert band in (a, b), f"midway {a}/{b}: locked on band {band}"
        await check_locked(dut, loop, 4, f"midway {a}/{b}")


@cocotb.test()
async def test_midway_slow(dut):
    """References midway between two bands at the slow corner's band table (the second review's case 1)."""
    await _midway(dut, "slow", 3)


@cocotb.test()
async def test_midway_tt(dut):
    """References midway between two bands at the tt corner's band table (the osc bench's tuning lines)."""
    await _midway(dut, "tt", 9)


async def _no_band(dut, corner, f_ref, what):
    """A reference that no band reaches: NO_BAND within a bounded time, loop open, locked never rises, and the
    logic stays there (no hang, no retry loop)."""
    p, loop = await start(dut, corner, f_ref)
    watch = Watch(dut)
    await write(dut, A_CTRL, CTRL_RESET | CTRL_ENABLE)
    await wait_until(dut, lambda: dut.no_band_r.value == 1, LOCK_BOUND, f"{what}: NO_BAND")
    await cycles(dut, 2)
    dut._log.info(f"{what}: NO_BAND at {now_us():.2f} us, band {value(dut.band)} (its frequency at vdd/2 "
                  f"{fmid(p, value(dut.band)) / 1e9:.4f} GHz, target {N_DIV * f_ref / 1e9:.4f} GHz)")
    await cycles(dut, 2000)
    st = await read(dut, A_STATUS)
    assert st >> 5 == S_NOBAND and st & 0x04, f"{what}: STATUS {st:#04x}, expected NO_BAND with no_band set"
    assert st & 0x01 == 0 and not watch.lock_rises, f"{what}: locked rose at {watch.lock_rises} us"
    assert value(dut.hold) == 1 and value(dut.cp_en) == 0, f"{what}: loop not left open in NO_BAND"


@cocotb.test()
async def test_fb_dead(dut):
    """No fb edge at all (a dead divider): the search counts nothing, so NO_BAND, locked never rises, no hang."""
    p, loop = await start(dut, "tt", 100e6)
    loop.fb_mute = True
    watch = Watch(dut)
    await write(dut, A_CTRL, CTRL_RESET | CTRL_ENABLE)
    await wait_until(dut, lambda: dut.no_band_r.value == 1, LOCK_BOUND, "fb dead: NO_BAND")
    await cycles(dut, 1000)
    st = await read(dut, A_STATUS)
    dut._log.info(f"fb dead: NO_BAND at {now_us():.2f} us, STATUS {st:#04x}")
    assert st >> 5 == S_NOBAND and st & 0x04 and not watch.lock_rises, f"fb dead: STATUS {st:#04x}"


def top_bottom(p):
    """(highest-frequency band, lowest-frequency band); the logic's search takes band 0 as the highest."""
    bs = bands_of(p)
    top = max(bs, key=lambda b: fmid(p, b))
    bot = min(bs, key=lambda b: fmid(p, b))
    assert (top, bot) == (0, 15), f"the plant's bands run the other way: highest {top}, lowest {bot}"
    return top, bot


@cocotb.test()
async def test_beyond_band0(dut):
    """A target 10 MHz above the highest frequency band 0 (the highest band) reaches at any vtune from 0 to vdd,
    at tt: no band covers the reference (DR-3 case A, the side of band 0)."""
    p = load_case("tt")
    top, _ = top_bottom(p)
    f = (reach(p, top)[1] + 10e6) / N_DIV
    await _no_band(dut, "tt", f, f"beyond band 0 ({f / 1e6:.3f} MHz)")


@cocotb.test()
async def test_beyond_band15(dut):
    """A target 10 MHz below the lowest frequency band 15 (the lowest band) reaches at any vtune, at tt."""
    p = load_case("tt")
    _, bot = top_bottom(p)
    f = (reach(p, bot)[0] - 10e6) / N_DIV
    await _no_band(dut, "tt", f, f"beyond band 15 ({f / 1e6:.3f} MHz)")


async def _manual_no_lock(dut, corner, f_ref, band, lock_win, what):
    """Manual band, LOCK_TIMEOUT at its shortest: the loop is closed on a band that cannot hold the target inside
    its window; locked must never rise and LOCKING must time out into NO_BAND (no neighbour in manual mode).
    Returns the counts of the lock windows seen (from the logic's window counter)."""
    p, loop = await start(dut, corner, f_ref)
    watch = Watch(dut)
    await write(dut, A_BAND, band)
    await write(dut, A_LOCKWIN, 0x30 | lock_win)
    await write(dut, A_WAITS, 0x10)                     # LOCK_TIMEOUT code 0: 512 cycles
    counts, vts = [], []

    async def window_counts():
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            if dut.win_done.value == 1 and int(dut.state.value) in (S_LOCKING, S_LOCKED):
                counts.append(int(dut.cnt_fin.value))
                vts.append(loop.plant.vtune)

    mon = cocotb.start_soon(window_counts())
    await write(dut, A_CTRL, CTRL_RESET | CTRL_MANUAL | CTRL_ENABLE)
    await wait_until(dut, lambda: dut.no_band_r.value == 1, 4000, f"{what}: NO_BAND after the LOCKING timeout")
    mon.cancel()
    await cycles(dut, 500)
    st = await read(dut, A_STATUS)
    dut._log.info(f"{what}: lock windows counted {counts} with vtune from {min(vts):.3f} to {max(vts):.3f} V "
                  f"(window {p['vt_lo_v']} to {p['vt_hi_v']} V) at their ends; then STATUS {st:#04x}")
    assert not watch.lock_rises, f"{what}: locked rose at {watch.lock_rises} us"
    assert st >> 5 == S_NOBAND and st & 0x04, f"{what}: STATUS {st:#04x}"
    assert value(dut.band) == band, f"{what}: band moved from the manual {band} to {value(dut.band)}"
    return counts, loop


@cocotb.test()
async def test_slip_0p3pct(dut):
    """fb 0.3% slow (band 0 forced, the target 0.3% beyond its highest frequency, so vtune runs to its rail) and
    LOCK_WIN = 1, the debug widening: most 64-cycle windows count 64 (or 63, inside LOCK_WIN), yet locked must
    never rise (vtune sits at its rail, outside the window) and LOCKING times out (DR-3 case A)."""
    p = load_case("tt")
    top, _ = top_bottom(p)
    f = reach(p, top)[1] / N_DIV / (1 - 0.003)
    counts, loop = await _manual_no_lock(dut, "tt", f, top, 1, f"0.3% slip ({f / 1e6:.4f} MHz)")
    n64 = sum(c == 64 for c in counts)
    late = counts[2:]            # after the pull-in to the rail
    assert late and sum(c == 64 for c in late) >= len(late) // 2, \
        f"window counts {counts}: the case does not test the detector (too few windows count 64)"
    assert all(abs(c - 64) <= 1 for c in late), f"window counts {counts}: not a 0.3% slip"


@cocotb.test()
async def test_window_beyond_band0(dut):
    """Band 0 forced, the target where band 0 runs at vtune = vt_hi + 0.1 V: the loop locks in frequency (every
    window counts 64) with vtune outside the window; locked must never rise (the window comparators)."""
    p = load_case("tt")
    top, _ = top_bottom(p)
    f = f_at(p, top, p["vt_hi_v"] + 0.1) / N_DIV
    counts, loop = await _manual_no_lock(dut, "tt", f, top, 0, f"band 0 beyond vt_hi ({f / 1e6:.4f} MHz)")
    assert counts.count(64) >= 2, f"window counts {counts}: the loop never locked in frequency"


@cocotb.test()
async def test_fb_edges_near_ref(dut):
    """In lock, every fb edge moved to within +-100 ps of ref's rising edge (seeded uniform) for 40 windows: the
    lock detector samples the fb-domain Gray count on ref's falling edge, so it must count exactly 64 and keep
    lock (DR-3 case B). The bench's meta build runs this test with the randomised synchroniser model."""
    p, loop = await start(dut, "tt", 100e6, seed=5)
    await cold_start(dut, loop)
    watch = Watch(dut)
    lol0 = (await read(dut, A_STATUS)) & 0x02

    def flips():
        try:
            return int(dut.u_fb_sync.flips.value)      # only the meta build's synchroniser model counts these
        except AttributeError:
            return None

    f0 = flips()
    loop.fb_snap_ps = 100.0
    await check_locked(dut, loop, 40, "fb within +-100 ps of ref")
    f1 = flips()
    dut._log.info("fb within +-100 ps of ref's rising edge for 40 windows: locked held; "
                  + (f"randomised first-stage captures of the fb synchroniser: {f0} during the cold start "
                     f"(search and pull-in), {f1 - f0} during the 40 windows"
                     if f0 is not None else "product synchroniser (no metastability model in this build)"))
    assert lol0 == 0


async def _timeout(dut, shift_steps, what):
    """Cold start at 100 MHz (tt) with LOCK_TIMEOUT at its shortest; as soon as the loop closes, the reference
    moves by shift_steps band steps towards higher frequency, beyond what the chosen band holds inside its window.
    Returns (band chosen by the search, loop, p)."""
    p, loop = await start(dut, "tt", 100e6, seed=2)
    await write(dut, A_WAITS, 0x10)                     # LOCK_TIMEOUT code 0: 512 cycles
    watch = Watch(dut)
    await write(dut, A_CTRL, CTRL_RESET | CTRL_ENABLE)
    await wait_until(dut, lambda: dut.cp_en.value == 1, LOCK_BOUND, f"{what}: loop closed")
    b = value(dut.band)
    assert b > 0, "the test needs a band with a higher neighbour"
    step = fmid(p, b - 1) - fmid(p, b)
    f_new = (fmid(p, b) + shift_steps * step) / N_DIV
    loop.set_ref(f_new)
    dut._log.info(f"{what}: closed on band {b}, reference moved to {f_new / 1e6:.3f} MHz "
                  f"({shift_steps} band steps up)")
    return b, loop, p, watch


@cocotb.test()
async def test_locking_timeout_neighbour(dut):
    """LOCKING times out (the band cannot hold the target, vtune at vt_hi) and the logic tries the neighbouring
    band once, towards the side vtune went: it locks there."""
    b, loop, p, watch = await _timeout(dut, 1.5, "timeout, neighbour")
    await wait_until(dut, lambda: dut.locked.value == 1, 3000, "locked on the neighbouring band")
    nb = value(dut.band)
    dut._log.info(f"locked on band {nb} at {now_us():.2f} us, vtune {loop.plant.vtune:.3f} V")
    assert nb == b - 1, f"locked on band {nb}, expected the neighbour {b - 1}"
    assert len(watch.lock_rises) == 1
    await check_locked(dut, loop, 4, "after the neighbouring band")


@cocotb.test()
async def test_locking_timeout_no_band(dut):
    """The target moves 3.5 band steps after the loop closes: the first LOCKING times out, the neighbouring band
    times out too, and the logic ends in NO_BAND without locking (once, no endless retry)."""
    b, loop, p, watch = await _timeout(dut, 3.5, "timeout, then NO_BAND")
    await wait_until(dut, lambda: dut.no_band_r.value == 1, 3000, "NO_BAND after two timeouts")
    nb = value(dut.band)
    await cycles(dut, 1500)
    st = await read(dut, A_STATUS)
    assert st >> 5 == S_NOBAND and st & 0x04, f"STATUS {st:#04x}"
    assert not watch.lock_rises, f"locked rose at {watch.lock_rises} us"
    assert nb == b - 1, f"NO_BAND on band {nb}: the neighbour tried should be {b - 1}"


async def _ramp_ref(dut, loop, f_to, steps, cycles_each=64):
    f0 = loop.f_ref
    for k in range(1, steps + 1):
        loop.set_ref(f0 + (f_to - f0) * k / steps)
        await cycles(dut, cycles_each)


@cocotb.test()
async def test_vtune_leaves_window(dut):
    """Locked at 100 MHz (tt, auto_relock off); the reference drifts slowly (30 steps over 19 us) to where the
    band needs vtune = vt_hi + 0.08 V: the loop stays locked in frequency but vtune leaves its window, so loss of
    lock must follow (locked falls, STATUS.lol set); LOCKING then times out and the neighbouring band locks.
    STATUS.lol stays set until written with 1."""
    p, loop = await start(dut, "tt", 100e6, seed=4)
    await cold_start(dut, loop)
    b = value(dut.band)
    f_to = f_at(p, b, p["vt_hi_v"] + 0.08) / N_DIV
    t_lol = []

    async def watch_lol():
        await FallingEdge(dut.locked)
        t_lol.append((now_us(), loop.plant.vtune))

    w = cocotb.start_soon(watch_lol())
    await _ramp_ref(dut, loop, f_to, 30)
    await wait_until(dut, lambda: bool(t_lol), 1000, "loss of lock after vtune left its window")
    dut._log.info(f"loss of lock at {t_lol[0][0]:.2f} us with vtune {t_lol[0][1]:.3f} V "
                  f"(vt_hi {p['vt_hi_v']} V), reference {loop.f_ref / 1e6:.4f} MHz")
    assert t_lol[0][1] > p["vt_hi_v"] - 0.02, f"lock lost with vtune {t_lol[0][1]:.3f} V, inside the window"
    st = await read(dut, A_STATUS)
    assert st & 0x02, f"STATUS {st:#04x}: lol not set"
    await wait_until(dut, lambda: dut.locked.value == 1, 4000, "relock on the neighbouring band")
    nb = value(dut.band)
    assert nb == b - 1, f"relocked on band {nb}, expected {b - 1}"
    st = await read(dut, A_STATUS)
    assert st & 0x03 == 0x03, f"STATUS {st:#04x}: lol must stay set (sticky) after the relock"
    await write(dut, A_STATUS, 0x02)
    st = await read(dut, A_STATUS)
    assert st & 0x03 == 0x01, f"STATUS {st:#04x}: writing 1 to lol must clear it and leave locked"


@cocotb.test()
async def test_lol_auto_relock(dut):
    """Locked at 100 MHz (tt), auto_relock set; the reference jumps by 2.5 band steps: loss of lock, STATUS.lol
    set, the band search runs again and the loop relocks on the band nearest the new target."""
    p, loop = await start(dut, "tt", 100e6, seed=6)
    await cold_start(dut, loop, ctrl=CTRL_RESET | CTRL_AUTO | CTRL_ENABLE)
    b = value(dut.band)
    step = fmid(p, b - 1) - fmid(p, b)
    f_new = (fmid(p, b) + 2.5 * step) / N_DIV
    loop.set_ref(f_new)
    await wait_until(dut, lambda: dut.locked.value == 0, 200, "loss of lock after the reference jump")
    st = await read(dut, A_STATUS)
    assert st & 0x02, f"STATUS {st:#04x}: lol not set"
    t0 = now_us()
    await wait_until(dut, lambda: dut.locked.value == 1, LOCK_BOUND, "relock with auto_relock")
    nb = value(dut.band)
    ok = nearest_bands(p, N_DIV * f_new)
    dut._log.info(f"reference {f_new / 1e6:.3f} MHz: relocked on band {nb} (nearest {sorted(ok)}) "
                  f"{now_us() - t0:.2f} us after loss of lock")
    assert nb in ok, f"relocked on band {nb}, nearest is {sorted(ok)}"
    await check_locked(dut, loop, 4, "after auto relock", lol=1)


@cocotb.test()
async def test_mode_change(dut):
    """Locked self-biased at 100 MHz (tt); CTRL.sb written to 0 (mirror tail): sb follows, the logic lets the
    amplitude settle again and searches again (a new tuning curve), and the loop relocks in mirror mode on the
    band nearest for that mode; a commanded change is no loss of lock (lol stays 0)."""
    p, loop = await start(dut, "tt", 100e6, seed=7)
    await cold_start(dut, loop)
    await write(dut, A_CTRL, CTRL_ENABLE)               # sb = 0
    await cycles(dut, 2)
    assert value(dut.sb) == 0 and value(dut.locked) == 0, "sb did not follow, or locked stayed high"
    t0 = now_us()
    await wait_until(dut, lambda: dut.locked.value == 1, LOCK_BOUND, "relock in mirror mode")
    nb = value(dut.band)
    ok = nearest_bands(p, N_DIV * 100e6, sb=0 if bands_of(p, 0) else 1)
    dut._log.info(f"mirror mode: relocked on band {nb} (nearest {sorted(ok)}) {now_us() - t0:.2f} us after the "
                  f"write, vtune {loop.plant.vtune:.3f} V")
    assert nb in ok, f"band {nb}, nearest in mirror mode {sorted(ok)}"
    st = await read(dut, A_STATUS)
    assert st & 0x02 == 0, f"STATUS {st:#04x}: a commanded mode change set lol"
    await check_locked(dut, loop, 4, "mirror mode")


@cocotb.test()
async def test_bad_writes_locked(dut):
    """While locked: writes to every unused address (6 to 15), to the reserved bits of every register with its
    fields unchanged, and to STATUS's read-only bits: every register keeps its value, the loop stays locked."""
    p, loop = await start(dut, "tt", 100e6, seed=8)
    await cold_start(dut, loop)
    before = {a: await read(dut, a) for a in range(6)}
    watch = Watch(dut)
    for addr in range(6, 16):
        for w in (0xFF, 0xA5, 0x00):
            await write(dut, addr, w)
    await write(dut, A_CTRL, before[A_CTRL] | 0xF0)          # reserved CTRL[7:4]
    await write(dut, A_BAND, before[A_BAND] ^ 0xF0)          # BAND[7:4] is the band in use: read-only
    await write(dut, A_ICP, before[A_ICP] | 0x60)            # reserved ICP[6:5]
    await write(dut, A_LOCKWIN, before[A_LOCKWIN] | 0x88)    # reserved LOCKWIN[7], [3]
    await write(dut, A_STATUS, 0xFD)                         # read-only bits; lol (bit 1) not written
    await check_locked(dut, loop, 4, "after bad writes")
    after = {a: await read(dut, a) for a in range(6)}
    for a in range(6):
        assert after[a] == before[a], f"register {a}: {before[a]:#04x} before the bad writes, {after[a]:#04x} after"
    for addr in range(6, 16):
        assert await read(dut, addr) == 0
    assert not watch.lock_rises and value(dut.locked) == 1
