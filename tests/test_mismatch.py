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
    lines = mismatch.operating_points(0.7, 0.228)
    rst = [levels([line])["vrst"] for line in lines if line.startswith("alter vrst")]
    assert rst == [0.0, 0.0, 1.0 * 0.7, 0.0]
    text = "\n".join(lines)
    assert text.index("centre_after") < text.index("centre_reset")
    # the standby op sets en low and back before the RESET op
    assert text.index("alter ven dc=0") < text.index("let pbias_standby") < text.index("alter ven dc=0.7")


def test_free_common_mode_runs_last_with_up_and_down_on():
    lines = mismatch.operating_points(0.7, 0.228)
    text = "\n".join(lines)
    assert text.index("centre_reset") < text.index("alter rcm = 1e12") < text.index("let cm_pos")
    assert text.index("let cm_pos") < text.index("let cm_neg")
    free = mismatch.free_lines(0.7, 0.228, -1)
    found = levels([line for line in free if "dc=" in line])
    assert (found["vup"], found["vupb"], found["vdn"], found["vdnb"]) == (0.7, 0.0, 0.7, 0.0)
    # the common node is free, so the sources carry Vd alone, with its sign
    assert found["vlfp"] - found["vlfn"] == pytest.approx(-0.228, rel=1e-6)
    assert found["vlfp"] + found["vlfn"] == pytest.approx(0.0, abs=1e-9)


def test_the_gain_probe_runs_on_the_nominal_deck_alone():
    assert "let cm_probe = v(cm)" not in mismatch.operating_points(0.7, 0.228)
    assert "let cm_probe = v(cm)" in mismatch.operating_points(0.7, 0.228, nominal=True)


def test_each_seed_reads_back_its_probe():
    text = "\n".join(mismatch.operating_points(0.7, 0.228))
    assert f"@n.{mismatch.PROBE}[delvtrand]" in text
    assert "offset_probe" in mismatch.SEED_FIGURES


# -----------------------------------------------------------------------------
# Second start of a seed
# -----------------------------------------------------------------------------

NO_OP = "Error: Transient op failed, timestep too small"


class SeedSpice:
    """Stands in for spice.run: fail(name, text) gives an error line or None."""

    def __init__(self, fail):
        self.fail, self.calls = fail, []

    def run(self, name, text, preamble=(), **_):
        self.calls.append((name, text, tuple(preamble)))
        line = self.fail(name, text)
        if line:
            raise mismatch.spice.SimulationError(f"{name}: ngspice exited with 1: {line}; see {name}.log")
        return "\n".join(f"{figure} = 1.0" for figure in mismatch.SEED_FIGURES + ["cm_probe"]) + "\n"


@pytest.fixture
def seed_runs(monkeypatch):
    def install(fail):
        fake = SeedSpice(fail)
        monkeypatch.setattr(mismatch.spice, "run", fake.run)
        monkeypatch.setattr(mismatch, "deck_body", lambda lines: "deck\n.options noopiter gminsteps=0\n.end\n")
        monkeypatch.setattr(mismatch, "GMIN_SEEDS", [])
        return fake
    return install


def test_a_seed_that_solves_by_source_stepping_runs_once(seed_runs):
    fake = seed_runs(lambda name, text: None)
    mismatch.seed_run(3021, 0.735, 0.228)
    assert [call[0] for call in fake.calls] == ["seed3021"] and mismatch.GMIN_SEEDS == []


def test_a_failed_operating_point_is_run_again_with_gmin_stepping(seed_runs):
    fake = seed_runs(lambda name, text: NO_OP if "noopiter" in text else None)
    mismatch.seed_run(3021, 0.735, 0.228)
    assert [call[0] for call in fake.calls] == ["seed3021", "seed3021_gmin"]
    assert "noopiter" not in fake.calls[1][1] and "gminsteps" not in fake.calls[1][1]
    # the same seed, drawn the same way
    assert fake.calls[0][2] == fake.calls[1][2] == (".option seed=3021",)
    assert mismatch.GMIN_SEEDS == ["seed3021"]


def test_the_nominal_run_takes_the_second_start_by_its_name(seed_runs):
    seed_runs(lambda name, text: NO_OP if "noopiter" in text else None)
    mismatch.seed_run(None, 0.735, 0.228)
    assert mismatch.GMIN_SEEDS == ["nominal"]


def test_a_seed_that_fails_both_starts_fails(seed_runs):
    seed_runs(lambda name, text: NO_OP)
    with pytest.raises(mismatch.spice.SimulationError, match="seed3021_gmin"):
        mismatch.seed_run(3021, 0.735, 0.228)


def test_another_error_is_not_run_again(seed_runs):
    fake = seed_runs(lambda name, text: "Error: no such vector cm")
    with pytest.raises(mismatch.spice.SimulationError, match="no such vector"):
        mismatch.seed_run(3021, 0.735, 0.228)
    assert len(fake.calls) == 1


def test_a_deck_without_its_solver_line_fails(monkeypatch):
    monkeypatch.setattr(mismatch, "deck_body", lambda lines: "deck\n.end\n")
    with pytest.raises(mismatch.spice.SimulationError, match="noopiter"):
        mismatch.seed_run(3021, 0.735, 0.228)


def test_bench_refuses_a_corner_without_seeds(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        mismatch.bench()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ValueError, match="no corner"):
        mismatch.bench()


def test_seeds_are_distinct_and_sized_by_corner():
    counts = {corner: len(seeds) for corner, seeds in mismatch.SEEDS.items()}
    assert counts == {"tt": 64, "ss": 64, "ff": 256}
    every = [seed for seeds in mismatch.SEEDS.values() for seed in seeds]
    assert len(set(every)) == len(every)
    # the seeds on which the earlier sizes were chosen are not reused
    assert not set(every) & set(range(1, 65))


# -----------------------------------------------------------------------------
# Bound on a sigma
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("probability, dof, expected", [
    (0.05, 1, 0.0039321), (0.05, 10, 3.94030), (0.95, 10, 18.3070), (0.05, 63, 45.7414), (0.05, 255, 219.025)])
def test_chi_square_quantiles_of_the_tables(probability, dof, expected):
    assert mismatch.chi2_quantile(probability, dof) == pytest.approx(expected, rel=2e-5)


def test_bound_factor_at_64_and_256_seeds():
    assert mismatch.bound_factor(64) == pytest.approx(1.1736, abs=5e-5)
    assert mismatch.bound_factor(256) == pytest.approx(1.0790, abs=5e-5)
    # the two-sided or the lower quantile give other factors
    assert mismatch.bound_factor(64, 0.975) > 1.2
    assert mismatch.bound_factor(64) != pytest.approx(1 / 1.1736, rel=0.05)


def test_bound_factor_falls_towards_one_with_more_seeds():
    factors = [mismatch.bound_factor(n) for n in (8, 64, 256, 4096)]
    assert factors == sorted(factors, reverse=True)
    assert 1 < factors[-1] < 1.03


# -----------------------------------------------------------------------------
# Offsets drawn
# -----------------------------------------------------------------------------

def test_drawn_offsets_pass():
    assert mismatch.offsets_drawn({1001: 1.2e-3, 1002: -0.4e-3, 1003: 2.1e-4})


def test_equal_seeds_fail():
    # what a lost seed gives: every seed draws the same offsets
    with pytest.raises(ValueError, match="same offset"):
        mismatch.offsets_drawn({1001: 7.31e-4, 1002: 7.31e-4, 1003: 7.31e-4})


def test_a_lost_mismatch_switch_fails():
    with pytest.raises(ValueError, match="no offset"):
        mismatch.offsets_drawn({1001: 0.0, 1002: 0.0})
    with pytest.raises(ValueError, match="no offset"):
        mismatch.offsets_drawn({1001: 1e-3, 1002: float("nan")})


# -----------------------------------------------------------------------------
# Common mode and headroom
# -----------------------------------------------------------------------------

def test_spread_in_millivolts():
    mean, sigma = mismatch.spread_mv([0.340, 0.350, 0.360])
    assert mean == pytest.approx(350.0, rel=1e-9)
    assert sigma == pytest.approx(10.0, rel=1e-9)


def test_three_sigma_ends_are_taken_from_the_nominal():
    low, high = mismatch.three_sigma_cm(-8.0, 5.0, -6.0)
    assert (low, high) == (pytest.approx(-17.0, rel=1e-9), pytest.approx(13.0, rel=1e-9))


def unit_figures(source, sink):
    return {f"hr_{name}_{'pos' if sign > 0 else 'neg'}": (sink if node == "0" else source)
            for name, _, _, node, sign in mismatch.UNITS}


def test_a_low_common_mode_takes_headroom_from_the_sinks():
    found = unit_figures(source=120.0, sink=60.0)
    assert mismatch.headroom_3s(found, "hr_{name}_{side}", -40.0, 5.0) == pytest.approx(20.0, rel=1e-9)
    # with the sign swapped the sinks would keep 100 mV and the sources set the figure
    assert mismatch.headroom_3s(found, "hr_{name}_{side}", -5.0, 40.0) == pytest.approx(55.0, rel=1e-9)


def test_headroom_below_saturation_is_negative():
    found = unit_figures(source=30.0, sink=90.0)
    assert mismatch.headroom_3s(found, "hr_{name}_{side}", -10.0, 50.0) == pytest.approx(-20.0, rel=1e-9)


# -----------------------------------------------------------------------------
# Loop inputs
# -----------------------------------------------------------------------------

def test_bound_box_takes_every_end_of_each_input():
    box = mismatch.bound_box("ss")
    given = mismatch.LOOP_RUN["ss"]
    assert len(box) == 8
    for key in given:
        ends = sorted({round(entry[key] / given[key], 9) for entry in box})
        assert ends == [pytest.approx(1 - mismatch.LOOP_BOUND), pytest.approx(1 + mismatch.LOOP_BOUND)]


def test_every_corner_has_its_loop_inputs():
    assert set(mismatch.LOOP_RUN) == set(mismatch.SEEDS)
    for given in mismatch.LOOP_RUN.values():
        assert 20e6 < given["pole_hz"] < 500e6
        assert 10e-12 < given["reset_s"] < 200e-12
        assert 10e-12 < given["latency_s"] < 200e-12


# -----------------------------------------------------------------------------
# Headers for the headroom runs
# -----------------------------------------------------------------------------

SS_HEADER = """* ss
.include /models/7nm_SS.pm
.option seed=1 method=trap
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param cwire=1.5e-16
"""


def use_header(monkeypatch, tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_header_at_moves_only_the_temperature(monkeypatch, tmp_path):
    use_header(monkeypatch, tmp_path, SS_HEADER)
    text = mismatch.header_at(-40)
    assert "\n.temp -40\n" in text and ".temp 125" not in text
    assert text.replace(".temp -40", ".temp 125") == SS_HEADER


@pytest.mark.parametrize("broken", [SS_HEADER.replace(".temp 125\n", ""), SS_HEADER + ".temp 27\n"])
def test_header_at_refuses_a_header_without_one_temperature(monkeypatch, tmp_path, broken):
    use_header(monkeypatch, tmp_path, broken)
    with pytest.raises(mismatch.spice.SimulationError):
        mismatch.header_at(-40)


def test_the_mismatch_deck_holds_the_solver_line_that_the_second_start_drops():
    assert mismatch.SOURCE_STEPPING in mismatch.deck_body([])
