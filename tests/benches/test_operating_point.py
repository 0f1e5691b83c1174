"""Bench library: a run whose operating point ngspice abandons fails"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicelib as sl  # noqa: E402

# a pulse into an RC, node x between two capacitors: floating at DC
DECK = """* operating-point check: {title}
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
C2 b x 1p
C3 x 0 1p
{tie}
.control
tran 0.1n 20n
meas tran vb_max max v(b)
.endc
.end
"""


def test_floating_node_fails(tmp_path):
    print("floating node x: the run must raise")
    with pytest.raises(RuntimeError, match="operating point"):
        sl.run(DECK.format(title="x floating", tie=""), tmp_path, "floating", timeout=60)


def test_tied_node_passes(tmp_path):
    print("node x tied through 1 MOhm: the run must pass")
    vals = sl.run(DECK.format(title="x tied", tie="R2 x 0 1meg"), tmp_path, "tied", timeout=60)
    assert vals["vb_max"] == pytest.approx(0.98, abs=0.05)


def test_log_messages():
    print("log lines read as a broken operating point, and a converged source stepping read as good")
    assert "singular" in sl.operating_point_fault("Warning: singular matrix:  check node dvp\n")
    assert sl.operating_point_fault("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                                    "Note: Starting source stepping\nWarning: source stepping failed\n")
    assert sl.operating_point_fault("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert sl.operating_point_fault("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                                    "Note: Source stepping completed\n") == ""
