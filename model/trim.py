# =============================================================================
# trim.py    band search and gain trim rules of the logic
# =============================================================================

import math
from dataclasses import dataclass, field

CYCLES       = 128
COUNT_TARGET = 128
TRIM_N       = 12
BAND_BITS    = 4
GAIN_BITS    = 3
REACH_MARGIN = 2
PLUS, MINUS  = 1, -1


@dataclass
class BandResult:
    band: int
    trials: list = field(default_factory=list)


@dataclass
class GainResult:
    gain: int
    reach: tuple
    trials: list = field(default_factory=list)


def ideal_count(freq_hz, n, f_ref=250e6, cycles=CYCLES):
    """Divided edges in a window of cycles reference periods, rounded down."""
    if not (freq_hz >= 0 and n > 0 and f_ref > 0):
        raise ValueError(f"bad frequency {freq_hz}, n {n} or reference {f_ref}")
    return int(math.floor(cycles * freq_hz / (n * f_ref) + 1e-9))


# =============================================================================
# Band search
# =============================================================================

def band_search(count_at, n, gain):
    """Successive approximation at Vd = 0, then the band above, keeping the nearer.

    count_at(band, gain, cal, n) gives the 128-cycle count. A trial bit stays
    while its count is under 128. A tie goes to the lower band.
    """
    trials = []

    def measure(band):
        count = count_at(band, gain, 0, n)
        trials.append((band, gain, 0, n, count))
        return count

    result, kept = 0, False
    count_low = count_high = None
    for bit in reversed(range(BAND_BITS)):
        trial = result | (1 << bit)
        count = measure(trial)
        if count < COUNT_TARGET:
            result, kept, count_low = trial, True, count
        else:
            count_high = count

    if not kept:
        count_low = measure(0)
    elif result == (1 << BAND_BITS) - 1:
        return BandResult(result, trials)
    else:
        count_high = measure(result + 1)

    if abs(count_high - COUNT_TARGET) < abs(COUNT_TARGET - count_low):
        return BandResult(result + 1, trials)
    return BandResult(result, trials)


# =============================================================================
# Gain trim
# =============================================================================

def gain_trim(count_at, band, target):
    """Successive approximation on the count difference between plus and minus Vcal.

    The divider is at 12. A trial bit stays while the difference is under the
    target. The counts of the final code are its reach; code 0, when no bit
    stays, takes one more pair because the search never measured it.
    """
    trials = []

    def measure(gain):
        plus = count_at(band, gain, PLUS, TRIM_N)
        minus = count_at(band, gain, MINUS, TRIM_N)
        trials.append((band, gain, PLUS, TRIM_N, plus))
        trials.append((band, gain, MINUS, TRIM_N, minus))
        return plus, minus

    result, reach = 0, None
    for bit in reversed(range(GAIN_BITS)):
        trial = result | (1 << bit)
        plus, minus = measure(trial)
        if plus - minus < target:
            result, reach = trial, (minus, plus)

    if reach is None:
        plus, minus = measure(0)
        reach = (minus, plus)
    return GainResult(result, reach, trials)


# =============================================================================
# Reach rules
# =============================================================================

def keeps_band(reach, n, margin=REACH_MARGIN):
    """A new N whose target lies inside the held reach less the margin keeps band and gain."""
    minus, plus = reach
    target = COUNT_TARGET * n
    return TRIM_N * (minus + margin) <= target <= TRIM_N * (plus - margin)


def calibration_fails(reach, n):
    """cal_fail: the target lies outside the reach less one N step at either end."""
    minus, plus = reach
    target = COUNT_TARGET * n
    return not (TRIM_N * minus + COUNT_TARGET <= target and target + COUNT_TARGET <= TRIM_N * plus)


def calibrate(count_at, n, preset_gain, target):
    band = band_search(count_at, n, preset_gain)
    gain = gain_trim(count_at, band.band, target)
    return {"band": band.band, "gain": gain.gain, "reach": gain.reach,
            "cal_fail": calibration_fails(gain.reach, n), "trials": band.trials + gain.trials}
