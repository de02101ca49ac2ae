#!/usr/bin/env python3
# =============================================================================
# run.py    block benches, model and closed loop of nitclk
# =============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop, iq, measure, oscillator, spice, start  # noqa: E402
from model.spice import corner_celsius  # noqa: E402
from model import pump as pump_bench  # noqa: E402

ROOT = spice.ROOT
F_REF = 250e6
N_LOOP = 19
N_RANGE = range(12, 20)
GAIN_PRESET = 4
RAW_GAIN = 4
TRIM_TARGET = 46
# Tail noise at the bias of the lowest and highest N; the probe tail's drain
# sits at the ring's mean tail-node level of the vco bench at tt.
NOISE_N = (12, 19)
NOISE_VTAIL = {12: 0.387, 19: 0.348}
VD_POINTS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_deck(name, tag=None, nodeset=None, **params):
    """One run of a block deck with its parameters overridden; returns the deck's figures.

    nodeset (node, volts) replaces the deck's own start for that node by a number.
    """
    return run_text(tag or name, deck(name), nodeset, **params)


def run_text(name, body, nodeset=None, may_fail=(), sparse_retry=True, **params):
    """One run of a deck's text, as run_deck; the measures named in may_fail may fail, and are then left out.
    sparse_retry as in spice.run: False where the caller has further starts of its own."""
    if nodeset is not None:
        node, volts = nodeset
        line = re.compile(rf"^\.nodeset v\({node}\)=\S+$", re.MULTILINE)
        if len(line.findall(body)) != 1:
            raise spice.SimulationError(f"{name}: the deck has no single .nodeset line for {node}")
        body = line.sub(f".nodeset v({node})={volts:.5f}", body)
    log = spice.run(name, body, params=params, measures_may_fail=bool(may_fail), sparse_retry=sparse_retry)
    found = spice.values(log)
    failed = [measure for measure in spice.failed_measures(log) if measure.lower() not in may_fail]
    if failed:
        raise spice.SimulationError(f"{name}: measure {', '.join(failed)} failed")
    return found


def ring_frequency(band, gain, vd, tag, lowest=None):
    """Ring frequency on the vco bench; lowest (Hz) shortens the run to 10 cycles of that frequency."""
    stop = {} if lowest is None else {"t_stop": f"{(3e-9 + 12 / lowest) * 1e9:.3f}n"}
    figures = run_deck("vco", tag, band=band, gain=gain, vd=vd, **stop)
    if "freq" not in figures:
        raise spice.SimulationError(f"{tag}: the vco deck printed no freq")
    return figures


def band_search(target, gain):
    """Successive approximation over the 4-bit band at vd = 0, then the neighbour above, as the logic's BAND state."""
    band, counts = 0, {}
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counts[trial] = ring_frequency(trial, gain, 0.0, f"band{trial:02d}",
                                        lowest=oscillator.band_floor(trial))["freq"]
        if counts[trial] <= target:
            band = trial
    if band not in counts:
        counts[band] = ring_frequency(band, gain, 0.0, f"band{band:02d}",
                                       lowest=oscillator.band_floor(band))["freq"]
    if band < 15:
        above = band + 1
        if above not in counts:
            counts[above] = ring_frequency(above, gain, 0.0, f"band{above:02d}",
                                            lowest=oscillator.band_floor(above))["freq"]
        if abs(counts[above] - target) < abs(counts[band] - target):
            band = above
    return band, counts


def tuning_curve(band, gain, points=VD_POINTS):
    found = spice.parallel({vd: (lambda vd=vd: ring_frequency(band, gain, vd, f"tune_b{band:02d}_vd{vd:+.2f}", lowest=3e9))
                            for vd in points})
    return [(vd, found[vd]) for vd in points]


# -----------------------------------------------------------------------------
# I and Q outputs
# -----------------------------------------------------------------------------
# The vco bench at the codes that the logic picks at N = 12 and 19, with Vd
# from the table, so the ring runs at 3.0 and 4.75 GHz. The spacing is taken
# over IQ_CYCLES periods of the CMOS outputs after IQ_START, at a 1 ps step:
# one degree is 0.58 ps at 4.75 GHz.
IQ_POINTS = {"3g00": (12, 12 * F_REF), "4g75": (19, 19 * F_REF)}
IQ_CYCLES = 24
IQ_START = 3e-9
IQ_STEP = "1p"
IQ_CONTROL = """.control
set wr_singlescale
set wr_vecnames
run
wrdata iq.data v(clkp) v(clkn) v(clkqp) v(clkqn)
rusage
.endc
"""


def iq_codes(table, codes, n):
    """Band, gain and the Vd at which the table puts them at N times the reference."""
    from model import relock
    band, gain = codes[n]["band"], codes[n]["gain"]
    vd = relock.lock_vd(table, band, gain, n)
    if vd is None:
        raise spice.SimulationError(f"band {band}, gain {gain} does not reach N = {n}, so I/Q has no point there")
    return band, gain, vd


def iq_run(tag, band, gain, vd, frequency, q_on=1):
    """One vco bench run at the codes; returns its figures and, with Q on, the I/Q spacing."""
    stop = IQ_START + (IQ_CYCLES + 3) / frequency
    params = {"band": band, "gain": gain, "vd": f"{vd:.5f}", "t_stop": f"{stop * 1e9:.4f}n",
              "step_max": IQ_STEP, "q_on": q_on}
    if not q_on:
        return run_deck("vco", tag, **params), None
    figures = run_text(tag, deck("vco").replace("\n.end\n", "\n" + IQ_CONTROL + ".end\n"), **params)
    waves = measure.read_wrdata(spice.run_folder(tag) / "iq.data")
    result = iq.spacing(waves["time"], waves["v(clkp)"] - waves["v(clkn)"],
                        waves["v(clkqp)"] - waves["v(clkqn)"], IQ_START, IQ_CYCLES)
    print(f"{tag}: band {band}, gain {gain}, Vd {vd:+.4f} V, {result['frequency_hz'] / 1e9:.4f} GHz, "
          f"spacing {result['mean_deg']:.3f} deg (worst departure {result['error_deg']:.3f}), "
          f"sign {result['sign']:+d}, duty I {result['duty_i']:.4f} Q {result['duty_q']:.4f}, "
          f"{result['cycles']} cycles", flush=True)
    return figures, result


def iq_figures(table, codes):
    """Spacing and duty cycles of I and Q at 3.0 and 4.75 GHz, and the Q buffer's power at 4.75 GHz."""
    runs = {}
    for name, (n, frequency) in IQ_POINTS.items():
        runs[name] = lambda name=name, n=n, frequency=frequency: \
            iq_run(f"iq_{name}", *iq_codes(table, codes, n), frequency)
    n, frequency = IQ_POINTS["4g75"]
    runs["q_off"] = lambda: iq_run("iq_4g75_q_off", *iq_codes(table, codes, n), frequency, q_on=0)
    found = spice.parallel(runs)

    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {"iq_error_deg": max(found[name][1]["error_deg"] for name in IQ_POINTS),
               "iq_sign": min(found[name][1]["sign"] for name in IQ_POINTS)}
    for name in IQ_POINTS:
        result = found[name][1]
        figures |= {f"iq_error_{name}_deg": result["error_deg"], f"iq_spacing_{name}_deg": result["mean_deg"],
                    f"iq_freq_{name}_ghz": result["frequency_hz"] / 1e9,
                    f"iq_duty_i_{name}": result["duty_i_worst"], f"iq_duty_q_{name}": result["duty_q_worst"]}
    on, off = found["4g75"][0], found["q_off"][0]
    figures |= {"iq_osc_mw": on["idd"] * vdd * 1e3, "iq_osc_q_off_mw": off["idd"] * vdd * 1e3,
                "iq_q_buffer_mw": (on["idd"] - off["idd"]) * vdd * 1e3}
    return figures


def replica_pole():
    """Pole of the replica loop in the VCO's control path, from a step at the VIC input."""
    return run_deck("replica_pole")["pole_mhz"] * 1e6


def replica_poles():
    """The replica pole through the filter's resistors, then driven directly from that deck's solution.

    At ff with the stacked keeper switches the direct deck's own start failed
    in the CI run of ca013b2 (design notes on the loop, section 17).
    """
    pole = replica_pole()
    log = (spice.run_folder("replica_pole") / "replica_pole.log").read_text()
    return pole, closed_loop.direct_pole(deck("replica_pole"), start.solution(log))


def model_agreement(check_errors, behavioural_errors, fit, phase0, freq0):
    """Largest difference per reference cycle after the step, Python model and behavioural loop against transistors."""
    from model.fit import check_loop
    from model.loop import model_error_pct, step_response

    cycles = len(check_errors)
    step_cycle = closed_loop.CHECK_BEFORE
    python_errors = step_response(check_loop(fit, N_LOOP), cycles, phase0, freq0, closed_loop.PHASE_STEP, step_cycle)
    python_pct = model_error_pct(python_errors, check_errors, closed_loop.PHASE_STEP, step_cycle)
    if len(behavioural_errors) < cycles:
        raise spice.SimulationError(f"the behavioural loop gave {len(behavioural_errors)} cycles, the check {cycles}")
    behavioural_pct = model_error_pct(behavioural_errors[:cycles], check_errors, closed_loop.PHASE_STEP, step_cycle)
    return {"model_error_python_pct": python_pct, "model_error_behavioural_pct": behavioural_pct,
            "model_error_pct": max(python_pct, behavioural_pct)}, python_errors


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
# Benches
# -----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_name():
    return f"{os.environ.get('SIGNOFF_CORNER', 'unknown')} {time.strftime('%Y-%m-%d', time.gmtime())}"


# -----------------------------------------------------------------------------
# Counter decks
# -----------------------------------------------------------------------------
# Every deck that holds the counter starts from the node voltages of the
# divider deck's operating point, solved first in the same bench run at the
# same corner (divider_start). From the deck's own start alone the solve
# could end in NaN for one vbn and not for another 20 mV away, with or without
# the counter in the deck (doc/notes/divider.md, section 21).
DIVIDER_PATHS = {prefix: prefix for prefix in ("x1.", "x2.", "x10.", "x11.", "x12.", "x15.")} | {
    net: net for net in ("vbn", "vbp", "vref", "ckp", "ckn", "outp", "outn", "clk", "mc", "div", "rst",
                         "up", "upb", "dn", "dnb")}

# Nodes printed from each deck's own solved start
START_NODES = ("vbn", "clk", "x12.q0", "x12.q1", "x12.q2", "x12.q3", "x12.qb4", "x12.q6", "x12.rst_int")

# Starts of the operating point, tried in turn: gmin stepping from the solved
# neighbour's nodes with vbn at vbias, the direct Newton solve, and gmin
# stepping with vbn 2 mV higher, 5 mV lower, 10 mV higher and 20 mV lower.
# Whether gmin stepping ends in NaN changes with vbn's start by a few mV,
# while the solution does not depend on it. The start that solved is printed with the
# counts; a deck that no start solves fails.
DIVIDER_STARTS = (("vbias", 0.0, True), ("direct Newton", 0.0, False), ("vbias + 2 mV", 0.002, True),
                  ("vbias - 5 mV", -0.005, True), ("vbias + 10 mV", 0.01, True), ("vbias - 20 mV", -0.02, True),
                  ("vbias, 200 gmin steps", 0.0, True))

# The last start takes gmin down in 200 steps in place of ngspice's default
# 10. At ss the divider deck at N = 13 failed from every other start, and
# solved so (doc/notes/divider.md, section 21).
GENTLE_GMIN = ".options gminsteps=200"


def start_text(body, index, skip_newton):
    """The deck text for start index of DIVIDER_STARTS."""
    text = body if skip_newton else body.replace("\n.options noopiter\n", "\n")
    if DIVIDER_STARTS[index][0].endswith("gmin steps"):
        text = text.replace("\n.end\n", f"\n{GENTLE_GMIN}\n.end\n")
    return text


# vbn's start in the divider deck's own line
DIVIDER_VBN_START = 0.4


def divider_start(n=N_LOOP, fin=N_LOOP * F_REF, name="divider_start", solved=None):
    """Node voltages of the divider deck's operating point at N and fin on its own tail bias, from the
    first start that solves; solved, a neighbour's nodes, starts it where given."""
    body = start.op_only(deck("divider"))
    if solved is not None:
        body = start.with_nodesets(body, start.mapped(solved, DIVIDER_PATHS), keep=("vbn",))
    last = None
    for index, (_, shift, skip_newton) in enumerate(DIVIDER_STARTS):
        text = start_text(body, index, skip_newton)
        label = name if index == 0 else f"{name}_start{index}"
        try:
            log = spice.run(label, with_vbn(label, text, DIVIDER_VBN_START + shift),
                            params={"nval": n, "fin": f"{fin:.6e}"}, sparse_retry=index == len(DIVIDER_STARTS) - 1)
        except spice.SimulationError as error:
            last = error
            if "operating point" in str(error).lower() or "op failed" in str(error).lower():
                continue
            raise
        nodes = start.solution(log)
        print(f"start of {name}: solved from start {index}, "
              + " ".join(f"{node}={nodes[node]:.4f}" for node in START_NODES), flush=True)
        return nodes
    raise last


def with_vbn(name, body, volts):
    """The deck with its single .nodeset line of vbn set to a number."""
    line = re.compile(r"^\.nodeset v\(vbn\)=\S+$", re.MULTILINE)
    if len(line.findall(body)) != 1:
        raise spice.SimulationError(f"{name}: the deck has no single .nodeset line for vbn")
    return line.sub(f".nodeset v(vbn)={volts:.5f}", body)


# A divider deck that stops in its run with a time step too small is run
# again at 0.8 times its largest step, from the start that solved. A release
# deck at ff stopped so 61 ns into its run at 2.5 ps and ran at 2 ps
# (doc/notes/divider.md, section 20).
DIVIDER_STEP_SCALES = (1.0, 0.8)


def divider_run(tag, n, fin, vbn, name="divider", solved=None, may_fail=(), **params):
    """One divider deck from the solved start, with each start of DIVIDER_STARTS in
    turn until its operating point solves, and at each step of
    DIVIDER_STEP_SCALES in turn until its run ends."""
    if solved is None:
        raise spice.SimulationError(f"{tag}: no solved start for the {name} deck")
    own = deck(name)
    body = start.with_nodesets(own, start.mapped(solved, DIVIDER_PATHS), keep=("vbn",))
    # last, the deck's own start without the solved nodes, as in counter_deck
    starts = list(enumerate(DIVIDER_STARTS)) + [(len(DIVIDER_STARTS), ("own start", 0.0, True))]
    for scale in DIVIDER_STEP_SCALES:
        for index, (_, shift, skip_newton) in list(starts):
            text = own if index == len(DIVIDER_STARTS) else start_text(body, index, skip_newton)
            if not skip_newton and text == body:
                raise spice.SimulationError(f"the {name} deck has no '.options noopiter' line to drop")
            label = (tag if index == 0 else f"{tag}_own_start" if index == len(DIVIDER_STARTS)
                     else f"{tag}_start{index}") + ("" if scale == 1.0 else f"_step{scale:g}")
            try:
                figures = run_text(label, text, nodeset=("vbn", vbn + shift), nval=n, fin=f"{fin:.6e}",
                                   vbias=f"{vbn:.5f}", step_scale=f"{scale:g}", may_fail=may_fail,
                                   sparse_retry=index == starts[-1][0], **params)
            except spice.SimulationError as error:
                message = str(error).lower()
                last = error
                if "transient op failed" in message or "initial timepoint" in message:
                    continue
                if "timestep too small; time =" in message:
                    # the operating point solved from this start; keep it at the next step
                    starts = [item for item in starts if item[0] == index]
                    break
                raise
            log = (spice.run_folder(label) / f"{label}.log").read_text()
            start.printed(label, log, START_NODES)
            return figures | {"start": index, "step_scale": scale}
        else:
            raise last
    raise last


def counter_deck(name, solved, vbn=DIVIDER_VBN_START, tag=None, **params):
    """A deck that holds the counter, from the solved start with vbn's start at vbn, trying each start of
    DIVIDER_STARTS in turn and last the deck's own start; returns its figures with the start that solved."""
    tag = tag or name
    if solved is None:
        raise spice.SimulationError(f"{tag}: no solved start for the {name} deck")
    body = start.with_nodesets(deck(name), start.mapped(solved, DIVIDER_PATHS), keep=("vbn",))
    last = None
    for index, (_, shift, skip_newton) in enumerate(DIVIDER_STARTS):
        text = start_text(body, index, skip_newton)
        label = tag if index == 0 else f"{tag}_start{index}"
        try:
            figures = run_text(label, with_vbn(label, text, vbn + shift), sparse_retry=False, **params)
        except spice.SimulationError as error:
            last = error
            if "transient op failed" in str(error).lower() or "initial timepoint" in str(error).lower():
                continue
            raise
        start.printed(label, (spice.run_folder(label) / f"{label}.log").read_text(), START_NODES)
        return figures | {"start": index}
    # Last, the deck's own start without the solved nodes, where every start
    # from them failed; the start index printed with the figures shows it.
    label = f"{tag}_own_start"
    print(f"{tag}: no start from the solved nodes solved ({last}); its own start follows", flush=True)
    figures = run_text(label, with_vbn(label, deck(name), vbn), **params)
    start.printed(label, (spice.run_folder(label) / f"{label}.log").read_text(), START_NODES)
    return figures | {"start": len(DIVIDER_STARTS)}


def divider_counts(runs, solved):
    """Run a divider deck for each (tag, n, fin, vbn, deck name) from the solved start and return the figures of each."""
    return spice.parallel({tag: (lambda n=n, fin=fin, vbn=vbn, tag=tag, name=name:
                                 divider_run(tag, n, fin, vbn, name, solved))
                           for tag, n, fin, vbn, name in runs})


# -----------------------------------------------------------------------------
# Counter release
# -----------------------------------------------------------------------------
# The release deck releases the counter once a run at a set phase of its clock
# in reset, where the prescaler divides by 2. The first run releases at
# RELEASE_FIRST and measures a rising clk edge before it; every clk edge of
# the later runs' reset falls on that edge's grid of two input cycles, since
# every run starts from the same operating point. The other runs are placed by
# phase after the rising edge, in input cycles: coarsely over the period,
# finely across the race window (about 0.1 cycle) at the rising edge, and
# around the falling edge on which rst_int is released.
RELEASE_N = (16, 19)
RELEASE_FIRST = 1.5e-9
RELEASE_COARSE = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75)
RELEASE_RISING = (-0.1, -0.05, 0.0, 0.05, 0.1)
RELEASE_FALLING = (-0.1, -0.05, 0.05, 0.1)
RELEASE_MAY_FAIL = ("rise2", "rise3", "fall1", "mc_high")

# The counter's form sets the first divided edge after a release. rst_int
# falls on the first falling clk edge after the release, a wait w of 0 to 2
# input cycles (or 2 more where that edge samples rst mid-swing), and the
# first divided edge comes a fixed count r after it: N - 1 input cycles less
# the swallowed one of an odd N, and the counter's latency, which must lie
# within one input cycle (one input cycle less with form "rising"). Each
# release's r must equal the median over its N and corner within
# RELEASE_TOLERANCE. An edge more than RELEASE_EXTRA before that is an extra
# divided edge; any other departure, or a second period that is not N, a
# divided pulse narrower than one input cycle or a third divided edge is a
# miscount (a mixed load of the count lines moves r by whole input cycles).
# With form "rising", the release takes effect on the next rising edge, as in
# the earlier counter.
RELEASE_TOLERANCE = 0.25
RELEASE_EXTRA = 0.75
RELEASE_SAMPLING = 0.15


def release_case(found, n, fin, form="falling"):
    """One release's phase, wait, first edge and counts."""
    for name in ("t_edge", "t_fall", "t_rel", "rise1"):
        if name not in found:
            raise spice.SimulationError(f"the release deck printed no {name}")
    if form not in ("falling", "rising"):
        raise ValueError(f"unknown counter form {form!r}")
    phase = ((found["t_rel"] - found["t_edge"]) * fin) % 2.0
    falling = ((found["t_fall"] - found["t_edge"]) * fin) % 2.0 if form == "falling" else 0.0
    wait = (falling - phase) % 2.0
    first = (found["rise1"] - found["t_rel"]) * fin
    count = (found["rise2"] - found["rise1"]) * fin if "rise2" in found else float("nan")
    width = (found["fall1"] - found["rise1"]) * fin if "fall1" in found else float("nan")
    sampled = min(wait, 2.0 - wait) < RELEASE_SAMPLING
    later = not abs(count - n) < 0.1 or not width >= 1.0 or "rise3" in found
    return {"form": form, "phase": phase, "wait": wait, "first": first, "count": first - wait, "sampled": sampled,
            "count1": count, "width": width, "later_wrong": int(later)}


def release_judge(cases, n):
    """Each case's extra edge or miscount against the median count after the wait, and that count's offset."""
    counts = [case["count"] for case in cases.values()]
    if not counts or any(np.isnan(counts)):
        raise spice.SimulationError(f"the release runs at N = {n} gave no count after the wait")
    typical = float(np.median(counts))
    for case in cases.values():
        departures = [case["count"] - typical] + ([case["count"] - 2.0 - typical, case["count"] + 2.0 - typical]
                                                   if case["sampled"] else [])
        departure = min(departures, key=abs)
        case["extra_edge"] = int(departure < -RELEASE_EXTRA)
        case["miscount"] = int(not case["extra_edge"] and (abs(departure) > RELEASE_TOLERANCE or case["later_wrong"]))
    forms = {case["form"] for case in cases.values()}
    if len(forms) != 1:
        raise spice.SimulationError(f"the release runs at N = {n} mix counter forms {sorted(forms)}")
    return typical - (n - 1 - n % 2 - (0 if forms == {"falling"} else 1))


def release_runs(n, fin, vbn, solved, tag=None, form="falling"):
    """Every release case at N and fin from the solved start, the first run placing the others."""
    tag = tag or f"release_n{n}"

    def one(name, t_release):
        found = divider_run(name, n, fin, vbn, "divider_release", solved, may_fail=RELEASE_MAY_FAIL,
                            t_release=f"{t_release * 1e9:.6f}n")
        return release_case(found, n, fin, form) | {"t_release": t_release, "t_rel": found["t_rel"],
                                                     "t_edge": found["t_edge"], "t_fall": found["t_fall"],
                                                     "start": found["start"], "step_scale": found["step_scale"]}

    cases = {f"{tag}_first": one(f"{tag}_first", RELEASE_FIRST)}
    base = cases[f"{tag}_first"]
    delay = base["t_rel"] - RELEASE_FIRST
    falling = ((base["t_fall"] - base["t_edge"]) * fin) % 2.0
    targets = sorted({round(phase % 2.0, 4) for phase in RELEASE_COARSE + RELEASE_RISING}
                     | {round((falling + phase) % 2.0, 4) for phase in RELEASE_FALLING})
    times = {}
    for phase in targets:
        time = base["t_edge"] + phase / fin - delay
        time += 2.0 / fin * np.ceil((RELEASE_FIRST - time) * fin / 2.0)
        times[f"{tag}_p{int(round(phase * 1000)):04d}"] = time
    cases |= spice.parallel({name: (lambda name=name, time=time: one(name, time)) for name, time in times.items()})
    return cases


def release_figures(runs):
    """Extra edges, miscounts and the phases reached over every release case, by N."""
    figures = {}
    for n, cases in runs.items():
        offset = release_judge(cases, n)
        phases = sorted(case["phase"] for case in cases.values())
        near = sorted(((phase + 1.0) % 2.0) - 1.0 for phase in phases if min(phase, 2.0 - phase) <= 0.15)
        gaps = np.diff(near) if len(near) > 1 else [float("inf")]
        firsts = [case["first"] for case in cases.values() if not case["extra_edge"]]
        figures |= {
            f"release_n{n}_cases": len(cases),
            f"release_n{n}_extra_edges": sum(case["extra_edge"] for case in cases.values()),
            f"release_n{n}_miscounts": sum(case["miscount"] for case in cases.values())
            + int(not 0.0 <= offset <= 1.0),
            f"release_n{n}_offset_cycles": offset,
            f"release_n{n}_rising_gap_cycles": float(max(gaps)),
            f"release_n{n}_largest_gap_cycles": float(max(np.diff(phases + [phases[0] + 2.0]))),
            f"release_n{n}_first_min_cycles": min(firsts) if firsts else float("nan"),
            f"release_n{n}_first_max_cycles": max(firsts) if firsts else float("nan"),
            f"release_n{n}_starts_after_first": max(case["start"] for case in cases.values()),
        }
        for name, case in sorted(cases.items(), key=lambda item: item[1]["phase"]):
            print(f"release n={n} {name}: phase {case['phase']:.3f} wait {case['wait']:.3f} first {case['first']:.3f} "
                  f"count {case['count1']:.3f} width {case['width']:.2f} "
                  f"extra {case['extra_edge']} miscount {case['miscount']} start {case['start']}", flush=True)
    figures["divider_release_extra_edges"] = sum(figures[f"release_n{n}_extra_edges"] for n in runs)
    figures["divider_release_miscounts"] = sum(figures[f"release_n{n}_miscounts"] for n in runs)
    figures["divider_release_rising_gap_cycles"] = max(figures[f"release_n{n}_rising_gap_cycles"] for n in runs)
    return figures


# The code-step deck's clock, on whose tail bias from the table it runs
STEP_FIN = 4e9


def oscillator_table():
    """The oscillator over band, gain and Vd, composed from the ring's frequency against vbn and the VIC's DC sweeps."""
    found = spice.parallel({"ring": lambda: oscillator.ring_points(ring_frequency), "vic": oscillator.vic_sweep})
    ring, direct = found["ring"]
    return oscillator.Table(ring, found["vic"], float(os.environ["SIGNOFF_VDD"])), direct


def calibrated_codes(table):
    """Band and gain that the logic's rules pick at every N, from the table's counts."""
    from model import trim
    codes = {}
    for n in N_RANGE:
        band = trim.band_search(table.count, n, GAIN_PRESET).band
        gain = trim.gain_trim(table.count, band, TRIM_TARGET)
        codes[n] = {"band": band, "gain": gain.gain, "reach": gain.reach}
    return codes


def calibration_failures(codes):
    """The values of N whose calibrated codes end with cal_fail, by the logic's rule."""
    from model import trim
    return [n for n in N_RANGE if trim.calibration_fails(codes[n]["reach"], n)]


def oscillator_figures(table, codes, direct):
    """Range, overlap and trimmed gain of the table; direct runs check the composition."""
    from model import trim
    trimmed = {band: trim.gain_trim(table.count, band, TRIM_TARGET).gain for band in range(oscillator.BANDS)}
    gains = {band: table.slope(band, trimmed[band], 0.0) for band in range(oscillator.BANDS)}
    used = [band for band in range(oscillator.BANDS)
            if table.reach(band, trimmed[band])[1] >= 3.0e9 and table.reach(band, trimmed[band])[0] <= 4.75e9]
    raw = [table.slope(band, RAW_GAIN, 0.0) for band in range(oscillator.BANDS)]

    # the ends of the range and the preset, run directly
    preset = codes[N_LOOP]
    check = (preset["band"], 0, 0.2)
    runs = {"gain0": lambda: ring_frequency(*check, "direct_gain0", lowest=3e9)["freq"]}
    # At gain code 4 the preset is one of the ring points, the same deck and
    # codes as that band's run, whose frequency stands for it; the preset then
    # checks no composition, and the low, high and gain-0 runs still do.
    if preset["gain"] != oscillator.BAND_GAIN:
        runs["preset"] = lambda: ring_frequency(preset["band"], preset["gain"], 0.0, "direct_preset", lowest=3e9)["freq"]
    extra = spice.parallel(runs)
    if "preset" not in extra:
        extra["preset"] = direct[f"band{preset['band']:02d}"]
    direct = {"low": direct["direct_low"], "high": direct["direct_high"], "reach": direct["direct_reach"]} | extra
    composed = {"low": table.at(0, 0, -oscillator.VD_RANGE),
                "high": table.at(15, oscillator.EXTREME_GAIN, oscillator.VD_RANGE),
                "reach": table.at(15, oscillator.EXTREME_GAIN, oscillator.reach_vd(table.vdd)),
                "preset": table.at(preset["band"], preset["gain"], 0.0), "gain0": table.at(*check)}
    difference = max(abs(composed[key] / direct[key] - 1) for key in direct)
    return {
        "f_low_ghz": direct["low"] / 1e9,
        "f_high_ghz": direct["high"] / 1e9,
        "f_high_reach_ghz": direct["reach"] / 1e9,
        "f_preset_ghz": direct["preset"] / 1e9,
        "table_difference_pct": difference * 100,
        "table_held_entries": table.held,
        "band_overlap_pct": oscillator.band_overlap_pct(table, trimmed),
        "kvco_trim_max_ghz_v": max(gains[band] for band in used) / 1e9,
        "kvco_trim_min_ghz_v": min(gains[band] for band in used) / 1e9,
        "kvco_raw_max_ghz_v": max(raw) / 1e9,
        "kvco_raw_min_ghz_v": min(raw) / 1e9,
        "band_step_mhz": float(np.median(np.diff([table.at(band, RAW_GAIN, 0.0) for band in range(oscillator.BANDS)]))) / 1e6,
    }, direct, trimmed


# -----------------------------------------------------------------------------
# Standby
# -----------------------------------------------------------------------------

STANDBY_LISTED = 6


def device_currents(log):
    """Every device's current from the tables of ngspice's show command in a log, by instance name.

    show cuts names to 21 characters, so the kit cells' parasitic resistors
    repeat a name; the largest current of a name is kept.
    """
    currents, names = {}, None
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("ids", "i") and names is not None and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                if abs(float(value)) >= abs(currents.get(name, 0.0)):
                    currents[name] = float(value)
            names = None
    return currents


def largest_currents(currents, count=STANDBY_LISTED):
    """The count largest currents by magnitude, as (name, amperes), largest first."""
    return sorted(currents.items(), key=lambda item: -abs(item[1]))[:count]


# Both decks hold the IP as xip, so the wake deck takes the standby's nodes
# under their own names. Each start prints the counter's state and the bias.
WAKE_PATHS = {"xip.": "xip."}
WAKE_START_NODES = ("xip.xcnt.q0", "xip.xcnt.q1", "xip.xcnt.q2", "xip.xcnt.q3", "xip.xcnt.qb4", "xip.xcnt.q6",
                    "xip.xcnt.rst_int", "xip.vbn", "xip.vbp")
# The pump's idle followers, whose start the settled operating point at ss needs
WAKE_FOLLOWERS = ("xip.xcp.hp", "xip.xcp.hn")


WAKE_OWN_START = ".nodeset v(xip.xcp.hp)=0.3 v(xip.xcp.hn)=0.3"

# Forced keeper offset of the second wake run at ss. The keeper's step (pbias
# in standby less pbias running, band 8, gain 4) has a sigma of 2.020 mV over
# the mismatch bench's seeds 2001 to 2064 at ss (dev run of 2026-12-23), on a
# nominal step of +0.84 mV that holds the standby leakage's move. The step
# rises by 0.751 mV for each mV on the keeper's PMOS diode, so +8.07 mV there
# gives +6.90 mV at ss nominal, the nominal step plus three sigma, on the side
# that slows the wake.
KEEPER_FORCED_DEVICE = "xip.xvic.n2"
KEEPER_FORCED_DVT = 8.07e-3
KEEPER_FORCED_STEP_MV = 6.90
# The wake deck holds the whole IP at band 3, so its step can differ a little
# from the mismatch deck's (+6.285 against +6.262 mV for +7.22 mV in a dev run
# of 2026-12-23). A doubled or sign-swapped offset lands over 5 mV away.
KEEPER_STEP_TOLERANCE_MV = 1.0


def standby_figures():
    """Supply power of the whole IP in standby, then the wake deck from its solved nodes; returns the figures of both.

    The largest device currents of standby are printed for the record.
    """
    log = spice.run("standby", deck("standby"))
    found = spice.values(log)
    failed = spice.failed_measures(log)
    if failed or "standby_mw" not in found:
        raise spice.SimulationError(f"standby: no standby_mw{' (' + ', '.join(failed) + ')' if failed else ''}")
    currents = device_currents(log)
    if not currents:
        raise spice.SimulationError("standby: the log has no device currents")
    listed = ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in largest_currents(currents))
    print(f"standby {run_name()}: largest device currents {listed}", flush=True)

    # wake from the standby's solved nodes
    start.printed("standby", log, WAKE_START_NODES)
    solved = start.mapped(start.solution(log), WAKE_PATHS)
    missing = [node for node in WAKE_FOLLOWERS if node not in solved]
    if missing:
        raise spice.SimulationError(f"wake: the standby's solution has no {', '.join(missing)}")
    wake, wake_log = wake_run("wake", deck("wake"), solved)

    # the same wake with the keeper's offset forced, at ss alone
    # It starts from the wake's own first time point, the standby state of the
    # same deck, because from the standby deck's nodes no try solved at ss with
    # the offset forced. It takes the first try alone: with the offset the
    # settled sweep stopped near 85 C from every try in dev runs, and each try
    # costs a whole run. Unsolved, the run prints no figure, so its row fails
    # (design notes on standby and wake, section 6.2).
    if os.environ.get("SIGNOFF_CORNER") == "ss":
        try:
            forced, _ = wake_run("wake_keeper", keeper_forced(deck("wake")),
                                 start.mapped(start.solution(wake_log), WAKE_PATHS), first_only=True)
        except spice.SimulationError as error:
            print(f"wake_keeper: no solution ({error}); the forced wake is not measured", flush=True)
        else:
            keeper_checked(forced)
            wake |= {"keeper_forced_us": forced["wake_us"], "keeper_forced_step_mv": forced["keeper_step_mv"],
                     "keeper_forced_start": forced["start"]}
    return found, wake


# Further starts of the wake deck's settled sweep, C. At ss the sweep from
# 27 C stops near 84 C on one branch of its solution and runs through on
# another, and which one its first point takes turns on microvolts of its
# start; copies of a CI run's deck that stopped so ran through from 90 and
# from 110 C (dev runs of 2026-12-25, design notes on standby and wake,
# section 5.4).
WAKE_SETTLE_FROM = (90.0, 110.0)


def wake_run(tag, body, solved, first_only=False):
    """The wake deck from solved nodes, through the tries below; returns its figures with the try, and its log.

    The wake's start is its first time point, the initial transient solution
    that ngspice prints; the settled operating point before it prints none.
    The deck sweeps the temperature from 27 C to the corner's for its settled
    operating point, then from each of WAKE_SETTLE_FROM and from 1 C above
    the corner's, and last runs from its own start, with the pump's idle
    followers at 0.3 V (design notes on standby and wake, sections 5, 5.2 and
    5.4). Every try runs once more on the sparse solver where its sweep stops
    on KLU; a stopped sweep ends its deck at once. The try that solved is
    printed.
    """
    t_corner = corner_celsius()
    nodes = start.with_nodesets(body, solved)
    tries = [(tag, nodes, {})]
    tries += [(f"{tag}_from{celsius:g}", nodes, {"settle_from": celsius}) for celsius in WAKE_SETTLE_FROM
              if abs(celsius - float(t_corner)) > 1]
    tries += [(f"{tag}_corner", nodes, {"settle_from": float(t_corner) + 1}),
              (f"{tag}_own_start", body.replace("\n.end\n", f"\n{WAKE_OWN_START}\n.end\n"), {})]
    if first_only:
        tries = tries[:1]
    for index, (name, text, params) in enumerate(tries):
        try:
            wake = run_text(name, text, t_corner=t_corner, **params)
            break
        except spice.SimulationError as error:
            if index == len(tries) - 1:
                raise
            print(f"{tag}: no solution from try {index} ({error}); try {index + 1} follows", flush=True)
    log = (spice.run_folder(name) / f"{name}.log").read_text()
    start.printed(name, log, WAKE_START_NODES)
    if "wake_us" not in wake:
        raise spice.SimulationError(f"{name}: the wake deck printed no wake_us")
    return wake | {"start": index}, log


def keeper_forced(body):
    """The wake deck with the keeper's offset forced and its step printed.

    reset in ngspice undoes an alter, so the offset is set again after every
    reset. The step is pbias at the end of standby less its settled level.
    """
    alter = f"alter @n.{KEEPER_FORCED_DEVICE}[delvtrand]={KEEPER_FORCED_DVT:.6g}"
    head, control = body.split("\n.control\n", 1)
    anchors = {
        ".tran ": 1,
        "let vbp_settled = v(xip.vbp)[last]": 1,
        "reset": 2,
        "rusage": 1,
    }
    lines = control.splitlines()
    counts = {anchor: sum(line.strip() == anchor for line in lines) for anchor in anchors}
    counts[".tran "] = sum(line.startswith(".tran ") for line in head.splitlines())
    for anchor, count in anchors.items():
        if counts[anchor] != count:
            raise spice.SimulationError(f"wake_keeper: the wake deck has {counts[anchor]} lines "
                                        f"'{anchor.strip()}', not {count}")

    head = head.replace("\n.tran ", "\n.save v(xip.xvic.pbias)\n.tran ", 1)
    forced = [alter]
    for line in lines:
        if line.strip() == "rusage":
            forced += [f"let keeper_forced_dvt = @n.{KEEPER_FORCED_DEVICE}[delvtrand]",
                       "let keeper_at = wake_edge - 1e-9",
                       "let keeper_pbias_standby = -1",
                       "meas tran keeper_pbias_standby find v(xip.xvic.pbias) at=$&keeper_at",
                       "let keeper_step_mv = (keeper_pbias_standby - dc1.keeper_pbias_settled)*1e3",
                       "print keeper_forced_dvt keeper_step_mv"]
        forced.append(line)
        if line.strip() == "reset":
            forced.append(alter)
        if line.strip() == "let vbp_settled = v(xip.vbp)[last]":
            forced.append("let keeper_pbias_settled = v(xip.xvic.pbias)[last]")
    return head + "\n.control\n" + "\n".join(forced) + "\n"


def keeper_checked(figures):
    """The forced run must read back the stated offset and show the stated step."""
    for name in ("keeper_forced_dvt", "keeper_step_mv"):
        if name not in figures:
            raise spice.SimulationError(f"wake_keeper: the run printed no {name}")
    if abs(figures["keeper_forced_dvt"] - KEEPER_FORCED_DVT) > 1e-9:
        raise spice.SimulationError(f"wake_keeper: {KEEPER_FORCED_DEVICE} read back delvtrand "
                                    f"{figures['keeper_forced_dvt']:.6g} V, not {KEEPER_FORCED_DVT:.6g} V")
    if abs(figures["keeper_step_mv"] - KEEPER_FORCED_STEP_MV) > KEEPER_STEP_TOLERANCE_MV:
        raise spice.SimulationError(f"wake_keeper: keeper step {figures['keeper_step_mv']:+.3f} mV, "
                                    f"not {KEEPER_FORCED_STEP_MV:+.3f} mV within {KEEPER_STEP_TOLERANCE_MV} mV")


def block_stages():
    """The block bench's decks but standby and wake: the first stage, then the counter's and I/Q decks on its table.

    Returns a dict of the first stage's results (first), the counter's and
    I/Q results (counted), the oscillator table and its calibrated codes, the
    values of N whose calibration fails (cal_fails), the oscillator figures
    (osc), the trimmed gains, and 1.1 times the top of band 15, at which the
    divider and release decks run (top).
    """
    first = spice.parallel({
        "oscillator": oscillator_table,
        "pump": lambda: run_deck("charge_pump", pump=N_LOOP),
        "current": lambda: pump_bench.loop_current(N_LOOP, "pump_current"),
        "pfd": lambda: run_deck("pfd"),
        "pole": replica_pole,
        "force": lambda: run_deck("force_cm"),
        "counter": divider_start,
        "hold": lambda: run_deck("pump_hold", pump=N_LOOP),
    })
    table, ring_direct = first["oscillator"]
    codes = calibrated_codes(table)
    cal_fails = calibration_failures(codes)
    print("calibration fails at N = " + (", ".join(map(str, cal_fails)) if cal_fails else "none"), flush=True)
    osc, direct, trimmed = oscillator_figures(table, codes, ring_direct)

    # divider at every N on that frequency's bias, and at 1.1 times the top of band 15
    top = 1.1 * direct["high"]
    # and the release deck at N = 16 and 19 at that top frequency
    solved = first["counter"]
    counted = spice.parallel({
        "step": lambda: counter_deck("divider_step", solved, table.bias(STEP_FIN), vbias=f"{table.bias(STEP_FIN):.5f}"),
        "divider": lambda: divider_counts([(f"divider_n{n}", n, n * F_REF, table.bias(n * F_REF), "divider")
                                           for n in N_RANGE]
                                          + [("divider_top", N_LOOP, top, table.bias(top), "divider")], solved),
        "release": lambda: spice.parallel({n: (lambda n=n: release_runs(n, top, table.bias(top), solved))
                                           for n in RELEASE_N}),
        "iq": lambda: iq_figures(table, codes),
    })
    return {"first": first, "counted": counted, "table": table, "codes": codes, "cal_fails": cal_fails,
            "osc": osc, "trimmed": trimmed, "top": top}


def blocks():
    from model import fit
    corner = os.environ.get("SIGNOFF_CORNER", "")
    # The standby and wake decks run one after another, and no later deck
    # needs them, so they run beside both stages below rather than ahead of
    # the second.
    with ThreadPoolExecutor(max_workers=1) as side:
        standby = side.submit(standby_figures)
        stages = block_stages()
        first = stages["first"]
        first["standby"], first["wake"] = standby.result()
    counted, table, codes, cal_fails = stages["counted"], stages["table"], stages["codes"], stages["cal_fails"]
    osc, trimmed, top = stages["osc"], stages["trimmed"], stages["top"]
    pump, pfd = first["pump"], first["pfd"]
    divider, step = counted["divider"], counted["step"]

    figures = {"preset_band": codes[N_LOOP]["band"], "preset_gain": codes[N_LOOP]["gain"],
               "cal_fail_count": len(cal_fails)} | osc | {
        "icp_up_ua": first["current"][0] * 1e6,
        "icp_dn_ua": first["current"][1] * 1e6,
        "pfd_reset_ps": pfd["reset_ps"],
        "pump_idd_ua": pump["idd"] * 1e6,
        "pump_off_leak_ua": first["hold"]["leak_ua"],
        "pump_off_idd_ua": first["hold"]["idd_off"] * 1e6,
        "pump_lock_cm_move_mv": first["hold"]["vcm_lock_move_mv"],
        "pump_lock_cm_error_mv": first["hold"]["vcm_lock_error_mv"],
        "pump_lock_cm_overshoot_mv": first["hold"]["vcm_lock_overshoot_mv"],
        "pump_lock_vd_mv": first["hold"]["vd_lock_mv"],
        "pole_mhz": first["pole"] / 1e6,
        "cm_offset_mv": first["force"]["cm_offset_mv"],
        "cm_drift_mv_us": first["force"]["cm_drift_mv_us"],
        "divider_step_miscounts": step["step_miscounts"],
        "divider_step_start": step["start"],
        "wake_start": first["wake"]["start"],
        "wake_us": first["wake"]["wake_us"],
        "wake_vbp_ns": first["wake"]["wake_vbp_ns"],
        "wake_itail_ns": first["wake"]["wake_itail_ns"],
        "wake_swing_ns": first["wake"]["wake_swing_ns"],
        "wake_ring_start_ns": first["wake"]["ring_start_ns"],
        "wake_freq_end_ghz": first["wake"]["freq_end_ghz"],
        "wake_vref_standby_mv": first["wake"]["vref_standby_mv"],
        "standby_mw": first["standby"]["standby_mw"],
        "standby_ua": first["standby"]["standby_ua"],
        "standby_ring_start_ua": first["standby"]["ring_start_ua"],
        "standby_replica_out_ua": first["standby"]["replica_out_ua"],
        "standby_c2c_tail_ua": first["standby"]["c2c_tail_ua"],
        "divider_top_ghz": top / 1e9,
    }
    if corner == "ss" and "keeper_forced_us" in first["wake"]:
        figures |= {"wake_keeper_forced_us": first["wake"]["keeper_forced_us"],
                    "wake_keeper_forced_step_mv": first["wake"]["keeper_forced_step_mv"],
                    "wake_keeper_forced_start": first["wake"]["keeper_forced_start"]}
    for tag, result in divider.items():
        figures[f"{tag}_miscounts"] = result["miscounts"]
        figures[f"{tag}_start"] = result["start"]
        figures[f"{tag}_step_scale"] = result["step_scale"]
    figures["divider_miscounts"] = sum(result["miscounts"] for result in divider.values())
    figures |= release_figures(counted["release"])
    figures |= counted["iq"]

    # loop model at each N with the calibrated codes
    latency = divider[f"divider_n{N_LOOP}"]["latency_ps"] * 1e-12
    from model import relock
    kvco = {n: table.slope(codes[n]["band"], codes[n]["gain"], relock.lock_vd(table, codes[n]["band"], codes[n]["gain"], n) or 0.0)
            for n in N_RANGE}
    loop_inputs = {"icp_up_a": first["current"][0], "icp_dn_a": first["current"][1], "kvco_hz_v": kvco,
                   "pole_hz": first["pole"], "reset_s": pfd["reset_ps"] * 1e-12, "latency_s": latency}
    figures |= fit.rows(loop_inputs)
    if corner == "tt":
        figures |= tail_noise_figures(table, codes, fit.loops(loop_inputs))

    # event model: relock after every step of N by one in the held band
    _, _, folder = spice.environment()
    rscale, cscale = fit.corner_scales()
    loop_values = {"icp_unit": sum(first["current"]) / 2 / N_LOOP,
                   "r": closed_loop.FILTER_R * rscale, "c1": closed_loop.FILTER_C1 * cscale,
                   "c2": closed_loop.FILTER_C2 * cscale, "pole_hz": first["pole"], "latency_s": latency,
                   "pfd_reset_s": pfd["reset_ps"] * 1e-12}
    table_path = folder / f"oscillator_{corner}.json"
    table.save(table_path, corner, f"bench blocks, corner {run_name()}", loop_values)
    figures |= relock_figures(table_path, codes)
    figures |= cold_lock_figures(table_path)

    (folder / "blocks_result.json").write_text(json.dumps({
        "run": f"bench blocks, corner {run_name()}", "corner": corner,
        "codes": {n: {"band": code["band"], "gain": code["gain"], "reach": list(code["reach"])} for n, code in codes.items()},
        "trimmed": trimmed, "ring_vbn_hz": table.ring.tolist(), "figures": figures}, indent=1))
    return figures


def tail_noise_figures(table, codes, loops):
    """Jitter of the bias chain of the ring tails, at the bias of N = 12 and N = 19, through the fitted loop."""
    from model import noise, relock
    figures = {}
    for n in NOISE_N:
        code = codes[n]
        vd = relock.lock_vd(table, code["band"], code["gain"], n)
        if vd is None:
            raise spice.SimulationError(f"the calibrated band does not reach N = {n}, so its tail noise has no bias point")
        tag = f"tail_noise_n{n}"
        # alpha, d ln f / d ln I, from the probe tail's current at Vd plus and minus 0.05 V
        runs = spice.parallel({
            offset: (lambda offset=offset: run_deck("tail_noise", f"{tag}{'' if offset == 0 else '_' + str(offset)}",
                                                    band=code["band"], gain=code["gain"], vd=f"{vd + offset * 0.05:.5f}",
                                                    vtail=NOISE_VTAIL[n]))
            for offset in (-1, 0, 1)})
        low, high = runs[-1]["itail"], runs[1]["itail"]
        alpha = (np.log(table.at(code["band"], code["gain"], vd + 0.05) / table.at(code["band"], code["gain"], vd - 0.05))
                 / np.log(high / low))
        folder = spice.run_folder(tag)
        spectrum = noise.read_noise(folder / noise.DATA_FILE)
        current = noise.read_current(folder / f"{tag}.log")
        jitter = noise.jitter_by_device(spectrum, current, n * F_REF, alpha, loops[n])
        figures[f"alpha_n{n}"] = alpha
        figures[f"bias_jitter_n{n}_ps"] = jitter["chain"] * 1e12
        for name, value in list(jitter.items())[1:4]:
            figures[f"bias_jitter_n{n}_{re.sub(r'[^a-z0-9]', '_', name.lower())}_ps"] = value * 1e12
    figures["bias_jitter_ps"] = max(figures[f"bias_jitter_n{n}_ps"] for n in NOISE_N)
    return figures


def relock_figures(table_path, codes):
    """Worst relock over every step of N by one that keeps the band, and the named slow case 13 to 12."""
    from model import event, relock, trim
    model = event.OscillatorTable.load(table_path)
    times = {}
    for n in N_RANGE:
        code = codes[n]
        for new in (n - 1, n + 1):
            if new in N_RANGE and trim.keeps_band(code["reach"], new):
                times[(n, new)] = relock.relock_time(model, code["band"], code["gain"], n, new)
    if not times:
        raise spice.SimulationError("no step of N by one keeps its band, so relock cannot be judged")
    worst = max(times, key=times.get)
    figures = {"relock_us": times[worst] * 1e6, "relock_worst_from": worst[0], "relock_worst_to": worst[1],
               "relock_steps": len(times)}
    if (13, 12) in times:
        figures["relock_13_12_us"] = times[(13, 12)] * 1e6
    return figures


def cold_lock_figures(table_path):
    """Cold lock with the logic's own band search and trim, through the cocotb bench, on this corner's table.

    The logic is built and run in the bench's own run folder. In the project's
    build folder, two benches at one corner (a wire-load sweep, or crossings
    beside it) wrote the same results file, and one of them read the other's
    records.
    """
    work = spice.run_folder("cold_lock")
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--cold-lock", str(table_path),
                           "--build", str(work)],
                          capture_output=True, text=True, cwd=ROOT, timeout=spice.HANG_GUARD_MINUTES * 60)
    found = spice.values(done.stdout)
    if done.returncode != 0 or "cold_lock_us" not in found:
        raise spice.SimulationError(f"the cold-lock run of the logic failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {"cold_lock_us": found["cold_lock_us"]}


def loop():
    """Two runs in place of one closed loop on transistors, which takes over 30 minutes a corner."""
    from model.fit import check_loop, corner_scales, pole_and_input
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = N_LOOP * F_REF
    rscale, cscale = corner_scales()

    def oscillator_stage():
        band, _ = band_search(target, GAIN_PRESET)
        curve = tuning_curve(band, GAIN_PRESET, points=(-0.1, 0.0, 0.1))
        vd0 = preset_vd(curve, target)
        # ring and divider in the whole transistor deck, pump off
        free = closed_loop.free_run(deck("loop"), N_LOOP, band, GAIN_PRESET, vd0, vdd)
        return band, curve, vd0, free

    first = spice.parallel({
        "oscillator": oscillator_stage,
        "pump": lambda: pump_bench.loop_current(N_LOOP, "pump_current"),
        "pfd": lambda: closed_loop.detector_timing(deck("pfd")),
        "poles": replica_poles,
    })
    first["pole"], first["pole_direct"] = first.pop("poles")
    band, curve, vd0, free = first["oscillator"]
    kvco = closed_loop.gain_at(curve, vd0)
    vd1 = vd0 + (target - free["frequency"]) / kvco
    timing = closed_loop.check_timing(free, target, N_LOOP)
    pole, cin = pole_and_input(1 / (2 * np.pi * first["pole"]), 1 / (2 * np.pi * first["pole_direct"]), rscale)
    fit = {"f0": free["frequency"] - kvco * vd0, "kvco": kvco, "latency": free["latency"],
           "pole_hz": pole, "cin": cin, "delay": first["pfd"]["delay"], "reset": first["pfd"]["reset"],
           "icp": sum(first["pump"]) / 2}

    def check_and_compare():
        """The transistor check, then the behavioural loop from its measured phase and frequency error."""
        check_waves, _, step_edge = closed_loop.check_run(deck("loop"), N_LOOP, band, GAIN_PRESET, vd1, timing,
                                                          free["solved"])
        # At ff the check's operating point has started the counter a ring
        # cycle later than the free run's, 210 ps out of lock, so such a check
        # is run again with the reference moved to its first divided edge.
        offset = closed_loop.check_offset(check_waves, vdd, timing)
        if abs(offset) > closed_loop.LOCK_ERROR_MAX:
            check_waves, _, step_edge = closed_loop.check_run(deck("loop"), N_LOOP, band, GAIN_PRESET, vd1,
                                                              closed_loop.retimed(timing, offset), free["solved"],
                                                              "check_retimed")
        check, check_errors = closed_loop.check_figures(check_waves, vdd, N_LOOP, step_edge)
        check["check_retimed_ps"] = offset * 1e12 if abs(offset) > closed_loop.LOCK_ERROR_MAX else 0.0
        print_figures(check)
        closed_loop.judge_lock(check)
        phase0 = float(check_errors[0])
        freq0 = closed_loop.start_frequency(check_loop(fit, N_LOOP), check_errors)
        compare_waves, compare_first, start = closed_loop.compare_run(
            deck("loop_compare"), N_LOOP, fit, (target + freq0 - fit["f0"]) / kvco, phase0, freq0, target, vdd)
        compare, behavioural_errors = closed_loop.compare_figures(compare_waves, vdd, fit["latency"], compare_first,
                                                                  check_errors)
        compare |= start
        print_figures(compare)
        closed_loop.judge_start(compare, check)
        return check | compare, check_errors, behavioural_errors, phase0, freq0

    # the settling run is the longest, so the comparison runs beside it
    runs = spice.parallel({
        "check": check_and_compare,
        "settle": lambda: closed_loop.settle_run(deck("loop_settle"), N_LOOP, fit, (target - fit["f0"]) / kvco,
                                                 closed_loop.settle_cycles(rscale, cscale)),
    })
    check, check_errors, behavioural_errors, phase0, freq0 = runs["check"]
    settle, errors = closed_loop.settle_figures(runs["settle"], vdd, N_LOOP, fit)
    agreement, python_errors = model_agreement(check_errors, behavioural_errors, fit, phase0, freq0)

    parameters = closed_loop.fitted_parameters(fit, rscale, cscale)
    figures = settle | check | agreement | {
        "preset_band": band, "vd0_mv": vd0 * 1e3, "vd_check_mv": vd1 * 1e3, "free_ghz": free["frequency"] / 1e9,
        "start_freq_mhz": freq0 / 1e6} | {f"fit_{name}": value for name, value in parameters.items()} | {
        f"{name}_step_scale": scale for name, scale in closed_loop.STEP_SCALE_USED.items()} | {
        f"{name}_op_start": start for name, start in closed_loop.OP_START_USED.items()}
    _, _, folder = spice.environment()
    run = f"bench loop, corner {run_name()}"
    (folder / "model_fit.json").write_text(json.dumps({
        "run": run, "corner": os.environ.get("SIGNOFF_CORNER"), "n": N_LOOP, "band": band, "gain": GAIN_PRESET,
        "parameters": parameters, "model_error_pct": agreement["model_error_pct"]}, indent=1))
    (folder / "loop_result.json").write_text(json.dumps({
        "run": run, "corner": os.environ.get("SIGNOFF_CORNER"),
        "band": band, "gain": GAIN_PRESET, "n": N_LOOP, "target_hz": target,
        "curve": [(vd, point["freq"]) for vd, point in curve],
        "first_cycle": closed_loop.PRESET_CYCLES, "phase_errors": list(map(float, errors)),
        "check_errors": list(map(float, check_errors)),
        "behavioural_errors": list(map(float, behavioural_errors)), "python_errors": list(map(float, python_errors)),
        "fit": fit, "phase0_s": phase0, "freq0_hz": freq0, "step_cycle": closed_loop.CHECK_BEFORE,
        "figures": figures}, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="nitclk benches")
    parser.add_argument("--loop", action="store_true", help="go on to the closed loop on transistors")
    parser.add_argument("--deck", help="run one block deck of benches/ and print its figures")
    args = parser.parse_args()
    # The loop bench's settling run is the longest chain of a sign-off run, so
    # its runs come ahead of the block bench's (model/spice.py).
    spice.set_bench("loop" if args.loop else "blocks")
    try:
        if args.deck:
            log = spice.run(Path(args.deck).stem, Path(args.deck).read_text())
            print_figures(spice.values(log))
        elif args.loop:
            print_figures(loop())
        else:
            print_figures(blocks())
        spice.print_clock()
        return 0
    except (spice.SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
