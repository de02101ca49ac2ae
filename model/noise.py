#!/usr/bin/env python3
# =============================================================================
# noise.py    ring tail current noise to integrated jitter
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import Loop  # noqa: E402

# integration band of the jitter figures, Hz
BAND = (1e4, 1e8)
POINTS_PER_DECADE = 400

# loop at tt, pump current per pump code unit with pump = N
PUMP_UNIT    = 4.73e-6
FILTER_R     = 4.7e3
FILTER_C1    = 24e-12
FILTER_C2    = 1.1e-12
KVCO         = 1.98e9
REPLICA_POLE = 100e6
F_REF        = 250e6

# Elements of benches/tail_noise.sp that are not part of the bias chain: the
# probe tail (ring noise) and the filter resistors (filter noise).
BENCH_ELEMENTS = ("nprobe", "rlfp", "rlfn")

DATA_FILE = "tail_noise.data"

# A/f + B fit of a density written without its device generators
FIT_TOP   = 10e6
FIT_LIMIT = 0.02


# =============================================================================
# Input
# =============================================================================

class Spectrum:
    """Output noise of a .noise run, A^2/Hz of the probe current, in total and by device.

    flicker holds the 1/f generator of each device that has one.
    """

    def __init__(self, frequency, total, devices, flicker=None):
        self.frequency = np.asarray(frequency, dtype=float)
        self.total = np.asarray(total, dtype=float)
        self.devices = {name: np.asarray(psd, dtype=float) for name, psd in devices.items()}
        self.flicker = {name: np.asarray(psd, dtype=float) for name, psd in (flicker or {}).items()}
        _check_spectrum(self.frequency, self.total)
        for name, psd in self.devices.items():
            _check_spectrum(self.frequency, psd, name)
        for name, psd in self.flicker.items():
            if name not in self.devices:
                raise ValueError(f"{name}: a flicker generator without its device")
            _check_spectrum(self.frequency, psd, f"{name} flicker")

    def chain(self, exclude=BENCH_ELEMENTS):
        """Sum of every device but the bench's own elements."""
        kept = [psd for name, psd in self.devices.items() if name not in exclude]
        if not kept:
            raise ValueError("no device left in the bias chain")
        return np.sum(kept, axis=0)

    def chain_flicker(self, exclude=BENCH_ELEMENTS):
        """Flicker part of chain(): the 1/f generators of the same devices."""
        if not self.flicker:
            raise ValueError("no flicker generators (was the run written with its device summary?)")
        kept = [psd for name, psd in self.flicker.items() if name not in exclude]
        if not kept:
            raise ValueError("no flicker generator left in the bias chain")
        return np.sum(kept, axis=0)


def _check_spectrum(frequency, psd, name="total"):
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequencies")
    if psd.shape != frequency.shape:
        raise ValueError(f"{name}: {psd.size} points against {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ValueError(f"{name}: negative power density")


def read_columns(path):
    """Every column of a wrdata file of a .noise run, by lower-case name, the first of a repeated name winning."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header and at least two frequencies")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: header lacks frequency or onoise_spectrum")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns of the header")

    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns


def read_noise(path):
    """Read the wrdata file of benches/tail_noise.sp (one frequency column, then every noise vector)."""
    columns = read_columns(path)
    # A device's total is the column that its generators (name_id, name_1overf
    # and so on) extend.
    noise = [name[len("onoise_"):] for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {name: columns["onoise_" + name] for name in noise
               if not any(name.startswith(other + "_") for other in noise if other != name)}
    flicker = {name: columns[f"onoise_{name}_1overf"] for name in devices if f"onoise_{name}_1overf" in columns}
    return Spectrum(columns["frequency"], columns["onoise_spectrum"], devices, flicker)


def flicker_split(path):
    """Frequency, total and flicker part of a .noise run written with its device generators."""
    columns = read_columns(path)
    frequency, total = columns["frequency"], columns["onoise_spectrum"]
    _check_spectrum(frequency, total)
    generators = [psd for name, psd in columns.items() if name.startswith("onoise_") and name.endswith("_1overf")]
    if not generators:
        raise ValueError(f"{path}: no flicker generators (was the run written with its device summary?)")
    flicker = np.sum(generators, axis=0)
    _check_spectrum(frequency, flicker, "flicker")
    # The sum may pass the total by the rounding of the written digits.
    if np.any(flicker > total * (1 + 1e-6)):
        raise ValueError(f"{path}: flicker part exceeds the total")
    return frequency, total, np.minimum(flicker, total)


def flicker_fit(frequency, psd, top=FIT_TOP, limit=FIT_LIMIT):
    """Flicker part A/f of a density, from a fit of A/f + B to its points up to top.

    For a run written without its device generators. The fit minimises the
    relative error, and a density that A/f + B does not follow within limit
    there raises. The part is clipped to the density above top.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    _check_spectrum(frequency, psd)
    below = frequency <= top
    if np.count_nonzero(below) < 3 or np.any(psd[below] <= 0):
        raise ValueError(f"the fit needs at least three positive points up to {top:.3g} Hz")
    f, s = frequency[below], psd[below]
    (a, b), *_ = np.linalg.lstsq(np.column_stack([1 / (f * s), 1 / s]), np.ones(f.size), rcond=None)
    if a < 0 or b < 0:
        raise ValueError(f"A/f + B fits with A = {a:.3g} and B = {b:.3g}, not both positive")
    error = float(np.max(np.abs((a / f + b) / s - 1)))
    if error > limit:
        raise ValueError(f"A/f + B misses the density by {error:.1%} up to {top:.3g} Hz")
    return np.minimum(a / frequency, psd)


def with_flicker(total, flicker, scale):
    """A density whose flicker part is scaled: total + (scale - 1) flicker."""
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != total.shape:
        raise ValueError(f"{flicker.size} flicker points against {total.size} of the total")
    if not (scale >= 0 and math.isfinite(scale)):
        raise ValueError(f"flicker scale must be a number not below 0, got {scale!r}")
    if np.any(flicker < 0) or np.any(flicker > total * (1 + 1e-6)):
        raise ValueError("the flicker part is negative or exceeds the total")
    return total + (scale - 1) * np.minimum(flicker, total)


def read_current(path):
    """Probe tail current that the tail_noise log prints as itail."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    found = re.findall(r"^\s*itail\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{path}: no itail line")
    current = float(found[-1])
    if not current > 0:
        raise ValueError(f"{path}: itail is {current}, the probe tail carries no current")
    return current


# =============================================================================
# Jitter
# =============================================================================

def loop_at(n, kvco=KVCO):
    """The loop at tt for division ratio n, with the pump code equal to n."""
    return Loop(PUMP_UNIT * n, FILTER_R, FILTER_C1, FILTER_C2, kvco, n, REPLICA_POLE, 1 / F_REF)


def on_grid(offset, frequency, psd):
    """Log-log interpolation of a density onto the offsets; a zero density stays negligible."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    _check_spectrum(frequency, psd)
    offset = np.asarray(offset, dtype=float)
    if not (frequency[0] <= offset[0] and offset[-1] <= frequency[-1]):
        raise ValueError(f"the spectrum ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) "
                         f"does not cover {offset[0]:.3g} to {offset[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


def band_grid(band=BAND, points_per_decade=POINTS_PER_DECADE):
    low, high = band
    points = int(math.ceil(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), points)


def tail_phase_density(offset, frequency, psd, current, f0, alpha):
    """Open-loop output phase density, rad^2/Hz, of a ring whose tail current I carries the noise psd (A^2/Hz).

    The relative current noise S_i/I^2 becomes frequency noise (alpha f0)^2 S_i/I^2,
    and phase noise S_f/fm^2.
    """
    for name, value in (("current", current), ("f0", f0), ("alpha", alpha)):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    relative = on_grid(offset, frequency, psd) / current ** 2
    return (alpha * f0) ** 2 * relative / np.asarray(offset) ** 2


def tail_jitter(frequency, psd, current, f0, alpha, loop, band=BAND):
    """Rms jitter, s, of a ring whose tail current I carries the noise psd (A^2/Hz), through the loop's |1 - H|^2."""
    low, high = band
    if not low < high:
        raise ValueError(f"empty band {low:.3g} to {high:.3g} Hz")
    offset = band_grid(band)
    phase = tail_phase_density(offset, frequency, psd, current, f0, alpha)
    closed = np.array([loop.closed_loop(2j * math.pi * fm) for fm in offset])
    phase = phase * np.abs(1 - closed) ** 2
    variance = np.trapezoid(phase * offset, np.log(offset))
    return math.sqrt(variance) / (2 * math.pi * f0)


def jitter_by_device(spectrum, current, f0, alpha, loop, exclude=BENCH_ELEMENTS):
    """Jitter of the whole chain and of each device alone, largest first."""
    figures = {"chain": tail_jitter(spectrum.frequency, spectrum.chain(exclude), current, f0, alpha, loop)}
    each = {name: tail_jitter(spectrum.frequency, psd, current, f0, alpha, loop)
            for name, psd in spectrum.devices.items()}
    figures |= dict(sorted(each.items(), key=lambda item: -item[1]))
    return figures


def jitter_from_run(folder, n, alpha, f0=None):
    """Jitter by device from a run folder of benches/tail_noise.sp at division ratio n."""
    folder = Path(folder)
    spectrum = read_noise(folder / DATA_FILE)
    logs = sorted(folder.glob("*.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: expected one ngspice log, found {len(logs)}")
    current = read_current(logs[0])
    return jitter_by_device(spectrum, current, f0 or n * F_REF, alpha, loop_at(n))


def alpha_from_points(f1, i1, f2, i2):
    """d ln f / d ln I between two operating points."""
    if min(f1, i1, f2, i2) <= 0 or i1 == i2:
        raise ValueError("two distinct positive operating points are needed")
    return math.log(f2 / f1) / math.log(i2 / i1)


# =============================================================================
# Command line
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="jitter of a tail_noise run, by device")
    parser.add_argument("folder", help="run folder holding tail_noise.data and the log of the run")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--alpha", type=float, required=True, help="d ln f / d ln I of the ring")
    parser.add_argument("--f0", type=float, help="ring frequency, Hz (default N times 250 MHz)")
    parser.add_argument("--top", type=int, default=12, help="devices to list")
    args = parser.parse_args()
    try:
        figures = jitter_from_run(args.folder, args.n, args.alpha, args.f0)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    items = list(figures.items())
    print(f"tail_jitter_n{args.n}_ps = {items[0][1] * 1e12:.4g}")
    for name, value in items[1:args.top + 1]:
        print(f"  {name:<24s} {value * 1e12:8.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
