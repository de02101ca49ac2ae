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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = 250e6
N_LOOP = 19
GAIN_PRESET = 4
VD_POINTS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
PRESET_CYCLES = 8
LOOP_CYCLES = 160
LOCK_CYCLES = 40
PHASE_STEP = 100e-12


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

def reference_pwl(cycles, step_cycle, step, edge=30e-12):
    """250 MHz with 30 ps edges, every edge late by `step` from cycle `step_cycle` on."""
    period = 1 / F_REF
    points = [(0.0, 0)]
    for cycle in range(cycles + 1):
        shift = step if cycle >= step_cycle else 0.0
        rise = cycle * period + period / 4 + shift
        fall = rise + period / 2
        points += [(rise, 0), (rise + edge, 1), (fall, 1), (fall + edge, 0)]
    return " ".join(f"{t * 1e12:.3f}p {'{vdd}' if high else '0'}" for t, high in points)


def reference_edge(cycle):
    return cycle / F_REF + 1 / (4 * F_REF) + (PHASE_STEP if cycle >= PRESET_CYCLES else 0.0)


def run_loop(band, gain, vd0):
    _, _, folder = spice.environment()
    period = 1 / F_REF
    (folder / "loop_reference.inc").write_text(
        "* written by model/run.py\n"
        f"Vref ref_src 0 pwl({reference_pwl(LOOP_CYCLES, PRESET_CYCLES, PHASE_STEP)})\n")
    params = {"nval": N_LOOP, "band": band, "gain": gain, "vd0": f"{vd0:.5f}",
              "t_pump": f"{(PRESET_CYCLES - 0.5) * period * 1e9 + 1:.4f}n"}
    log = spice.run("loop", deck("loop"), params=params, timeout_minutes=60)
    return measure.read_wrdata(folder / "loop.data"), cpu_seconds(log)


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not found:
        raise spice.SimulationError("the log gives no analysis time")
    return float(found[-1])


def loop_figures(waves, vdd):
    period = 1 / F_REF
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(xip.ref_sq)"], vdd / 2, "rise")
    div_edges = measure.crossings(t, waves["v(xip.div)"], vdd / 2, "rise")
    start = reference_edge(PRESET_CYCLES) - period / 2
    ref_edges = ref_edges[ref_edges > start]
    div_edges = div_edges[div_edges > start - period / 2]
    errors = measure.phase_errors(ref_edges, div_edges, period)
    stop = LOOP_CYCLES * period
    settled = stop - LOCK_CYCLES * period
    clkp, clkn = waves["v(clkp)"], waves["v(clkn)"]
    current = waves[[name for name in waves if name.startswith("i(vip") or name.startswith("vip#")][0]]
    figures = {
        "lock_error_ps": measure.lock_error(errors, LOCK_CYCLES) * 1e12,
        "power_mw": measure.average_power(t, current, vdd, settled, stop) * 1e3,
        "spur_dbc": measure.sideband_dbc(t, clkp, clkn, N_LOOP * F_REF, F_REF, settled, stop),
        "f_preset_ghz": measure.differential_frequency(t, clkp, clkn, start - 4 * period, start) / 1e9,
        "f_settled_ghz": measure.differential_frequency(t, clkp, clkn, settled, stop) / 1e9,
        "phase_error_first_ps": errors[0] * 1e12,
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
    figures = {"preset_band": band}
    for vd, point in curve:
        figures[f"f_vd{round(vd * 1000):+04d}mv_ghz".replace("+", "p").replace("-", "m")] = point["freq"] / 1e9
    figures |= {
        "kvco_preset_ghz_v": slope(curve) / 1e9,
        "icp_up_ua": pump["icp_ua"],
        "icp_dn_ua": pump["icp_dn_ua"],
        "pfd_reset_ps": pfd["reset_ps"],
    }
    return figures


def loop():
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = N_LOOP * F_REF
    band, _ = band_search(target, GAIN_PRESET)
    curve = tuning_curve(band, GAIN_PRESET, points=(-0.1, 0.0, 0.1))
    vd0 = preset_vd(curve, target)
    waves, cpu = run_loop(band, GAIN_PRESET, vd0)
    figures, errors = loop_figures(waves, vdd)
    figures |= {"preset_band": band, "vd0_mv": vd0 * 1e3,
                "loop_cpu_s": cpu, "loop_cpu_s_per_cycle": cpu / LOOP_CYCLES}
    _, _, folder = spice.environment()
    (folder / "loop_result.json").write_text(json.dumps({
        "run": f"make loop, corner {run_name()}", "corner": os.environ.get("SIGNOFF_CORNER"),
        "band": band, "gain": GAIN_PRESET, "n": N_LOOP, "target_hz": target,
        "curve": [(vd, point["freq"]) for vd, point in curve],
        "first_cycle": PRESET_CYCLES, "phase_errors": list(map(float, errors)),
        "figures": figures}, indent=1))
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
