# =============================================================================
# test_trim.py    known-answer tests of the calibration rules
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import trim  # noqa: E402
from model.event import OscillatorTable  # noqa: E402

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "oscillator_synthetic.json"


def band_counts(counts):
    return lambda band, gain, cal, n: counts[band]


def gain_counts(differences, middle=200):
    def count_at(band, gain, cal, n):
        low = middle - differences[gain] // 2
        return low + differences[gain] if cal > 0 else low
    return count_at


# =============================================================================
# Band search
# =============================================================================

@pytest.mark.parametrize("offset, expected", [(100, 6), (101, 5)])
def test_band_search_keeps_the_nearer_band(offset, expected):
    # 100 + 5b: 125 and 130 pick band 6; 101 + 5b: 126 and 131 pick band 5
    counts = [offset + 5 * band for band in range(16)]
    result = trim.band_search(band_counts(counts), 19, 4)
    assert result.band == expected
    assert [trial[0] for trial in result.trials] == [8, 4, 6, 5, 6]


def test_band_search_tie_goes_to_the_lower_band():
    counts = [100 + 4 * band for band in range(16)]
    assert trim.band_search(band_counts(counts), 19, 4).band == 7


def test_band_search_at_band_zero_measures_it():
    counts = [130 + band for band in range(16)]
    result = trim.band_search(band_counts(counts), 12, 4)
    assert result.band == 0
    assert [trial[0] for trial in result.trials] == [8, 4, 2, 1, 0]


def test_band_search_at_band_fifteen_skips_the_neighbour():
    counts = [60 + band for band in range(16)]
    result = trim.band_search(band_counts(counts), 19, 4)
    assert result.band == 15
    assert [trial[0] for trial in result.trials] == [8, 12, 14, 15]


def test_band_search_passes_gain_and_divider():
    asked = []

    def count_at(band, gain, cal, n):
        asked.append((gain, cal, n))
        return 128 + band - 9

    trim.band_search(count_at, 17, 3)
    assert set(asked) == {(3, 0, 17)}


# =============================================================================
# Gain trim
# =============================================================================

@pytest.mark.parametrize("target, expected", [(40, 3), (42, 3), (43, 4), (30, 0), (60, 7)])
def test_gain_trim_takes_the_highest_code_under_target(target, expected):
    differences = [30 + 3 * code for code in range(8)]
    result = trim.gain_trim(gain_counts(differences), 9, target)
    assert result.gain == expected
    minus, plus = result.reach
    assert plus - minus == differences[expected]


def test_gain_trim_measures_code_zero_when_no_bit_stays():
    differences = [50 + code for code in range(8)]
    result = trim.gain_trim(gain_counts(differences), 9, 46)
    assert result.gain == 0
    assert [(trial[1], trial[2]) for trial in result.trials] == [
        (4, 1), (4, -1), (2, 1), (2, -1), (1, 1), (1, -1), (0, 1), (0, -1)]
    assert all(trial[3] == 12 for trial in result.trials)


def test_gain_trim_at_code_seven_uses_six_counts():
    differences = [20 + code for code in range(8)]
    result = trim.gain_trim(gain_counts(differences), 9, 46)
    assert result.gain == 7
    assert len(result.trials) == 6


# =============================================================================
# Reach rules
# =============================================================================

def test_held_reach_with_margin():
    reach = (180, 225)
    assert trim.keeps_band(reach, 19)
    assert trim.keeps_band(reach, 18)
    assert not trim.keeps_band(reach, 17)
    assert not trim.keeps_band((180, 204), 19)
    assert trim.keeps_band((180, 205), 19)


def test_calibration_fails_one_step_inside_the_reach():
    assert not trim.calibration_fails((180, 225), 19)
    assert trim.calibration_fails((180, 213), 19)
    assert not trim.calibration_fails((180, 214), 19)
    assert trim.calibration_fails((200, 260), 19)
    assert not trim.calibration_fails((192, 260), 19)


def test_ideal_count():
    assert trim.ideal_count(4.75e9, 19) == 128
    assert trim.ideal_count(4.7499e9, 19) == 127
    assert trim.ideal_count(3.0e9, 12) == 128
    with pytest.raises(ValueError):
        trim.ideal_count(-1.0, 19)


def test_synthetic_table_calibrates_on_the_preset_band():
    table = OscillatorTable.load(SYNTHETIC)

    def count_at(band, gain, cal, n):
        return trim.ideal_count(table.freq(band, gain, cal * table.vcal), n)

    result = trim.calibrate(count_at, 19, 4, 46)
    assert (result["band"], result["gain"]) == (9, 3)
    assert not result["cal_fail"]
    assert trim.keeps_band(result["reach"], 17)
    assert not trim.keeps_band(result["reach"], 16)
