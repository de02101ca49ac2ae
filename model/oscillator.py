# =============================================================================
# oscillator.py    oscillator table over band, gain code and Vd
# =============================================================================

import json
import os
from pathlib import Path

import numpy as np

from model import measure, spice

BANDS = 16
GAINS = 8
VD_RANGE = 0.3
VD_GRID = np.round(np.arange(-VD_RANGE, VD_RANGE + 1e-4, 0.025), 3)

# Calibration ladder: taps at 19/28 and 9/28 of vdd
VCAL_SHARE = 10 / 28

# The logic holds Vd within Vcal less two counts, 0.228 V at tt: 0.912 of
# Vcal at every corner.
REACH_SHARE = 0.912


def reach_vd(vdd):
    """The end of the reach that the logic holds in lock, at supply vdd."""
    return round(REACH_SHARE * VCAL_SHARE * vdd, 4)


# vbn of the DC sweep may lie this far outside the ring's points, which are
# averages over a cycle, before the table refuses to extend them
VBN_REACH = 0.01


def deck(name):
    return (spice.ROOT / "benches" / f"{name}.sp").read_text()


def band_floor(band):
    """Lower bound of a band's frequency at Vd = 0 and gain code 4, which sets its run's length.

    The block bench of the CI run of c09b6ab (2026-12-20) measured band 0 at
    1.90 to 2.05 GHz and band 15 at 5.47 to 5.98 GHz over tt, ss and ff, about 0.25 GHz a band; 1.5 GHz
    plus 0.2 GHz a band stays below every band. A band that runs slower than
    its floor leaves fewer than 11 crossings in its window, and its measure
    fails rather than giving a figure.
    """
    return 1.5e9 + 0.2e9 * band


# =============================================================================
# Runs
# =============================================================================

def ring_points(ring_frequency):
    """The ring's frequency against its tail bias vbn, from vco bench runs.

    Every band at Vd = 0 and the two ends of the range (band 0 and band 15 at
    the highest gain code and the ends of Vd) span the tail bias that any code
    gives. ring_frequency(band, gain, vd, tag, lowest) runs one point.
    """
    points = {f"band{band:02d}": (band, BAND_GAIN, 0.0, band_floor(band)) for band in range(BANDS)}
    # Band 0 at the highest gain code and the lowest Vd starves the ring at
    # ss, so the low end runs at gain code 0, whose frequency there is the
    # highest of band 0 at that Vd: f_low from it bounds every code's.
    points["direct_low"] = (0, 0, -VD_RANGE, 0.8e9)
    points["direct_high"] = (15, EXTREME_GAIN, VD_RANGE, 3e9)
    # The top of band 15 at the end of the reach that the logic holds in lock
    points["direct_reach"] = (15, EXTREME_GAIN, reach_vd(float(os.environ["SIGNOFF_VDD"])), 3e9)
    found = spice.parallel({tag: (lambda tag=tag, point=point: ring_frequency(*point[:3], tag, lowest=point[3]))
                            for tag, point in points.items()})
    rows = sorted((figures["vbn_avg"], figures["freq"], tag) for tag, figures in found.items())
    vbn = np.array([row[0] for row in rows])
    freq = np.array([row[1] for row in rows])
    if np.any(np.diff(vbn) <= 0) or np.any(np.diff(freq) <= 0):
        raise spice.SimulationError("the ring frequency does not rise with vbn over the vco bench points")
    return np.column_stack([vbn, freq]), {tag: figures["freq"] for tag, figures in found.items()}


BAND_GAIN = 4
EXTREME_GAIN = 7


def vic_sweep():
    """vbn over every band and gain code against Vd, one DC run with a sweep a code."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band in range(BANDS):
        for gain in range(GAINS):
            lines += [f"alterparam band={band}", f"alterparam gain={gain}", "reset",
                      f"dc Vdiff {VD_GRID[0]:.3f} {VD_GRID[-1]:.3f} {VD_GRID[1] - VD_GRID[0]:.3f}",
                      f"wrdata vic_{band:02d}_{gain}.data v(vbn)", "destroy all"]
    lines += ["rusage", ".endc"]
    body = deck("vic_dc").replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")
    spice.run("vic_dc", body)
    folder = spice.run_folder("vic_dc")
    table = np.zeros((BANDS, GAINS, VD_GRID.size))
    for band in range(BANDS):
        for gain in range(GAINS):
            data = measure.read_wrdata(folder / f"vic_{band:02d}_{gain}.data")
            vd, vbn = data["time"], data["v(vbn)"]
            if vd.size != VD_GRID.size or np.max(np.abs(vd - VD_GRID)) > 1e-6:
                raise spice.SimulationError(f"vic sweep at band {band} gain {gain} has {vd.size} points, not the grid's {VD_GRID.size}")
            table[band, gain] = vbn
    return table


# =============================================================================
# Composition
# =============================================================================

class Table:
    """Frequency over band, gain and Vd: the VIC's vbn mapped through the ring's frequency against vbn."""

    def __init__(self, ring, vbn, vdd):
        self.ring = np.asarray(ring, dtype=float)
        self.vbn = np.asarray(vbn, dtype=float)
        self.vdd = vdd
        low, high = self.ring[0, 0], self.ring[-1, 0]
        if np.max(self.vbn) > high + VBN_REACH:
            raise spice.SimulationError(f"the VIC's vbn reaches {np.max(self.vbn):.4f} V, "
                                        f"above the ring points' {low:.4f} to {high:.4f} V")
        # log frequency is close to linear in vbn between the ring points; the
        # end segments carry on for the few mV allowed past the ends
        log_freq = np.log(self.ring[:, 1])
        self.freq = np.exp(np.interp(self.vbn, self.ring[:, 0], log_freq))
        slope = (log_freq[-1] - log_freq[-2]) / (self.ring[-1, 0] - self.ring[-2, 0])
        above = self.vbn > high
        self.freq[above] = np.exp(log_freq[-1] + slope * (self.vbn[above] - high))
        # Below the lowest point the ring was not run, or starves. The table
        # holds the lowest measured frequency there, as a clipped VIC would,
        # and counts the entries so held.
        self.held = int(np.count_nonzero(self.vbn < low))

    @property
    def vcal(self):
        return VCAL_SHARE * self.vdd

    @property
    def vd(self):
        return VD_GRID

    def curve(self, band, gain):
        return self.freq[band, gain]

    def at(self, band, gain, vd):
        return float(np.interp(vd, VD_GRID, self.freq[band, gain]))

    def slope(self, band, gain, vd, half=0.05):
        return (self.at(band, gain, vd + half) - self.at(band, gain, vd - half)) / (2 * half)

    def bias(self, frequency):
        """vbn at which the ring runs at a frequency."""
        return float(np.interp(np.log(frequency), np.log(self.ring[:, 1]), self.ring[:, 0]))

    def count(self, band, gain, cal, n, f_ref=250e6, cycles=128):
        """Divided-clock edges over a window of reference cycles, at Vd = cal times Vcal."""
        return int(np.floor(cycles * self.at(band, gain, cal * self.vcal) / (n * f_ref)))

    def reach(self, band, gain):
        return self.at(band, gain, -VD_RANGE), self.at(band, gain, VD_RANGE)

    def save(self, path, corner, run, loop=None):
        """The table in the event model's format."""
        Path(path).write_text(json.dumps({
            "generator": "model/oscillator.py", "run": run, "corner": corner, "vdd": self.vdd,
            "vd": [float(vd) for vd in VD_GRID], "freq_hz": self.freq.tolist(), "vcal": self.vcal,
            "loop": loop or {}}, indent=0))


# =============================================================================
# Figures
# =============================================================================

def band_overlap_pct(table, gains):
    """Least overlap of adjacent bands, as a share of the narrower band's range, each at its own gain code."""
    worst = np.inf
    for band in range(BANDS - 1):
        low_a, high_a = table.reach(band, gains[band])
        low_b, high_b = table.reach(band + 1, gains[band + 1])
        overlap = high_a - low_b
        worst = min(worst, 100 * overlap / min(high_a - low_a, high_b - low_b))
    return worst
