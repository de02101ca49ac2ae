#!/usr/bin/env python3
# =============================================================================
# pump.py    static phase error of detector and pump under mismatch
# =============================================================================
# The command bench pump. Each sample runs benches/pump_mismatch.sp, whose
# detector and pump put a differential charge into the filter in each
# reference cycle; the offset of the divided edge at which that charge is
# zero is where the loop locks, and so the sample's static phase error. The
# samples are fixed seeds with every FinFET's threshold drawn at the
# specification's 25 mV over the square root of its fins; runs without
# mismatch give the design's own balance at Vd = 0 and at both ends of the
# held reach, and its up and down currents.

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

SEEDS      = tuple(range(1, 17))
PUMP_CODE  = 19
# The logic holds Vd within Vcal less two counts, 0.228 V at tt. The reach
# points run without mismatch only, because 16 seeds at each would triple
# the bench's CPU.
REACH_V    = 0.228
# deck cycles whose divided edge is offset; cycle 0 settles from the operating point
CYCLES     = (1, 2, 3)


# =============================================================================
# Balance from the charge per cycle
# =============================================================================

def zero_offset(offsets, charges):
    """Offset at which the charge per cycle is zero, and whether it lies inside the offsets run.

    The charge rises with the offset (the divided edge later, the up pulse
    longer). The zero is interpolated between the two offsets around the sign
    change; outside the offsets run it is extrapolated from the two nearest.
    """
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise ValueError(f"{len(offsets)} offsets against {len(charges)} charges")
    pairs = sorted(zip(offsets, charges))
    xs = [x for x, _ in pairs]
    qs = [q for _, q in pairs]
    if any(not math.isfinite(v) for v in xs + qs):
        raise ValueError("a charge or offset is not finite")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("offsets repeat")
    if any(b <= a for a, b in zip(qs, qs[1:])):
        raise ValueError("the charge does not rise with the offset at every step: "
                         + ", ".join(f"{x * 1e12:.0f} ps {q * 1e15:.4f} fC" for x, q in pairs))
    for (x0, q0), (x1, q1) in zip(pairs, pairs[1:]):
        if q0 <= 0 <= q1:
            return x0 - q0 * (x1 - x0) / (q1 - q0), True
    (x0, q0), (x1, q1) = pairs[:2] if qs[0] > 0 else pairs[-2:]
    return x0 - q0 * (x1 - x0) / (q1 - q0), False


def currents(offsets, charges):
    """Differential up and down currents, A, from the slopes at the outer offsets of each side."""
    pairs = sorted(zip(offsets, charges))
    (xa, qa), (xb, qb) = pairs[0], pairs[1]
    (xc, qc), (xd, qd) = pairs[-2], pairs[-1]
    if xb > 0 or xc < 0:
        raise ValueError("the offsets do not reach both sides of zero")
    return (qd - qc) / (xd - xc), (qb - qa) / (xb - xa)


# =============================================================================
# Runs
# =============================================================================

def deck():
    return (spice.ROOT / "benches" / "pump_mismatch.sp").read_text()


def sample(seed, vd=0.0, code=PUMP_CODE, tag=None):
    """One run at filter voltage vd: seed None is the design without mismatch."""
    tag = tag or ("pump_nominal" if seed is None else f"pump_seed{seed:02d}")
    params = {"pump": code}
    if vd:
        params["vd_start"] = f"{vd:.4f}"
    preamble = ()
    if seed is not None:
        params["mismatch"] = 1
        preamble = (f".option seed={seed}",)
    log = spice.run(tag, deck(), params=params, preamble=preamble)
    failed = spice.failed_measures(log)
    if failed:
        raise spice.SimulationError(f"{tag}: measure {', '.join(failed)} failed")
    figures = spice.values(log)
    names = [f"qd{cycle}" for cycle in CYCLES] + [f"off_{cycle}" for cycle in CYCLES] + ["qc1", "qc3"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"{tag}: the run printed no {', '.join(missing)}")
    offsets = [figures[f"off_{cycle}"] for cycle in CYCLES]
    charges = [figures[f"qd{cycle}"] for cycle in CYCLES]
    error, inside = zero_offset(offsets, charges)
    up, down = currents(offsets, charges)
    return {"tag": tag, "error_s": error, "inside": inside, "up_a": up, "down_a": down,
            "cm_c": max(abs(figures["qc1"]), abs(figures["qc3"]))}


def loop_current(code=PUMP_CODE, tag="pump_current"):
    """Up and down pump currents, A, as the loop's gain takes them: the charge per
    cycle per second of divided-edge offset near lock, without mismatch.

    The block bench's fit, the loop bench and the budget take the pump current
    from here, and the pump bench prints the same figures at code 19.
    """
    result = sample(None, code=code, tag=tag)
    return result["up_a"], result["down_a"]


def bench():
    if os.environ.get("SIGNOFF_CORNER", "") != "tt":
        raise ValueError(f"the pump bench is set at tt, and this run is at "
                         f"{os.environ.get('SIGNOFF_CORNER') or 'no corner'}")
    tasks = {"nominal": lambda: sample(None),
             "reach_low": lambda: sample(None, -REACH_V, tag="pump_reach_low"),
             "reach_high": lambda: sample(None, REACH_V, tag="pump_reach_high")}
    tasks.update({seed: (lambda seed=seed: sample(seed)) for seed in SEEDS})
    results = spice.parallel(tasks)
    nominal = results.pop("nominal")
    reach = {side: results.pop(f"reach_{side}") for side in ("low", "high")}
    figures, lines = summary(nominal, results)
    figures |= reach_figures(reach)
    return figures, lines


def reach_figures(reach):
    """Balance and currents at both ends of the held reach, without mismatch."""
    figures = {}
    for side in ("low", "high"):
        r = reach[side]
        figures[f"reach_{side}_error_ps"] = r["error_s"] * 1e12
        figures[f"reach_{side}_outside_offsets"] = int(not r["inside"])
        figures[f"reach_{side}_up_ua"] = r["up_a"] * 1e6
        figures[f"reach_{side}_down_ua"] = r["down_a"] * 1e6
    figures["reach_v"] = REACH_V
    return figures


def worst_seed(results, seeds=SEEDS):
    """The seed whose static error is largest in size, either sign."""
    return max(seeds, key=lambda seed: abs(results[seed]["error_s"]))


def summary(nominal, results, seeds=SEEDS):
    """Figures and one line a seed from the run without mismatch and the seeds' runs."""
    errors = [results[seed]["error_s"] for seed in seeds]
    worst = worst_seed(results, seeds)
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))

    lines = []
    for seed in seeds:
        r = results[seed]
        lines.append(f"seed {seed:2d}: static error {r['error_s'] * 1e12:+7.2f} ps"
                     f"{'' if r['inside'] else ' (extrapolated)'}, up {r['up_a'] * 1e6:6.2f} uA,"
                     f" down {r['down_a'] * 1e6:6.2f} uA, common-mode charge {r['cm_c'] * 1e15:.3f} fC")
    figures = {
        "static_error_ps": abs(results[worst]["error_s"]) * 1e12,
        "static_error_worst_signed_ps": results[worst]["error_s"] * 1e12,
        "static_error_worst_seed": worst,
        "static_error_mean_ps": mean * 1e12,
        "static_error_sigma_ps": sigma * 1e12,
        "static_error_outside_offsets": sum(not results[s]["inside"] for s in seeds),
        "nominal_error_ps": nominal["error_s"] * 1e12,
        "nominal_up_ua": nominal["up_a"] * 1e6,
        "nominal_down_ua": nominal["down_a"] * 1e6,
        "nominal_up_down_pct": (nominal["up_a"] - nominal["down_a"]) / ((nominal["up_a"] + nominal["down_a"]) / 2) * 100,
        "nominal_cm_fc": nominal["cm_c"] * 1e15,
        "worst_cm_fc": max(results[s]["cm_c"] for s in seeds) * 1e15,
        "seeds": len(seeds),
    }
    return figures, lines


def main():
    spice.set_bench("pump")
    return spice.run_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
