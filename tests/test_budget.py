# =============================================================================
# test_budget.py    known-answer tests of the jitter budget
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import budget, noise  # noqa: E402

LOW    = 1e4
HIGH   = 1e8
F_REF  = 250e6
CORNER = 2e6

# scaled units
PS    = 1e-12
PA2   = 1e-24    # pA^2/Hz
NRAD2 = 1e-18    # nrad^2/Hz


class Flat:
    """A loop whose H is a constant: 0 leaves oscillator-side lines as they are, 1 input-side lines."""

    def __init__(self, n, h):
        self.n = n
        self.h = h

    def closed_loop(self, s):
        return self.h


class FirstOrder:
    """H = wc / (s + wc)."""

    def __init__(self, n):
        self.n = n

    def closed_loop(self, s):
        wc = 2 * math.pi * CORNER
        return wc / (s + wc)


def grid():
    return noise.band_grid(budget.BAND, budget.POINTS_PER_DECADE)


def lines_with(name, density):
    offsets = grid()
    lines = {line: np.zeros(offsets.size) for line in budget.LINES}
    lines[name] = density
    return lines


def expected_ps(variance, n):
    return math.sqrt(variance) / (2 * math.pi * n * F_REF) * 1e12


# =============================================================================
# Integration and jitter
# =============================================================================

def test_white_density_integrates_to_its_band():
    level = 3e-14
    figures, _ = budget.jitter_figures(Flat(19, 0.0), grid(), lines_with("ring_thermal", np.full(grid().size, level)))
    assert figures["ring_thermal"] == pytest.approx(expected_ps(level * (HIGH - LOW), 19), rel=1e-4)
    assert figures["total"] == pytest.approx(figures["ring_thermal"], rel=1e-12, abs=0)


def test_flicker_density_integrates_to_its_log_span():
    coefficient = 2e-7
    figures, _ = budget.jitter_figures(Flat(12, 0.0), grid(), lines_with("ring_flicker", coefficient / grid()))
    assert figures["ring_flicker"] == pytest.approx(expected_ps(coefficient * math.log(HIGH / LOW), 12), rel=1e-6)


def test_jitter_follows_n_and_reference():
    assert budget.jitter_s(1e-6, 12) / PS == pytest.approx(1e-3 / (2 * math.pi * 12 * F_REF) / PS, rel=1e-12, abs=0)
    assert budget.jitter_s(1e-6, 19, 125e6) / budget.jitter_s(1e-6, 19) == pytest.approx(2, rel=1e-12)
    assert budget.jitter_s(4e-6, 12) / budget.jitter_s(1e-6, 12) == pytest.approx(2, rel=1e-12)


# =============================================================================
# Shaping through a first-order loop
# =============================================================================

def test_oscillator_line_is_high_passed():
    level = 1e-13
    figures, _ = budget.jitter_figures(FirstOrder(19), grid(), lines_with("bias_chain", np.full(grid().size, level)))
    variance = level * ((HIGH - LOW) - CORNER * (math.atan(HIGH / CORNER) - math.atan(LOW / CORNER)))
    assert figures["bias_chain"] == pytest.approx(expected_ps(variance, 19), rel=1e-4)


def test_input_line_is_low_passed_and_multiplied_by_n_squared():
    level = 1e-15
    figures, _ = budget.jitter_figures(FirstOrder(12), grid(), lines_with("detector", np.full(grid().size, level)))
    variance = 12 ** 2 * level * CORNER * (math.atan(HIGH / CORNER) - math.atan(LOW / CORNER))
    assert figures["detector"] == pytest.approx(expected_ps(variance, 12), rel=1e-4)


def test_shaped_lines_add_to_the_total():
    offsets = grid()
    lines = lines_with("pump", np.full(offsets.size, 1e-15)) | {"replica": np.full(offsets.size, 1e-13)}
    figures, shaped = budget.jitter_figures(FirstOrder(19), offsets, lines)
    assert figures["total"] == pytest.approx(math.hypot(figures["pump"], figures["replica"]), rel=1e-9)
    assert shaped["total"] / NRAD2 == pytest.approx((shaped["pump"] + shaped["replica"]) / NRAD2)


# =============================================================================
# Pump, edges and resistor
# =============================================================================

def test_pump_white_scales_with_duty_and_flicker_with_its_square(budget=budget):
    offsets = grid()
    frequency = np.logspace(3, 9, 121)
    white, zero = np.full(frequency.size, 4e-24), np.zeros(frequency.size)
    flicker = 1e-18 / frequency
    icp = 57e-6
    single = budget.pump_density(offsets, frequency, white, zero, 0.0125, icp)
    assert single / NRAD2 == pytest.approx((2 * math.pi / icp) ** 2 * 0.0125 * 4e-24 / NRAD2, rel=1e-9)
    assert budget.pump_density(offsets, frequency, white, zero, 0.025, icp) / single == pytest.approx(2, rel=1e-9)
    slow = budget.pump_density(offsets, frequency, zero, flicker, 0.0125, icp)
    assert budget.pump_density(offsets, frequency, zero, flicker, 0.025, icp) / slow == pytest.approx(4, rel=1e-6)
    assert budget.pump_density(offsets, frequency, white, zero, 0.0125, 2 * icp) / single == pytest.approx(0.25)


def test_edge_of_white_noise_over_a_known_bandwidth(budget=budget):
    # white S0 from 1 kHz to B: sigma^2 = S0 B / slew^2, one sided 2 sigma^2 / f_ref in time
    offsets = grid()
    bandwidth, level, slew = 50e9, 2e-19, 4e10
    frequency = np.logspace(3, math.log10(bandwidth), 200)
    found = budget.edge_density(offsets, frequency, np.full(frequency.size, level), slew)
    sigma2 = level * bandwidth / slew ** 2
    assert found / NRAD2 == pytest.approx((2 * math.pi * F_REF) ** 2 * 2 * sigma2 / F_REF / NRAD2, rel=1e-3)
    falling = budget.edge_density(offsets, frequency, np.full(frequency.size, level), -slew)
    assert falling / NRAD2 == pytest.approx(found / NRAD2, rel=1e-12, abs=0)
    faster = budget.edge_density(offsets, frequency, np.full(frequency.size, level), 2 * slew)
    assert faster / found == pytest.approx(0.25, rel=1e-9)


def test_edge_spectrum_short_of_half_the_reference_raises():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        budget.edge_density(grid(), frequency, np.full(frequency.size, 1e-18), 1e10)


def test_resistor_alone_through_the_oscillator():
    offsets = grid()
    found = budget.resistor_density(offsets, 4.7e3, 24e-12, 0.0, 2e9, math.inf, temperature=300)
    expected = 4 * budget.BOLTZMANN * 300 * 4.7e3 * (2e9 / offsets) ** 2
    assert found / NRAD2 == pytest.approx(expected / NRAD2, rel=1e-12)
    shared = budget.resistor_density(offsets[:1], 4.7e3, 24e-12, 24e-12, 2e9, math.inf, temperature=300)
    assert shared[0] / NRAD2 == pytest.approx(found[0] / 4 / NRAD2, rel=1e-3)


# =============================================================================
# Replica and bias chain
# =============================================================================

def test_replica_line_is_the_gain_squared_over_the_offset_squared(budget=budget):
    # pure power laws, which the log-log interpolation onto the offsets keeps exactly
    offsets = grid()
    frequency = np.logspace(3, 9, 121)
    gain = -44e9
    white = budget.replica_density(offsets, frequency, np.full(frequency.size, 4e-16), gain)
    assert white / NRAD2 == pytest.approx(gain ** 2 * 4e-16 / offsets ** 2 / NRAD2, rel=1e-9)
    slow = budget.replica_density(offsets, frequency, 4e-11 / frequency, gain)
    assert slow / NRAD2 == pytest.approx(gain ** 2 * 4e-11 / offsets ** 3 / NRAD2, rel=1e-9)
    assert budget.replica_density(offsets, frequency, np.full(frequency.size, 4e-16), -gain) / white == \
        pytest.approx(1, rel=1e-12, abs=0)
    assert budget.replica_density(offsets, frequency, np.full(frequency.size, 4e-16), 2 * gain) / white == \
        pytest.approx(4, rel=1e-12, abs=0)


def test_replica_spectrum_short_of_the_offsets_raises():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(ValueError, match="does not cover"):
        budget.replica_density(grid(), frequency, np.full(frequency.size, 4e-16), 44e9)


CHAIN_CURRENT = 87e-6
CHAIN_F0      = 3e9
CHAIN_ALPHA   = 0.72


def chain_spectrum(noise, frequency):
    """A chain device, the probe tail and the filter resistors, each louder than the last."""
    devices = {"n.x22.n28": 2e-22 + 1e-16 / frequency, "nprobe": 5e-22 + 3e-16 / frequency,
               "rlfp": np.full(frequency.size, 1e-21), "rlfn": np.full(frequency.size, 1e-21)}
    flicker = {"n.x22.n28": 1e-16 / frequency, "nprobe": 3e-16 / frequency}
    return noise.Spectrum(frequency, np.sum(list(devices.values()), axis=0), devices, flicker)


def chain_expected(offsets, psd):
    return (CHAIN_ALPHA * CHAIN_F0) ** 2 * psd / CHAIN_CURRENT ** 2 / offsets ** 2


def test_bias_chain_leaves_out_the_bench_elements(budget=budget, noise=noise):
    # the spectrum on the offsets themselves, so the interpolation is exact
    offsets = grid()
    spectrum = chain_spectrum(noise, offsets)
    found = budget.bias_chain_density(offsets, spectrum, CHAIN_CURRENT, CHAIN_F0, CHAIN_ALPHA)
    expected = chain_expected(offsets, 2e-22 + 1e-16 / offsets)
    assert found / NRAD2 == pytest.approx(expected / NRAD2, rel=1e-9)


def test_bias_chain_scales_its_own_flicker_alone(budget=budget, noise=noise):
    offsets = grid()
    spectrum = chain_spectrum(noise, offsets)
    for scale in (0.1, 10):
        found = budget.bias_chain_density(offsets, spectrum, CHAIN_CURRENT, CHAIN_F0, CHAIN_ALPHA, scale)
        expected = chain_expected(offsets, 2e-22 + scale * 1e-16 / offsets)
        assert found / NRAD2 == pytest.approx(expected / NRAD2, rel=1e-9)


# =============================================================================
# Lines from their sources, and flicker scaled
# =============================================================================

def edge_grid():
    offsets = grid()
    return np.unique(np.concatenate([offsets, [F_REF / 2], np.logspace(8.2, 12, 39)]))


def made_sources(noise, part=None):
    """Sources of every line on exact grids; part 'white' or 'flicker' keeps that part of each spectrum alone."""
    offsets = grid()

    def spectrum(frequency, white, flicker):
        if part == "white":
            return frequency, white, np.zeros(frequency.size)
        if part == "flicker":
            return frequency, flicker, flicker
        return frequency, white + flicker, flicker

    edges = edge_grid()
    stages = [(*spectrum(edges, np.full(edges.size, level), corner * level / edges), slew)
              for level, corner, slew in ((2e-14, 1e6, 4e10), (3e-14, 2e6, -3e10))]
    chain = chain_spectrum(noise, offsets)
    if part == "white":
        chain = noise.Spectrum(offsets, chain.total, {"n.x22.n28": np.full(offsets.size, 2e-22)},
                               {"n.x22.n28": np.zeros(offsets.size)})
    elif part == "flicker":
        chain = noise.Spectrum(offsets, chain.total, {"n.x22.n28": 1e-16 / offsets}, {"n.x22.n28": 1e-16 / offsets})
    ring_thermal, ring_flicker = 2e-3 / offsets ** 2, 3e1 / offsets ** 3
    return {
        "ring": {"ring thermal": 0 * ring_thermal if part == "flicker" else ring_thermal,
                 "ring flicker": 0 * ring_flicker if part == "white" else ring_flicker},
        "bias_chain": {"spectrum": chain, "current": CHAIN_CURRENT, "f0": CHAIN_F0, "alpha": CHAIN_ALPHA},
        "replica": {"spectrum": spectrum(offsets, np.full(offsets.size, 2e-16), 2e-10 / offsets), "gain": -44e9},
        "filter_resistor": {"r": 4.7e3, "c1": 24e-12, "c2": 1.1e-12, "kvco": 2.2e9, "pole_hz": 71e6,
                            "temperature": 298.15},
        "pump": {"on": spectrum(offsets, np.full(offsets.size, 4e-22), 1e-16 / offsets),
                 "off": spectrum(offsets, np.full(offsets.size, 1e-23), 2e-18 / offsets),
                 "duty": 0.0125, "icp": 47.9e-6},
        "edges": {"detector": stages, "reference_buffer": stages[:1], "divider": stages[1:]},
    }


def test_lines_come_from_their_own_sources(budget=budget, noise=noise):
    offsets = grid()
    sources = made_sources(noise)
    lines = budget.line_densities(offsets, sources)
    assert sorted(lines) == sorted(budget.LINES)
    pump = sources["pump"]
    expected = {
        "ring_thermal": sources["ring"]["ring thermal"],
        "ring_flicker": sources["ring"]["ring flicker"],
        "bias_chain": budget.bias_chain_density(offsets, sources["bias_chain"]["spectrum"], CHAIN_CURRENT, CHAIN_F0,
                                                CHAIN_ALPHA),
        "replica": budget.replica_density(offsets, *sources["replica"]["spectrum"][:2], -44e9),
        "filter_resistor": budget.resistor_density(offsets, 4.7e3, 24e-12, 1.1e-12, 2.2e9, 71e6, 298.15),
        "pump": sum(budget.pump_density(offsets, frequency, total - flicker, flicker, duty, pump["icp"])
                    for (frequency, total, flicker), duty in ((pump["on"], 0.0125), (pump["off"], 1 - 0.0125))),
        "detector": sum(budget.edge_density(offsets, frequency, voltage, slew)
                        for frequency, voltage, _, slew in sources["edges"]["detector"]),
        "reference_buffer": budget.edge_density(offsets, *sources["edges"]["reference_buffer"][0][:2],
                                                sources["edges"]["reference_buffer"][0][3]),
        "divider": budget.edge_density(offsets, *sources["edges"]["divider"][0][:2],
                                       sources["edges"]["divider"][0][3]),
    }
    for name in budget.LINES:
        assert lines[name] / NRAD2 == pytest.approx(expected[name] / NRAD2, rel=1e-12, abs=0), name


@pytest.mark.parametrize("scale", [0.1, 10])
def test_flicker_scale_moves_every_flicker_part_and_nothing_else(scale, budget=budget, noise=noise):
    offsets = grid()
    lines = budget.line_densities(offsets, made_sources(noise), scale)
    white = budget.line_densities(offsets, made_sources(noise, "white"))
    flicker = budget.line_densities(offsets, made_sources(noise, "flicker"))
    # the filter resistor has no flicker part
    assert np.all(lines["filter_resistor"] == white["filter_resistor"])
    for name in set(budget.LINES) - {"filter_resistor"}:
        assert lines[name] / NRAD2 == pytest.approx((white[name] + scale * flicker[name]) / NRAD2, rel=1e-9, abs=0), name
    # each flicker part counts at the lowest offset, so a scale that misses it shows
    for name in ("bias_chain", "replica", "pump", "detector", "reference_buffer", "divider"):
        assert flicker[name][0] > 0.01 * white[name][0], name
    assert np.all(flicker["ring_flicker"] > 0) and np.all(white["ring_flicker"] == 0)


def test_missing_ring_flicker_line_raises():
    sources = made_sources(noise)
    del sources["ring"]["ring flicker"]
    lines = budget.line_densities(grid(), sources)
    with pytest.raises(ValueError, match="ring_flicker: density missing"):
        budget.jitter_figures(Flat(12, 0.0), grid(), lines)


def test_flicker_share_at_one_megahertz():
    frequency = np.logspace(3, 9, 61)
    flicker = 1e-16 / frequency
    total = 1.5e-22 + flicker
    # shares are ratios near 1: flicker 1e-22 of 2.5e-22 at 1 MHz, 1e-21 of 1.15e-21 at 100 kHz
    assert budget.flicker_share(frequency, total, flicker) == pytest.approx(1 / 2.5, rel=1e-9)
    assert budget.flicker_share(frequency, total, flicker, at=1e5) == pytest.approx(1 / 1.15, rel=1e-9)


def test_scale_names():
    assert [budget.scale_name(scale) for scale in budget.FLICKER_SCALES] == ["x0p1", "x10"]


# =============================================================================
# Worse N
# =============================================================================

@pytest.mark.parametrize("totals, worst", [({12: 3.1, 19: 2.4}, 12), ({12: 2.4, 19: 3.1}, 19)])
def test_worse_n_sets_the_figure(totals, worst):
    by_n = {n: {name: 0.1 for name in budget.LINES} | {"total": total} for n, total in totals.items()}
    figures = budget.budget_figures(by_n)
    assert figures["jitter_worst_n"] == worst
    assert figures["jitter_ps"] == totals[worst]
    assert figures["jitter_n12_ps"] == totals[12] and figures["jitter_n19_ps"] == totals[19]


@pytest.mark.parametrize("low, high", [({12: 3.17, 19: 2.12}, {12: 3.99, 19: 4.20}),
                                       ({12: 2.12, 19: 3.17}, {12: 4.20, 19: 3.99})])
def test_flicker_figures_take_their_own_worse_n(low, high):
    by_n = {n: {name: 0.1 for name in budget.LINES} | {"total": 3.25} for n in (12, 19)}
    figures = budget.budget_figures(by_n, {0.1: low, 10: high})
    assert figures["jitter_flicker_x0p1_ps"] == 3.17 and figures["jitter_flicker_x10_ps"] == 4.20
    for n in (12, 19):
        assert figures[f"jitter_n{n}_flicker_x0p1_ps"] == low[n]
        assert figures[f"jitter_n{n}_flicker_x10_ps"] == high[n]
    assert figures["jitter_ps"] == 3.25


# =============================================================================
# Temperature
# =============================================================================

def test_temperature_comes_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_TEMP not set"):
        budget.temperature_k()
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(ValueError, match="not a number"):
        budget.temperature_k()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert budget.temperature_k() == pytest.approx(233.15, rel=1e-12, abs=0)


def test_bench_without_temperature_fails_before_any_run(monkeypatch, capsys):
    def started(*args, **kwargs):
        raise AssertionError("a simulation was started")

    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(sys, "argv", ["budget.py"])
    monkeypatch.setattr(budget.spice, "parallel", started)
    monkeypatch.setattr(budget.spice, "run", started)
    assert budget.main() == 1
    assert "SIGNOFF_TEMP not set" in capsys.readouterr().err


# =============================================================================
# Bad densities
# =============================================================================

def test_missing_line_raises():
    lines = lines_with("pump", np.zeros(grid().size))
    del lines["divider"]
    with pytest.raises(ValueError, match="missing"):
        budget.jitter_figures(Flat(19, 0.0), grid(), lines)


@pytest.mark.parametrize("bad", [-1e-20, math.nan, math.inf])
def test_negative_or_non_finite_line_raises(bad):
    density = np.full(grid().size, 1e-15)
    density[7] = bad
    with pytest.raises(ValueError):
        budget.jitter_figures(Flat(19, 0.0), grid(), lines_with("ring_thermal", density))


def test_short_line_raises():
    with pytest.raises(ValueError):
        budget.jitter_figures(Flat(19, 0.0), grid(), lines_with("replica", np.full(10, 1e-15)))


def test_pump_file_without_flicker_generators_raises(tmp_path):
    path = tmp_path / "pump_on.data"
    path.write_text("frequency onoise_spectrum\n1e3 2e-22\n1e4 2e-22\n1e5 2e-22\n")
    with pytest.raises(ValueError):
        noise.flicker_split(path)


def test_pump_file_split(tmp_path):
    path = tmp_path / "pump_on.data"
    rows = [f"{f:.6e} {f:.6e} {3e-22 + 1e-16 / f:.6e} {2e-22 + 1e-16 / f:.6e} {1e-16 / f:.6e} {1e-22:.6e}"
            for f in np.logspace(3, 9, 13)]
    path.write_text("frequency frequency onoise_spectrum onoise_n.x2.n1 onoise_n.x2.n1_1overf onoise_r.x1.r1\n"
                    + "\n".join(rows) + "\n")
    frequency, total, flicker = noise.flicker_split(path)
    assert flicker / PA2 == pytest.approx(1e8 / frequency, rel=1e-5)
    assert (total - flicker) / PA2 == pytest.approx(np.full(frequency.size, 3e-22 / PA2), rel=1e-3)
