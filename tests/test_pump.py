# =============================================================================
# test_pump.py    balance of detector and pump from charge per cycle
# =============================================================================
# Known answers for model/pump.py on a detector of ideal pulses: an up pulse
# of reset + offset against a down pulse of reset for a late divided edge,
# and the other way round for an early one.

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pump  # noqa: E402

OFFSETS = (-15e-12, 0.0, 15e-12)
RESET   = 50e-12
UNIT    = 90e-6
PS      = 1e-12
UA      = 1e-6


def charge(offset, up=UNIT, down=UNIT, extra=0.0):
    """Differential charge of one cycle: up for reset plus the divided edge's lateness."""
    return up * (RESET + max(offset, 0.0)) - down * (RESET + max(-offset, 0.0)) + extra


def charges(**kwargs):
    return [charge(x, **kwargs) for x in OFFSETS]


def test_balanced_detector_locks_at_zero():
    error, inside = pump.zero_offset(OFFSETS, charges())
    assert inside
    assert abs(error) < 1e-18


def test_offset_charge_gives_its_time():
    # 0.27 fC of extra up charge is 3 ps of the down current
    error, inside = pump.zero_offset(OFFSETS, charges(extra=0.27e-15))
    assert inside
    assert error / PS == pytest.approx(-3.0, abs=1e-6)


def test_currents_from_slopes():
    up, down = pump.currents(OFFSETS, charges(up=100e-6, down=80e-6))
    assert up / UA == pytest.approx(100.0, abs=1e-6)
    assert down / UA == pytest.approx(80.0, abs=1e-6)


def test_doubled_up_current_moves_balance_by_reset_and_is_flagged():
    # With twice the up current the charge is zero a whole reset pulse early,
    # outside the offsets run, so the result is an extrapolation and says so.
    error, inside = pump.zero_offset(OFFSETS, charges(up=2 * UNIT))
    assert not inside
    assert error / PS == pytest.approx(-RESET / PS, abs=1e-6)
    assert abs(error) > 2e-12


def test_fifth_less_up_current_fails_balance_row():
    # the planted pump fault: bit 4's up unit at half width, code 19
    error, _ = pump.zero_offset(OFFSETS, charges(up=UNIT * (1 - 8 / 19)))
    assert error > 2e-12


def test_swapped_offset_sign_is_refused():
    # a deck that moved the divided edge the wrong way gives a falling charge
    with pytest.raises(ValueError, match="does not rise"):
        pump.zero_offset(OFFSETS, [-q for q in charges()])


def test_offsets_must_reach_both_sides():
    with pytest.raises(ValueError, match="both sides"):
        pump.currents((5e-12, 10e-12, 15e-12), [charge(x) for x in (5e-12, 10e-12, 15e-12)])


def test_not_finite_is_refused():
    with pytest.raises(ValueError, match="not finite"):
        pump.zero_offset(OFFSETS, [0.0, math.nan, 1.0])


def test_counts_must_match():
    with pytest.raises(ValueError):
        pump.zero_offset(OFFSETS, [0.0, 1.0])


# =============================================================================
# Worst seed and the bench's figures
# =============================================================================

def result(error_ps, up_ua=90.0, down_ua=90.0, inside=True, cm_fc=0.01):
    return {"error_s": error_ps * PS, "inside": inside, "up_a": up_ua * 1e-6, "down_a": down_ua * 1e-6,
            "cm_c": cm_fc * 1e-15}


@pytest.mark.parametrize("errors, worst", [
    ({1: -3.0, 2: 2.0, 3: 0.5}, 1),
    ({1: 2.0, 2: -3.0, 3: 0.5}, 2),
    ({1: 0.5, 2: -2.0, 3: 3.0}, 3),
    ({1: -0.5, 2: 2.0, 3: -3.0}, 3),
])
def test_worst_seed_is_the_largest_error_of_either_sign(errors, worst):
    results = {seed: result(error) for seed, error in errors.items()}
    assert pump.worst_seed(results, tuple(errors)) == worst
    figures, _ = pump.summary(result(-0.12), results, tuple(errors))
    assert figures["static_error_worst_seed"] == worst
    assert figures["static_error_ps"] == pytest.approx(abs(errors[worst]), rel=1e-12, abs=0)
    assert figures["static_error_worst_signed_ps"] == pytest.approx(errors[worst], rel=1e-12, abs=0)


def test_summary_figures_and_lines():
    results = {1: result(-3.0, up_ua=80.0, cm_fc=0.2), 2: result(1.0, down_ua=95.0, inside=False, cm_fc=0.5)}
    figures, lines = pump.summary(result(-0.12, up_ua=92.0, down_ua=88.0, cm_fc=0.05), results, (1, 2))
    assert figures["static_error_mean_ps"] == pytest.approx(-1.0, rel=1e-12, abs=0)
    assert figures["static_error_sigma_ps"] == pytest.approx(math.sqrt(8.0), rel=1e-12, abs=0)
    assert figures["static_error_outside_offsets"] == 1
    assert figures["nominal_error_ps"] == pytest.approx(-0.12, rel=1e-12, abs=0)
    assert figures["nominal_up_ua"] == pytest.approx(92.0) and figures["nominal_down_ua"] == pytest.approx(88.0)
    assert figures["nominal_up_down_pct"] == pytest.approx(4 / 90 * 100, rel=1e-12, abs=0)
    assert figures["nominal_cm_fc"] == pytest.approx(0.05) and figures["worst_cm_fc"] == pytest.approx(0.5)
    assert figures["seeds"] == 2
    assert lines == [
        "seed  1: static error   -3.00 ps, up  80.00 uA, down  90.00 uA, common-mode charge 0.200 fC",
        "seed  2: static error   +1.00 ps (extrapolated), up  90.00 uA, down  95.00 uA, common-mode charge 0.500 fC",
    ]


# =============================================================================
# Reach points and the loop's pump current
# =============================================================================

def fake_sample(errors_ps, up_ua=70.0, down_ua=71.0):
    """A stand-in for pump.sample that records its calls and returns an error by filter voltage."""
    calls = []

    def sample(seed, vd=0.0, code=pump.PUMP_CODE, tag=None):
        calls.append((seed, vd, code, tag))
        error = errors_ps[vd] if seed is None else 0.5
        return {"tag": tag, "error_s": error * PS, "inside": True, "up_a": up_ua * UA, "down_a": down_ua * UA,
                "cm_c": 0.0}
    return sample, calls


def test_reach_points_run_without_mismatch_at_both_signs(monkeypatch):
    errors = {0.0: -0.14, -pump.REACH_V: -1.9, pump.REACH_V: 1.7}
    sample, calls = fake_sample(errors)
    monkeypatch.setattr(pump, "sample", sample)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    figures, _ = pump.bench()
    reach = [call for call in calls if call[1] != 0.0]
    assert sorted(call[1] for call in reach) == [-pump.REACH_V, pump.REACH_V]
    assert all(call[0] is None for call in reach)
    assert sum(call[0] is not None for call in calls) == len(pump.SEEDS)
    assert figures["reach_low_error_ps"] == pytest.approx(-1.9, abs=1e-9)
    assert figures["reach_high_error_ps"] == pytest.approx(1.7, abs=1e-9)
    assert figures["nominal_error_ps"] == pytest.approx(-0.14, abs=1e-9)


@pytest.mark.parametrize("low, high, judged", [
    (-1.9, 1.7, True),
    (-3.8, 1.7, False),       # twice the low end's error
    (-1.9, 3.4, False),       # twice the high end's error
])
def test_reach_figures_against_the_balance_rows(low, high, judged):
    reach = {"low": {"error_s": low * PS, "inside": True, "up_a": 68 * UA, "down_a": 77 * UA},
             "high": {"error_s": high * PS, "inside": False, "up_a": 75 * UA, "down_a": 69 * UA}}
    figures = pump.reach_figures(reach)
    assert figures["reach_low_error_ps"] == pytest.approx(low, abs=1e-9)
    assert figures["reach_high_error_ps"] == pytest.approx(high, abs=1e-9)
    assert figures["reach_low_outside_offsets"] == 0 and figures["reach_high_outside_offsets"] == 1
    assert figures["reach_high_up_ua"] == pytest.approx(75.0, abs=1e-9)
    assert figures["reach_low_down_ua"] == pytest.approx(77.0, abs=1e-9)
    assert all(-2 <= figures[f"reach_{side}_error_ps"] <= 2 for side in ("low", "high")) == judged


def test_reach_points_take_the_filter_voltage_into_the_deck(monkeypatch):
    seen = {}

    def run(tag, body, params=None, preamble=()):
        seen[tag] = params
        raise pump.spice.SimulationError("stop")
    monkeypatch.setattr(pump.spice, "run", run)
    for vd, tag in ((0.0, "zero"), (-pump.REACH_V, "low"), (pump.REACH_V, "high")):
        with pytest.raises(pump.spice.SimulationError):
            pump.sample(None, vd, tag=tag)
    assert "vd_start" not in seen["zero"]
    assert float(seen["low"]["vd_start"]) == pytest.approx(-228.0 / 1000, abs=1e-9)
    assert float(seen["high"]["vd_start"]) == pytest.approx(228.0 / 1000, abs=1e-9)
    assert all("mismatch" not in params for params in seen.values())


def test_pump_bench_refuses_another_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(ValueError, match="at tt"):
        pump.bench()


def test_loop_current_is_the_slope_near_lock(monkeypatch):
    sample, calls = fake_sample({0.0: 0.0}, up_ua=70.5, down_ua=71.2)
    monkeypatch.setattr(pump, "sample", sample)
    up, down = pump.loop_current(12, "budget_pump_n12")
    assert (up / UA, down / UA) == (pytest.approx(70.5, abs=1e-9), pytest.approx(71.2, abs=1e-9))
    assert calls == [(None, 0.0, 12, "budget_pump_n12")]


def test_loop_current_follows_the_charge_slope():
    # the slope near lock, not the charge of one long pulse over its length
    offsets = (-15e-12, 0.0, 15e-12)
    share = 0.3e-15
    charges = [charge(x, up=70 * UA, down=72 * UA) + (share if x > 0 else 0.0) for x in offsets]
    up, down = pump.currents(offsets, charges)
    assert up / UA == pytest.approx(70 + share / 15e-12 / UA, abs=1e-6)
    assert down / UA == pytest.approx(72.0, abs=1e-6)
