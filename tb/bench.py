# =============================================================================
# bench.py    cocotb harness closing the logic around the event model
# =============================================================================

import heapq
import sys
from pathlib import Path

from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.event import EventLoop  # noqa: E402

HALF_PS   = 2000
PERIOD_PS = 2 * HALF_PS
PULSE_PS  = 500
F_REF     = 1e12 / PERIOD_PS

# register map
CONTROL, N_REG, BAND_REG, GAIN_REG, PUMP_REG, STATUS, TARGET, WINDOW = range(8)
START, STANDBY, AUTO_RELOCK, MANUAL, PRESET, Q_EN = 1, 2, 4, 8, 16, 32

# sequencer states
STATES = ("RESET", "IDLE", "BAND", "TRIM", "ACQUIRE", "LOCK", "STANDBY")

OUTPUTS = ("n", "pump", "band", "gain", "en", "en_q", "pump_en", "ring_rst", "div_rst",
           "bias_rst", "force_on", "sel", "cal1", "cal0")

LOCK_ERROR = 10e-12


class Bench:
    """Drives the reference, runs the event model and feeds its divided edges back."""

    def __init__(self, dut, table):
        self.dut = dut
        self.table = table
        self.t_ps = 0
        self.clk = 0
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.control = dut.control
        self.detector = dut.detector

    # -------------------------------------------------------------------------
    # Reset and clocking
    # -------------------------------------------------------------------------

    async def reset(self, table=None, writes=()):
        """Fresh model, reset asserted for four cycles, then writes during RESET."""
        dut = self.dut
        self.table = table or self.table
        # the previous case's model must not run on through the new reset
        self.model_ready = False
        self.events = []
        self.trials = []
        self.errors = []
        self.states = []
        self.codes = {}
        self.edges = []
        self.releases = []
        self.pairs = 0
        self.cycle = 0

        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 0
        dut.div.value = 0
        if self.t_ps == 0:
            dut.clk.value = 0
            await Timer(1, unit="ps")
            self.t_ps = 0
        while self.clk:
            await self.half()

        self.base_ps = self.t_ps + HALF_PS
        self.model = EventLoop(self.table, f_ref=F_REF)
        self.model.set_codes(9, 4, 19, 19, True, False, True, False, 0, div_rst=True, ring_rst=True)
        self.model_ready = False
        await self.half()
        self.model_ready = True
        await self.cycles(4)

        dut.rst_n.value = 1
        self.release_ps = self.t_ps

        # writes land in RESET, once the register block is out of its own reset
        if writes:
            await self.cycles(4)
        for address, value in writes:
            await self.write(address, value)

    def seconds(self, ps):
        return (ps - self.base_ps) * 1e-12

    @property
    def now(self):
        """Model time of the last reference edge or half period, s."""
        return self.seconds(self.t_ps)

    async def half(self):
        dut = self.dut
        target = self.t_ps + HALF_PS

        if getattr(self, "model_ready", False):
            self.apply_codes()
            for edge in self.model.advance(self.seconds(target)):
                self.edges.append(edge)
                rise = self.base_ps + int(round(edge * 1e12))
                heapq.heappush(self.events, (rise, 1))
                heapq.heappush(self.events, (rise + PULSE_PS, 0))

        # divided edges in time order, then the reference edge
        now = self.t_ps + 1
        while self.events and self.events[0][0] <= target:
            time, value = heapq.heappop(self.events)
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            dut.div.value = value
        if target > now:
            await Timer(target - now, unit="ps")
        self.clk ^= 1
        dut.clk.value = self.clk
        self.t_ps = target
        await Timer(1, unit="ps")

        if getattr(self, "model_ready", False):
            self.observe()

    async def cycles(self, count):
        for _ in range(2 * count):
            await self.half()

    async def until(self, predicate, limit):
        """Run whole cycles until predicate() holds; False after limit cycles."""
        for _ in range(limit):
            if predicate():
                return True
            await self.cycles(1)
        return predicate()

    # -------------------------------------------------------------------------
    # Model side
    # -------------------------------------------------------------------------

    def read(self, name):
        return int(self.handles[name].value)

    def apply_codes(self):
        codes = {name: self.read(name) for name in OUTPUTS}
        if self.codes.get("div_rst") and not codes["div_rst"]:
            self.releases.append((self.now, self.model.frequency))
        self.codes = codes
        cal = 1 if (codes["cal0"] and not codes["cal1"]) else -1 if (codes["cal1"] and not codes["cal0"]) else 0
        self.model.set_codes(codes["band"], codes["gain"], max(codes["n"], 2), codes["pump"], codes["en"],
                             codes["pump_en"], codes["force_on"], codes["sel"], cal,
                             div_rst=bool(codes["div_rst"]), ring_rst=bool(codes["ring_rst"]))

    def observe(self):
        if self.model.pairs != self.pairs:
            self.pairs = self.model.pairs
            self.errors.append((self.model.t, self.model.last_error))
        if self.clk:
            self.cycle += 1
            state = int(self.control.state.value)
            if not self.states or self.states[-1][1] != state:
                self.states.append((self.now, state))
        elif int(self.control.trial_end.value) and int(self.control.state.value) in (2, 3):
            codes = {name: self.read(name) for name in ("band", "gain", "n", "cal0", "cal1", "sel")}
            cal = 1 if codes["cal0"] else -1 if codes["cal1"] else 0
            self.trials.append((codes["band"], codes["gain"], cal, codes["n"],
                                int(self.control.count.value), self.now))

    # -------------------------------------------------------------------------
    # Register port
    # -------------------------------------------------------------------------

    async def write(self, address, value):
        if self.clk:
            await self.half()
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await self.half()
        self.dut.we.value = 0
        await self.half()

    async def read_register(self, address):
        if self.clk:
            await self.half()
        self.dut.addr.value = address
        await self.half()
        value = int(self.dut.rdata.value)
        await self.half()
        return value

    # -------------------------------------------------------------------------
    # Observations
    # -------------------------------------------------------------------------

    @property
    def state(self):
        return STATES[int(self.control.state.value)]

    @property
    def lock(self):
        return bool(int(self.detector.lock.value))

    def visited_since(self, time):
        """States entered at or after time, plus the one current at time."""
        current = None
        visited = []
        for when, state in self.states:
            if when <= time:
                current = STATES[state]
            else:
                visited.append(STATES[state])
        return ([current] if current else []) + visited

    def trials_since(self, time):
        return [trial for trial in self.trials if trial[5] >= time]

    def settle_time(self, start, bound=LOCK_ERROR):
        """First time after start from which every phase error stays under bound, or None."""
        errors = [(t, e) for t, e in self.errors if t >= start]
        if not errors:
            return None
        last_bad = None
        for index, (t, e) in enumerate(errors):
            if abs(e) >= bound:
                last_bad = index
        if last_bad is None:
            return errors[0][0]
        if last_bad + 1 >= len(errors):
            return None
        return errors[last_bad + 1][0]
