# =============================================================================
# test_mismatch.py    the mismatch bench's statistics, interpolation and deck
# =============================================================================

import math
import os

import pytest

from model import mismatch


# -----------------------------------------------------------------------------
# Sigma
# -----------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation_over_the_mean():
    # mean 10, sample deviation sqrt(((-1)^2 + 0 + 1^2) / 2) = 1, so 10%
    assert mismatch.sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0, rel=1e-6)


def test_sigma_of_small_currents_in_their_own_units():
    # currents in amperes near 60 uA: the figure is a ratio and must not
    # depend on the unit
    in_ua = mismatch.sigma_pct([58.0, 60.0, 62.0, 64.0])
    in_a = mismatch.sigma_pct([58e-6, 60e-6, 62e-6, 64e-6])
    assert in_a == pytest.approx(in_ua, rel=1e-6)
    assert in_ua == pytest.approx(100 * math.sqrt(20 / 3) / 61, rel=1e-6)


def test_sigma_doubles_when_the_spread_doubles():
    narrow = mismatch.sigma_pct([9.5, 10.0, 10.5])
    wide = mismatch.sigma_pct([9.0, 10.0, 11.0])
    assert wide == pytest.approx(2 * narrow, rel=1e-6)
    assert wide != pytest.approx(narrow, rel=0.5)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, -1.0]])
def test_sigma_refuses_what_it_cannot_judge(values):
    with pytest.raises(ValueError):
        mismatch.sigma_pct(values)


# -----------------------------------------------------------------------------
# Worst seed
# -----------------------------------------------------------------------------

def test_worst_seed_takes_the_largest_departure_on_either_side():
    low = {1: 100.0, 2: 80.0, 3: 110.0}     # -20% beats +10%
    high = {1: 100.0, 2: 90.0, 3: 125.0}    # +25% beats -10%
    assert mismatch.worst(low, 100.0) == (2, pytest.approx(-20.0, rel=1e-6))
    assert mismatch.worst(high, 100.0) == (3, pytest.approx(25.0, rel=1e-6))


def test_worst_seed_in_both_orders():
    forward = {1: 95.0, 2: 107.0}
    backward = {2: 107.0, 1: 95.0}
    assert mismatch.worst(forward, 100.0)[0] == 2
    assert mismatch.worst(backward, 100.0)[0] == 2


def test_worst_seed_keeps_its_sign():
    seed, deviation = mismatch.worst({4: 50.0}, 100.0)
    assert (seed, deviation) == (4, pytest.approx(-50.0, rel=1e-6))
    assert deviation < 0


def test_worst_seed_refuses_a_zero_nominal():
    with pytest.raises(ValueError):
        mismatch.worst({1: 1.0}, 0.0)
    with pytest.raises(ValueError):
        mismatch.worst({}, 1.0)


# -----------------------------------------------------------------------------
# Step across RESET
# -----------------------------------------------------------------------------

def test_step_is_after_against_during():
    assert mismatch.step_pct(1.01e-3, 1.0e-3) == pytest.approx(1.0, rel=1e-6)
    assert mismatch.step_pct(0.99e-3, 1.0e-3) == pytest.approx(-1.0, rel=1e-6)
    # the two swapped give another figure, so a swap cannot pass unseen
    assert mismatch.step_pct(1.0e-3, 1.02e-3) == pytest.approx(-1.9608, rel=1e-4)


def test_step_refuses_a_missing_current():
    with pytest.raises(ValueError):
        mismatch.step_pct(1e-3, 0.0)
    with pytest.raises(ValueError):
        mismatch.step_pct(float("nan"), 1e-3)


# -----------------------------------------------------------------------------
# Ring frequency against vbn
# -----------------------------------------------------------------------------

POINTS = [(0.30, 4.0e9), (0.40, 5.0e9), (0.50, 6.0e9)]


def test_frequency_at_a_point_and_between_points():
    assert mismatch.frequency_at(POINTS, 0.40) == (pytest.approx(5.0e9, rel=1e-6), False)
    middle, outside = mismatch.frequency_at(POINTS, 0.35)
    # log-linear: the geometric mean of 4 and 5 GHz
    assert middle / 1e9 == pytest.approx(math.sqrt(20.0), rel=1e-6)
    assert not outside


def test_frequency_past_the_points_follows_the_end_segment():
    above, outside = mismatch.frequency_at(POINTS, 0.60)
    assert outside
    assert above / 1e9 == pytest.approx(6.0 * 6.0 / 5.0, rel=1e-6)
    below, outside = mismatch.frequency_at(list(reversed(POINTS)), 0.20)
    assert outside
    assert below / 1e9 == pytest.approx(4.0 * 4.0 / 5.0, rel=1e-6)


def test_frequency_refuses_points_that_do_not_rise():
    with pytest.raises(ValueError):
        mismatch.frequency_at([(0.3, 5e9), (0.4, 4e9)], 0.35)
    with pytest.raises(ValueError):
        mismatch.frequency_at([(0.3, 5e9)], 0.3)


# -----------------------------------------------------------------------------
# Trimmed gain
# -----------------------------------------------------------------------------

def test_trimmed_gains_lie_one_step_apart_and_scale_with_one_over_vdd():
    high, low = mismatch.trimmed_gains(0.7)
    assert high / low == pytest.approx(1 + mismatch.GAIN_STEP, rel=1e-6)
    high_ss, _ = mismatch.trimmed_gains(0.665)
    assert high_ss / high == pytest.approx(0.7 / 0.665, rel=1e-6)


# -----------------------------------------------------------------------------
# Deck states
# -----------------------------------------------------------------------------

def levels(lines):
    return {line.split()[1]: float(line.split("dc=")[1]) for line in lines}


def test_state_sets_each_code_bit_msb_first():
    found = levels(mismatch.state(0.7, band=12, gain=5, vd=0.3, pump=19, rst=1))
    # band 12 = 1100, gain 5 = 101, pump 19 = 10011
    assert [found[f"vband{i}"] for i in (3, 2, 1, 0)] == [0.7, 0.7, 0.0, 0.0]
    assert [found[f"vgain{i}"] for i in (2, 1, 0)] == [0.7, 0.0, 0.7]
    assert [found[f"vpump{i}"] for i in (4, 3, 2, 1, 0)] == [0.7, 0.0, 0.0, 0.7, 0.7]
    assert found["vrst"] == 0.7


def test_state_puts_vd_with_its_sign_across_the_inputs():
    found = levels(mismatch.state(0.7, band=0, gain=0, vd=0.3, pump=0, rst=0, vd_pump=-0.2))
    assert found["vinp"] - found["vinn"] == pytest.approx(0.3, rel=1e-6)
    assert (found["vinp"] + found["vinn"]) / 2 == pytest.approx(0.35, rel=1e-6)
    assert found["vlfp"] - found["vlfn"] == pytest.approx(-0.2, rel=1e-6)


def test_operating_points_measure_the_top_then_after_reset_then_in_reset():
    lines = mismatch.operating_points(0.7)
    rst = [levels([line])["vrst"] for line in lines if line.startswith("alter vrst")]
    assert rst == [0.0, 0.0, 1.0 * 0.7]
    text = "\n".join(lines)
    assert text.index("centre_after") < text.index("centre_reset")
    # the standby op sets en low and back before the RESET op
    assert text.index("alter ven dc=0") < text.index("let pbias_standby") < text.index("alter ven dc=0.7")


def test_bench_refuses_another_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(ValueError, match="set at tt"):
        mismatch.bench()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ValueError, match="no corner"):
        mismatch.bench()


# -----------------------------------------------------------------------------
# ss header for the headroom runs
# -----------------------------------------------------------------------------

TT_HEADER = """* tt
.include /models/7nm_TT.pm
.option seed=1 method=trap
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
"""


def use_header(monkeypatch, tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_ss_header_takes_the_ss_corner_at_each_temperature(monkeypatch, tmp_path):
    use_header(monkeypatch, tmp_path, TT_HEADER)
    for temperature in (-40, 125):
        text, vdd = mismatch.ss_header(temperature)
        assert vdd == pytest.approx(0.665, rel=1e-6)
        assert "7nm_SS.pm" in text and "7nm_TT.pm" not in text
        assert f"\n.temp {temperature}\n" in text
        assert "\n.param vdd=0.665\n" in text and "\n.param rscale=1.2\n" in text and "\n.param cscale=1.2\n" in text


@pytest.mark.parametrize("broken", [TT_HEADER.replace("7nm_TT.pm", "7nm_nokit.pm"),
                                    TT_HEADER.replace(".temp 25\n", ""),
                                    TT_HEADER + ".param vdd=0.7\n"])
def test_ss_header_refuses_a_header_it_cannot_derive(monkeypatch, tmp_path, broken):
    use_header(monkeypatch, tmp_path, broken)
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.ss_header(125)
