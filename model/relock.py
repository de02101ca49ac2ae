# =============================================================================
# relock.py    relock after a step of N, event model
# =============================================================================

import math

import numpy as np

from model.event import EventLoop

F_REF = 250e6
HOLD = 10e-12
SETTLE = 3e-6
WATCH = 3e-6


def lock_vd(table, band, gain, n, f_ref=F_REF):
    """Vd at which the band's curve meets N times the reference, or None outside its reach."""
    curve = table.curve(band, gain)
    target = n * f_ref
    if not (curve[0] <= target <= curve[-1]):
        return None
    return float(np.interp(target, curve, table.vd))


def locked_loop(table, band, gain, n):
    """A loop settled in lock at N on the given codes."""
    vd = lock_vd(table, band, gain, n)
    if vd is None:
        raise ValueError(f"band {band} gain {gain} does not reach N = {n}")
    loop = EventLoop(table, F_REF)
    loop.set_codes(band, gain, n, n, en=True, pump_en=True, force=False, sel=False, cal=0)
    loop.charge = vd * loop.c_total
    loop.vic = vd
    loop.advance(SETTLE)
    if abs(loop.last_error) > 1e-12:
        raise ValueError(f"the event model did not settle at N = {n} on band {band} gain {gain}: "
                         f"{loop.last_error * 1e12:.2f} ps after {SETTLE * 1e6:g} us")
    return loop


def relock_time(table, band, gain, n_from, n_to):
    """Time from the step of N (on a falling reference edge) to a phase error held under HOLD."""
    loop = locked_loop(table, band, gain, n_from)
    t_step = loop.next_reference() - 0.5 / F_REF
    loop.advance(t_step)
    loop.set_codes(band, gain, n_to, n_to, en=True, pump_en=True, force=False, sel=False, cal=0)

    errors = []
    stop = t_step + WATCH
    while loop.t < stop:
        loop.advance(loop.next_reference() + 0.5 / F_REF)
        errors.append((loop.t, loop.last_error))
    late = [t for t, error in errors if abs(error) >= HOLD]
    if not late:
        return 0.0
    if late[-1] > stop - 0.5e-6:
        return math.inf
    return late[-1] + 1 / F_REF - t_step
