# =============================================================================
# test_oscillator.py    known-answer tests of the oscillator table
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator, spice  # noqa: E402
from model.oscillator import BANDS, GAINS, VD_GRID, Table  # noqa: E402

VDD = 0.7


def ring(scale=1.0):
    """A ring whose frequency is 4.75 GHz times (I / 1.4 mA)^0.7, with vbn linear in log I."""
    current = np.geomspace(0.1e-3, 3.2e-3, 18)
    vbn = 0.40 + 0.05 * np.log(current / 1.4e-3)
    freq = scale * 4.75e9 * (current / 1.4e-3) ** 0.7
    return np.column_stack([vbn, freq])


def vic(step=0.006, slope=0.04):
    """vbn rising by step a band and by slope times Vd, the same at every gain."""
    table = np.zeros((BANDS, GAINS, VD_GRID.size))
    for band in range(BANDS):
        table[band] = 0.33 + step * band + slope * VD_GRID
    return table


def expected(vbn):
    return 4.75e9 * np.exp((vbn - 0.40) / 0.05) ** 0.7


def test_composition_follows_the_ring_law():
    table = Table(ring(), vic(), VDD)
    for band, vd in ((0, -0.3), (9, 0.0), (15, 0.3)):
        vbn = 0.33 + 0.006 * band + 0.04 * vd
        assert table.at(band, 4, vd) == pytest.approx(expected(vbn), rel=2e-3)


def test_a_ring_twice_as_fast_doubles_every_entry():
    slow, fast = Table(ring(1.0), vic(), VDD), Table(ring(2.0), vic(), VDD)
    assert np.allclose(fast.freq / slow.freq, 2.0, rtol=1e-9)


def test_vbn_above_the_ring_curve_raises():
    with pytest.raises(spice.SimulationError):
        Table(ring(), vic() + 0.3, VDD)


def test_vbn_below_the_ring_curve_holds_the_lowest_point():
    table = Table(ring(), vic() - 0.3, VDD)
    assert table.held == table.vbn.size
    assert np.allclose(table.freq, ring()[0, 1])


def test_vbn_a_few_mv_above_the_top_carries_the_end_segment_on():
    points = ring()
    inside = Table(points, vic(), VDD)
    shifted = points.copy()
    shifted[:, 0] -= 0.005
    # every vbn now reads 5 mV higher on the ring's curve, and the highest lies past its end
    table = Table(shifted, vic(), VDD)
    assert np.all(table.freq > inside.freq)
    assert np.allclose(table.freq, expected(vic() + 0.005), rtol=3e-3)


def test_bias_at_a_frequency():
    table = Table(ring(), vic(), VDD)
    assert table.bias(4.75e9) == pytest.approx(0.40, abs=1e-4)


def test_count_is_the_window_of_divided_edges():
    table = Table(ring(), vic(), VDD)
    frequency = table.at(9, 4, 0.0)
    assert table.count(9, 4, 0, 19) == int(np.floor(128 * frequency / (19 * 250e6)))
    # plus Vcal counts more than minus Vcal, by the slope times 2 Vcal
    assert table.count(9, 4, 1, 12) > table.count(9, 4, -1, 12)


def test_slope_of_a_linear_curve():
    table = Table(ring(), vic(slope=0.0), VDD)
    assert table.slope(9, 4, 0.0) == pytest.approx(0.0, abs=1.0)
    steeper = Table(ring(), vic(slope=0.02), VDD)
    shallow = Table(ring(), vic(slope=0.01), VDD)
    assert steeper.slope(9, 4, 0.0) / shallow.slope(9, 4, 0.0) == pytest.approx(2.0, rel=0.02)


def overlap_table(reaches):
    """A table whose bands reach exactly the given (low, high) over Vd = -0.3 to +0.3."""
    table = Table(ring(), vic(), VDD)
    for band, (low, high) in enumerate(reaches):
        table.freq[band, :, :] = np.interp(VD_GRID, [-0.3, 0.3], [low, high])
    return table


def test_overlap_is_shared_by_the_narrower_band():
    reaches = [(1e9 + 0.25e9 * band, 2e9 + 0.25e9 * band) for band in range(BANDS)]
    table = overlap_table(reaches)
    assert oscillator.band_overlap_pct(table, [4] * BANDS) == pytest.approx(75.0, rel=1e-6)


@pytest.mark.parametrize("narrow", [3, 11])
def test_overlap_picks_the_worst_pair_wherever_it_is(narrow):
    reaches = [(1e9 + 0.25e9 * band, 2e9 + 0.25e9 * band) for band in range(BANDS)]
    low, _ = reaches[narrow + 1]
    reaches[narrow + 1] = (low + 0.5e9, 2e9 + 0.25e9 * (narrow + 1))
    table = overlap_table(reaches)
    # band narrow reaches 2e9 + 0.25e9 narrow; the next starts 0.75e9 later
    assert oscillator.band_overlap_pct(table, [4] * BANDS) == pytest.approx(25.0 / 0.5, rel=1e-6)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    reaches = [(1e9 + 1.5e9 * band, 2e9 + 1.5e9 * band) for band in range(BANDS)]
    table = overlap_table(reaches)
    assert oscillator.band_overlap_pct(table, [4] * BANDS) == pytest.approx(-50.0, rel=1e-6)
