#!/usr/bin/env python3
# =============================================================================
# loop.py    linear model of the charge-pump loop
# =============================================================================

import argparse
import cmath
import math
import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Loop:
    icp: float              # A, pump current
    r: float                # Ohm, series resistor
    c1: float               # F, series capacitor
    c2: float               # F, capacitor across lfp and lfn
    kvco: float             # Hz/V of differential control voltage
    n: float                # division ratio
    pole_hz: float = math.inf   # replica-bias pole in the VCO control path
    t_ref: float = 0.0      # s, reference period (PFD delay is half of it)

    def __post_init__(self):
        for name in ("icp", "r", "c1", "kvco", "n", "pole_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0 and not math.isnan(value)):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("c2", "t_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value >= 0 and math.isfinite(value)):
                raise ValueError(f"{name} must be zero or a positive number, got {value!r}")

    # -------------------------------------------------------------------------
    # Transfer functions
    # -------------------------------------------------------------------------

    def filter_impedance(self, s):
        """Differential impedance of the floating filter, V per A."""
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.c1 * self.c2 / (self.c1 + self.c2)))

    def open_loop(self, s):
        detector = self.icp / (2 * math.pi) * cmath.exp(-s * self.t_ref / 2)
        oscillator = 2 * math.pi * self.kvco / s / (1 + s / (2 * math.pi * self.pole_hz))
        return detector * self.filter_impedance(s) * oscillator / self.n

    def closed_loop(self, s):
        """Reference phase to divided phase, unity at DC."""
        gain = self.open_loop(s)
        return gain / (1 + gain)

    def open_loop_phase_deg(self, w):
        """Phase of the open loop at w, unwrapped: two integrators, zero, pole, replica pole, delay."""
        tau2 = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        radians = (-math.pi + math.atan(w * self.r * self.c1) - math.atan(w * tau2)
                   - math.atan(w / (2 * math.pi * self.pole_hz)) - w * self.t_ref / 2)
        return math.degrees(radians)

    # -------------------------------------------------------------------------
    # Figures
    # -------------------------------------------------------------------------

    def crossover(self):
        """Angular frequency where the open-loop gain falls through 1."""
        return _solve(lambda w: abs(self.open_loop(1j * w)) - 1)

    def phase_margin_deg(self):
        return 180 + self.open_loop_phase_deg(self.crossover())

    def bandwidth(self):
        """Angular -3 dB frequency of the closed loop, above any peaking."""
        return _solve(lambda w: abs(self.closed_loop(1j * w)) - 1 / math.sqrt(2), high_side=True)


def _solve(function, high_side=False, low=1e2, high=1e12, points=2000):
    """Root of function(w) by a log scan and bisection. high_side takes the last sign change, else the first."""
    grid = [low * (high / low) ** (k / points) for k in range(points + 1)]
    signs = [(a, b) for a, b in zip(grid, grid[1:]) if function(a) > 0 >= function(b)]
    if not signs:
        raise ValueError("no crossing between 100 rad/s and 1e12 rad/s")
    a, b = signs[-1] if high_side else signs[0]
    for _ in range(100):
        middle = math.sqrt(a * b)
        a, b = (middle, b) if function(middle) > 0 else (a, middle)
    return math.sqrt(a * b)


def main():
    parser = argparse.ArgumentParser(description="crossover, bandwidth and phase margin of the nitclk loop")
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--r", type=float, required=True, help="filter resistor, Ohm")
    parser.add_argument("--c1", type=float, required=True, help="series capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="capacitor across the filter, F")
    parser.add_argument("--kvco", type=float, required=True, help="VCO gain, Hz/V")
    parser.add_argument("--n", type=float, required=True, help="division ratio")
    parser.add_argument("--pole", type=float, default=math.inf, help="replica-bias pole, Hz")
    parser.add_argument("--t-ref", type=float, default=0.0, help="reference period, s")
    args = parser.parse_args()
    try:
        loop = Loop(args.icp, args.r, args.c1, args.c2, args.kvco, args.n, args.pole, args.t_ref)
        print(f"crossover_mhz = {loop.crossover() / (2 * math.pi) / 1e6:.4g}")
        print(f"bandwidth_mhz = {loop.bandwidth() / (2 * math.pi) / 1e6:.4g}")
        print(f"phase_margin_deg = {loop.phase_margin_deg():.4g}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
