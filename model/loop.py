#!/usr/bin/env python3
# =============================================================================
# loop.py    linear model of the charge-pump loop
# =============================================================================

import argparse
import cmath
import math
import sys
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float                      # A, pump current
    r: float                        # Ohm, series resistor
    c1: float                       # F, series capacitor
    c2: float                       # F, capacitor across lfp and lfn
    kvco: float                     # Hz/V of differential control voltage
    n: float                        # division ratio
    pole_hz: float = math.inf       # replica-bias pole in the VCO control path
    t_ref: float = 0.0              # s, reference period (PFD delay is half of it)
    latency: float = 0.0            # s, divider latency
    detector_delay: float = 0.0     # s, edge to pump current, taken as the reset pulse

    def __post_init__(self):
        for name in ("icp", "r", "c1", "kvco", "n", "pole_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0 and not math.isnan(value)):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ("c2", "t_ref", "latency", "detector_delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value >= 0 and math.isfinite(value)):
                raise ValueError(f"{name} must be zero or a positive number, got {value!r}")

    # -------------------------------------------------------------------------
    # Transfer functions
    # -------------------------------------------------------------------------

    def delay(self):
        """Pure delay of the loop: half a reference period of sampling, detector and divider."""
        return self.t_ref / 2 + self.detector_delay + self.latency

    def filter_impedance(self, s):
        """Differential impedance of the floating filter, V per A."""
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.c1 * self.c2 / (self.c1 + self.c2)))

    def open_loop(self, s):
        detector = self.icp / (2 * math.pi) * cmath.exp(-s * self.delay())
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
                   - math.atan(w / (2 * math.pi * self.pole_hz)) - w * self.delay())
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


# =============================================================================
# Sampled loop
# =============================================================================

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class _SampledLoop:
    """Filter, replica pole and oscillator as x' = A x + B Icp.

    theta is the advance of the oscillator's edges, in seconds, over an
    oscillator at exactly N times the reference.
    """

    def __init__(self, loop):
        if loop.t_ref <= 0:
            raise ValueError("the sampled loop needs the reference period t_ref")
        self.loop = loop
        self.f_center = loop.n / loop.t_ref
        names = ["v1"] + (["vd"] if loop.c2 > 0 else []) + (["vc"] if math.isfinite(loop.pole_hz) else []) + ["theta"]
        index = {name: k for k, name in enumerate(names)}
        size = len(names)
        a = np.zeros((size, size))
        b = np.zeros(size)

        # filter
        v1 = index["v1"]
        if loop.c2 > 0:
            vd = index["vd"]
            a[v1, vd], a[v1, v1] = 1 / (loop.r * loop.c1), -1 / (loop.r * loop.c1)
            a[vd, vd], a[vd, v1] = -1 / (loop.r * loop.c2), 1 / (loop.r * loop.c2)
            b[vd] = 1 / loop.c2
            control, feedthrough = np.eye(size)[vd], 0.0
        else:
            b[v1] = 1 / loop.c1
            control, feedthrough = np.eye(size)[v1], loop.r

        # replica pole
        if "vc" in index:
            vc = index["vc"]
            wp = 2 * math.pi * loop.pole_hz
            a[vc] += wp * control
            a[vc, vc] -= wp
            b[vc] += wp * feedthrough
            control, feedthrough = np.eye(size)[vc], 0.0

        # oscillator
        scale = loop.kvco / self.f_center
        a[index["theta"]] += scale * control
        b[index["theta"]] += scale * feedthrough

        self.a, self.b = a, b
        self.control, self.feedthrough = control, feedthrough
        self.theta = index["theta"]
        self.size = size

    def steady(self, freq):
        """State with the filter settled at the voltage that gives freq at the oscillator."""
        state = np.zeros(self.size)
        state[:-1] = freq / self.loop.kvco
        return state

    def advance(self, state, duration, current):
        """Exact state after duration with a constant pump current."""
        if duration < 0:
            raise ValueError("the sampled loop cannot run backwards")
        augmented = np.zeros((self.size + 1, self.size + 1))
        augmented[:self.size, :self.size] = self.a
        augmented[:self.size, self.size] = self.b * current
        return (_expm(augmented * duration) @ np.append(state, 1.0))[:self.size]

    def crossing(self, time, state, edge_time, current):
        """Time after `time` at which the oscillator's edge for edge_time comes, theta included."""
        guess = edge_time - state[self.theta]
        for _ in range(50):
            ahead = self.advance(state, max(guess - time, 0.0), current)
            error = guess + ahead[self.theta] - edge_time
            slope = 1 + self.loop.kvco * (self.control @ ahead + self.feedthrough * current) / self.f_center
            if slope <= 0:
                raise ValueError("the oscillator frequency fell to zero")
            guess -= error / slope
            if abs(error) < 1e-20:
                break
        else:
            raise ValueError("no oscillator edge found")
        if guess < time:
            raise ValueError("the oscillator edge fell inside the previous pump pulse")
        return guess


def step_response(loop, cycles, phase0, freq0, step, step_cycle):
    """Phase error (divided edge minus reference edge, s) at each reference cycle.

    Cycle 0 has the phase error phase0, with the oscillator freq0 away from
    N times the reference and the filter settled. From cycle step_cycle on
    the reference edges come step later.
    """
    if cycles < 1 or not 0 <= step_cycle:
        raise ValueError("cycles must be at least 1 and step_cycle not negative")
    model = _SampledLoop(loop)
    period = loop.t_ref

    # start in steady state at the first edge
    reference0 = step if step_cycle == 0 else 0.0
    crossing0 = phase0 - loop.latency
    time = min(reference0, crossing0)
    state = model.steady(freq0)
    state[model.theta] = -crossing0 + freq0 / model.f_center * (time - crossing0)

    errors = []
    for k in range(cycles):
        reference = k * period + (step if k >= step_cycle else 0.0)
        if reference < time:
            raise ValueError(f"cycle {k}: the reference edge came inside the previous pump pulse")
        crossing = model.crossing(time, state, k * period, 0.0)
        divided = crossing + loop.latency

        # divided edge first, pump down
        if divided <= reference:
            start, stop, current = divided, reference, -loop.icp

        # reference edge first, pump up
        else:
            start, current = reference, loop.icp
            turn_on = reference + loop.detector_delay
            if crossing > turn_on:
                state = model.advance(state, turn_on - time, 0.0)
                time = turn_on
                crossing = model.crossing(time, state, k * period, current)
                divided = crossing + loop.latency
            stop = divided

        state = model.advance(state, start + loop.detector_delay - time, 0.0)
        time = start + loop.detector_delay
        state = model.advance(state, stop - start, current)
        time = stop + loop.detector_delay
        errors.append(float(divided - reference))
    return errors


def model_error_pct(model_errors, transistor_errors, step, first_cycle):
    """Largest difference of phase error from first_cycle on, as a share of the step, in percent."""
    if len(model_errors) != len(transistor_errors):
        raise ValueError(f"{len(model_errors)} model cycles against {len(transistor_errors)} transistor cycles")
    if not 0 <= first_cycle < len(model_errors):
        raise ValueError(f"first_cycle {first_cycle} lies outside the {len(model_errors)} cycles")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step!r}")
    pairs = list(zip(model_errors, transistor_errors))[first_cycle:]
    return 100 * max(abs(model - transistor) for model, transistor in pairs) / step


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
    parser.add_argument("--latency", type=float, default=0.0, help="divider latency, s")
    parser.add_argument("--detector-delay", type=float, default=0.0, help="detector reset pulse, s")
    args = parser.parse_args()
    try:
        loop = Loop(args.icp, args.r, args.c1, args.c2, args.kvco, args.n, args.pole, args.t_ref,
                    args.latency, args.detector_delay)
        print(f"crossover_mhz = {loop.crossover() / (2 * math.pi) / 1e6:.4g}")
        print(f"bandwidth_mhz = {loop.bandwidth() / (2 * math.pi) / 1e6:.4g}")
        print(f"phase_margin_deg = {loop.phase_margin_deg():.4g}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
