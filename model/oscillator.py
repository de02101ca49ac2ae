# =============================================================================
# oscillator.py    oscillator table over band, gain code and Vd
# =============================================================================

import json
from pathlib import Path

import numpy as np

from model import measure, spice

BANDS = 16
GAINS = 8
VD_GRID = np.round(np.arange(-0.40, 0.4001, 0.025), 3)
VD_RANGE = 0.3

# Ring against tail current, geometric from 0.1 to 3.2 mA: wider than the
# codes reach at any corner, so the table does not extrapolate.
TAIL_CURRENTS = np.geomspace(0.10e-3, 3.2e-3, 18)

# Calibration ladder: taps at 19/28 and 9/28 of vdd
VCAL_SHARE = 10 / 28


def deck(name):
    return (spice.ROOT / "benches" / f"{name}.sp").read_text()


# =============================================================================
# Runs
# =============================================================================

def ring_curve(diode_fins, diode_ratio):
    """Ring frequency and mean vbn at each tail current, in parallel runs."""
    def one(index, current):
        # 10 cycles after 2.5 ns, with room for a ring 40% slower than the first-cut law
        expected = 4.75e9 * (current / 1.4e-3) ** 0.7
        stop = 2.5e-9 + 11 / expected * 1.4
        name = f"ring_bias{index:02d}"
        log = spice.run(name, deck("ring_bias"),
                        params={"itail": f"{current:.5e}", "diode_fins": diode_fins, "diode_ratio": diode_ratio,
                                "t_stop": f"{stop * 1e9:.3f}n"})
        found = spice.values(log)
        if spice.failed_measures(log) or "freq" not in found:
            return None
        return current, found["vbn_avg"], found["freq"], found["swing"]

    found = spice.parallel({index: (lambda index=index, current=current: one(index, current))
                            for index, current in enumerate(TAIL_CURRENTS)})
    # A ring starved below its gain of one does not oscillate, which is
    # allowed at the low end only; the table then checks what the VIC needs.
    running = [index for index in sorted(found) if found[index] is not None]
    if not running or running != list(range(running[0], len(TAIL_CURRENTS))):
        raise spice.SimulationError(f"the ring oscillates at tail currents {running} of 0 to {len(TAIL_CURRENTS) - 1}, "
                                    "not at every current above its lowest")
    points = np.array([found[index] for index in running])
    # Past the top of the curve the replica runs out of range and the swing
    # grows, so the frequency falls again; only the rising part is kept.
    top = int(np.argmax(points[:, 2]))
    points = points[:top + 1]
    if top < 4 or np.any(np.diff(points[:, 1]) <= 0) or np.any(np.diff(points[:, 2]) <= 0):
        raise spice.SimulationError("ring frequency or vbn does not rise with the tail current")
    return points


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
        low, high = self.ring[0, 1], self.ring[-1, 1]
        if np.min(self.vbn) < low or np.max(self.vbn) > high:
            raise spice.SimulationError(f"the VIC's vbn spans {np.min(self.vbn):.4f} to {np.max(self.vbn):.4f} V, "
                                        f"outside the ring curve's {low:.4f} to {high:.4f} V")
        # log frequency is close to linear in vbn between the ring points
        self.freq = np.exp(np.interp(self.vbn, self.ring[:, 1], np.log(self.ring[:, 2])))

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

    def current(self, frequency):
        """Tail current at which the ring runs at a frequency."""
        return float(np.exp(np.interp(np.log(frequency), np.log(self.ring[:, 2]), np.log(self.ring[:, 0]))))

    def alpha(self, frequency):
        """d ln f / d ln I of the ring at a frequency, from the tail-bias runs on either side."""
        logs = np.log(self.ring[:, [0, 2]])
        index = int(np.clip(np.searchsorted(logs[:, 1], np.log(frequency)), 1, len(logs) - 1))
        return float((logs[index, 1] - logs[index - 1, 1]) / (logs[index, 0] - logs[index - 1, 0]))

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


def trimmed_gains(table, trim_rule, target_counts):
    """The logic's trim rule on the table's counts: gain code and trimmed VCO gain of every band."""
    result = {}
    for band in range(BANDS):
        code = trim_rule(lambda gain, cal: table.count(band, gain, cal, 12), target_counts)
        kvco = (table.at(band, code, table.vcal) - table.at(band, code, -table.vcal)) / (2 * table.vcal)
        result[band] = (code, kvco)
    return result
