# =============================================================================
# test_event.py    known-answer tests of the event model
# =============================================================================

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.event import EventLoop, OscillatorTable  # noqa: E402

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "oscillator_synthetic.json"
T_REF     = 4e-9
NS        = 1e-9


def synthetic():
    return OscillatorTable.load(SYNTHETIC)


def flat(freq_hz):
    """A table at one frequency everywhere."""
    data = json.loads(SYNTHETIC.read_text())
    data["freq_hz"] = np.full((16, 8, len(data["vd"])), freq_hz).tolist()
    return OscillatorTable(data)


def closed(table, band=9, gain=3, n=19, cycles=400):
    """Loop released from a divider reset and run to lock."""
    loop = EventLoop(table)
    loop.set_codes(band, gain, n, n, True, False, True, False, 0, div_rst=True)
    loop.advance(16 * T_REF)
    loop.set_codes(band, gain, n, n, True, False, True, False, 0)
    loop.advance(18 * T_REF)
    loop.set_codes(band, gain, n, n, True, True, False, False, 0)
    loop.advance(cycles * T_REF)
    return loop


def errors_after_step(loop, step, cycles):
    start = loop.t
    loop.shift_reference(step)
    errors = []
    for k in range(1, cycles + 1):
        loop.advance(start + k * T_REF + 0.5e-9)
        errors.append(loop.last_error)
    return np.array(errors)


# =============================================================================
# Table
# =============================================================================

def test_table_interpolates_and_clips():
    table = synthetic()
    assert table.freq(9, 3, 0.0) == pytest.approx(4.685e9)
    slope = (table.freq(9, 3, 0.1) - table.freq(9, 3, -0.1)) / 0.2
    assert slope == pytest.approx(2.15e9 * 0.72 * (1.4 / 0.72) ** (3 / 7), rel=1e-6)
    assert table.freq(9, 3, 5.0) == table.freq(9, 3, table.vd[-1])
    assert table.freq(9, 3, -5.0) == table.freq(9, 3, table.vd[0])
    assert table.freq(9, 3, 0.3) == table.freq(9, 3, 0.25)


@pytest.mark.parametrize("damage", ["text", "shape", "missing", "order", "negative", "loop"])
def test_garbled_table_raises(tmp_path, damage):
    data = json.loads(SYNTHETIC.read_text())
    path = tmp_path / "table.json"
    if damage == "text":
        path.write_text(SYNTHETIC.read_text()[:500])
    else:
        broken = copy.deepcopy(data)
        if damage == "shape":
            broken["freq_hz"] = broken["freq_hz"][:15]
        elif damage == "missing":
            del broken["vcal"]
        elif damage == "order":
            broken["vd"] = broken["vd"][::-1]
        elif damage == "negative":
            broken["freq_hz"][3][2][1] = -1.0
        elif damage == "loop":
            broken["loop"]["c1"] = "24p"
        path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        OscillatorTable.load(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ValueError):
        OscillatorTable.load(tmp_path / "absent.json")


# =============================================================================
# Open loop
# =============================================================================

@pytest.mark.parametrize("n", [12, 19])
def test_held_vd_gives_exactly_n_times_reference(n):
    loop = EventLoop(flat(n * 250e6))
    loop.set_codes(9, 3, n, n, True, False, True, False, 0)
    edges = np.array(loop.advance(40.5 * T_REF))
    assert len(edges) == 40
    assert np.allclose(np.diff(edges), T_REF, rtol=0, atol=1e-15)
    assert edges[0] == pytest.approx(T_REF + loop.latency, abs=1e-15)


def test_twice_the_frequency_halves_the_period():
    loop = EventLoop(flat(2 * 19 * 250e6))
    loop.set_codes(9, 3, 19, 19, True, False, True, False, 0)
    edges = np.array(loop.advance(20 * T_REF))
    assert np.allclose(np.diff(edges), T_REF / 2, rtol=0, atol=1e-15)


@pytest.mark.parametrize("cal, vd", [(1, 0.25), (-1, -0.25), (0, 0.0)])
def test_ladder_sets_the_vic_input(cal, vd):
    table = synthetic()
    loop = EventLoop(table)
    loop.set_codes(9, 3, 12, 12, True, False, True, True, cal)
    loop.advance(50 * T_REF)
    assert loop.vic == pytest.approx(vd, abs=1e-9)
    assert loop.frequency == pytest.approx(table.freq(9, 3, vd), rel=1e-9)
    edges = np.array(loop.advance(150 * T_REF))
    assert np.mean(np.diff(edges)) / NS == pytest.approx(12 / table.freq(9, 3, vd) / NS, rel=1e-6)


def test_stopped_ring_gives_no_edge():
    loop = EventLoop(synthetic())
    loop.set_codes(9, 3, 19, 19, False, False, True, False, 0)
    assert loop.advance(20 * T_REF) == []


# =============================================================================
# Closed loop
# =============================================================================

def test_loop_locks_at_the_table_vd():
    table = synthetic()
    loop = closed(table)
    assert abs(loop.last_error) < 1e-12
    expected = (4.75e9 - table.freq(9, 3, 0.0)) / ((table.freq(9, 3, 0.1) - table.freq(9, 3, -0.1)) / 0.2)
    assert loop.vd == pytest.approx(expected, rel=1e-3)


def test_phase_step_decays_with_the_right_sign():
    loop = closed(synthetic())
    vd = loop.vd
    errors = errors_after_step(loop, 100e-12, 300)
    # a later reference leaves the divided edge early, so the pump slows the ring
    assert errors[0] == pytest.approx(-100e-12, abs=5e-12)
    assert loop.vd == pytest.approx(vd, abs=1e-4)
    assert np.all(errors[:10] < 0)
    assert abs(errors[-1]) < 1e-12
    assert np.all(np.abs(errors[150:]) < 10e-12)


def test_pump_current_changes_the_settling():
    table = synthetic()
    doubled = json.loads(SYNTHETIC.read_text())
    doubled["loop"]["icp_unit"] *= 2
    nominal = errors_after_step(closed(table), 100e-12, 60)
    strong = errors_after_step(closed(OscillatorTable(doubled)), 100e-12, 60)
    assert np.max(np.abs(nominal - strong)) > 20e-12
    assert np.sum(np.abs(strong[10:40])) < np.sum(np.abs(nominal[10:40]))


def test_divider_reset_restarts_the_count():
    loop = EventLoop(flat(19 * 250e6))
    loop.set_codes(9, 3, 19, 19, True, False, True, False, 0, div_rst=True)
    assert loop.advance(10 * T_REF) == []
    loop.set_codes(9, 3, 19, 19, True, False, True, False, 0)
    edges = loop.advance(12 * T_REF)
    assert edges[0] == pytest.approx(11 * T_REF + loop.latency, abs=1e-15)


# =============================================================================
# First period after a divider release
# =============================================================================

def released(n, **options):
    """Flat table at exactly N times the reference, divider released at 10 cycles."""
    loop = EventLoop(flat(n * 250e6), **options)
    loop.set_codes(9, 3, n, n, True, False, True, False, 0, div_rst=True)
    assert loop.advance(10 * T_REF) == []
    loop.set_codes(9, 3, n, n, True, False, True, False, 0)
    return loop, np.array(loop.advance(30 * T_REF))


@pytest.mark.parametrize("n", [12, 19])
def test_clean_start_is_the_default(n):
    loop, edges = released(n)
    _, named = released(n, first_period="clean")
    assert loop.first_period == "clean"
    assert np.array_equal(edges, named)
    assert edges[0] == pytest.approx(11 * T_REF + loop.latency, abs=1e-15)
    assert np.allclose(np.diff(edges), T_REF, rtol=0, atol=1e-15)


@pytest.mark.parametrize("n", [12, 19])
def test_early_start_moves_the_train_one_ring_period(n):
    loop, edges = released(n, first_period="early")
    _, clean = released(n)
    ring = 1 / (n * 250e6)
    assert edges[0] == pytest.approx(11 * T_REF + loop.latency - ring, abs=1e-15)
    assert np.allclose(edges[:len(clean)] - clean, -ring, rtol=0, atol=1e-15)


@pytest.mark.parametrize("n", [12, 19])
def test_long_start_counts_near_two_reference_periods(n):
    loop, edges = released(n, first_period="long")
    _, clean = released(n)
    ring = 1 / (n * 250e6)
    first = edges[0] - 10 * T_REF - loop.latency
    assert first == pytest.approx((2 * n - 1) * ring, abs=1e-15)
    assert 1.9 * T_REF < first < 2 * T_REF
    # the train then runs one ring period early, short of its first edge
    assert np.allclose(np.diff(edges), T_REF, rtol=0, atol=1e-15)
    assert np.allclose(edges[:len(clean) - 1] - clean[1:], -ring, rtol=0, atol=1e-15)


def test_closed_loop_with_the_clean_start_named_is_unchanged():
    table = synthetic()
    default = closed(table, cycles=120)
    named = EventLoop(table, first_period="clean")
    named.set_codes(9, 3, 19, 19, True, False, True, False, 0, div_rst=True)
    named.advance(16 * T_REF)
    named.set_codes(9, 3, 19, 19, True, False, True, False, 0)
    named.advance(18 * T_REF)
    named.set_codes(9, 3, 19, 19, True, True, False, False, 0)
    named.advance(120 * T_REF)
    assert (named.t, named.vd, named.last_error, named.pairs) == (default.t, default.vd, default.last_error,
                                                                 default.pairs)


@pytest.mark.parametrize("kind", ["late", "Early", "long ", "", None, 1, ("early",)])
def test_garbled_first_period_raises(kind):
    with pytest.raises(ValueError):
        EventLoop(synthetic(), first_period=kind)
    loop = EventLoop(synthetic())
    with pytest.raises(ValueError):
        loop.first_period = kind
    assert loop.first_period == "clean"
