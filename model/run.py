#!/usr/bin/env python3
# =============================================================================
# run.py    block benches, model and closed loop of nitclk
# =============================================================================

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = 250e6
N_LOOP = 19
GAIN_PRESET = 4
DIVIDER_CHECKS = (12, 19)
VD_POINTS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
PRESET_CYCLES = 8
LOOP_CYCLES = 160
LOCK_CYCLES = 40
PHASE_STEP = 100e-12
# Transistor check: the counter is released so that its first divided edge
# follows the third reference edge by about 20 ps at tt.
CHECK_FIRST_CYCLE = 2
CHECK_STEP_CYCLE = 5
CHECK_CYCLES = 10
COUNTER_RELEASE = 5.37e-9
REF_BUFFER_DELAY = 15e-12
SETTLE_STEP = 4e-12
# cells/loop_filter.sp: C1, and C2 with half of each side's 0.2 pF
FILTER_C1 = 24e-12
FILTER_C2 = 1.1e-12


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_deck(name, tag=None, **params):
    """One run of a block deck with its parameters overridden; returns the deck's figures."""
    log = spice.run(tag or name, deck(name), params=params)
    found = spice.values(log)
    failed = spice.failed_measures(log)
    if failed:
        raise spice.SimulationError(f"{tag or name}: measure {', '.join(failed)} failed")
    return found


def ring_frequency(band, gain, vd, tag):
    figures = run_deck("vco", tag, band=band, gain=gain, vd=vd)
    if "freq" not in figures:
        raise spice.SimulationError(f"{tag}: the vco deck printed no freq")
    return figures


def band_search(target, gain):
    """Successive approximation over the 4-bit band at vd = 0, then the neighbour above, as the logic's BAND state."""
    band, counts = 0, {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counts[trial] = ring_frequency(trial, gain, 0.0, f"band{trial:02d}")["freq"]
        if counts[trial] <= target:
            band = trial
    if band not in counts:
        counts[band] = ring_frequency(band, gain, 0.0, f"band{band:02d}")["freq"]
    if band < 15:
        above = band + 1
        if above not in counts:
            counts[above] = ring_frequency(above, gain, 0.0, f"band{above:02d}")["freq"]
        if abs(counts[above] - target) < abs(counts[band] - target):
            band = above
    return band, counts


def tuning_curve(band, gain, points=VD_POINTS):
    return [(vd, ring_frequency(band, gain, vd, f"tune_vd{vd:+.2f}")) for vd in points]


def preset_vd(curve, target):
    """Vd at which the measured curve reaches the target, by linear interpolation between points."""
    points = sorted((vd, figures["freq"]) for vd, figures in curve)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise spice.SimulationError(f"the preset band does not reach {target / 1e9:.3f} GHz over vd "
                                f"{points[0][0]} to {points[-1][0]} V ({points[0][1] / 1e9:.3f} to {points[-1][1] / 1e9:.3f} GHz)")


def slope(curve, low=-0.1, high=0.1):
    table = {round(vd, 3): figures["freq"] for vd, figures in curve}
    return (table[high] - table[low]) / (high - low)


# -----------------------------------------------------------------------------
# Closed loop on transistors
# -----------------------------------------------------------------------------

def reference_edge(cycle, step_cycle):
    """Rising reference edge of a cycle at the source, as the loop decks make it."""
    return cycle / F_REF + 1 / (4 * F_REF) + (PHASE_STEP if cycle >= step_cycle else 0.0)


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not found:
        raise spice.SimulationError("the log gives no analysis time")
    return float(found[-1])


def run_loop_deck(name, data, params, minutes):
    """Run one loop deck and return its waveforms and its CPU time."""
    _, _, folder = spice.environment()
    log = spice.run(name, deck(name), params=params, timeout_minutes=minutes)
    return measure.read_wrdata(folder / data), cpu_seconds(log)


def run_check(band, gain, vd0):
    """Ten reference cycles on transistors alone, started in lock, with the phase step at CHECK_STEP_CYCLE."""
    period = 1 / F_REF
    params = {"nval": N_LOOP, "band": band, "gain": gain, "vd0": f"{vd0:.5f}",
              "t_step": f"{PHASE_STEP * 1e12:.1f}p",
              "t_switch": f"{CHECK_STEP_CYCLE * period * 1e9:.4f}n",
              "t_pump": f"{(CHECK_FIRST_CYCLE + 0.5) * period * 1e9:.4f}n",
              "t_release": f"{COUNTER_RELEASE * 1e9:.4f}n"}
    return run_loop_deck("loop", "loop.data", params, 30)


def check_figures(waves, vdd):
    """Count, sign of the correction, power and divider latency of the transistor run."""
    period = 1 / F_REF
    t = waves["time"]
    ref = measure.crossings(t, waves["v(xip.ref_sq)"], vdd / 2, "rise")
    div = measure.crossings(t, waves["v(xip.div)"], vdd / 2, "rise")
    ring = measure.crossings(t, waves["v(xip.ring_p1)"] - waves["v(xip.ring_n1)"], 0.0, "rise")
    first = reference_edge(CHECK_FIRST_CYCLE, CHECK_STEP_CYCLE) - period / 2
    last = reference_edge(CHECK_FIRST_CYCLE + CHECK_CYCLES - 1, CHECK_STEP_CYCLE) + period / 2
    ref = ref[(ref > first) & (ref < last)]
    div = div[(div > first - period / 2) & (div < last + period / 2)]
    errors = measure.phase_errors(ref, div, period)
    counts = [int(np.count_nonzero((ring > a) & (ring <= b))) for a, b in zip(div, div[1:])]
    count_errors = sum(count != N_LOOP for count in counts)
    if len(counts) < CHECK_CYCLES - 1:
        raise spice.SimulationError(f"the transistor run gave {len(div)} divided edges, fewer than its {CHECK_CYCLES} cycles")
    # Over the cycle of the step, the pump's net charge into the filter must
    # have the sign of that cycle's error (late divided edge: up). Vd alone
    # still relaxes from the last pulse through R into C1, so the charge on
    # C1, C2 and half the two 0.2 pF common-mode capacitors is summed.
    step = CHECK_STEP_CYCLE - CHECK_FIRST_CYCLE
    vd = waves["v(xip.lfp)"] - waves["v(xip.lfn)"]
    charge = FILTER_C1 * (waves["v(xip.xlf.zero)"] - waves["v(xip.lfn)"]) + FILTER_C2 * vd
    before, after = (np.interp(reference_edge(cycle, CHECK_STEP_CYCLE) - 0.3e-9, t, charge)
                     for cycle in (CHECK_STEP_CYCLE, CHECK_STEP_CYCLE + 1))
    sign = 1.0 if np.sign(after - before) == np.sign(errors[step]) else -1.0
    latencies = [edge - ring[ring < edge][-1] for edge in div]
    in_lock = (reference_edge(CHECK_FIRST_CYCLE + 1, CHECK_STEP_CYCLE), reference_edge(CHECK_STEP_CYCLE, CHECK_STEP_CYCLE) - 0.5e-9)
    figures = {
        "count_errors": count_errors,
        "correction_sign": sign,
        "check_step_error_ps": errors[step] * 1e12,
        "check_step_jump_ps": (errors[step] - errors[step - 1]) * 1e12,
        "check_end_error_ps": errors[-1] * 1e12,
        "check_step_charge_fc": (after - before) * 1e15,
        "power_mw": measure.average_power(t, waves["i(vip)"], vdd, *in_lock) * 1e3,
        "f_lock_ghz": measure.differential_frequency(t, waves["v(xip.ring_p1)"], waves["v(xip.ring_n1)"], *in_lock) / 1e9,
    }
    return figures, float(np.median(latencies)), errors


def run_settle(f0, kvco, vd0, latency):
    """The settling run: behavioural oscillator and divider fitted at this corner, transistor detector, pump and filter."""
    period = 1 / F_REF
    # The behavioural divider's first edge follows the oscillator's first rising
    # crossing, three quarters of a cycle after t = 0.
    first_div = 0.75 / f0 + latency
    # Trapezoidal steps of h slow an undamped oscillator by (2 pi f h)^2 / 12,
    # so the model is set that much faster to run at the fitted frequency.
    slow = (2 * np.pi * f0 * SETTLE_STEP) ** 2 / 12
    params = {"nval": N_LOOP, "f0": f"{f0 * (1 + slow):.6e}", "kvco": f"{kvco * (1 + slow):.6e}", "vd0": f"{vd0:.5f}",
              "latency": f"{latency * 1e12:.2f}p", "t_first": f"{(first_div - REF_BUFFER_DELAY) * 1e12:.2f}p",
              "t_step": f"{PHASE_STEP * 1e12:.1f}p",
              "t_switch": f"{(first_div + (PRESET_CYCLES - 0.5) * period) * 1e9:.4f}n",
              "t_pump": f"{(first_div + (PRESET_CYCLES - 0.5) * period) * 1e9:.4f}n"}
    return run_loop_deck("loop_settle", "settle.data", params, 40)


def settle_figures(waves, vdd):
    period = 1 / F_REF
    t = waves["time"]
    ref = measure.crossings(t, waves["v(ref_sq)"], vdd / 2, "rise")
    div = measure.crossings(t, waves["v(div)"], vdd / 2, "rise")
    ref = ref[ref > ref[PRESET_CYCLES] - period / 2]
    div = div[div > ref[0] - period / 2]
    ref = ref[ref < div[-1] + period / 2]
    errors = measure.phase_errors(ref, div, period)
    stop = t[-1]
    settled = stop - LOCK_CYCLES * period
    figures = {
        "lock_error_ps": measure.lock_error(errors, LOCK_CYCLES) * 1e12,
        "spur_dbc": measure.sideband_dbc(t, waves["v(outp)"], waves["v(outn)"], N_LOOP * F_REF, F_REF, settled, stop),
        "settle_step_error_ps": errors[0] * 1e12,
        "settle_peak_error_ps": measure.worst(errors[1:]) * 1e12,
    }
    return figures, errors


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_name():
    return f"{os.environ.get('SIGNOFF_CORNER', 'unknown')} {time.strftime('%Y-%m-%d', time.gmtime())}"


def blocks():
    target = N_LOOP * F_REF
    band, _ = band_search(target, GAIN_PRESET)
    curve = tuning_curve(band, GAIN_PRESET)
    pump = run_deck("charge_pump", pump=N_LOOP)
    pfd = run_deck("pfd")
    divider = {n: run_deck("divider", f"divider_n{n}", nval=n, fin=f"{n * F_REF:.6e}")["ratio"] for n in DIVIDER_CHECKS}
    figures = {"preset_band": band}
    for vd, point in curve:
        figures[f"f_vd{round(vd * 1000):+04d}mv_ghz".replace("+", "p").replace("-", "m")] = point["freq"] / 1e9
    figures |= {
        "kvco_preset_ghz_v": slope(curve) / 1e9,
        "icp_up_ua": pump["icp_ua"],
        "icp_dn_ua": pump["icp_dn_ua"],
        "pfd_reset_ps": pfd["reset_ps"],
    }
    for n, ratio in divider.items():
        figures[f"divider_ratio_n{n}"] = ratio
    # four divided periods are averaged, so one miscounted cycle moves the ratio by a quarter
    figures["divider_miscounts"] = sum(abs(ratio - n) > 0.1 for n, ratio in divider.items())
    _, _, folder = spice.environment()
    (folder / "blocks_result.json").write_text(json.dumps({
        "run": f"bench blocks, corner {run_name()}", "corner": os.environ.get("SIGNOFF_CORNER"),
        "band": band, "gain": GAIN_PRESET, "target_hz": target,
        "curve": [(vd, point["freq"]) for vd, point in curve], "figures": figures}, indent=1))
    return figures


def loop():
    """Two runs in place of one closed loop on transistors, which takes over 30 minutes a corner."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = N_LOOP * F_REF
    band, _ = band_search(target, GAIN_PRESET)
    curve = tuning_curve(band, GAIN_PRESET, points=(-0.1, 0.0, 0.1))
    vd0 = preset_vd(curve, target)
    f0 = dict((round(vd, 3), point["freq"]) for vd, point in curve)[0.0]
    kvco = slope(curve)

    check_waves, check_cpu = run_check(band, GAIN_PRESET, vd0)
    check, latency, check_errors = check_figures(check_waves, vdd)
    # The settling run stands for the transistor loop only where the
    # transistors count right and correct with the right sign.
    if check["count_errors"] or check["correction_sign"] < 0:
        print_figures(check)
        raise spice.SimulationError(f"the transistor run miscounted {check['count_errors']} periods "
                                    f"or corrected with the wrong sign ({check['correction_sign']:+g})")
    settle_waves, settle_cpu = run_settle(f0, kvco, vd0, latency)
    settle, errors = settle_figures(settle_waves, vdd)

    figures = settle | check | {
        "preset_band": band, "vd0_mv": vd0 * 1e3, "fit_f0_ghz": f0 / 1e9, "fit_kvco_ghz_v": kvco / 1e9,
        "fit_latency_ps": latency * 1e12,
        "check_cpu_s": check_cpu, "settle_cpu_s": settle_cpu}
    _, _, folder = spice.environment()
    (folder / "loop_result.json").write_text(json.dumps({
        "run": f"bench loop, corner {run_name()}", "corner": os.environ.get("SIGNOFF_CORNER"),
        "band": band, "gain": GAIN_PRESET, "n": N_LOOP, "target_hz": target,
        "curve": [(vd, point["freq"]) for vd, point in curve],
        "first_cycle": PRESET_CYCLES, "phase_errors": list(map(float, errors)),
        "check_errors": list(map(float, check_errors)), "figures": figures}, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="nitclk benches")
    parser.add_argument("--loop", action="store_true", help="go on to the closed loop on transistors")
    parser.add_argument("--deck", help="run one block deck of benches/ and print its figures")
    args = parser.parse_args()
    try:
        if args.deck:
            log = spice.run(Path(args.deck).stem, Path(args.deck).read_text())
            print_figures(spice.values(log))
        elif args.loop:
            print_figures(loop())
        else:
            print_figures(blocks())
        return 0
    except (spice.SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
