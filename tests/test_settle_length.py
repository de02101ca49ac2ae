# =============================================================================
# test_settle_length.py    length of the settling run at each corner
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop  # noqa: E402


def test_settling_run_follows_the_filter_zero():
    assert closed_loop.settle_cycles(1.0, 1.0) == 120
    assert closed_loop.settle_cycles(1.2, 1.2) == 160
    assert closed_loop.settle_cycles(0.8, 0.8) == 120
    assert closed_loop.settle_cycles(1.5, 1.5) == 240
    assert closed_loop.settle_cycles(2.4, 1.2) > closed_loop.settle_cycles(1.2, 1.2)


def test_settling_run_refuses_a_bad_scale():
    with pytest.raises(ValueError):
        closed_loop.settle_cycles(-1.2, 1.2)
    with pytest.raises(ValueError):
        closed_loop.settle_cycles(1.2, 0.0)
