#!/usr/bin/env python3
# =============================================================================
# ring_noise.py    ring device noise through the impulse sensitivity
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, noise, spice  # noqa: E402

# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------
# Tail levels that bracket 3.0 to 4.75 GHz at tt (about 2.1 and 6.1 GHz), each
# with a frequency a little below the ring's there, which sets its run's
# length and step.
BRACKET             = ((0.32, 1.9e9), (0.43, 5.6e9))
SLOPE_STEP          = 0.010     # V, between the two runs of the slope
FREQUENCY_TOLERANCE = 0.005     # final run against the target

# -----------------------------------------------------------------------------
# Charge kicks
# -----------------------------------------------------------------------------
# 1 fC is about 1% of the charge swing of an output node (360 fF, 0.31 V).
KICK_CHARGE     = 1e-15
KICKS           = 24
LINEARITY_KICKS = 4
LINEARITY_LIMIT = 0.05
KICK_CENTRE     = 2e-12     # after the pulse's start
# The first crossing after a kick still carries the kick's transient, so
# each kick is read from the crossings 1.5 cycles and more after it.
RECOVERY        = 1.5
# Shift over crossing resolution below which the ISF is not trusted
MIN_RESOLVED    = 20
# Static currents whose frequency shift checks the ISF's mean
STATIC_CURRENT  = 20e-6
STATIC_LIMIT    = 0.10

# -----------------------------------------------------------------------------
# Device noise
# -----------------------------------------------------------------------------
BIAS_PHASES = 16
STAGES      = 4
GRID        = 256
# Largest move of a spectrum over its top two points (1 GHz and 794 MHz)
# at which it still counts as white there
FLAT_LIMIT  = 0.02
SWEEP       = "dec 10 1k 1g"

# Devices of one stage: the kind whose spectrum it takes, the phase shift of
# that spectrum, and its ISF as the sum of sign times a node's ISF at a shift.
# A channel current from node a to node b has the ISF h_b - h_a. The PMOS
# loads draw from vdd and the tail sinks to vss. N1 and N4, on the outn side,
# repeat N2 and N3 half a cycle later.
DEVICES = {
    "N1": ("pair", 0.5, ((+1, "tail", 0.0), (-1, "outp", 0.5))),
    "N2": ("pair", 0.0, ((+1, "tail", 0.0), (-1, "outp", 0.0))),
    "N3": ("load", 0.0, ((+1, "outp", 0.0),)),
    "N4": ("load", 0.5, ((+1, "outp", 0.5),)),
    "N5": ("tail", 0.0, ((-1, "tail", 0.0),)),
}
KINDS = ("pair", "load", "tail")
KICK_NODES = {"outp": 1, "tail": 2}

# node voltages of the reference run, by the ISF deck's wrdata columns
BIAS_COLUMNS = {"outp": "v(p1)", "outn": "v(n1)", "tail": "v(xring.x1.tail)", "inp": "v(p0)",
                "inn": "v(n0)", "vbp": "v(vbp)", "vbn": "v(vbn)"}

WAVE_FILE = "ring_isf_wave.data"
BIAS_FILE = "ring_isf_bias.data"


# =============================================================================
# Bias point
# =============================================================================

def deck(name):
    return (spice.ROOT / "benches" / f"{name}.sp").read_text()


def frequency_run(vbn, period, name, **currents):
    """Frequency and mean tail level of the free ring at a fixed vbn, with static currents i_outp and i_tail."""
    params = {"vbn": f"{vbn:.6f}", "period": f"{period:.6e}"} | {key: f"{value:.4e}" for key, value in currents.items()}
    log = spice.run(name, deck("ring_frequency"), params=params)
    found = spice.values(log)
    failed = spice.failed_measures(log)
    if failed or "freq" not in found or "tail_level" not in found:
        raise spice.SimulationError(f"{name}: no frequency at vbn = {vbn:.4f} V")
    if not found["freq"] > 0:
        raise spice.SimulationError(f"{name}: frequency {found['freq']} at vbn = {vbn:.4f} V")
    return found


def ring_bias(target_hz, tag):
    """vbn at which the free ring runs at target_hz, from a bracket, a slope and a final run."""
    ends = spice.parallel({index: (lambda vbn=vbn, guess=guess, index=index:
                                   frequency_run(vbn, 1 / guess, f"{tag}_frequency_bracket{index}"))
                           for index, (vbn, guess) in enumerate(BRACKET)})
    (low, _), (high, _) = BRACKET
    f_low, f_high = ends[0]["freq"], ends[1]["freq"]
    if not f_low < target_hz < f_high:
        raise spice.SimulationError(f"the ring runs at {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz over vbn "
                                    f"{low} to {high} V, which does not bracket {target_hz / 1e9:.3f} GHz")

    # slope near the target
    start = low + (target_hz - f_low) * (high - low) / (f_high - f_low)
    pair = spice.parallel({step: (lambda step=step: frequency_run(start + step, 1 / target_hz,
                                                                  f"{tag}_frequency_slope{step * 1e3:.0f}mv"))
                           for step in (0.0, SLOPE_STEP)})
    slope = math.log(pair[SLOPE_STEP]["freq"] / pair[0.0]["freq"]) / SLOPE_STEP
    if not slope > 0:
        raise spice.SimulationError(f"the ring frequency does not rise with vbn near {start:.4f} V")

    vbn = start + math.log(target_hz / pair[0.0]["freq"]) / slope
    final = frequency_run(vbn, 1 / target_hz, f"{tag}_frequency_final")
    if abs(final["freq"] / target_hz - 1) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"vbn = {vbn:.5f} V gives {final['freq'] / 1e9:.4f} GHz "
                                    f"against {target_hz / 1e9:.4f} GHz")
    return {"vbn": vbn, "frequency": final["freq"], "dlnf_dvbn": slope, "tail_level": final["tail_level"],
            "period": 1 / final["freq"]}


# =============================================================================
# Impulse sensitivity
# =============================================================================

def rising_crossings(path):
    """Rising zero crossings of stage 1's differential output in an ISF run's wave file."""
    table = measure.read_wrdata(path)
    if "stage1" not in table:
        raise ValueError(f"{path}: no stage1 column")
    return measure.crossings(table["time"], table["stage1"], 0.0, "rise")


def kick_delays(reference, kicked, first, every, kicks, recovery=RECOVERY):
    """Phase of each kick (cycles after a rising crossing), the delay that it adds, s, and the spread of its reading.

    reference and kicked are the rising crossings of the two runs. A kick's
    delay is the step in the mean of kicked minus reference over the
    crossings from `recovery` cycles after it to the next kick.
    """
    reference = _crossing_times(reference, "reference")
    kicked = _crossing_times(kicked, "kicked")
    # A shorter kicked run is read over its own length. A cycle gained or
    # lost shows as an offset near a whole period.
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    offset = kicked - reference
    if np.any(np.abs(offset) > period / 4):
        raise ValueError("the kicked run moved by more than a quarter cycle against the reference")
    if not (kicks >= 1 and every > recovery * period):
        raise ValueError(f"kicks every {every:.4g} s leave no crossing {recovery} cycles after a kick")

    times = first + KICK_CENTRE + every * np.arange(kicks)
    before = offset[reference < times[0]]
    if before.size == 0:
        raise ValueError("no crossing before the first kick")
    level = float(before.mean())
    phases, delays, spreads = [], [], []
    for index, start in enumerate(times):
        window = (reference > start + recovery * period) & (reference < start + every)
        if not window.any():
            raise ValueError(f"kick {index}: no crossing between {recovery} cycles after it and the next kick")
        last = kicked[kicked < start]
        if last.size == 0:
            raise ValueError(f"kick {index}: no crossing before it")
        phases.append(((start - last[-1]) / period) % 1.0)
        reading = float(offset[window].mean())
        delays.append(reading - level)
        spreads.append(float(np.ptp(offset[window])))
        level = reading
    return np.array(phases), np.array(delays), np.array(spreads), period


def _crossing_times(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise ValueError(f"{name}: needs at least three crossings")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: crossing times must be finite and rising")
    return times


def sensitivity(delays, period, charge):
    """ISF samples, rad/C: a later crossing is a phase lag."""
    if not (charge > 0 and period > 0):
        raise ValueError("charge and period must be positive")
    return -2 * math.pi * np.asarray(delays, dtype=float) / period / charge


def static_mean(plus, minus, current):
    """The ISF's mean, rad/C, from the frequencies with a static current into the node and out of it."""
    if not (plus > 0 and minus > 0 and current > 0):
        raise ValueError("frequencies and current must be positive")
    return 2 * math.pi * (plus - minus) / (2 * current)


def linearity(single, double):
    """Largest departure of the double kick's delay from twice the single's, as a share of the largest."""
    single = np.asarray(single, dtype=float)
    double = np.asarray(double, dtype=float)
    if single.shape != double.shape or single.size == 0:
        raise ValueError("the single and double kicks differ in count")
    scale = 2 * np.max(np.abs(single))
    if not scale > 0:
        raise ValueError("the single kicks moved nothing")
    return float(np.max(np.abs(double - 2 * single)) / scale)


def periodic(phases, values, at):
    """Linear interpolation over one cycle that wraps at 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape[:1] or phases.size < 4:
        raise ValueError("at least four samples, one per phase, are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(phases < 0) or np.any(phases >= 1) or np.unique(phases).size != phases.size:
        raise ValueError("phases must be distinct and within one cycle")
    at = np.asarray(at, dtype=float) % 1.0
    if values.ndim == 1:
        return np.interp(at, phases, values, period=1.0)
    return np.column_stack([np.interp(at, phases, column, period=1.0) for column in values.T])


# =============================================================================
# Bias points of the cycle
# =============================================================================

def bias_points(table, count=BIAS_PHASES):
    """Node voltages at count even phases of the last whole cycle, phase 0 at a rising crossing of stage 1."""
    missing = [column for column in BIAS_COLUMNS.values() if column not in table]
    if missing:
        raise ValueError(f"bias file lacks {', '.join(missing)}")
    time = table["time"]
    edges = measure.crossings(time, table["v(p1)"] - table["v(n1)"], 0.0, "rise")
    if edges.size < 2:
        raise ValueError("the reference run has no whole cycle")
    start, stop = edges[-2], edges[-1]
    at = start + (stop - start) * np.arange(count) / count
    return {node: np.interp(at, time, table[column]) for node, column in BIAS_COLUMNS.items()}


def noise_control(points):
    """A control block that runs .noise of each device kind at every bias point."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set sqrnoise"]
    for index in range(points["outp"].size):
        levels = {"pair_d": points["outp"][index], "pair_g": points["inn"][index], "pair_s": points["tail"][index],
                  "load_d": points["outp"][index], "load_g": points["vbp"][index],
                  "tail_d": points["tail"][index], "tail_g": points["vbn"][index]}
        lines += [f"alterparam {name}={value:.6f}" for name, value in levels.items()] + ["reset"]
        for kind in KINDS:
            lines += [f"noise v({kind}_i) V{kind}_g {SWEEP}", "setplot noise1",
                      f"wrdata {noise_file(kind, index)} onoise_spectrum", "destroy all"]
    return "\n".join(lines + ["rusage", ".endc"])


def noise_file(kind, index):
    return f"ring_noise_{kind}_{index:02d}.data"


def read_spectrum(path):
    """Frequency and drain current noise, A^2/Hz, of one device at one bias point."""
    spectrum = noise.read_noise(path)
    return spectrum.frequency, spectrum.total


def white_level(frequency, psd, limit=FLAT_LIMIT):
    """White level of a device: the top of its sweep (1 GHz), where its top two points must agree within limit."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if psd.size < 2 or not psd[-1] > 0:
        raise ValueError("no positive noise at the top of the sweep")
    if abs(psd[-2] / psd[-1] - 1) > limit:
        raise ValueError(f"the noise moves by {abs(psd[-2] / psd[-1] - 1):.1%} between "
                         f"{frequency[-2]:.3g} and {frequency[-1]:.3g} Hz, so it is not white there")
    return float(psd[-1])


# =============================================================================
# Phase noise lines
# =============================================================================

def device_lines(isf, spectra, offsets, stages=STAGES, grid=GRID):
    """Open-loop phase noise of every device kind, thermal and flicker, rad^2/Hz at the offsets.

    isf maps outp and tail to (phases, h), h in rad/C. spectra maps each kind
    to (frequency, psd), psd in A^2/Hz with one row per bias phase, the rows
    evenly spaced over the cycle from phase 0.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be positive frequencies")
    theta = np.arange(grid) / grid
    lines = {}
    for kind in KINDS:
        frequency, psd = spectra[kind]
        frequency = np.asarray(frequency, dtype=float)
        psd = np.atleast_2d(np.asarray(psd, dtype=float))
        if psd.shape[1] != frequency.size:
            raise ValueError(f"{kind}: {psd.shape[1]} noise points against {frequency.size} frequencies")
        if np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise ValueError(f"{kind}: negative or non-finite noise")
        if not (frequency[0] <= offsets.min() and offsets.max() <= frequency[-1]):
            raise ValueError(f"{kind}: the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not cover the offsets")
        phases = np.arange(psd.shape[0]) / psd.shape[0]
        white = np.array([white_level(frequency, row) for row in psd])
        total = np.exp(np.array([np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(row, 1e-300)))
                                 for row in psd]))
        flicker = np.maximum(total - white[:, None], 0.0)

        thermal_sum = np.zeros(offsets.size)
        flicker_sum = np.zeros(offsets.size)
        for device_kind, shift, terms in DEVICES.values():
            if device_kind != kind:
                continue
            h = sum(sign * periodic(*isf[node], theta + node_shift) for sign, node, node_shift in terms)
            white_theta = periodic(phases, white, theta + shift)
            flicker_theta = periodic(phases, flicker, theta + shift)
            thermal_sum += np.mean(h ** 2 * white_theta)
            flicker_sum += np.mean(h[:, None] * np.sqrt(flicker_theta), axis=0) ** 2
        scale = stages / (2 * math.pi * offsets) ** 2
        lines[kind] = {"thermal": thermal_sum * scale, "flicker": flicker_sum * scale}
    return lines


def jitter(offsets, line, f0, n):
    """Rms jitter, s, of an open-loop phase noise line through the tt loop at N = n."""
    offsets = np.asarray(offsets, dtype=float)
    return noise.tail_jitter(offsets, np.asarray(line) * offsets ** 2, 1.0, f0, 1 / f0, noise.loop_at(n))


# =============================================================================
# Runs
# =============================================================================

class RingNoise:
    """The ring's ISF at outp and tail of stage 1 and its devices' noise over the cycle."""

    def __init__(self, isf, spectra, figures):
        self.isf = isf
        self.spectra = spectra
        self.figures = figures

    def by_kind(self, offsets):
        return device_lines(self.isf, self.spectra, offsets)

    def lines(self, offsets):
        kinds = self.by_kind(offsets)
        return {"ring thermal": sum(kinds[kind]["thermal"] for kind in KINDS),
                "ring flicker": sum(kinds[kind]["flicker"] for kind in KINDS)}


def isf_run(bias, node, charge, kicks, name):
    params = {"vbn": f"{bias['vbn']:.6f}", "period": f"{bias['period']:.6e}", "node": KICK_NODES[node],
              "q": f"{charge:.4e}", "kicks": kicks}
    log = spice.run(name, deck("ring_isf"), params=params)
    found = spice.values(log)
    if "kick_first" not in found or "kick_every" not in found:
        raise spice.SimulationError(f"{name}: the log has no kick schedule")
    return spice.run_folder(name), found["kick_first"], found["kick_every"]


def measure_ring(bias, tag):
    """ISF from charge kicks and device noise at the cycle's bias points, at the bias of ring_bias."""
    runs = {"reference": ("outp", 0.0, KICKS)}
    runs |= {node: (node, KICK_CHARGE, KICKS) for node in KICK_NODES}
    runs |= {f"{node}_double": (node, 2 * KICK_CHARGE, LINEARITY_KICKS) for node in KICK_NODES}
    tasks = {key: (lambda key=key, run=run: isf_run(bias, *run, f"{tag}_isf_{key}")) for key, run in runs.items()}
    for node in KICK_NODES:
        for sign, label in ((1, "plus"), (-1, "minus")):
            tasks[f"{node}_{label}"] = (lambda node=node, sign=sign, label=label: frequency_run(
                bias["vbn"], bias["period"], f"{tag}_static_{node}_{label}", **{f"i_{node}": sign * STATIC_CURRENT}))
    done = spice.parallel(tasks)

    try:
        folder, first, every = done["reference"]
        reference = rising_crossings(folder / WAVE_FILE)
        points = bias_points(measure.read_wrdata(folder / BIAS_FILE), BIAS_PHASES)
        isf, figures = {}, {"kicks": float(KICKS)}
        for node in KICK_NODES:
            phases, delays, spreads, period = kick_delays(reference, rising_crossings(done[node][0] / WAVE_FILE),
                                                          first, every, KICKS)
            _, double, _, _ = kick_delays(reference, rising_crossings(done[f"{node}_double"][0] / WAVE_FILE),
                                          first, every, LINEARITY_KICKS)
            h = sensitivity(delays, period, KICK_CHARGE)
            shift = float(np.sqrt(np.mean(delays ** 2)))
            resolution = float(np.max(spreads))
            share = linearity(delays[:LINEARITY_KICKS], double)
            if share > LINEARITY_LIMIT:
                raise spice.SimulationError(f"{tag}: a double kick at {node} moves {share:.1%} off twice a single one")
            if not shift > MIN_RESOLVED * resolution:
                raise spice.SimulationError(f"{tag}: kicks at {node} shift by {shift * 1e15:.2f} fs rms against "
                                            f"a reading spread of {resolution * 1e15:.2f} fs")
            # the kicks' phases are not exactly even, so the cycle's figures come from the interpolated ISF
            cycle = periodic(phases, h, np.arange(GRID) / GRID)
            mean = float(np.mean(cycle))
            static = static_mean(done[f"{node}_plus"]["freq"], done[f"{node}_minus"]["freq"], STATIC_CURRENT)
            if abs(mean / static - 1) > STATIC_LIMIT:
                raise spice.SimulationError(f"{tag}: the ISF's mean at {node} is {mean:.4g} rad/C, the static "
                                            f"currents give {static:.4g} rad/C")
            isf[node] = (phases, h)
            figures |= {f"isf_{node}_rms": float(np.sqrt(np.mean(cycle ** 2))), f"isf_{node}_mean": mean,
                        f"isf_{node}_static_mean": static,
                        f"kick_{node}_shift_rms_fs": shift * 1e15, f"kick_{node}_spread_fs": resolution * 1e15,
                        f"kick_{node}_linearity_pct": share * 100}
    except ValueError as error:
        raise spice.SimulationError(f"{tag}: {error}") from error

    name = f"{tag}_device_noise"
    body = re.sub(r"^\.control$.*^\.endc$", lambda _: noise_control(points), deck("ring_device_noise"),
                  count=1, flags=re.MULTILINE | re.DOTALL)
    spice.run(name, body)
    folder = spice.run_folder(name)
    spectra = {}
    try:
        for kind in KINDS:
            rows = [read_spectrum(folder / noise_file(kind, index)) for index in range(BIAS_PHASES)]
            frequency = rows[0][0]
            if any(row[0].shape != frequency.shape or np.any(row[0] != frequency) for row in rows):
                raise ValueError(f"{kind}: the bias points have different sweeps")
            spectra[kind] = (frequency, np.array([row[1] for row in rows]))
            figures[f"{kind}_white_mean"] = float(np.mean([white_level(frequency, row[1]) for row in rows]))
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from error
    return RingNoise(isf, spectra, figures)


def ring_figures(ring):
    """The run's figures and each kind's single-sideband noise at 1 MHz, dBc/Hz."""
    figures = dict(ring.figures)
    for kind, line in ring.by_kind(np.array([1e6])).items():
        for part, value in line.items():
            figures[f"{kind}_{part}_1mhz_dbc"] = 10 * math.log10(value[0] / 2)
    return figures


def ring_lines(bias, offsets, tag):
    """Open-loop phase noise of the ring's own devices, thermal and flicker, rad^2/Hz at the offsets, and its figures."""
    ring = measure_ring(bias, tag)
    return ring.lines(np.asarray(offsets, dtype=float)), ring_figures(ring)


# =============================================================================
# Command line
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="the ring's own noise line at one N, at the corner's header")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--tag", default="ring_noise", help="prefix of the run folders")
    args = parser.parse_args()
    try:
        f0 = args.n * noise.F_REF
        bias = ring_bias(f0, f"{args.tag}_n{args.n}")
        ring = measure_ring(bias, f"{args.tag}_n{args.n}")
        offsets = np.logspace(3, 9, 241)
        for name, value in bias.items():
            print(f"{name} = {value:.6g}")
        for name, value in ring_figures(ring).items():
            print(f"{name} = {value:.6g}")
        kinds = ring.by_kind(offsets)
        for kind in KINDS:
            for part in ("thermal", "flicker"):
                print(f"jitter_{kind}_{part}_ps = {jitter(offsets, kinds[kind][part], bias['frequency'], args.n) * 1e12:.4g}")
        for name, line in ring.lines(offsets).items():
            print(f"jitter_{name.replace(' ', '_')}_ps = {jitter(offsets, line, bias['frequency'], args.n) * 1e12:.4g}")
        total = sum(ring.lines(offsets).values())
        print(f"jitter_ring_ps = {jitter(offsets, total, bias['frequency'], args.n) * 1e12:.4g}")
        clock = spice.CLOCK.figures()
        print(f"bench_cpu_s = {clock['cpu_s']:.1f}")
        print(f"bench_wall_s = {clock['wall_s']:.1f}")
        return 0
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
