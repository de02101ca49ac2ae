#!/usr/bin/env python3
# =============================================================================
# power_up.py    bias and ring settling from a vdd ramp
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice  # noqa: E402

# RESET starts when vdd reaches 95% and lasts 64 reference cycles, after
# which BAND starts counting.
RESET_S         = 256e-9
RELEASE_S       = 64e-9
EDGE_SLACK_S    = 0.1e-9
TOLERANCE       = 0.01

# A window of 16 cycles resolves 1% with interpolated crossings at the 5 ps
# step to about 0.02%, and spans under 4 ns at every corner once settled.
WINDOW_CYCLES   = 16

# The reference run's kick ends at 1 ns, and its cycles are counted from 3 ns.
REFERENCE_START = 3e-9
SETTLED_SPAN_S  = 4e-9
SWING_MIN_V     = 0.05
SWING_MAX_V     = 0.6


# =============================================================================
# Measures
# =============================================================================

def vector(wave, name):
    if name not in wave:
        raise ValueError(f"the waveform has no {name}")
    return np.asarray(wave[name], dtype=float)


def first_crossing(t, v, level, edge, after=0.0):
    found = measure.crossings(t, v, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {edge} through {level:.4g}")
    return found[0]


def settled_swing(t, diff):
    """Peak-to-peak differential swing over the last 4 ns; a dead or unregulated ring raises."""
    last = t >= t[-1] - SETTLED_SPAN_S
    swing = np.ptp(diff[last])
    if swing < SWING_MIN_V:
        raise ValueError(f"settled swing {swing * 1e3:.1f} mV, below {SWING_MIN_V * 1e3:.0f} mV: the ring did not start")
    # The replica holds the swing near 0.37 V pp, so a larger one is not regulated.
    if swing > SWING_MAX_V:
        raise ValueError(f"settled swing {swing * 1e3:.1f} mV, above {SWING_MAX_V * 1e3:.0f} mV: "
                         "the replica bias is not regulating")
    return swing


def window_frequencies(edges, cycles=WINDOW_CYCLES):
    """Frequency over every run of `cycles` whole cycles, with the time of each window's last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size <= cycles:
        raise ValueError(f"{max(edges.size - 1, 0)} whole cycles, a window needs {cycles}")
    spans = edges[cycles:] - edges[:-cycles]
    if np.any(spans <= 0):
        raise ValueError("ring edges do not increase")
    return edges[cycles:], cycles / spans


def time_mean(t, v, start, stop):
    """Time average of v over start to stop, linear between samples."""
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the span {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start)


def stays_within(t, v, final, start, tolerance=TOLERANCE):
    """Time from which v stays within tolerance of final, from start on, or None if it ends outside.

    The entry is interpolated between the last sample outside and the next
    one. A trace inside from start on enters at start.
    """
    keep = t >= start
    t, v = t[keep], v[keep]
    outside = np.abs(v - final) > tolerance * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return start
    index = np.flatnonzero(outside)[-1]
    bound = final + np.sign(v[index] - final) * tolerance * abs(final)
    share = (bound - v[index]) / (v[index + 1] - v[index])
    return t[index] + min(max(share, 0.0), 1.0) * (t[index + 1] - t[index])


def frequency_stays_within(ends, frequencies, final, tolerance=TOLERANCE):
    """Last edge of the last window outside tolerance, or the first window's if none is; None if the last is outside."""
    outside = np.abs(frequencies - final) > tolerance * final
    if outside[-1]:
        return None
    if not outside.any():
        return ends[0]
    return ends[np.flatnonzero(outside)[-1]]


# =============================================================================
# Figures
# =============================================================================

def reference_figures(wave):
    """The ring's frequency and swing in the run from the released operating point."""
    t = vector(wave, "time")
    diff = vector(wave, "v(p2)") - vector(wave, "v(n2)")
    swing = settled_swing(t, diff)
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= REFERENCE_START]
    if edges.size <= WINDOW_CYCLES:
        raise ValueError(f"the reference run has {max(edges.size - 1, 0)} whole cycles after "
                         f"{REFERENCE_START * 1e9:g} ns, fewer than {WINDOW_CYCLES}")
    return {"freq": (edges.size - 1) / (edges[-1] - edges[0]), "swing": swing}


def power_up_figures(wave, reference, vbn_final):
    """Errors at the start of BAND, the settling times after t95 and the settled swing.

    wave is the power-up run, reference the figures of the released run and
    vbn_final the released operating point's vbn.
    """
    if not np.isfinite(vbn_final) or vbn_final <= 0:
        raise ValueError(f"the released operating point gave vbn = {vbn_final}")
    freq_final = reference["freq"]
    t = vector(wave, "time")
    vdd = vector(wave, "v(vdd)")
    vbn = vector(wave, "v(vbn)")
    diff = vector(wave, "v(p2)") - vector(wave, "v(n2)")

    # sequence edges
    t95 = first_crossing(t, vdd, 0.95 * vdd[-1], "rise")
    release = first_crossing(t, vector(wave, "v(ring_rst)"), vdd[-1] / 2, "fall")
    band = t95 + RESET_S
    bias_release = first_crossing(t, vector(wave, "v(bias_rst)"), vdd[-1] / 2, "fall")
    if abs(release - t95 - RELEASE_S) > EDGE_SLACK_S:
        raise ValueError(f"ring_rst falls {(release - t95) * 1e9:.2f} ns after t95, not {RELEASE_S * 1e9:g} ns")
    if abs(bias_release - band) > EDGE_SLACK_S:
        raise ValueError(f"bias_rst falls {(bias_release - t95) * 1e9:.2f} ns after t95, not {RESET_S * 1e9:g} ns")
    if t[-1] <= band:
        raise ValueError("the run ends before BAND")
    swing = settled_swing(t, diff)

    # start of BAND over the last 16 whole cycles before it
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > release]
    before = edges[edges <= band]
    if before.size <= WINDOW_CYCLES:
        raise ValueError(f"{max(before.size - 1, 0)} whole ring cycles before BAND, fewer than {WINDOW_CYCLES}")
    window = before[-WINDOW_CYCLES - 1:]
    freq_band = WINDOW_CYCLES / (window[-1] - window[0])
    vbn_band = time_mean(t, vbn, window[0], window[-1])

    # settling after t95
    vbn_in = stays_within(t, vbn, vbn_final, t95)
    ends, frequencies = window_frequencies(edges)
    freq_in = frequency_stays_within(ends, frequencies, freq_final)
    settled = vbn_in is not None and freq_in is not None
    lines = []
    if settled:
        powerup = max(vbn_in, freq_in) - t95
    else:
        # still outside at the end: the end of the run is a lower bound
        powerup = t[-1] - t95
        lines.append(f"powerup_ns is a lower bound: {'vbn' if vbn_in is None else 'the frequency'} "
                     f"is outside 1% of its final value at the end of the run")

    figures = {
        "powerup_ns": powerup * 1e9,
        "settled_in_run": int(settled),
        "vbn_error_pct": (vbn_band / vbn_final - 1) * 100,
        "freq_error_pct": (freq_band / freq_final - 1) * 100,
        "vbn_band_v": vbn_band,
        "vbn_final_v": vbn_final,
        "freq_band_ghz": freq_band / 1e9,
        "freq_final_ghz": freq_final / 1e9,
        "freq_end_ghz": frequencies[-1] / 1e9,
        "swing_mv": swing * 1e3,
        "reference_swing_mv": reference["swing"] * 1e3,
        "t95_ns": t95 * 1e9,
        "release_ns": (release - t95) * 1e9,
        "band_ns": band * 1e9,
    }
    if vbn_in is not None:
        figures["vbn_settle_ns"] = (vbn_in - t95) * 1e9
    if freq_in is not None:
        figures["freq_settle_ns"] = (freq_in - t95) * 1e9
    return figures, lines


# =============================================================================
# Bench
# =============================================================================

def bench():
    """One run of benches/power_up.sp: the released operating point, the reference run and the power-up run."""
    # the released point swept from 27 C, then from 1 C above the corner's temperature
    t_corner = spice.corner_celsius()
    body = (spice.ROOT / "benches" / "power_up.sp").read_text()
    try:
        log = spice.run("power_up", body, params={"t_corner": t_corner}, sparse_retry=False)
        tag = "power_up"
    except spice.SimulationError as error:
        print(f"power_up: no released point swept from 27 C ({error}); the sweep from the corner follows", flush=True)
        tag = "power_up_corner"
        log = spice.run(tag, body, params={"t_corner": t_corner, "settle_from": float(t_corner) + 1})
    folder = spice.run_folder(tag)
    found = spice.values(log)
    if "vbn_final" not in found:
        raise spice.SimulationError("power_up: the released operating point printed no vbn_final")
    reference = reference_figures(measure.read_wrdata(folder / "power_up_ref.data"))
    figures, lines = power_up_figures(measure.read_wrdata(folder / "power_up.data"), reference, found["vbn_final"])
    figures["released_start"] = 0 if tag == "power_up" else 1
    lines.insert(0, f"power_up: vbn {figures['vbn_band_v']:.5f} V against {figures['vbn_final_v']:.5f} V, "
                    f"ring {figures['freq_band_ghz']:.4f} GHz against {figures['freq_final_ghz']:.4f} GHz "
                    f"at the start of BAND ({figures['band_ns']:.1f} ns)")
    return figures, lines


def main():
    spice.set_bench("power_up")
    return spice.run_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
