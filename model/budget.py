#!/usr/bin/env python3
# =============================================================================
# budget.py    jitter budget of nitclk from device noise
# =============================================================================

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop, noise, spice, start  # noqa: E402
from model.loop import Loop  # noqa: E402

ROOT              = spice.ROOT
F_REF             = 250e6
N_BUDGET          = (12, 19)
BAND              = noise.BAND
POINTS_PER_DECADE = 200
BOLTZMANN         = 1.380649e-23

# bias chain search on benches/tail_noise.sp
GAIN      = 4
BANDS     = 16
VD_STEP   = 0.05
VBN_MATCH = 1e-3

# replica line, vbp plus and minus this on benches/vbp_gain.sp
VBP_STEP  = 0.005

# pump code of benches/charge_pump.sp
PUMP_CODE = 19

# The kit's model cards carry no noise parameters, so flicker comes from the
# transistor model's defaults. The budget also prints the jitter with every
# flicker part scaled by these factors.
FLICKER_SCALES = (0.1, 10)

# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------
# Oscillator-side lines are open-loop output phase densities, shaped by
# |1 - H|^2. Input-side lines are reference phase densities, shaped by
# N^2 |H|^2.
OSCILLATOR_LINES = ("ring_thermal", "ring_flicker", "bias_chain", "replica", "filter_resistor")
INPUT_LINES      = ("pump", "detector", "reference_buffer", "divider")
LINES            = OSCILLATOR_LINES + INPUT_LINES

# Held stages in the order of their stage numbers in the edge decks, from 1
# up, since stage 0 is the edge run
EDGE_STAGES = {
    "reference_buffer": ("buffer_in", "buffer_out"),
    "detector": ("ref_set", "ref_latch", "ref_drive", "ref_out", "div_set", "div_latch", "div_drive", "div_out"),
}
EDGE_ORDER     = EDGE_STAGES["reference_buffer"] + EDGE_STAGES["detector"]
DIVIDER_STAGES = ("prescaler", "c2c_amp", "c2c_mid", "c2c_out", "last", "divb", "div")
LEVEL_MATCH    = 2e-3

ESTIMATE_NOTE = ("note: every jitter figure is an estimate from .noise at fixed bias points, "
                 "edge crossings and the ring's impulse sensitivity, shaped by the fitted loop; "
                 "ngspice has no periodic noise analysis and its devices are silent in transient")


# =============================================================================
# Densities
# =============================================================================

def checked(name, offsets, density):
    """A density on the offset grid: present, finite, not negative."""
    if density is None:
        raise ValueError(f"{name}: density missing")
    density = np.asarray(density, dtype=float)
    if density.shape != np.shape(offsets):
        raise ValueError(f"{name}: {density.size} points against {np.size(offsets)} offsets")
    if not np.all(np.isfinite(density)):
        raise ValueError(f"{name}: density not finite")
    if np.any(density < 0):
        raise ValueError(f"{name}: negative density")
    return density


def closed_response(loop, offsets):
    return np.array([loop.closed_loop(2j * math.pi * offset) for offset in offsets])


def shape_oscillator(loop, offsets, density):
    """Open-loop output phase density through the loop's high-pass |1 - H|^2."""
    return density * np.abs(1 - closed_response(loop, offsets)) ** 2


def shape_input(loop, offsets, density):
    """Reference phase density through N^2 |H|^2 to output phase."""
    return density * loop.n ** 2 * np.abs(closed_response(loop, offsets)) ** 2


def integrate(offsets, density):
    """Integral of a density over the offset grid, trapezoidal in ln f."""
    offsets = np.asarray(offsets, dtype=float)
    return float(np.trapezoid(np.asarray(density) * offsets, np.log(offsets)))


def jitter_s(variance, n, f_ref=F_REF):
    """Rms jitter of the output clock at N f_ref from its phase variance, rad^2."""
    if not (variance >= 0 and math.isfinite(variance)):
        raise ValueError(f"phase variance must be finite and not negative, got {variance!r}")
    return math.sqrt(variance) / (2 * math.pi * n * f_ref)


def worse(figures):
    """The N whose figure is larger, and that figure."""
    if not figures:
        raise ValueError("no figures to compare")
    n = max(figures, key=lambda key: figures[key])
    return n, figures[n]


# -----------------------------------------------------------------------------
# Input-side conversions
# -----------------------------------------------------------------------------

def pump_density(offsets, frequency, white, flicker, duty, icp):
    """Reference phase density of pump current noise (A^2/Hz) on for the share duty of each period."""
    if not (0 < duty <= 1):
        raise ValueError(f"pump duty must lie in (0, 1], got {duty!r}")
    if not (icp > 0 and math.isfinite(icp)):
        raise ValueError(f"pump current must be positive, got {icp!r}")
    current = duty * noise.on_grid(offsets, frequency, white) + duty ** 2 * noise.on_grid(offsets, frequency, flicker)
    return (2 * math.pi / icp) ** 2 * current


def edge_density(offsets, frequency, voltage, slew, f_ref=F_REF):
    """Reference phase density of an edge, from its node's noise voltage (V^2/Hz) at the crossing.

    The node is sampled once a reference period. Noise above f_ref/2 folds
    into a white sequence of variance sigma^2 = integral S_v df / slew^2, one
    sided 2 sigma^2 / f_ref in time, and noise below it passes as S_v / slew^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    noise._check_spectrum(frequency, voltage, "edge noise")
    if not (abs(slew) > 0 and math.isfinite(slew)):
        raise ValueError(f"slew rate must be a non-zero number, got {slew!r}")
    half = f_ref / 2
    if not (frequency[0] <= np.min(offsets) and half < frequency[-1]):
        raise ValueError("the edge spectrum must cover the offsets and reach past half the reference")
    above = frequency >= half
    upper = np.concatenate(([half], frequency[above]))
    folded = np.concatenate((noise.on_grid([half], frequency, voltage), voltage[above]))
    variance = np.trapezoid(folded * upper, np.log(upper)) / slew ** 2
    time = 2 * variance / f_ref + noise.on_grid(offsets, frequency, voltage) / slew ** 2
    return (2 * math.pi * f_ref) ** 2 * time


# -----------------------------------------------------------------------------
# Oscillator-side conversions
# -----------------------------------------------------------------------------

def resistor_density(offsets, r, c1, c2, kvco, pole_hz, temperature):
    """Open-loop output phase density of the filter resistor's 4kTR with the pump open.

    The resistor reaches Vd through C1 / (C1 + C2 + s R C1 C2), and Vd the
    phase through 2 pi Kvco / s and the replica pole.
    """
    offsets = np.asarray(offsets, dtype=float)
    s = 2j * math.pi * offsets
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    oscillator = kvco / offsets / (1 + offsets / pole_hz * 1j)
    return 4 * BOLTZMANN * temperature * r * np.abs(divider * oscillator) ** 2


def replica_density(offsets, frequency, vbp_psd, gain_hz_v):
    """Open-loop output phase density of vbp's noise voltage (V^2/Hz) through the ring's Hz/V."""
    return gain_hz_v ** 2 * noise.on_grid(offsets, frequency, vbp_psd) / np.asarray(offsets) ** 2


def bias_chain_density(offsets, spectrum, current, f0, alpha, flicker_scale=1.0):
    """Open-loop output phase density of the bias chain's devices in one ring tail's current.

    The probe tail and the filter resistors of the bench are left out: they
    are the ring's and the filter's own lines.
    """
    chain = spectrum.chain()
    if flicker_scale != 1:
        chain = noise.with_flicker(chain, spectrum.chain_flicker(), flicker_scale)
    return noise.tail_phase_density(offsets, spectrum.frequency, chain, current, f0, alpha)


# -----------------------------------------------------------------------------
# Lines from their sources
# -----------------------------------------------------------------------------

def line_densities(offsets, sources, flicker_scale=1.0):
    """Every line at one N from its measured sources, with each flicker part scaled by flicker_scale.

    sources holds the ring's two lines, the bias chain's spectrum and point,
    vbp's noise and the ring's gain to it, the filter, the pump's noise with
    both switches on and off, and each edge group's stages. Each noise
    spectrum comes as (frequency, total, flicker), an edge stage as
    (frequency, voltage, flicker, slew).
    """
    def scaled(spectrum):
        frequency, total, flicker = spectrum
        return frequency, noise.with_flicker(total, flicker, flicker_scale)

    def pump(spectrum, duty):
        frequency, total, flicker = spectrum
        return pump_density(offsets, frequency, total - flicker, flicker_scale * flicker, duty, sources["pump"]["icp"])

    def edges(stages):
        total = np.zeros(len(offsets))
        for frequency, voltage, flicker, slew in stages:
            total = total + edge_density(offsets, *scaled((frequency, voltage, flicker)), slew)
        return total

    ring, chain, replica, resistor = (sources[name] for name in ("ring", "bias_chain", "replica", "filter_resistor"))
    ring_flicker = ring.get("ring flicker")
    duty = sources["pump"]["duty"]
    return {
        "ring_thermal": ring.get("ring thermal"),
        "ring_flicker": None if ring_flicker is None else flicker_scale * np.asarray(ring_flicker),
        "bias_chain": bias_chain_density(offsets, chain["spectrum"], chain["current"], chain["f0"], chain["alpha"],
                                         flicker_scale),
        "replica": replica_density(offsets, *scaled(replica["spectrum"]), replica["gain"]),
        "filter_resistor": resistor_density(offsets, resistor["r"], resistor["c1"], resistor["c2"], resistor["kvco"],
                                            resistor["pole_hz"], resistor["temperature"]),
        "pump": pump(sources["pump"]["on"], duty) + pump(sources["pump"]["off"], 1 - duty),
        "detector": edges(sources["edges"]["detector"]),
        "reference_buffer": edges(sources["edges"]["reference_buffer"]),
        "divider": edges(sources["edges"]["divider"]),
    }


def scale_name(scale):
    """0.1 gives x0p1 and 10 gives x10, for figure names."""
    return "x" + f"{scale:g}".replace(".", "p")


# =============================================================================
# Jitter from the lines
# =============================================================================

def shaped_lines(loop, offsets, lines):
    """Every line as a closed-loop output phase density."""
    shaped = {}
    for name in LINES:
        density = checked(name, offsets, lines.get(name))
        shaped[name] = shape_oscillator(loop, offsets, density) if name in OSCILLATOR_LINES \
            else shape_input(loop, offsets, density)
    return shaped


def jitter_figures(loop, offsets, lines, f_ref=F_REF):
    """Jitter by line and in total at one N, ps, and the shaped lines."""
    shaped = shaped_lines(loop, offsets, lines)
    figures = {name: jitter_s(integrate(offsets, density), loop.n, f_ref) * 1e12 for name, density in shaped.items()}
    total = np.sum(list(shaped.values()), axis=0)
    figures["total"] = jitter_s(integrate(offsets, total), loop.n, f_ref) * 1e12
    return figures, shaped | {"total": total}


def budget_figures(by_n, flicker=None):
    """Printed figures from the jitter of each N: the worse N sets jitter_ps.

    flicker maps each flicker scale to the total jitter of each N at that scale.
    """
    figures = {}
    for n, lines in by_n.items():
        figures[f"jitter_n{n}_ps"] = lines["total"]
        for name in LINES:
            figures[f"jitter_n{n}_{name}_ps"] = lines[name]
    n, value = worse({n: lines["total"] for n, lines in by_n.items()})
    scaled = {}
    for scale, totals in (flicker or {}).items():
        label = scale_name(scale)
        scaled[f"jitter_flicker_{label}_ps"] = worse(totals)[1]
        scaled |= {f"jitter_n{n}_flicker_{label}_ps": total for n, total in totals.items()}
    return {"jitter_ps": value, "jitter_worst_n": n} | scaled | figures


# =============================================================================
# Runs
# =============================================================================

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_deck(name, tag, nodeset=None, **params):
    """One deck's figures; nodeset gives the nodes of a solved start to write into it."""
    body = deck(name) if nodeset is None else start.with_nodesets(deck(name), nodeset)
    log = spice.run(tag, body, params=params)
    failed = spice.failed_measures(log)
    if failed:
        raise spice.SimulationError(f"{tag}: measure {', '.join(failed)} failed")
    return spice.values(log)


def need(figures, name, tag):
    if name not in figures:
        raise spice.SimulationError(f"{tag}: the run printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise spice.SimulationError(f"{tag}: {name} is {value}")
    return value


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def corner_scales():
    from model.fit import corner_scales as scales
    return scales()


def pump_current():
    """Pump current per code unit, A, near lock at PUMP_CODE (model/pump.py)."""
    from model import pump
    up, down = pump.loop_current(PUMP_CODE, "budget_pump_current")
    if min(up, down) <= 0:
        raise spice.SimulationError(f"pump_mismatch: pump currents {up * 1e6} and {down * 1e6} uA")
    return (up + down) / 2 / PUMP_CODE


def build_loop(n, unit, kvco, pole_hz, reset_s, latency_s):
    rscale, cscale = corner_scales()
    return Loop(unit * n, closed_loop.FILTER_R * rscale, closed_loop.FILTER_C1 * cscale,
                closed_loop.FILTER_C2 * cscale, kvco, n, pole_hz, 1 / F_REF,
                latency=latency_s, detector_delay=reset_s)


# -----------------------------------------------------------------------------
# Bias chain point
# -----------------------------------------------------------------------------

def tail_point(band, vd, vtail, tag):
    figures = run_deck("tail_noise", tag, band=band, gain=GAIN, vd=f"{vd:.5f}", vtail=f"{vtail:.5f}")
    return {"vbn": need(figures, "vbn_v", tag), "itail": need(figures, "itail", tag), "tag": tag}


def bias_points(biases):
    """Band, vd and tail figures at which the bias chain gives each N's ring vbn.

    The band search follows the logic: successive approximation over the
    band at vd = 0, then the neighbour above, keeping the nearer. vd is then
    solved between two points VD_STEP either side of 0, and one run at that
    vd gives the noise.
    """
    points = {n: {} for n in biases}

    def at(n, band, vd):
        key = (band, round(vd, 6))
        if key not in points[n]:
            raise KeyError(key)
        return points[n][key]

    def run_all(wanted):
        tasks = {}
        for n, band, vd in wanted:
            key = (band, round(vd, 6))
            if key not in points[n]:
                tag = f"budget_tail_n{n}_b{band:02d}_vd{vd:+.4f}"
                tasks[(n, key)] = (lambda band=band, vd=vd, n=n, tag=tag: tail_point(band, vd, biases[n]["tail_level"], tag))
        for (n, key), result in spice.parallel(tasks).items():
            points[n][key] = result

    # band search
    band = {n: 0 for n in biases}
    for bit in (8, 4, 2, 1):
        run_all([(n, band[n] | bit, 0.0) for n in biases])
        for n in biases:
            if at(n, band[n] | bit, 0.0)["vbn"] <= biases[n]["vbn"]:
                band[n] |= bit
    run_all([(n, band[n], 0.0) for n in biases] + [(n, band[n] + 1, 0.0) for n in biases if band[n] < BANDS - 1])
    for n in biases:
        if band[n] < BANDS - 1:
            here = abs(at(n, band[n], 0.0)["vbn"] - biases[n]["vbn"])
            above = abs(at(n, band[n] + 1, 0.0)["vbn"] - biases[n]["vbn"])
            if above < here:
                band[n] += 1

    # vd for the ring's vbn, and the slopes
    run_all([(n, band[n], side * VD_STEP) for n in biases for side in (-1, 1)])
    chosen = {}
    for n in biases:
        low, high = at(n, band[n], -VD_STEP), at(n, band[n], VD_STEP)
        if high["vbn"] <= low["vbn"] or high["itail"] <= low["itail"]:
            raise spice.SimulationError(f"N = {n}: vbn or the tail current does not rise with vd in band {band[n]}")
        slope = (high["vbn"] - low["vbn"]) / (2 * VD_STEP)
        vd = -VD_STEP + (biases[n]["vbn"] - low["vbn"]) / slope
        if abs(vd) > 0.3:
            raise spice.SimulationError(f"N = {n}: band {band[n]} needs vd = {vd:.3f} V for vbn = "
                                        f"{biases[n]['vbn']:.4f} V, outside the filter's range")
        chosen[n] = {"band": band[n], "vd": vd, "dvbn_dvd": slope,
                     "dlni_dvbn": math.log(high["itail"] / low["itail"]) / (high["vbn"] - low["vbn"])}
    run_all([(n, chosen[n]["band"], chosen[n]["vd"]) for n in biases])
    for n in biases:
        point = at(n, chosen[n]["band"], chosen[n]["vd"])
        if abs(point["vbn"] - biases[n]["vbn"]) > VBN_MATCH:
            raise spice.SimulationError(f"N = {n}: the bias chain gives vbn = {point['vbn']:.4f} V against the "
                                        f"ring's {biases[n]['vbn']:.4f} V at band {chosen[n]['band']}, "
                                        f"vd = {chosen[n]['vd']:.4f} V")
        chosen[n] |= point
    return chosen


def bias_chain_source(point, bias):
    """The bias chain's spectrum at its point, with alpha = d ln f / d ln I of the ring there."""
    spectrum = noise.read_noise(spice.run_folder(point["tag"]) / noise.DATA_FILE)
    return {"spectrum": spectrum, "current": point["itail"], "f0": bias["frequency"],
            "alpha": bias["dlnf_dvbn"] / point["dlni_dvbn"]}


def flicker_share(frequency, total, flicker, at=1e6):
    """Share of the density at the frequency nearest to at that is flicker."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / at))))
    return float(flicker[index] / total[index])


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def stage_run(deck_name, tag, stage, nodeset=None, **params):
    """One held stage of an edge deck: its crossing level checked, its spectrum read with its fitted flicker part.

    The edge decks write their total noise alone, so the flicker part comes
    from noise.flicker_fit.
    """
    figures = run_deck(deck_name, tag, nodeset=nodeset, stage=stage, **params)
    level = need(figures, "level", tag)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if abs(level - vdd / 2) > LEVEL_MATCH:
        raise spice.SimulationError(f"{tag}: the stage's output sits at {level:.4f} V, not at its crossing")
    columns = noise.read_columns(spice.run_folder(tag) / "edge_noise.data")
    frequency, voltage = columns["frequency"], columns["onoise_spectrum"]
    try:
        flicker = noise.flicker_fit(frequency, voltage)
    except ValueError as error:
        raise spice.SimulationError(f"{tag}: {error}") from error
    return frequency, voltage, flicker


# -----------------------------------------------------------------------------
# Divider edge starts
# -----------------------------------------------------------------------------
# The divider's edge runs hold the counter, so each starts from the nodes of
# the divider deck's operating point, solved first in this run (model/run.py,
# divider_start). The detector is x15 there and x13 here, and the prescaler's
# outputs outp and outn are pre_p and pre_n. vbn is left out, because a
# source holds it in every edge run.
EDGE_PATHS = {prefix: prefix for prefix in ("x1.", "x2.", "x10.", "x11.", "x12.")} | {"x15.": "x13."} | {
    net: net for net in ("vbp", "vref", "ck_inp", "ck_inn", "ckp", "ckn", "clk", "mc", "div", "rst",
                         "up", "upb", "dn", "dnb")} | {"outp": "pre_p", "outn": "pre_n"}

# Nodes left out of each run's start, because the run lacks them or one of
# its sources holds them; a name ending in '.' stands for an instance
EDGE_HELD_LATCHES = ("x13.q_ref", "x13.q_div")
HELD_STAGE_OMITS  = ("x1.", "x2.", "vref", "ck_inp", "ck_inn", "ckp", "ckn", "rst", "vbp")
EDGE_OMITS = {
    "edge":      (),
    "prescaler": ("clk", "x10.m1p", "x10.m1n"),
    "c2c_amp":   ("clk", "pre_p", "pre_n"),
    "c2c_mid":   ("clk", "x11.amp"),
    "c2c_out":   ("x12.", "mc", "x11.mid"),
    "last":      ("x12.qb4",),
    "divb":      ("x12.last",),
    "div":       ("x12.divb",),
}

# Held stages that keep the deck's own start
OWN_START_STAGES = ()

# Nodes printed from each run's own solved start: the first time point of the
# edge run, and the operating point at the crossing of a held stage
EDGE_START_NODES = ("clk", "pre_p", "pre_n", "x12.q0", "x12.q1", "x12.q2", "x12.q3", "x12.qb4", "x12.q6",
                    "x12.rst_int")


def omitted(node, names):
    return any(node.startswith(name) if name.endswith(".") else node == name for name in names)


def edge_start(solved, stage_name):
    """The divider deck's solved nodes that an edge run holds, under its own names."""
    omits = EDGE_HELD_LATCHES + EDGE_OMITS[stage_name] + (() if stage_name == "edge" else HELD_STAGE_OMITS)
    return {node: value for node, value in start.mapped(solved, EDGE_PATHS).items() if not omitted(node, omits)}


def printed_start(tag, stage_name):
    """Print the run's own solved start, with the counter's nodes where the run holds the counter."""
    counter = "x12." not in EDGE_OMITS[stage_name]
    nodes = [node for node in EDGE_START_NODES if counter or not node.startswith("x12.")]
    start.printed(tag, (spice.run_folder(tag) / f"{tag}.log").read_text(), nodes)


def divider_edge_run(n, vbn, solved):
    """The divider's edge run at N from the solved start: slew rates, vbp and latency."""
    tag = f"budget_divider_n{n}"
    figures = run_deck("edge_noise_divider", tag, nodeset=edge_start(solved, "edge"), stage=0,
                       fin=f"{n * F_REF:.6e}", nval=n, vbias=f"{vbn:.5f}")
    printed_start(tag, "edge")
    return figures


def divider_stage_run(n, index, name, vbn, vbp_level, solved):
    """One held stage of the divider at N, from the solved start unless it keeps its own."""
    tag = f"budget_divider_n{n}_{name}"
    nodeset = None if name in OWN_START_STAGES else edge_start(solved, name)
    spectrum = stage_run("edge_noise_divider", tag, index, nodeset=nodeset, fin=f"{n * F_REF:.6e}", nval=n,
                         vbias=f"{vbn:.5f}", vbp_level=f"{vbp_level:.5f}")
    printed_start(tag, name)
    return spectrum


def slew_rates(figures, names, tag):
    return {name: abs(need(figures, f"slew_{name}", tag)) for name in names}


def edge_group(stages, slews, spectra):
    """(frequency, voltage, flicker, slew) of each stage of an edge group."""
    return [(*spectra[name], slews[name]) for name in stages]


def temperature_k():
    """The corner's temperature that signoff gives, K; there is no default."""
    try:
        return float(spice.corner_celsius()) + 273.15
    except spice.SimulationError as error:
        raise ValueError(str(error)) from None


# -----------------------------------------------------------------------------
# Whole bench
# -----------------------------------------------------------------------------

def run_name():
    return f"bench budget, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')} {time.strftime('%Y-%m-%d', time.gmtime())}"


def budget():
    from model import ring_noise
    from model.run import divider_start

    temperature = temperature_k()
    offsets = noise.band_grid(BAND, POINTS_PER_DECADE)

    # blocks, ring bias and reference-side edges
    tasks = {
        "unit": pump_current,
        "pfd": lambda: run_deck("pfd", "budget_pfd"),
        "pole": lambda: need(run_deck("replica_pole", "budget_replica_pole"), "pole_mhz", "replica_pole") * 1e6,
        "edges": lambda: run_deck("edge_noise", "budget_edge", stage=0),
        "divider_start": lambda: divider_start(name="budget_divider_start"),
    }
    tasks |= {("ring", n): (lambda n=n: ring_noise.ring_bias(n * F_REF, f"budget_ring_n{n}")) for n in N_BUDGET}
    tasks |= {("edge", name): (lambda index=index, name=name: stage_run("edge_noise", f"budget_edge_{name}", index))
              for index, name in enumerate(EDGE_ORDER, start=1)}
    first = spice.parallel(tasks)
    unit, pole_hz, solved = first["unit"], first["pole"], first["divider_start"]
    reset_s = need(first["pfd"], "reset_ps", "pfd") * 1e-12
    biases = {n: first[("ring", n)] for n in N_BUDGET}
    for n, bias in biases.items():
        for key in ("vbn", "frequency", "dlnf_dvbn", "tail_level", "period"):
            value = bias.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise spice.SimulationError(f"ring_bias at N = {n}: {key} is {value!r}")
    edge_slews = slew_rates(first["edges"], EDGE_ORDER, "budget_edge")
    edge_spectra = {name: first[("edge", name)] for name in EDGE_ORDER}

    # bias chain at the ring's vbn
    points = bias_points(biases)

    # replica, pump, ring lines and the divider's edge run
    vdd = float(os.environ["SIGNOFF_VDD"])
    second = {}
    for n in N_BUDGET:
        bias, point = biases[n], points[n]
        second[("replica", n)] = lambda n=n, bias=bias: run_deck("replica_noise", f"budget_replica_n{n}",
                                                                 vbn=f"{bias['vbn']:.5f}")
        second[("pump", n)] = lambda n=n, point=point: run_deck("pump_noise", f"budget_pump_n{n}", pump=n,
                                                                vd=f"{point['vd']:.5f}")
        second[("ring", n)] = lambda n=n, bias=bias: ring_noise.ring_lines(bias, offsets, f"budget_ring_lines_n{n}")
        second[("divider", n)] = lambda n=n, bias=bias: divider_edge_run(n, bias["vbn"], solved)
    second = spice.parallel(second)

    third = {}
    for n in N_BUDGET:
        vbp = need(second[("replica", n)], "vbp", f"budget_replica_n{n}")
        second[("vbp", n)] = vbp
        for side in (-1, 1):
            third[("gain", n, side)] = (lambda n=n, vbp=vbp, side=side: need(
                run_deck("vbp_gain", f"budget_vbp_gain_n{n}_{'low' if side < 0 else 'high'}",
                         vbn=f"{biases[n]['vbn']:.5f}", vbp=f"{vbp + side * VBP_STEP:.5f}"), "freq", "vbp_gain"))
        vbp_level = need(second[("divider", n)], "vbp_level", f"budget_divider_n{n}")
        for index, name in enumerate(DIVIDER_STAGES, start=1):
            third[("divider", n, name)] = (lambda n=n, index=index, name=name, vbp_level=vbp_level: divider_stage_run(
                n, index, name, biases[n]["vbn"], vbp_level, solved))
    third = spice.parallel(third)

    # lines and jitter at each N, and with the flicker parts scaled
    figures, shaped, loops, details = {}, {}, {}, {}
    flicker = {scale: {} for scale in FLICKER_SCALES}
    for n in N_BUDGET:
        bias, point = biases[n], points[n]
        kvco = point["dvbn_dvd"] * bias["dlnf_dvbn"] * bias["frequency"]
        latency = need(second[("divider", n)], "latency_ps", f"budget_divider_n{n}") * 1e-12
        loop = build_loop(n, unit, kvco, pole_hz, reset_s, latency)
        loops[n] = loop

        ring_lines, ring_figures = second[("ring", n)]
        chain = bias_chain_source(point, bias)
        alpha = chain["alpha"]

        replica = noise.flicker_split(spice.run_folder(f"budget_replica_n{n}") / "replica_noise.data")
        replica_gain = (third[("gain", n, 1)] - third[("gain", n, -1)]) / (2 * VBP_STEP)
        # The frequency falls as vbp rises (weaker loads, larger swing); only the size counts.
        if not (math.isfinite(replica_gain) and replica_gain != 0):
            raise spice.SimulationError(f"N = {n}: the ring's frequency does not move with vbp")

        pump_folder = spice.run_folder(f"budget_pump_n{n}")
        duty = reset_s * F_REF
        on = noise.flicker_split(pump_folder / "pump_on.data")
        off = noise.flicker_split(pump_folder / "pump_off.data")
        pump_off = pump_density(offsets, off[0], off[1] - off[2], off[2], 1 - duty, loop.icp)

        divider_slews = slew_rates(second[("divider", n)], DIVIDER_STAGES, f"budget_divider_n{n}")
        divider_spectra = {name: third[("divider", n, name)] for name in DIVIDER_STAGES}

        sources = {
            "ring": ring_lines,
            "bias_chain": chain,
            "replica": {"spectrum": replica, "gain": replica_gain},
            "filter_resistor": {"r": loop.r, "c1": loop.c1, "c2": loop.c2, "kvco": kvco, "pole_hz": pole_hz,
                                "temperature": temperature},
            "pump": {"on": on, "off": off, "duty": duty, "icp": loop.icp},
            "edges": {"detector": edge_group(EDGE_STAGES["detector"], edge_slews, edge_spectra),
                      "reference_buffer": edge_group(EDGE_STAGES["reference_buffer"], edge_slews, edge_spectra),
                      "divider": edge_group(DIVIDER_STAGES, divider_slews, divider_spectra)},
        }
        jitter, shaped[n] = jitter_figures(loop, offsets, line_densities(offsets, sources))
        figures[n] = jitter
        for scale in FLICKER_SCALES:
            flicker[scale][n] = jitter_figures(loop, offsets, line_densities(offsets, sources, scale))[0]["total"]
        chain_flicker = flicker_share(chain["spectrum"].frequency, chain["spectrum"].chain(),
                                      chain["spectrum"].chain_flicker())
        pump_off_ps = jitter_s(integrate(offsets, shape_input(loop, offsets, pump_off)), n) * 1e12
        details[n] = {
            f"kvco_n{n}_ghz_v": kvco / 1e9, f"icp_n{n}_ua": loop.icp * 1e6,
            f"bandwidth_n{n}_mhz": loop.bandwidth() / (2 * math.pi) / 1e6,
            f"phase_margin_n{n}_deg": loop.phase_margin_deg(),
            f"alpha_n{n}": alpha, f"band_n{n}": point["band"], f"vd_n{n}_mv": point["vd"] * 1e3,
            f"vbn_n{n}_v": bias["vbn"], f"replica_gain_n{n}_ghz_v": replica_gain / 1e9,
            f"pump_off_n{n}_ps": pump_off_ps, f"divider_latency_n{n}_ps": latency * 1e12,
            f"bias_chain_flicker_n{n}_pct": chain_flicker * 100,
            f"replica_flicker_n{n}_pct": flicker_share(*replica) * 100,
        } | {f"ring_n{n}_{re.sub(r'[^a-z0-9]+', '_', key.lower()).strip('_')}": float(value)
             for key, value in ring_figures.items()}

    result = budget_figures(figures, flicker)
    result |= {"pole_mhz": pole_hz / 1e6, "reset_ps": reset_s * 1e12, "pump_duty": reset_s * F_REF}
    for n in N_BUDGET:
        result |= details[n]

    _, _, folder = spice.environment()
    (folder / "budget_result.json").write_text(json.dumps({
        "run": run_name(), "corner": os.environ.get("SIGNOFF_CORNER"),
        "offsets_hz": offsets.tolist(),
        "lines": {str(n): {name: density.tolist() for name, density in shaped[n].items()} for n in N_BUDGET},
        "loops": {str(n): {"icp": loop.icp, "r": loop.r, "c1": loop.c1, "c2": loop.c2, "kvco": loop.kvco,
                           "pole_hz": loop.pole_hz, "t_ref": loop.t_ref, "latency": loop.latency,
                           "detector_delay": loop.detector_delay} for n, loop in loops.items()},
        "figures": result}, indent=1))
    return result


# =============================================================================
# Plot
# =============================================================================

def plot(build, out):
    """Closed-loop phase noise by line and in total at the worse N, from a bench run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = sorted(Path(build).glob("**/budget_result.json"))
    if not found:
        raise ValueError(f"no budget_result.json under {build}: run the bench first")
    result = json.loads(found[0].read_text())
    n = str(result["figures"]["jitter_worst_n"])
    offsets = np.array(result["offsets_hz"])
    lines = result["lines"][n]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in LINES:
        density = np.maximum(np.array(lines[name]), 1e-300)
        axes.semilogx(offsets, 10 * np.log10(density / 2), linewidth=1, label=name.replace("_", " "))
    total = np.array(lines["total"])
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=2, label="total")
    axes.set_ylim(10 * math.log10(total.max() / 2) - 60, 10 * math.log10(total.max() / 2) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"N = {n}, closed loop, {result['corner']} (estimate), "
                   f"{result['figures']['jitter_ps']:.2f} ps rms", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, f"run: {result['run']}", fontsize=6, color="gray")
    figure.tight_layout()
    Path(out).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(out) / "phase_noise.png")


# =============================================================================
# Command line
# =============================================================================

def main():
    spice.set_bench("budget")
    parser = argparse.ArgumentParser(description="nitclk jitter budget (estimate)")
    parser.add_argument("--plot", nargs=2, metavar=("BUILD", "OUT"), help="draw phase_noise.png from a bench run")
    args = parser.parse_args()
    try:
        if args.plot:
            plot(*args.plot)
            return 0
        # The budget and its row are set at tt alone.
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner != "tt":
            raise ValueError(f"the jitter budget is set at tt, and this run is at {corner or 'no corner'}")
        figures = budget()
        print(ESTIMATE_NOTE)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        spice.print_clock()
        return 0
    except (spice.SimulationError, ValueError, KeyError, IndexError, ImportError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
