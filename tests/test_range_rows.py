# =============================================================================
# test_range_rows.py    the held reach and the calibration count of the rows
# =============================================================================
# f_high_reach runs band 15 at the end of the reach that the logic holds, and
# calibration_clear counts the values of N that calibrate with cal_fail on
# the oscillator table. The tables are the block bench's tt table of
# tests/cases/ with its frequencies scaled.

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator, run, trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table(scale):
    data = json.loads((CASES / "oscillator_tt.json").read_text())
    found = object.__new__(oscillator.Table)
    found.freq = np.array(data["freq_hz"]) * scale
    found.vdd = data["vcal"] / oscillator.VCAL_SHARE
    return found


@pytest.mark.parametrize("vdd, millivolts", [(0.7, 228.0), (0.665, 216.6), (0.735, 239.4)])
def test_reach_is_the_share_of_vcal(vdd, millivolts):
    # 0.912 of Vcal, 10/28 of vdd: a reach at Vcal, at VD_RANGE or of the other sign is another figure
    assert oscillator.reach_vd(vdd) * 1e3 == pytest.approx(millivolts, abs=0.05)
    assert oscillator.reach_vd(vdd) < oscillator.VCAL_SHARE * vdd < oscillator.VD_RANGE


@pytest.mark.parametrize("scale, failing", [
    (1.0, []),
    # band 15 at +Vcal at 4.87 GHz, short of one N step above 4.75 GHz
    (0.75, [19]),
    # at 4.55 GHz it holds neither 19 nor 18
    (0.7, [18, 19]),
    # a faster table fails nowhere
    (1.4, []),
])
def test_calibration_failures(scale, failing):
    found = table(scale)
    assert run.calibration_failures(run.calibrated_codes(found)) == failing


def test_a_reach_short_by_one_step_fails():
    # the same codes with the reach's top lowered by one count at N = 19
    codes = run.calibrated_codes(table(1.0))
    minus, plus = codes[19]["reach"]
    target = trim.COUNT_TARGET * 19
    lowered = dict(codes)
    lowered[19] = dict(codes[19], reach=(minus, (target + trim.COUNT_TARGET) / trim.TRIM_N - 1))
    assert run.calibration_failures(lowered) == [19]
