# =============================================================================
# event.py    event model of the loop for the logic bench
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np

BANDS      = 16
GAIN_CODES = 8
LOOP_KEYS  = ("icp_unit", "r", "c1", "c2", "pole_hz", "latency_s", "pfd_reset_s")

# longest step of the phase integral, short against the replica pole and tau2
PHASE_STEP = 0.25e-9

# ring cycles of the first count after a divider release, for a ratio of n
FIRST_PERIODS = {
    "clean": lambda n: n,
    "early": lambda n: n - 1,
    "long":  lambda n: 2 * n - 1,
}


# =============================================================================
# Oscillator table
# =============================================================================

class OscillatorTable:
    """Ring frequency over band, gain code and the VIC's differential input."""

    def __init__(self, data, source="table"):
        if not isinstance(data, dict):
            raise ValueError(f"{source}: top level must be an object")
        for key in ("vd", "freq_hz", "vcal", "loop"):
            if key not in data:
                raise ValueError(f"{source}: missing key {key!r}")

        try:
            vd = np.asarray(data["vd"], dtype=float)
            freq = np.asarray(data["freq_hz"], dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{source}: vd and freq_hz must be numeric arrays ({error})") from error
        if vd.ndim != 1 or vd.size < 2:
            raise ValueError(f"{source}: vd needs at least two points")
        if not np.all(np.diff(vd) > 0):
            raise ValueError(f"{source}: vd must be ascending")
        if freq.shape != (BANDS, GAIN_CODES, vd.size):
            raise ValueError(f"{source}: freq_hz has shape {freq.shape}, expected {(BANDS, GAIN_CODES, vd.size)}")
        if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
            raise ValueError(f"{source}: non-finite or non-positive value")

        vcal = data["vcal"]
        if not (isinstance(vcal, (int, float)) and math.isfinite(vcal) and vcal > 0):
            raise ValueError(f"{source}: vcal must be a positive number")
        loop = data["loop"]
        if not isinstance(loop, dict):
            raise ValueError(f"{source}: loop must be an object")
        for key in LOOP_KEYS:
            value = loop.get(key)
            if not (isinstance(value, (int, float)) and value > 0 and not math.isnan(value)):
                raise ValueError(f"{source}: loop.{key} must be a positive number, got {value!r}")

        self.source = source
        self.generator = data.get("generator", "")
        self.run = data.get("run", "")
        self.corner = data.get("corner", "")
        self.vdd = data.get("vdd")
        self.vd = vd
        self.freq_hz = freq
        self.vcal = float(vcal)
        self.loop = {key: float(loop[key]) for key in LOOP_KEYS}

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: cannot read ({error})") from error
        return cls(data, source=str(path))

    def to_dict(self):
        return {"generator": self.generator, "run": self.run, "corner": self.corner, "vdd": self.vdd,
                "vd": self.vd.tolist(), "freq_hz": self.freq_hz.tolist(), "vcal": self.vcal,
                "loop": dict(self.loop)}

    def derived(self, freq_hz=None, vcal=None, note=""):
        """A copy with a new frequency array or Vcal, for bench cases built from this table."""
        data = self.to_dict()
        if freq_hz is not None:
            data["freq_hz"] = np.asarray(freq_hz, dtype=float).tolist()
        if vcal is not None:
            data["vcal"] = vcal
        return OscillatorTable(data, source=f"{self.source} ({note})" if note else self.source)

    def curve(self, band, gain):
        return self.freq_hz[band, gain]

    def freq(self, band, gain, vd):
        """Linear in vd, held at the grid's ends because the VIC clips there."""
        return float(np.interp(vd, self.vd, self.freq_hz[band, gain]))


# =============================================================================
# Event model
# =============================================================================

class EventLoop:
    """Charge-pump loop stepped from edge to edge.

    The filter is the floating R, C1 and C2 of model/loop.py, solved exactly
    for a constant pump current between events. The replica pole is a first
    order lag on the VIC's input, also exact. The ring's phase is integrated
    from the table, and the divider counts N ring cycles and adds its latency.

    first_period sets the count that follows a divider release. "early" counts
    N - 1 ring cycles, so the whole train comes one ring period early, and
    "long" counts 2N - 1, as a mixed load of the count bits would.
    """

    def __init__(self, table, f_ref=250e6, first_period="clean"):
        self.table = table
        self.f_ref = float(f_ref)
        self.first_period = first_period
        loop = table.loop
        self.icp_unit = loop["icp_unit"]
        self.r = loop["r"]
        self.c1 = loop["c1"]
        self.c2 = loop["c2"]
        self.latency = loop["latency_s"]
        self.pfd_reset = loop["pfd_reset_s"]
        self.omega = 2 * math.pi * loop["pole_hz"]
        self.c_total = self.c1 + self.c2
        self.alpha = self.c_total / (self.r * self.c1 * self.c2)
        if abs(self.omega - self.alpha) < 1e-9 * self.alpha:
            self.omega *= 1 + 1e-6

        # filter: total charge and the drop across R, replica output, ring phase
        self.t = 0.0
        self.charge = 0.0
        self.drop = 0.0
        self.vic = 0.0
        self.phase = 0.0

        # codes
        self.band = 8
        self.gain = 4
        self.n = 19
        self.modulus = 19
        self.pump = 19
        self.en = True
        self.pump_en = False
        self.force = True
        self.sel = False
        self.cal = 0
        self.div_rst = False
        self.ring_rst = False

        # detector and divider
        self.ref_shift = 0.0
        self.ref_index = 0
        self.pfd_state = 0
        self.pfd_open = 0.0
        self.pfd_blind = -math.inf
        self.pending = []
        self.last_error = 0.0
        self.pairs = 0
        self.released = False

    @property
    def first_period(self):
        return self._first_period

    @first_period.setter
    def first_period(self, kind):
        if not isinstance(kind, str) or kind not in FIRST_PERIODS:
            raise ValueError(f"first_period {kind!r}, expected one of {', '.join(FIRST_PERIODS)}")
        self._first_period = kind

    # -------------------------------------------------------------------------
    # Inputs
    # -------------------------------------------------------------------------

    def set_codes(self, band, gain, n, pump, en, pump_en, force, sel, cal, div_rst=False, ring_rst=False):
        if not (0 <= band < BANDS and 0 <= gain < GAIN_CODES):
            raise ValueError(f"band {band} or gain {gain} out of range")
        if not (n >= 2 and pump >= 0 and cal in (-1, 0, 1)):
            raise ValueError(f"bad n {n}, pump {pump} or cal {cal}")
        if div_rst and not self.div_rst:
            self.pending = []
        if self.div_rst and not div_rst:
            self.phase = 0.0
            self.released = True
        if div_rst:
            self.phase = 0.0
        if self.phase == 0.0:
            self.modulus = FIRST_PERIODS[self.first_period](n) if self.released else n
        if force:
            self.charge = 0.0
            self.drop = 0.0
        self.band, self.gain, self.n, self.pump = band, gain, n, pump
        self.en, self.pump_en, self.force, self.sel, self.cal = bool(en), bool(pump_en), bool(force), bool(sel), cal
        self.div_rst, self.ring_rst = bool(div_rst), bool(ring_rst)

    def shift_reference(self, seconds):
        """Delay every later reference edge (a phase step of the reference)."""
        self.ref_shift += seconds

    # -------------------------------------------------------------------------
    # Outputs
    # -------------------------------------------------------------------------

    @property
    def vd(self):
        return (self.charge + self.c1 * self.drop) / self.c_total

    @property
    def frequency(self):
        if not self.en or self.ring_rst:
            return 0.0
        return self.table.freq(self.band, self.gain, self.vic)

    def next_reference(self):
        return self.ref_index / self.f_ref + self.ref_shift

    # -------------------------------------------------------------------------
    # Trajectory between events
    # -------------------------------------------------------------------------

    def _current(self):
        # both branches are on through the reset pulse and cancel there
        if self.force or not self.pump_en or self.t < self.pfd_blind:
            return 0.0
        return self.pfd_state * self.icp_unit * self.pump

    def _terms(self, current):
        """Vd(t) = a + b t + c exp(-alpha t) over the coming segment."""
        if self.force:
            return 0.0, 0.0, 0.0, 0.0
        # drop across R settles where C1 and C2 share the current
        drop_end = current * self.r * self.c1 / self.c_total
        a = (self.charge + self.c1 * drop_end) / self.c_total
        b = current / self.c_total
        c = self.c1 * (self.drop - drop_end) / self.c_total
        return a, b, c, drop_end

    def _vic_at(self, times, a, b, c):
        """The replica output at times after the segment start (numpy or float)."""
        exp = np.exp if isinstance(times, np.ndarray) else math.exp
        if self.sel:
            target = self.cal * self.table.vcal
            return target + (self.vic - target) * exp(-self.omega * times)
        k = c * self.omega / (self.omega - self.alpha)
        base = a - b / self.omega
        return (base + b * times + k * exp(-self.alpha * times)
                + (self.vic - base - k) * exp(-self.omega * times))

    def _step_state(self, dt, current, terms):
        a, b, c, drop_end = terms
        self.vic = float(self._vic_at(dt, a, b, c))
        if not self.force:
            self.charge += current * dt
            self.drop = drop_end + (self.drop - drop_end) * math.exp(-self.alpha * dt)
        self.t += dt

    def _run_segment(self, t_end):
        """Advance to t_end, or stop early where the divider's count completes."""
        dt = t_end - self.t
        if dt <= 0:
            return
        current = self._current()
        terms = self._terms(current)
        running = self.en and not self.ring_rst and not self.div_rst
        if not running:
            self._step_state(dt, current, terms)
            return

        points = max(2, int(math.ceil(dt / PHASE_STEP)) + 1)
        times = np.linspace(0.0, dt, points)
        vic = self._vic_at(times, *terms[:3])
        curve = self.table.freq_hz[self.band, self.gain]
        freq = np.interp(vic, self.table.vd, curve)
        steps = np.diff(times)
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * steps)))

        needed = self.modulus - self.phase
        if phase[-1] < needed:
            self.phase += phase[-1]
            self._step_state(dt, current, terms)
            return

        # count completes inside the segment: solve the quadratic in its step
        k = int(np.searchsorted(phase, needed)) - 1
        k = max(0, min(k, points - 2))
        f0, f1, h = freq[k], freq[k + 1], steps[k]
        slope = (f1 - f0) / h
        rest = needed - phase[k]
        if abs(slope) * h < 1e-9 * f0:
            tau = rest / f0
        else:
            tau = (-f0 + math.sqrt(max(f0 * f0 + 2 * slope * rest, 0.0))) / slope
        crossing = times[k] + min(max(tau, 0.0), h)
        self._step_state(crossing, current, terms)
        self.phase = 0.0
        self.modulus = self.n
        self.released = False
        self.pending.append(self.t + self.latency)

    # -------------------------------------------------------------------------
    # Detector
    # -------------------------------------------------------------------------

    def _reference_edge(self):
        t = self.t
        if t < self.pfd_blind:
            return
        if self.pfd_state < 0:
            self.last_error = self.pfd_open - t
            self.pairs += 1
            self.pfd_state = 0
            self.pfd_blind = t + self.pfd_reset
        elif self.pfd_state == 0:
            self.pfd_state = 1
            self.pfd_open = t

    def _divided_edge(self):
        t = self.t
        if t < self.pfd_blind:
            return
        if self.pfd_state > 0:
            self.last_error = t - self.pfd_open
            self.pairs += 1
            self.pfd_state = 0
            self.pfd_blind = t + self.pfd_reset
        elif self.pfd_state == 0:
            self.pfd_state = -1
            self.pfd_open = t

    # -------------------------------------------------------------------------
    # Stepping
    # -------------------------------------------------------------------------

    def advance(self, t_stop):
        """Run to t_stop and return the divided clock's rising edges on the way."""
        edges = []
        while self.t < t_stop:
            t_ref = self.next_reference()
            t_div = self.pending[0] if self.pending else math.inf
            t_blind = self.pfd_blind if self.pfd_blind > self.t else math.inf
            t_next = min(t_stop, t_ref, t_div, t_blind)
            self._run_segment(t_next)
            if self.t < t_next:
                continue
            if t_next == t_div:
                self.pending.pop(0)
                edges.append(t_div)
                self._divided_edge()
            if t_next == t_ref:
                self.ref_index += 1
                self._reference_edge()
        return edges
