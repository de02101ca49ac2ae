# =============================================================================
# measure.py    waveform measurements on ngspice wrdata output
# =============================================================================

from pathlib import Path

import numpy as np

# A clean carrier reads this floor instead of -inf.
FLOOR_DBC = -150.0

# 4-term Blackman-Harris, highest sidelobe -92 dB, main lobe 4 bins each side
HARRIS    = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4

# fewest offset periods in a sideband window
MIN_PERIODS = 10

# resampling rate over the highest tone, high enough that no low harmonic folds back
OVERSAMPLE = 64


# =============================================================================
# Input
# =============================================================================

def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2:
        raise ValueError(f"{path}: header needs time and at least one vector")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    names[0] = "time"
    if len(lines) < 2:
        raise ValueError(f"{path}: header without data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time goes backwards")
    # ngspice writes a time point twice where its step collapses at a
    # breakpoint and at the end of the run; the later sample is kept.
    keep = np.append(steps > 0, True)
    table = table[keep]
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two distinct time points")
    return {name: table[:, index] for index, name in enumerate(names)}


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time does not increase")
    return t, v


# =============================================================================
# Edges and frequency
# =============================================================================

def crossings(t, v, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _trace(t, v)

    # A sample exactly on the level counts as above, so rises and falls alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = v[index], v[index + 1]
    share = (level - before) / (after - before)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start, stop):
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{max(edges.size - 1, 0)} whole cycles between {start:g} and {stop:g} s, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(t, vp, vn, start, stop):
    return frequency(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), 0.0, start, stop)


# =============================================================================
# Phase error and lock
# =============================================================================

def phase_errors(ref_edges, div_edges, period):
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise ValueError("no reference or divided-clock edges")
    if not period > 0:
        raise ValueError("period must be positive")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(div) <= 0):
        raise ValueError("edge times must increase")

    # nearest divided edge to each reference edge
    distance = div[np.newaxis, :] - ref[:, np.newaxis]
    errors = distance[np.arange(ref.size), np.argmin(np.abs(distance), axis=1)]

    missed = np.flatnonzero(np.abs(errors) >= period / 2)
    if missed.size:
        raise ValueError(f"no divided edge within half a period of reference edge {missed[0]} "
                         f"at {ref[missed[0]]:.6g} s")
    return errors


def divided_edges(t, clock, div, latency, slack=0.5e-12):
    """Divided edges moved from the time grid to the clock crossing that made them.

    A behavioural divider sees its clock cross zero only at the next time
    point, so each edge comes up to one step late. Each edge is replaced by
    the rising crossing of the clock, interpolated between time points, that
    lies one latency before it, plus that latency.
    """
    t, clock = _trace(t, clock)
    div = np.asarray(div, dtype=float)
    if not latency > 0:
        raise ValueError("latency must be positive")
    rising = crossings(t, clock, 0.0, "rise")
    longest = float(np.max(np.diff(t)))
    moved = []
    for edge in div:
        made = rising[rising <= edge - latency + slack]
        if made.size == 0 or not -slack <= edge - latency - made[-1] <= longest + slack:
            raise ValueError(f"the divided edge at {edge:.6g} s follows no rising clock crossing by its latency")
        moved.append(made[-1] + latency)
    return np.array(moved)


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or non-finite list")
    largest = np.max(np.abs(values))

    # +x and -x tie, so the positive one wins whatever the order
    return float(np.max(values[np.abs(values) == largest]))


def lock_error(errors, last):
    errors = np.asarray(errors, dtype=float).ravel()
    if last < 1 or errors.size < last:
        raise ValueError(f"{errors.size} reference cycles, lock is judged over {last}")
    return float(np.max(np.abs(errors[-last:])))


def settle_move(errors, last):
    """Move of the phase error over its last cycles, from the straight line fitted to them.

    A settled loop can still alternate from cycle to cycle by a step of the
    time grid, so the fitted line shows a trend that a peak-to-peak would hide.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if last < 3 or errors.size < last:
        raise ValueError(f"{errors.size} reference cycles, the move is read over {last}, at least 3")
    if not np.all(np.isfinite(errors[-last:])):
        raise ValueError("non-finite phase error")
    slope = np.polyfit(np.arange(last), errors[-last:], 1)[0]
    return float(slope * (last - 1))


# =============================================================================
# Reference spur
# =============================================================================

def _harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(HARRIS))


def _whole_periods(t, offset_hz, start, stop):
    """Whole offset periods that fit between start and stop, and their length; the window ends at stop."""
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the trace")
    periods = int(np.floor((stop - start) * offset_hz + 1e-9))
    if periods < MIN_PERIODS:
        raise ValueError(f"window holds {periods} offset periods, need {MIN_PERIODS}")
    return periods, periods / offset_hz


def sideband_dbc(t, vp, vn, carrier_hz, offset_hz, start, stop):
    """Larger sideband at carrier_hz +/- offset_hz relative to the carrier, in dBc.

    The window ends at stop and holds a whole number of offset periods, so every
    tone of a locked loop falls on a bin. Each tone is the power summed over the
    Blackman-Harris main lobe around its bin, which makes the result independent
    of scalloping. An on-bin clean carrier reads FLOOR_DBC. Off-bin leakage sets
    a floor of -90 dBc at 10 offset periods and -114 dBc at 40. Linear resampling
    of time steps up to 2 ps that repeat every reference cycle adds a false spur
    near -105 dBc at 4.75 GHz (-125 dBc at 1 ps).
    """
    t, v = _trace(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float))
    if not 0 < offset_hz < carrier_hz:
        raise ValueError("need 0 < offset_hz < carrier_hz")
    periods, length = _whole_periods(t, offset_hz, start, stop)
    count = 1 << int(np.ceil(np.log2(OVERSAMPLE * (carrier_hz + offset_hz) * length)))
    grid = stop - length + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)
    samples -= samples.mean()

    # tone powers
    power = np.abs(np.fft.rfft(samples * _harris(count))) ** 2
    nominal = int(round(carrier_hz * length))
    reach = max(periods // 4, 1)
    carrier = nominal - reach + int(np.argmax(power[nominal - reach:nominal + reach + 1]))

    def tone(center):
        return power[center - LOBE_BINS:center + LOBE_BINS + 1].sum()

    if carrier - periods - LOBE_BINS < 0 or carrier + periods + LOBE_BINS >= power.size:
        raise ValueError("a sideband lies outside the spectrum")
    level = tone(carrier)
    if level <= 0:
        raise ValueError("no carrier in the window")
    ratio = max(tone(carrier - periods), tone(carrier + periods)) / level
    return max(10 * np.log10(ratio), FLOOR_DBC) if ratio > 0 else FLOOR_DBC


def fm_sideband_dbc(t, vd, gain_hz_v, pole_hz, offset_hz, start, stop):
    """Reference sideband of an oscillator that the control voltage vd moves
    through a one-pole filter at pole_hz and a gain of gain_hz_v, in dBc.

    Narrowband FM: the tone of vd at offset_hz, a peak amplitude A, moves the
    frequency by A |H| gain_hz_v with H = 1 / (1 + j offset_hz / pole_hz), so the
    modulation index is beta = A |H| gain_hz_v / offset_hz and each sideband is
    beta / 2 of the carrier. The window ends at stop and holds whole offset
    periods; a straight line through the window is removed first, so that the
    settling drift does not leak into the tone.
    """
    t, v = _trace(t, vd)
    if not (offset_hz > 0 and pole_hz > 0 and gain_hz_v > 0):
        raise ValueError("need a positive offset, pole and gain")
    periods, length = _whole_periods(t, offset_hz, start, stop)
    count = 1 << 16
    grid = stop - length + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)
    samples -= np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0])
    amplitude = 2 * np.abs(np.fft.rfft(samples)[periods]) / count
    beta = amplitude * gain_hz_v / abs(1 + 1j * offset_hz / pole_hz) / offset_hz
    return max(20 * np.log10(beta / 2), FLOOR_DBC) if beta > 0 else FLOOR_DBC


# =============================================================================
# Supply power
# =============================================================================

def average_power(t, current, volts, start, stop):
    t, current = _trace(t, current)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    if not stop > start:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the trace")

    # ngspice gives a supplying source a negative current
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    power = -np.interp(times, t, current) * np.interp(times, t, volts)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times))
    return float(energy / (stop - start))
