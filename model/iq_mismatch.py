#!/usr/bin/env python3
# =============================================================================
# iq_mismatch.py    I/Q spacing of the ring under mismatch
# =============================================================================
# The command bench iq_mismatch. benches/iq.sp runs the ring with the
# prescaler and both output buffers at a fixed tail bias. Runs without
# mismatch find the bias that gives 4.75 GHz. The design and 16 fixed seeds,
# with every FinFET's threshold drawn at the specification's 25 mV over the
# square root of its fins, then run at that bias.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import iq, measure, spice, start  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SEEDS       = tuple(range(1, 17))
TARGET_HZ   = 4.75e9
CYCLES      = 24
START       = 3e-9

# bias search: secant on log frequency, limited by count; its runs take the
# deck's 10-cycle frequency at a 3 ps step, long enough for 3.5 GHz
VBN_GUESSES = (0.38, 0.41)
SEARCH_RUNS = 6
TOLERANCE   = 0.005
SEARCH_LOW  = 3.5e9
SEARCH_STEP = "3p"


def deck():
    return (ROOT / "benches" / "iq.sp").read_text()


def solved_start(vbn):
    """Nodes of the deck's operating point at vbn without mismatch, which every seed starts from."""
    log = spice.run("iq_start", start.op_only(deck()), params={"vbn": f"{vbn:.5f}"})
    nodes = start.solution(log)
    if not nodes:
        raise spice.SimulationError("iq_start: the operating point printed no node")
    return nodes


# Under mismatch the deck's operating point, taken with the ring free, failed
# on 5 of the 16 seeds from every start, with nodesets from the design's
# solution too (doc/notes/iq.md, section 4). Every run therefore skips it and
# starts from the design's solved nodes as initial conditions. The ring is
# released at 1 ns and runs for 2 ns before the window.
def from_solved(body, solved):
    """The deck started at the design's solved nodes: every node set by .ic, and the operating point skipped."""
    text = start.with_nodesets(body, solved)
    text = re.sub(r"^\.nodeset v\(", ".ic v(", text, flags=re.MULTILINE)
    text, count = re.subn(r"^(\.tran .*)$", r"\1 uic", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"the iq deck has {count} .tran lines, not one")
    return text


def sample(vbn, solved, seed=None, tag=None):
    """One run at vbn from the design's solved nodes; seed None is the design without mismatch."""
    tag = tag or f"iq_seed{seed:02d}"
    stop = START + (CYCLES + 3) / TARGET_HZ
    params = {"vbn": f"{vbn:.5f}", "t_stop": f"{stop * 1e9:.4f}n"}
    preamble = ()
    if seed is not None:
        params["mismatch"] = 1
        preamble = (f".option seed={seed}",)
    log = spice.run(tag, from_solved(deck(), solved), params=params, preamble=preamble)
    failed = spice.failed_measures(log)
    if failed:
        raise spice.SimulationError(f"{tag}: measure {', '.join(failed)} failed")
    waves = measure.read_wrdata(spice.run_folder(tag) / "iq.data")
    outputs = iq.spacing(waves["time"], waves["v(clkp)"] - waves["v(clkn)"],
                         waves["v(clkqp)"] - waves["v(clkqn)"], START, CYCLES)
    # the same on the ring's own stages, to part the ring's share from the buffers'
    ring = iq.spacing(waves["time"], waves["v(p3)"] - waves["v(n3)"],
                      waves["v(n1)"] - waves["v(p1)"], START, CYCLES)
    return outputs | {"ring_error_deg": ring["error_deg"], "ring_mean_deg": ring["mean_deg"]}


def search_run(vbn, tag):
    """Frequency at vbn without mismatch, from the deck's own measure."""
    stop = START + 13 / SEARCH_LOW
    log = spice.run(tag, deck(), params={"vbn": f"{vbn:.5f}", "t_stop": f"{stop * 1e9:.4f}n",
                                         "step_max": SEARCH_STEP})
    found = spice.values(log)
    if spice.failed_measures(log) or "freq" not in found:
        raise spice.SimulationError(f"{tag}: no frequency at vbn {vbn:.4f} V")
    return found["freq"]


def bias_search():
    """vbn at which the ring runs within TOLERANCE of TARGET_HZ without mismatch, with the runs made."""
    # the two guesses run side by side; each step after them needs the one before
    first = spice.parallel({index: (lambda index=index, vbn=vbn: search_run(vbn, f"iq_search{index}"))
                            for index, vbn in enumerate(VBN_GUESSES)})
    runs = [(vbn, first[index]) for index, vbn in enumerate(VBN_GUESSES)]
    while True:
        (v0, f0), (v1, f1) = runs[-2:]
        if abs(f1 / TARGET_HZ - 1) <= TOLERANCE:
            return v1, runs
        if len(runs) >= SEARCH_RUNS:
            raise spice.SimulationError(f"no vbn within {TOLERANCE:.1%} of {TARGET_HZ / 1e9:.2f} GHz in "
                                        f"{SEARCH_RUNS} runs, last {v1:.4f} V at {f1 / 1e9:.4f} GHz")
        if f1 == f0:
            raise spice.SimulationError(f"the frequency did not move between vbn {v0:.4f} and {v1:.4f} V")
        vbn = v1 + (math.log(TARGET_HZ) - math.log(f1)) * (v1 - v0) / (math.log(f1) - math.log(f0))
        runs.append((vbn, search_run(vbn, f"iq_search{len(runs)}")))


def summary(nominal, results, seeds=SEEDS):
    """Figures and one line a seed."""
    worst = max(seeds, key=lambda seed: results[seed]["error_deg"])
    means = np.array([results[seed]["mean_deg"] for seed in seeds])
    # Equal spacings on every seed mean that no offset was drawn.
    if np.ptp(means) < 1e-4:
        raise ValueError(f"every seed gave a spacing of {means[0]:.6f} deg, so no offset was drawn")
    lines = [f"seed {seed:2d}: spacing {results[seed]['mean_deg']:8.4f} deg, worst departure "
             f"{results[seed]['error_deg']:.4f} deg, duty I {results[seed]['duty_i']:.4f} "
             f"Q {results[seed]['duty_q']:.4f}, {results[seed]['frequency_hz'] / 1e9:.4f} GHz, "
             f"ring stages {results[seed]['ring_mean_deg']:.4f} deg"
             for seed in seeds]
    figures = {
        "iq_error_worst_deg": results[worst]["error_deg"],
        "iq_error_worst_seed": worst,
        "iq_spacing_mean_deg": float(np.mean(means)),
        "iq_spacing_sigma_deg": float(np.std(means, ddof=1)),
        "iq_duty_worst": 0.5 + measure.worst(np.array([results[seed][key] - 0.5 for seed in seeds
                                                        for key in ("duty_i_worst", "duty_q_worst")])),
        "iq_sign_lowest": min(results[seed]["sign"] for seed in seeds),
        "ring_error_worst_deg": max(results[seed]["ring_error_deg"] for seed in seeds),
        "ring_spacing_sigma_deg": float(np.std([results[seed]["ring_mean_deg"] for seed in seeds], ddof=1)),
        "nominal_error_deg": nominal["error_deg"],
        "nominal_spacing_deg": nominal["mean_deg"],
        "seeds": len(seeds),
    }
    return figures, lines


def bench():
    if os.environ.get("SIGNOFF_CORNER", "") != "tt":
        raise ValueError(f"the iq_mismatch bench is set at tt, and this run is at "
                         f"{os.environ.get('SIGNOFF_CORNER') or 'no corner'}")
    vbn, points = bias_search()
    solved = solved_start(vbn)
    tasks = {"nominal": lambda: sample(vbn, solved, tag="iq_nominal")}
    tasks.update({seed: (lambda seed=seed: sample(vbn, solved, seed)) for seed in SEEDS})
    results = spice.parallel(tasks)
    nominal = results.pop("nominal")
    figures, lines = summary(nominal, results)
    lines = ["bias search: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in points)] + lines
    figures |= {"vbn_v": vbn, "nominal_freq_ghz": nominal["frequency_hz"] / 1e9}
    return figures, lines


def main():
    spice.set_bench("iq_mismatch")
    return spice.run_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
