# =============================================================================
# test_noise.py    known-answer tests of the tail noise to jitter model
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

CURRENT = 1.3e-3
F0      = 4.75e9
ALPHA   = 0.74
CORNER  = 2e6
LOW     = 1e4
HIGH    = 1e8

# scaled units
PS  = 1e-12
PA2 = 1e-24    # pA^2/Hz
NV2 = 1e-18    # nV^2/Hz


class FirstOrder:
    """H = wc / (s + wc), so |1 - H|^2 = fm^2 / (fm^2 + fc^2)."""

    def closed_loop(self, s):
        wc = 2 * math.pi * CORNER
        return wc / (s + wc)


def grid():
    return np.logspace(3, 9, 121)


def jitter_from_variance(variance):
    return math.sqrt(variance) / (2 * math.pi * F0)


# =============================================================================
# Closed forms through a first-order loop
# =============================================================================

def test_white_current_noise():
    density = 2 * 1.602e-19 * 10e-6
    frequency = grid()
    scale = (ALPHA * F0) ** 2 * density / CURRENT ** 2
    variance = scale / CORNER * (math.atan(HIGH / CORNER) - math.atan(LOW / CORNER))
    found = noise.tail_jitter(frequency, np.full_like(frequency, density), CURRENT, F0, ALPHA, FirstOrder())
    assert found / PS == pytest.approx(jitter_from_variance(variance) / PS, rel=1e-4)


def test_flicker_current_noise():
    coefficient = 1e-16
    frequency = grid()
    scale = (ALPHA * F0) ** 2 * coefficient / CURRENT ** 2

    def primitive(f):
        return math.log(f * f / (f * f + CORNER * CORNER)) / (2 * CORNER * CORNER)

    variance = scale * (primitive(HIGH) - primitive(LOW))
    found = noise.tail_jitter(frequency, coefficient / frequency, CURRENT, F0, ALPHA, FirstOrder())
    assert found / PS == pytest.approx(jitter_from_variance(variance) / PS, rel=1e-4)


def test_twice_the_density_gives_root_two():
    frequency = grid()
    density = 1e-22 * (1 + 1e5 / frequency)
    loop = noise.loop_at(19)
    single = noise.tail_jitter(frequency, density, CURRENT, F0, ALPHA, loop)
    double = noise.tail_jitter(frequency, 2 * density, CURRENT, F0, ALPHA, loop)
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_plan_figure_at_ten_microamps():
    # 2qI of one 10 uA device at N = 19 with the loop of the plan (75.5 uA pump)
    frequency = grid()
    loop = noise.Loop(75.5e-6, 4.7e3, 24e-12, 1.1e-12, 1.98e9, 19, 100e6, 4e-9)
    found = noise.tail_jitter(frequency, np.full_like(frequency, 2 * 1.602e-19 * 10e-6), 10e-6, F0, 0.7, loop)
    assert found / PS == pytest.approx(12.5, rel=0.01)


def test_band_outside_the_spectrum_raises():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        noise.tail_jitter(frequency, np.full_like(frequency, 1e-22), CURRENT, F0, ALPHA, FirstOrder())


# =============================================================================
# Input files
# =============================================================================

def write_run(folder, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / noise.DATA_FILE).write_text("\n".join(lines) + "\n")
    (folder / "tail_noise.log").write_text(f"itail = {CURRENT:.6e}\n")


def test_device_totals_are_kept_and_generators_dropped(tmp_path):
    header = ["frequency", "frequency", "inoise_spectrum", "onoise_n.x22.n28", "onoise_n.x22.n28_id",
              "onoise_n.x22.n28_1overf", "onoise_nprobe", "onoise_spectrum"]
    rows = [[f, f, 1.0, 3e-22, 2e-22, 1e-22, 1e-22, 4e-22] for f in grid()]
    write_run(tmp_path, header, rows)
    spectrum = noise.read_noise(tmp_path / noise.DATA_FILE)
    assert sorted(spectrum.devices) == ["n.x22.n28", "nprobe"]
    assert spectrum.chain() / PA2 == pytest.approx(np.full(grid().size, 3e-22 / PA2))
    figures = noise.jitter_from_run(tmp_path, 19, ALPHA)
    assert figures["chain"] / PS == pytest.approx(figures["n.x22.n28"] / PS)


def test_flicker_generators_of_the_chain_alone(tmp_path):
    header = ["frequency", "onoise_n.x22.n28", "onoise_n.x22.n28_1overf", "onoise_n.x22.n28_id",
              "onoise_nprobe", "onoise_nprobe_1overf", "onoise_r.x1.r3", "onoise_spectrum"]
    rows = [[f, 2e-22 + 1e-16 / f, 1e-16 / f, 2e-22, 5e-22 + 4e-16 / f, 4e-16 / f, 1e-22, 8e-22 + 5e-16 / f]
            for f in grid()]
    write_run(tmp_path, header, rows)
    spectrum = noise.read_noise(tmp_path / noise.DATA_FILE)
    assert sorted(spectrum.flicker) == ["n.x22.n28", "nprobe"]
    assert spectrum.chain_flicker() / PA2 == pytest.approx(1e8 / grid(), rel=1e-5)
    assert spectrum.chain() / PA2 == pytest.approx((3e-22 + 1e-16 / grid()) / PA2, rel=1e-5)


def test_chain_flicker_without_generators_raises(tmp_path):
    write_run(tmp_path, ["frequency", "onoise_n.x22.n28", "onoise_spectrum"], [[f, 2e-22, 2e-22] for f in grid()])
    with pytest.raises(ValueError, match="no flicker generators"):
        noise.read_noise(tmp_path / noise.DATA_FILE).chain_flicker()


# =============================================================================
# Flicker parts
# =============================================================================

def edge_like(frequency, corner=1e6, white=2e-14, pole=2e9):
    """White and flicker of a switching node, rolled off by its own pole."""
    return white * (1 + corner / frequency) / (1 + (frequency / pole) ** 2)


def test_flicker_fit_finds_the_one_over_f_part():
    frequency = 10 ** np.arange(3, 12.01, 0.1)
    found = noise.flicker_fit(frequency, edge_like(frequency))
    low = frequency <= 1e8
    assert found[low] / NV2 == pytest.approx(2e-8 / frequency[low] / NV2, rel=1e-3)
    double = noise.flicker_fit(frequency, edge_like(frequency, corner=2e6, white=2e-14))
    assert double[0] / found[0] == pytest.approx(2, rel=1e-3)
    assert np.all(found <= edge_like(frequency))


def test_flicker_fit_refuses_another_shape():
    frequency = 10 ** np.arange(3, 12.01, 0.1)
    with pytest.raises(ValueError, match="misses"):
        noise.flicker_fit(frequency, 1e-14 * (1 + (1e6 / frequency) ** 2))
    with pytest.raises(ValueError, match="three positive points"):
        noise.flicker_fit(frequency, edge_like(frequency), top=1.5e3)


def test_flicker_scaled_in_a_density():
    frequency = grid()
    flicker = 1e-16 / frequency
    total = 2e-22 + flicker
    assert np.array_equal(noise.with_flicker(total, flicker, 1), total)
    assert noise.with_flicker(total, flicker, 10) / PA2 == pytest.approx((2e-22 + 10 * flicker) / PA2, rel=1e-12,
                                                                          abs=0)
    assert noise.with_flicker(total, flicker, 0.1) / PA2 == pytest.approx((2e-22 + 0.1 * flicker) / PA2, rel=1e-12,
                                                                           abs=0)
    with pytest.raises(ValueError, match="exceeds"):
        noise.with_flicker(total, 2 * total, 10)
    with pytest.raises(ValueError, match="scale"):
        noise.with_flicker(total, flicker, -1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        noise.read_noise(tmp_path / "absent.data")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / noise.DATA_FILE
    path.write_text("frequency onoise_spectrum\n1e3 2e-22\n1e4 not-a-number\n")
    with pytest.raises(ValueError):
        noise.read_noise(path)


def test_ragged_file_raises(tmp_path):
    path = tmp_path / noise.DATA_FILE
    path.write_text("frequency onoise_spectrum\n1e3 2e-22\n1e4\n1e5 2e-22\n")
    with pytest.raises(ValueError):
        noise.read_noise(path)


def test_file_without_spectrum_raises(tmp_path):
    path = tmp_path / noise.DATA_FILE
    path.write_text("frequency inoise_spectrum\n1e3 2e-22\n1e4 2e-22\n")
    with pytest.raises(ValueError):
        noise.read_noise(path)


def test_log_without_current_raises(tmp_path):
    write_run(tmp_path, ["frequency", "onoise_spectrum"], [[f, 1e-22] for f in grid()])
    (tmp_path / "tail_noise.log").write_text("no current here\n")
    with pytest.raises(ValueError):
        noise.jitter_from_run(tmp_path, 19, ALPHA)
