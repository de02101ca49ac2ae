# =============================================================================
# test_iq.py    known-answer tests of the I/Q phase spacing
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import iq  # noqa: E402

PS     = 1e-12
FOUT   = 4.75e9
VDD    = 0.8
EDGE   = 8 * PS     # tanh time constant, about 18 ps from 10 to 90%
FIRST  = 300 * PS   # first I rise
CYCLES = 30


def clock(t, rises, falls):
    """Clock between -1 and +1 with a tanh edge at every given crossing."""
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    edges = edges[order]
    high = (np.arange(edges.size) < len(rises))[order]

    passed = np.searchsorted(edges, t, side="right")
    before = np.clip(passed - 1, 0, edges.size - 1)
    after = np.clip(passed, 0, edges.size - 1)
    distance = np.minimum(np.abs(t - edges[before]), np.abs(t - edges[after]))
    state = np.where(passed > 0, high[before], ~high[0])
    return np.where(state, 1.0, -1.0) * np.tanh(distance / EDGE)


def outputs(t, rises, falls):
    # single-ended CMOS outputs, formed back into the differential as the bench does
    wave = clock(t, rises, falls)
    return VDD / 2 * (1 + wave), VDD / 2 * (1 - wave)


def grid(stop, kind="uniform"):
    if kind == "uniform":
        return np.arange(0, stop, 1 * PS)

    # uneven steps, as a transient gives them
    steps = np.tile([0.6, 1.0, 1.4, 0.8], int(stop / (0.95 * PS)) + 1) * PS
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < stop]


def pair(frequency=FOUT, spacing_deg=90.5, duty=0.5, cycles=CYCLES, kind="uniform"):
    period = 1 / frequency
    i_rises = FIRST + np.arange(cycles + 1) * period
    q_rises = i_rises + np.broadcast_to(spacing_deg, i_rises.shape) / 360 * period
    t = grid(FIRST + (cycles + 0.5) * period, kind)

    clkp, clkn = outputs(t, i_rises, i_rises + duty * period)
    clkqp, clkqn = outputs(t, q_rises, q_rises + 0.5 * period)
    return t, clkp - clkn, clkqp - clkqn


def spacing(t, i_diff, q_diff, cycles=20):
    return iq.spacing(t, i_diff, q_diff, FIRST - 10 * PS, cycles)


# =============================================================================
# Known spacing
# =============================================================================

@pytest.mark.parametrize("kind", ["uniform", "uneven"])
@pytest.mark.parametrize("frequency", [4.75e9, 3.0e9])
def test_quarter_period_and_a_half_degree(frequency, kind):
    result = spacing(*pair(frequency, 90.5, kind=kind))
    assert result["error_deg"] == pytest.approx(0.5, abs=0.01)
    assert result["mean_deg"] == pytest.approx(90.5, abs=0.01)
    assert result["sign"] == 1
    assert result["cycles"] == CYCLES
    assert result["frequency_hz"] / 1e9 == pytest.approx(frequency / 1e9, abs=1e-4)
    for name in ("duty_i", "duty_q", "duty_i_worst", "duty_q_worst"):
        assert result[name] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("frequency", [4.75e9, 3.0e9])
def test_exact_quadrature(frequency):
    result = spacing(*pair(frequency, 90.0, kind="uneven"))
    assert result["error_deg"] < 0.01
    assert np.all(np.abs(result["spacing_deg"] - 90.0) < 0.01)


def test_swapped_pair_fails():
    t, i_diff, q_diff = pair(spacing_deg=90.0)
    result = spacing(t, q_diff, i_diff)
    assert result["sign"] == -1
    assert result["mean_deg"] == pytest.approx(270.0, abs=0.01)
    assert result["error_deg"] == pytest.approx(180.0, abs=0.01)
    assert result["error_deg"] > 1.0


@pytest.mark.parametrize("spacing_deg, error_deg", [(45.0, 45.0), (180.0, 90.0)])
def test_error_is_in_whole_degrees(spacing_deg, error_deg):
    result = spacing(*pair(spacing_deg=spacing_deg))
    assert result["error_deg"] == pytest.approx(error_deg, abs=0.01)


def test_duty_cycle_of_i():
    result = spacing(*pair(duty=0.55, spacing_deg=90.0))
    assert result["duty_i"] == pytest.approx(0.55, abs=0.005)
    assert result["duty_i_worst"] == pytest.approx(0.55, abs=0.005)
    assert result["duty_q"] == pytest.approx(0.5, abs=0.005)
    assert result["error_deg"] < 0.01


def test_largest_departure_of_a_varying_spacing():
    pattern = np.array([89.2, 90.7, 91.0, 89.6, 90.3])
    spacing_deg = np.resize(pattern, CYCLES + 1)
    result = spacing(*pair(spacing_deg=spacing_deg, kind="uneven"))
    assert result["spacing_deg"] == pytest.approx(spacing_deg[:CYCLES], abs=0.01)
    assert result["error_deg"] == pytest.approx(1.0, abs=0.01)
    assert result["mean_deg"] == pytest.approx(np.mean(spacing_deg[:CYCLES]), abs=0.01)


def test_last_q_rise_beyond_the_trace():
    # Q lags by 270 degrees and the trace ends 0.5 period after the last I rise
    result = spacing(*pair(spacing_deg=270.0))
    assert result["cycles"] == CYCLES - 1
    assert result["sign"] == -1
    assert result["error_deg"] == pytest.approx(180.0, abs=0.01)


# =============================================================================
# Garbled input
# =============================================================================

def edges_of(frequency=FOUT, cycles=CYCLES):
    period = 1 / frequency
    rises = FIRST + np.arange(cycles + 1) * period
    return period, rises, grid(FIRST + (cycles + 0.5) * period)


def differential(t, rises, falls):
    clkp, clkn = outputs(t, rises, falls)
    return clkp - clkn


def nan_in_q():
    t, i_diff, q_diff = pair()
    q_diff[t.size // 2] = np.nan
    return t, i_diff, q_diff


def inf_in_i():
    t, i_diff, q_diff = pair()
    i_diff[t.size // 3] = np.inf
    return t, i_diff, q_diff


def q_at_twice_the_frequency():
    period, rises, t = edges_of()
    q_rises = np.sort(np.concatenate([rises + 0.25 * period, rises + 0.75 * period]))
    return t, differential(t, rises, rises + 0.5 * period), differential(t, q_rises, q_rises + 0.25 * period)


def q_edge_missing():
    period, rises, t = edges_of()
    q_rises = np.delete(rises + 0.25 * period, 12)
    return t, differential(t, rises, rises + 0.5 * period), differential(t, q_rises, q_rises + 0.5 * period)


def repeated_time():
    t, i_diff, q_diff = pair()
    t[t.size // 2] = t[t.size // 2 - 1]
    return t, i_diff, q_diff


def lengths_differ():
    t, i_diff, q_diff = pair()
    return t, i_diff, q_diff[:-1]


def flat_q():
    t, i_diff, q_diff = pair()
    return t, i_diff, np.full_like(t, -VDD)


def spread_periods():
    # periods alternate 3% long and 3% short
    period, _, t = edges_of()
    lengths = period * np.resize([1.03, 0.97], CYCLES)
    rises = FIRST + np.concatenate(([0.0], np.cumsum(lengths)))
    q_rises = rises[:-1] + 0.25 * lengths
    return t, differential(t, rises, rises + 0.5 * period), differential(t, q_rises, q_rises + 0.5 * period)


@pytest.mark.parametrize("case, message", [
    (nan_in_q,                 "non-finite"),
    (inf_in_i,                 "non-finite"),
    (q_at_twice_the_frequency, "2 Q rises"),
    (q_edge_missing,           "0 Q rises"),
    (repeated_time,            "time does not increase"),
    (lengths_differ,           "equal length"),
    (flat_q,                   "Q never rises"),
    (spread_periods,           "periods spread"),
])
def test_garbled_input_raises(case, message):
    with pytest.raises(ValueError, match=message):
        spacing(*case())


def test_too_few_cycles():
    # 19 whole I periods after start, each with its Q rise
    period, rises, t = edges_of(cycles=19)
    q_rises = rises + 0.25 * period
    i_diff = differential(t, rises, rises + 0.5 * period)
    q_diff = differential(t, q_rises, q_rises + 0.5 * period)

    assert spacing(t, i_diff, q_diff, cycles=19)["cycles"] == 19
    with pytest.raises(ValueError, match="19 whole I periods"):
        spacing(t, i_diff, q_diff, cycles=20)


def test_start_after_the_trace():
    t, i_diff, q_diff = pair()
    with pytest.raises(ValueError, match="0 whole I periods"):
        iq.spacing(t, i_diff, q_diff, t[-1] + PS)
