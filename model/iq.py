# =============================================================================
# iq.py    phase spacing between the I and Q outputs
# =============================================================================

import numpy as np

from model.measure import _trace, crossings, worst

QUADRATURE_DEG = 90.0

# largest (longest - shortest) / mean of the periods in the window
PERIOD_SPREAD = 0.05


def _edges(t, v, name):
    try:
        t, v = _trace(t, v)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from error
    rises = crossings(t, v, 0.0, "rise")
    if rises.size == 0:
        raise ValueError(f"{name} never rises through zero")
    return rises, crossings(t, v, 0.0, "fall")


def _duty(rises, falls):
    # a fall lies between every two rises, as crossings() alternates them
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return high / np.diff(rises)


def spacing(t, i_diff, q_diff, start, cycles=20, spread=PERIOD_SPREAD):
    """Spacing of every rising crossing of Q after the one of I before it,
    in degrees of that I period, over the whole I periods from start on.

    A Q that leads I reads near 270 degrees and is never folded back to 90,
    so a swapped pair gives an error near 180 degrees and a sign of -1.
    """
    i_rises, i_falls = _edges(t, i_diff, "I")
    q_rises, q_falls = _edges(t, q_diff, "Q")

    # one Q rise in every I period
    rises = i_rises[i_rises >= start]
    paired = np.searchsorted(q_rises, rises)
    per_period = np.diff(paired)
    wrong = np.flatnonzero(per_period != 1)
    if wrong.size:
        first = wrong[0]
        raise ValueError(f"{per_period[first]} Q rises in the I period from {rises[first]:.6g} s, need 1")

    # The Q rise after the last I rise can lie beyond the end of the trace.
    # That period is dropped, because Q's own last period would be cut short.
    if rises.size and paired[-1] == q_rises.size:
        rises, paired = rises[:-1], paired[:-1]
    count = rises.size - 1
    if count < cycles:
        raise ValueError(f"{max(count, 0)} whole I periods with a Q rise after {start:g} s, need {cycles}")

    # periods
    q_paired = q_rises[paired]
    periods = np.diff(rises)
    for name, edges in (("I", rises), ("Q", q_paired)):
        lengths = np.diff(edges)
        if np.ptp(lengths) > spread * np.mean(lengths):
            raise ValueError(f"{name} periods spread from {np.min(lengths) / 1e-12:.2f} to "
                             f"{np.max(lengths) / 1e-12:.2f} ps, more than {spread:.0%}")

    # spacing and duty cycle
    spacing_deg = 360.0 * (q_paired[:-1] - rises[:-1]) / periods
    mean_deg = float(np.mean(spacing_deg))
    duty_i = _duty(rises, i_falls)
    duty_q = _duty(q_paired, q_falls)

    return {
        "spacing_deg":  spacing_deg,
        "error_deg":    float(np.max(np.abs(spacing_deg - QUADRATURE_DEG))),
        "mean_deg":     mean_deg,
        "sign":         1 if 0.0 < mean_deg < 180.0 else -1,
        "duty_i":       float(np.mean(duty_i)),
        "duty_q":       float(np.mean(duty_q)),
        "duty_i_worst": 0.5 + worst(duty_i - 0.5),
        "duty_q_worst": 0.5 + worst(duty_q - 0.5),
        "frequency_hz": count / (rises[-1] - rises[0]),
        "cycles":       count,
    }
