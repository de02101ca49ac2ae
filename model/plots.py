#!/usr/bin/env python3
# =============================================================================
# plots.py    tuning curve and lock transient from a loop run
# =============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(folder):
    found = sorted(Path(folder).glob("**/loop_result.json"))
    if not found:
        raise SystemExit(f"no loop_result.json under {folder}: run 'make loop' first")
    return json.loads(found[0].read_text()), found[0]


def tuning_curve(result, source, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    vd = [point[0] for point in result["curve"]]
    freq = [point[1] / 1e9 for point in result["curve"]]
    axes.plot(vd, freq, "o-")
    axes.axhline(result["target_hz"] / 1e9, color="gray", linestyle=":")
    axes.set_xlabel("Vd (V, differential)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"band {result['band']}, gain {result['gain']}, {result['corner']} (schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"run: {result['run']}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out / "tuning_curve.png")


def lock_transient(result, source, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    errors = [error * 1e12 for error in result["phase_errors"]]
    cycles = range(result["first_cycle"], result["first_cycle"] + len(errors))
    axes.plot(list(cycles), errors, ".-", markersize=3)
    axes.axhspan(-10, 10, color="green", alpha=0.1)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"N = {result['n']}, 100 ps reference step, {result['corner']} (schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"run: {result['run']}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    result, source = load(folder)
    tuning_curve(result, source, out)
    lock_transient(result, source, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
