"""search bench: the band search as pll_ctrl runs it"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import search  # noqa: E402

F_REF = search.F_REF_TOP


def counts(tank_ghz, dead=()):
    """count_of for a plant whose band b runs at tank_ghz[b]; fb gives no edge in the dead bands."""
    def count_of(band, window):
        if band in dead:
            return 0
        return int(tank_ghz[band] * 1e9 / search.N_DIV * window / F_REF)
    return count_of


# ss, 1.71 V, -40 C: bands 45 MHz apart, 3.378 GHz at band 0
SLOW_COLD = [3.378 - 0.0505 * b for b in range(16)]


def test_keeps_the_band_nearest_the_target():
    band, count = search.search(counts(SLOW_COLD))
    assert band == 2
    assert abs(count - search.W_KEEP) <= search.TOL_CNT


def test_dead_top_bands_end_in_no_band():
    band, count = search.search(counts(SLOW_COLD, dead=(0, 1)))
    assert band in (0, 1)
    assert abs(count - search.W_KEEP) > search.TOL_CNT
