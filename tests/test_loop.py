# =============================================================================
# test_loop.py    known-answer tests of the linear loop model
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import Loop  # noqa: E402

ICP  = 71.25e-6
R    = 4.7e3
C1   = 24e-12
KVCO = 2.15e9
N    = 19


def second_order():
    """The loop with no C2, no replica pole and no delay."""
    return Loop(ICP, R, C1, 0.0, KVCO, N)


def natural_and_damping():
    wn = math.sqrt(ICP * KVCO / (N * C1))
    return wn, R * C1 * wn / 2


# =============================================================================
# Second-order loop in closed form
# =============================================================================

def test_crossover_of_second_order_loop():
    # |L|^2 = a^2 (1 + (w R C1)^2) / w^4 with a = Icp kvco / (N C1)
    a = ICP * KVCO / (N * C1)
    b = (a * R * C1) ** 2
    expected = math.sqrt((b + math.sqrt(b * b + 4 * a * a)) / 2)
    assert second_order().crossover() == pytest.approx(expected, rel=1e-6)


def test_phase_margin_is_the_zero_phase():
    loop = second_order()
    expected = math.degrees(math.atan(loop.crossover() * R * C1))
    assert loop.phase_margin_deg() == pytest.approx(expected, abs=1e-6)


def test_bandwidth_of_second_order_loop():
    wn, zeta = natural_and_damping()
    k = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(k + math.sqrt(k * k + 1))
    assert second_order().bandwidth() == pytest.approx(expected, rel=1e-6)


# =============================================================================
# Each added element in its own direction
# =============================================================================

def test_delay_takes_its_phase_at_crossover():
    plain = second_order()
    delayed = Loop(ICP, R, C1, 0.0, KVCO, N, t_ref=4e-9)
    wc = delayed.crossover()
    assert wc == pytest.approx(plain.crossover(), rel=1e-9)
    expected = math.degrees(math.atan(wc * R * C1) - wc * 2e-9)
    assert delayed.phase_margin_deg() == pytest.approx(expected, abs=1e-6)


def test_c2_and_pole_lower_the_margin():
    plain = second_order().phase_margin_deg()
    with_c2 = Loop(ICP, R, C1, 1e-12, KVCO, N).phase_margin_deg()
    with_pole = Loop(ICP, R, C1, 0.0, KVCO, N, pole_hz=100e6).phase_margin_deg()
    assert with_c2 < plain - 1
    assert with_pole < plain - 1


def test_gain_moves_crossover_up():
    low = Loop(ICP, R, C1, 1e-12, KVCO, N).crossover()
    high = Loop(2 * ICP, R, C1, 1e-12, KVCO, N).crossover()
    assert 1.5 < high / low < 2.5


def test_first_cut_loop():
    loop = Loop(ICP, R, C1, 1e-12, KVCO, N, t_ref=4e-9)
    assert loop.crossover() / (2 * math.pi) == pytest.approx(5.87e6, rel=0.01)
    assert loop.bandwidth() / (2 * math.pi) == pytest.approx(9.16e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(62.8, abs=0.2)


# =============================================================================
# Bad input
# =============================================================================

@pytest.mark.parametrize("field", ["icp", "r", "c1", "kvco", "n", "pole_hz"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None, "24p"])
def test_bad_value_is_refused(field, value):
    values = dict(icp=ICP, r=R, c1=C1, c2=0.0, kvco=KVCO, n=N)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


def test_negative_c2_is_refused():
    with pytest.raises(ValueError):
        Loop(ICP, R, C1, -1e-12, KVCO, N)


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError):
        Loop(1e-18, R, C1, 0.0, KVCO, N).crossover()
