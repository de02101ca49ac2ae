# =============================================================================
# test_ring_noise.py    known answers of the ring's ISF noise line
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise, ring_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 333e-12
CHARGE = 0.5e-15
FIRST  = 3e-9
EVERY  = 3.382 * PERIOD
WHITE  = 1e-22
FLICK  = 1e-17
FREQUENCY = 10 ** np.arange(3, 9.01, 0.1)
OFFSETS   = np.array([1e4, 1e5, 1e6, 1e7, 1e8])

# scaled units
PS    = 1e-12
PA2   = 1e-24    # pA^2/Hz
NRAD2 = 1e-18    # nrad^2/Hz


# =============================================================================
# Synthetic runs
# =============================================================================

def synthetic_runs(delays, transient=50e-15):
    """Reference crossings every PERIOD, and a kicked copy that each kick delays from the crossing after it on.

    The first crossing after a kick carries an extra transient, which the
    reading must skip.
    """
    reference = 1e-9 + PERIOD * np.arange(int((FIRST + (len(delays) + 1) * EVERY) / PERIOD))
    kicked = reference.copy()
    kicks = FIRST + ring_noise.KICK_CENTRE + EVERY * np.arange(len(delays))
    for time, delay in zip(kicks, delays):
        kicked[reference > time] += delay
        after = np.flatnonzero(reference > time)[0]
        kicked[after] += transient
    # each kick's phase counts from the kicked run's own last crossing
    lag = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    phases = ((kicks - 1e-9 - lag) / PERIOD) % 1.0
    return reference, kicked, phases


def flat_spectra(shape=lambda theta: np.ones_like(theta), phases=16):
    theta = np.arange(phases) / phases
    row = WHITE + FLICK / FREQUENCY
    psd = shape(theta)[:, None] * row[None, :]
    return {kind: (FREQUENCY, psd) for kind in ring_noise.KINDS}


def constant_isf(outp, tail, samples=24):
    phases = (np.arange(samples) + 0.3) / samples
    return {"outp": (phases, np.full(samples, outp)), "tail": (phases, np.full(samples, tail))}


def omega_squared():
    return (2 * math.pi * OFFSETS) ** 2


# =============================================================================
# Kick readings
# =============================================================================

def test_kick_delays_and_phases():
    delays = np.array([200e-15, -350e-15, 120e-15, 0.0, -80e-15, 410e-15])
    reference, kicked, phases = synthetic_runs(delays)
    found_phases, found, spreads, period = ring_noise.kick_delays(reference, kicked, FIRST, EVERY, delays.size)
    assert period / PS == pytest.approx(PERIOD / PS, rel=1e-12)
    assert found == pytest.approx(delays, abs=1e-20)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert np.all(spreads < 1e-20)


def test_later_crossing_is_a_phase_lag():
    h = ring_noise.sensitivity([100e-15, -100e-15], PERIOD, CHARGE)
    assert h[0] == pytest.approx(-2 * math.pi * 100e-15 / PERIOD / CHARGE, rel=1e-12)
    assert h[0] < 0 < h[1]


def test_twice_the_charge_halves_the_isf():
    single = ring_noise.sensitivity([300e-15], PERIOD, CHARGE)
    double = ring_noise.sensitivity([300e-15], PERIOD, 2 * CHARGE)
    assert double[0] == pytest.approx(single[0] / 2, rel=1e-12)


def test_transient_too_long_for_the_window_fails():
    delays = np.array([200e-15, -350e-15])
    reference, kicked, _ = synthetic_runs(delays)
    with pytest.raises(ValueError, match="no crossing"):
        ring_noise.kick_delays(reference, kicked, FIRST, EVERY, delays.size, recovery=3.5)


def test_truncated_kicked_run_fails():
    delays = np.full(6, 150e-15)
    reference, kicked, _ = synthetic_runs(delays)
    with pytest.raises(ValueError, match="kick 5"):
        ring_noise.kick_delays(reference, kicked[:-7], FIRST, EVERY, delays.size)


def test_slipped_cycle_fails():
    delays = np.full(4, 150e-15)
    reference, kicked, _ = synthetic_runs(delays)
    with pytest.raises(ValueError, match="quarter cycle"):
        ring_noise.kick_delays(reference, np.delete(kicked, 15), FIRST, EVERY, delays.size)


def test_garbled_crossings_fail():
    reference, kicked, _ = synthetic_runs(np.full(3, 100e-15))
    kicked[12] = np.nan
    with pytest.raises(ValueError, match="finite"):
        ring_noise.kick_delays(reference, kicked, FIRST, EVERY, 3)


def test_linearity_reading():
    assert ring_noise.linearity([1.0, -2.0], [2.0, -4.0]) == 0.0
    assert ring_noise.linearity([1.0, -2.0], [2.0, -4.2]) == pytest.approx(0.05)
    assert ring_noise.linearity([1.0, -2.1], [2.0, -4.0]) == pytest.approx(0.2 / 4.2)
    with pytest.raises(ValueError):
        ring_noise.linearity([1.0, 2.0], [2.0])


def test_static_mean():
    # 10 uA in moves 3 GHz by +0.3%, 10 uA out by -0.3%
    found = ring_noise.static_mean(3.009e9, 2.991e9, 10e-6)
    assert found == pytest.approx(2 * math.pi * 0.009e9 / 10e-6, rel=1e-12)
    assert ring_noise.static_mean(2.991e9, 3.009e9, 10e-6) == pytest.approx(-found)


def test_crossings_from_file():
    found = ring_noise.rising_crossings(CASES / "ring_isf_wave.data")
    assert found == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=2e-13)


def test_wave_file_without_stage_column_fails():
    with pytest.raises(ValueError, match="stage1"):
        ring_noise.rising_crossings(CASES / "rc_step.wrdata")


# =============================================================================
# Bias points and the noise deck
# =============================================================================

def sine_table():
    f = 1e9
    time = np.linspace(0, 5e-9, 5001)
    wave = np.sin(2 * math.pi * f * time)
    return {"time": time, "v(p1)": 0.5 + 0.1 * wave, "v(n1)": 0.5 - 0.1 * wave,
            "v(xring.x1.tail)": 0.38 + 0.01 * np.cos(4 * math.pi * f * time),
            "v(p0)": 0.5 + 0.1 * np.sin(2 * math.pi * f * time + 1.0), "v(n0)": 0.5 - 0.1 * np.sin(2 * math.pi * f * time + 1.0),
            "v(vbp)": np.full_like(time, 0.2), "v(vbn)": np.full_like(time, 0.35)}


def test_bias_points_start_at_a_rising_crossing():
    points = ring_noise.bias_points(sine_table(), count=8)
    theta = np.arange(8) / 8
    assert points["outp"] == pytest.approx(0.5 + 0.1 * np.sin(2 * math.pi * theta), abs=1e-5)
    assert points["outn"] == pytest.approx(0.5 - 0.1 * np.sin(2 * math.pi * theta), abs=1e-5)
    assert points["tail"] == pytest.approx(0.38 + 0.01 * np.cos(4 * math.pi * theta), abs=1e-5)
    assert points["inn"] == pytest.approx(0.5 - 0.1 * np.sin(2 * math.pi * theta + 1.0), abs=1e-5)


def test_bias_file_without_a_node_fails():
    table = sine_table()
    del table["v(vbp)"]
    with pytest.raises(ValueError, match="vbp"):
        ring_noise.bias_points(table)


def test_noise_control_sets_each_terminal():
    points = {node: np.array([0.1, 0.2]) + offset for node, offset in
              (("outp", 0.0), ("outn", 0.01), ("tail", 0.02), ("inp", 0.03), ("inn", 0.04), ("vbp", 0.05), ("vbn", 0.06))}
    text = ring_noise.noise_control(points)
    assert "alterparam pair_d=0.200000\nalterparam pair_g=0.240000\nalterparam pair_s=0.220000" in text
    assert "alterparam load_g=0.250000\nalterparam tail_d=0.220000\nalterparam tail_g=0.260000" in text
    assert text.count("reset") == 2 and text.count("noise v(") == 6
    assert "wrdata ring_noise_tail_01.data onoise_spectrum" in text


# =============================================================================
# Spectra
# =============================================================================

def test_white_level_from_the_top():
    frequency, psd = ring_noise.read_spectrum(CASES / "ring_noise_flat.data")
    assert ring_noise.white_level(frequency, psd) / PA2 == pytest.approx(WHITE / PA2, rel=1e-3)


def test_spectrum_still_falling_at_the_top_fails():
    frequency, psd = ring_noise.read_spectrum(CASES / "ring_noise_sloped.data")
    with pytest.raises(ValueError, match="not white"):
        ring_noise.white_level(frequency, psd)


def test_garbled_and_missing_spectra_fail():
    with pytest.raises(ValueError):
        ring_noise.read_spectrum(CASES / "ring_noise_garbled.data")
    with pytest.raises(ValueError):
        ring_noise.read_spectrum(CASES / "ring_noise_missing.data")


# =============================================================================
# Lines
# =============================================================================

def test_constant_isf_and_noise_closed_form():
    a, b = 1.5e13, 0.6e13
    lines = ring_noise.device_lines(constant_isf(a, b), flat_spectra(), OFFSETS)
    white = WHITE * (1 + FLICK / WHITE / FREQUENCY[-1])
    flicker = FLICK / OFFSETS - FLICK / FREQUENCY[-1]
    weights = {"pair": 2 * (b - a) ** 2, "load": 2 * a ** 2, "tail": b ** 2}
    for kind, weight in weights.items():
        scale = 4 * weight / omega_squared() / NRAD2
        assert lines[kind]["thermal"] / NRAD2 == pytest.approx(scale * white, rel=1e-9)
        assert lines[kind]["flicker"] / NRAD2 == pytest.approx(scale * flicker, rel=1e-6)


def test_flicker_takes_the_mean_and_thermal_the_rms():
    phases = np.arange(32) / 32
    amplitude = 2e13
    isf = {"outp": (phases, amplitude * np.cos(2 * math.pi * phases)), "tail": (phases, np.zeros(32))}
    lines = ring_noise.device_lines(isf, flat_spectra(), OFFSETS)
    mean_square = np.mean(ring_noise.periodic(phases, isf["outp"][1], np.arange(256) / 256) ** 2)
    assert mean_square == pytest.approx(amplitude ** 2 / 2, rel=0.01)
    expected = 4 * 2 * mean_square * WHITE / omega_squared()
    assert lines["load"]["thermal"] / NRAD2 == pytest.approx(expected / NRAD2, rel=1e-3)
    assert np.all(lines["load"]["flicker"] < 1e-9 * lines["load"]["thermal"])
    assert np.all(lines["tail"]["thermal"] == 0)


def test_outn_side_is_shifted_by_half_a_cycle():
    # With the outp side's ISF and noise both high in the first half of the
    # cycle, the outn side must see them both in the second half and give the
    # same share. A shift of one and not the other gives another answer.
    phases = np.arange(64) / 64
    shape = lambda theta: 1.5 + np.cos(2 * math.pi * theta)  # noqa: E731
    a, c = 2e13, 0.5e13
    isf = {"outp": (phases, a * shape(phases)), "tail": (phases, np.full(64, c))}
    lines = ring_noise.device_lines(isf, flat_spectra(shape, phases=64), OFFSETS)
    theta = np.arange(256) / 256
    h_outp = ring_noise.periodic(phases, isf["outp"][1], theta)
    s = ring_noise.periodic(phases, shape(phases), theta) * WHITE
    side = np.mean((c - h_outp) ** 2 * s)
    assert lines["pair"]["thermal"] / NRAD2 == pytest.approx(4 * 2 * side / omega_squared() / NRAD2, rel=1e-3)
    wrong = np.mean((c - h_outp) ** 2 * np.roll(s, 128))
    assert abs(wrong / side - 1) > 0.2


def test_twice_the_noise_or_isf():
    isf = constant_isf(1.5e13, 0.6e13)
    single = ring_noise.device_lines(isf, flat_spectra(), OFFSETS)
    double_noise = ring_noise.device_lines(isf, flat_spectra(lambda theta: 2 * np.ones_like(theta)), OFFSETS)
    double_isf = ring_noise.device_lines(constant_isf(3e13, 1.2e13), flat_spectra(), OFFSETS)
    for kind in ring_noise.KINDS:
        for part in ("thermal", "flicker"):
            expected = single[kind][part] / NRAD2
            assert double_noise[kind][part] / NRAD2 == pytest.approx(2 * expected, rel=1e-9)
            assert double_isf[kind][part] / NRAD2 == pytest.approx(4 * expected, rel=1e-9)


def test_offsets_outside_the_sweep_fail():
    with pytest.raises(ValueError, match="does not cover"):
        ring_noise.device_lines(constant_isf(1e13, 1e13), flat_spectra(), np.array([1e2, 1e6]))


def test_too_few_isf_samples_fail():
    isf = {"outp": (np.array([0.1, 0.6]), np.array([1e13, -1e13])), "tail": (np.array([0.1, 0.6]), np.zeros(2))}
    with pytest.raises(ValueError, match="four samples"):
        ring_noise.device_lines(isf, flat_spectra(), OFFSETS)


def test_jitter_of_a_white_line():
    # S_phi = C / f^2 through the loop, integrated and divided by 2 pi f0
    f0, n = 4.75e9, 19
    offsets = np.logspace(3, 9, 241)
    constant = 1e3
    found = ring_noise.jitter(offsets, constant / offsets ** 2, f0, n)
    loop = noise.loop_at(n)
    grid = np.logspace(4, 8, 4001)
    shaped = constant / grid ** 2 * np.abs(1 - np.array([loop.closed_loop(2j * math.pi * f) for f in grid])) ** 2
    expected = math.sqrt(np.trapezoid(shaped * grid, np.log(grid))) / (2 * math.pi * f0)
    assert found / PS == pytest.approx(expected / PS, rel=1e-3)


def test_ring_lines_sum_the_kinds():
    ring = ring_noise.RingNoise(constant_isf(1.5e13, 0.6e13), flat_spectra(), {})
    kinds = ring.by_kind(OFFSETS)
    lines = ring.lines(OFFSETS)
    assert set(lines) == {"ring thermal", "ring flicker"}
    for part in ("thermal", "flicker"):
        expected = sum(kinds[kind][part] for kind in ring_noise.KINDS)
        assert lines[f"ring {part}"] / NRAD2 == pytest.approx(expected / NRAD2, rel=1e-12)
