# =============================================================================
# test_logic.py    self-checking cases of the control logic
# =============================================================================

import json
import os
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import (AUTO_RELOCK, BAND_REG, CONTROL, GAIN_REG, N_REG, PERIOD_PS,  # noqa: E402
                   PRESET, PUMP_REG, Q_EN, START, STANDBY, STATES, STATUS, TARGET, WINDOW, Bench)
from model import trim  # noqa: E402
from model.event import FIRST_PERIODS, OscillatorTable  # noqa: E402

DEFAULT_CONTROL = START | AUTO_RELOCK | Q_EN
CYCLE           = PERIOD_PS * 1e-12
HOLD            = 1e-6
TARGET_RESET    = 46
PRESET_GAIN     = 4

# calibration lasts at most 64 + 5 x 144 + 8 x 144 cycles, then 200 of ACQUIRE
CAL_LIMIT       = 2000
LOCK_LIMIT      = 2800


class MirrorMismatch(Exception):
    pass


class Case:
    def __init__(self, name, table):
        self.name = name
        self.table = table
        self.checks = []
        self.info = {}

    def check(self, condition, text):
        self.checks.append((bool(condition), text))
        return bool(condition)

    @property
    def failures(self):
        return sum(1 for passed, _ in self.checks if not passed)

    def record(self):
        return {"table": self.table, "case": self.name, "checks": len(self.checks),
                "failures": self.failures, "failed": [text for passed, text in self.checks if not passed],
                "info": self.info}


# =============================================================================
# Tables for the cases at the ends of the ranges
# =============================================================================

def centres(table):
    return np.array([[table.freq(band, gain, 0.0) for gain in range(8)] for band in range(16)])


def reshaped(table, freq_scale=1.0, gain_scale=1.0, note=""):
    """Scale every frequency, and the tuning about Vd = 0 on its own."""
    middle = centres(table)[..., None]
    return table.derived(freq_hz=(middle + gain_scale * (table.freq_hz - middle)) * freq_scale, note=note)


def span(table, band, gain):
    return table.freq(band, gain, table.vcal) - table.freq(band, gain, -table.vcal)


def target_span():
    # frequency step between plus and minus Vcal that the reset trim target stands for
    return TARGET_RESET * 12 * 250e6 / 128


def slip_table(table):
    """ss-like copy whose preset curve tops out 0.8% short of N = 19."""
    top = 0.992 * 19 * 250e6
    scales = (1.0,) if table.corner == "ss" else (0.8, 1.0)
    for scale in scales:
        slow = reshaped(table, freq_scale=scale, note="ss-like")
        candidates = [band for band in range(16) if slow.freq(band, PRESET_GAIN, 0.0) < top - 30e6
                      and slow.curve(band, PRESET_GAIN).max() > top + 30e6]
        if candidates:
            band = max(candidates)
            freq = slow.freq_hz.copy()
            freq[band, PRESET_GAIN] = np.minimum(freq[band, PRESET_GAIN], top)
            return slow.derived(freq_hz=freq, note="ss-like, VIC 0.8% short"), band
    raise ValueError("no band straddles 0.992 x 4.75 GHz")


# =============================================================================
# Shared steps
# =============================================================================

def replay(trials):
    """count_at for model/trim.py that answers from the logic's own trials, in order."""
    queue = list(trials)

    def count_at(band, gain, cal, n):
        if not queue:
            raise MirrorMismatch(f"mirror asked for ({band}, {gain}, {cal}, {n}) after the logic's last trial")
        logic = queue.pop(0)
        if tuple(logic[:4]) != (band, gain, cal, n):
            raise MirrorMismatch(f"mirror asked for ({band}, {gain}, {cal}, {n}), logic ran {tuple(logic[:4])}")
        return logic[4]

    return count_at, queue


def ideal_count(table, trial):
    band, gain, cal, n, _, _ = trial
    return 128 * table.freq(band, gain, cal * table.vcal) / (n * 250e6)


async def run_to(bench, state, limit):
    return await bench.until(lambda: bench.state == state, limit)


async def acquire(bench, limit):
    """Run to ACQUIRE and two cycles on, so that the calibration results are in the registers."""
    reached = await run_to(bench, "ACQUIRE", limit)
    await bench.cycles(2)
    return reached


async def calibrate(bench, n, table=None, extra=()):
    """Reset, set N during RESET, and run until ACQUIRE."""
    writes = [] if n == 19 else [(N_REG, n)]
    await bench.reset(table=table, writes=list(writes) + list(extra))
    return await acquire(bench, CAL_LIMIT)


async def cold_lock(bench, n=19, table=None):
    """Reset to lock, then hold for a microsecond."""
    reached = await calibrate(bench, n, table)
    locked = reached and await bench.until(lambda: bench.lock, LOCK_LIMIT)
    if locked:
        await bench.cycles(int(HOLD / CYCLE))
    return locked


def registers(bench):
    control = bench.control
    return {"band": int(bench.dut.registers.band_value.value), "gain": int(bench.dut.registers.gain_value.value),
            "pump": int(bench.dut.registers.pump_value.value),
            "reach": (int(control.reach_minus.value), int(control.reach_plus.value)),
            "cal_fail": bool(int(control.cal_fail.value))}


def check_mirror(case, bench, trials, n, table, label):
    """The logic's codes against model/trim.py on the logic's own counts."""
    if not trials:
        case.check(False, f"{label}: no calibration trials recorded")
        return None
    count_at, left = replay(trials)
    try:
        mirror = trim.calibrate(count_at, n, trials[0][1], TARGET_RESET)
    except MirrorMismatch as error:
        case.check(False, f"{label}: {error}")
        return None
    held = registers(bench)
    case.check(not left, f"{label}: logic ran {len(left)} trials more than the mirror")
    case.check(held["band"] == mirror["band"], f"{label}: band {held['band']}, mirror {mirror['band']}")
    case.check(held["gain"] == mirror["gain"], f"{label}: gain {held['gain']}, mirror {mirror['gain']}")
    case.check(held["reach"] == tuple(mirror["reach"]), f"{label}: reach {held['reach']}, mirror {mirror['reach']}")
    case.check(held["cal_fail"] == mirror["cal_fail"],
               f"{label}: cal_fail {held['cal_fail']}, mirror {mirror['cal_fail']}")
    worst = max(abs(trial[4] - ideal_count(table, trial)) for trial in trials)
    case.check(worst <= 1.0, f"{label}: count {worst:.2f} from the table's ideal (at most 1)")
    return mirror


async def relock_step(case, bench, n, label):
    """Write N in lock and check that band and gain stay and the loop settles."""
    before = registers(bench)
    start = bench.now
    await bench.write(N_REG, n)
    await bench.cycles(int(2.2e-6 / CYCLE))
    visited = bench.visited_since(start)
    after = registers(bench)
    settle = bench.settle_time(start)
    case.check("BAND" not in visited and "TRIM" not in visited, f"{label}: states {visited}, no BAND or TRIM")
    case.check((after["band"], after["gain"]) == (before["band"], before["gain"]),
               f"{label}: codes {before['band']}/{before['gain']} became {after['band']}/{after['gain']}")
    case.check(bench.read("n") == n and bench.read("pump") == n,
               f"{label}: n {bench.read('n')} and pump {bench.read('pump')}, expected {n}")
    if case.check(settle is not None, f"{label}: phase error never held under 10 ps"):
        relock = (settle - start) * 1e6
        case.info[f"relock_us_{label}"] = round(relock, 3)
        case.check(relock < 1.0, f"{label}: relock {relock:.3f} us (at most 1)")
    case.check(bench.lock, f"{label}: lock flag not set 2.2 us after the step")


# =============================================================================
# Cases
# =============================================================================

async def case_cold_start(bench, table, cases):
    """One cold start at N = 19, judged by several cases."""
    startup, band, gain, pump, lock, cold = (Case(name, cases.label) for name in
                                              ("startup", "band_search", "gain_trim", "pump_code", "lock", "cold_lock"))
    await bench.reset()
    history = []
    for _ in range(72):
        await bench.cycles(1)
        history.append((dict(bench.codes), bench.state))

    first = history[0][0]
    startup.check((first["band"], first["gain"], first["pump"], first["n"]) == (9, 4, 19, 19),
                  f"preset codes {first['band']}/{first['gain']}/{first['pump']}/{first['n']}, expected 9/4/19/19")
    reset_rows = [codes for codes, state in history if state == "RESET"]
    ring_cycles = sum(codes["ring_rst"] for codes, _ in history)
    bias_cycles = sum(codes["bias_rst"] for codes, _ in history)
    startup.check(16 <= ring_cycles <= 19, f"ring_rst on for {ring_cycles} cycles after release (16 plus sync)")
    startup.check(64 <= bias_cycles <= 67, f"bias_rst on for {bias_cycles} cycles after release (64 plus sync)")
    startup.check(len(reset_rows) in (64, 65, 66), f"RESET lasted {len(reset_rows)} cycles")
    startup.check(all(c["force_on"] and not c["pump_en"] and c["en"] and c["div_rst"] for c in reset_rows),
                  "force on, pump off, ring enabled and divider held through RESET")
    startup.check(history[-1][1] == "BAND", f"state {history[-1][1]} after RESET, expected BAND")

    reached = await acquire(bench, CAL_LIMIT)
    band.check(reached, "ACQUIRE not reached")
    held = registers(bench)
    band.info["band"] = held["band"]
    gain.info["gain"] = held["gain"]
    trials = list(bench.trials)
    band_trials = [t for t in trials if t[2] == 0]
    gain_trials = [t for t in trials if t[2] != 0]
    check_mirror(band, bench, trials, 19, bench.table, "N = 19")
    band.check(all(t[3] == 19 for t in band_trials), "divider at N through BAND")
    band.check(len(band_trials) in (4, 5), f"{len(band_trials)} band trials")
    gain.check(all(t[3] == 12 for t in gain_trials), "divider at 12 through TRIM")
    gain.check([t[2] for t in gain_trials[:6]] == [1, -1] * 3, "plus then minus Vcal in each trim pair")
    gain.check(len(gain_trials) in (6, 8), f"{len(gain_trials)} trim trials")
    if band_trials and gain_trials:
        band_time = round((gain_trials[0][5] - band_trials[0][5]) / CYCLE)
        band.check(band_time == 144 * len(band_trials), f"BAND took {band_time} cycles to the first trim count")

    acquire_start = bench.now - 2 * CYCLE
    codes_at = []
    for _ in range(208):
        await bench.cycles(1)
        codes_at.append((dict(bench.codes), bench.state))
    acquiring = [codes for codes, state in codes_at if state == "ACQUIRE"]
    pump.check(len(acquiring) in (197, 198, 199), f"ACQUIRE lasted {len(acquiring) + 2} cycles")
    pump.check(all(c["pump"] == 19 for c, _ in codes_at), "pump code 19 through ACQUIRE")
    pump_on = next((k for k, (c, _) in enumerate(codes_at) if c["pump_en"]), None)
    pump.check(pump_on is not None and 14 <= pump_on <= 18, f"pump enabled {pump_on + 2} cycles into ACQUIRE")
    pump.check(all(c["pump_en"] != c["force_on"] for c, _ in codes_at), "force released with the pump")
    pump.check(all(not c["sel"] for c, _ in codes_at), "VIC on the filter from ACQUIRE on")

    locked = await bench.until(lambda: bench.lock, LOCK_LIMIT)
    lock.check(locked, "lock flag not set")
    if locked:
        await bench.cycles(int(HOLD / CYCLE))
    status = await bench.read_register(STATUS)
    lock.check(status & 0x01 and not status & 0x06 and (status >> 4) == 5, f"status {status:#04x} in lock")

    settle = bench.settle_time(acquire_start)
    end = bench.now
    if cold.check(settle is not None, "phase error never held under 10 ps"):
        start = bench.seconds(bench.release_ps)
        value = (settle - start) * 1e6
        cold.info["cold_lock_us"] = round(value, 3)
        cold.check(value < 10.0, f"cold lock {value:.3f} us (at most 10)")
        cold.check(end - settle >= HOLD, f"held for {(end - settle) * 1e6:.2f} us only")
    return [startup, band, gain, pump, lock, cold]


async def case_sweep(bench, table, cases, band_case, gain_case):
    """Calibration at every other N, judged against the mirror."""
    for n in range(12, 19):
        reached = await calibrate(bench, n)
        band_case.check(reached, f"N = {n}: ACQUIRE not reached")
        mirror = check_mirror(band_case, bench, list(bench.trials), n, bench.table, f"N = {n}")
        if mirror is not None:
            gain_case.check(not mirror["cal_fail"], f"N = {n}: cal_fail on the nominal table")


async def case_steps(bench, table, cases):
    case = Case("steps_19_18_17", cases.label)
    if case.check(await cold_lock(bench), "no lock at N = 19"):
        reach = registers(bench)["reach"]
        # One step by one from a fresh trim stays inside the held reach. A
        # second may leave it (architecture, section 5), and then BAND and
        # TRIM run again; the mirror of the rule says which is due.
        case.check(trim.keeps_band(reach, 18), f"mirror would recalibrate 19 to 18: reach {reach}")
        await relock_step(case, bench, 18, "19_18")
        if trim.keeps_band(registers(bench)["reach"], 17):
            await relock_step(case, bench, 17, "18_17")
        else:
            case.info["recalibrated_18_17"] = 1
            await recalibrate_step(case, bench, 17, "18_17")
    return [case]


async def recalibrate_step(case, bench, n, label):
    """Write N in lock where the held reach misses its target: BAND and TRIM run again, as the mirror picks, then lock."""
    start = bench.now
    await bench.write(N_REG, n)
    reached = await acquire(bench, CAL_LIMIT)
    visited = bench.visited_since(start)
    case.check(reached and "BAND" in visited and "TRIM" in visited, f"{label}: states {visited}, expected BAND and TRIM")
    check_mirror(case, bench, bench.trials_since(start), n, bench.table, label)
    case.check(await bench.until(lambda: bench.lock, LOCK_LIMIT), f"{label}: no lock at N = {n}")


async def case_recalibrate(bench, table, cases):
    case = Case("recalibrate", cases.label)
    if case.check(await cold_lock(bench), "no lock at N = 19"):
        reach = registers(bench)["reach"]
        case.check(not trim.keeps_band(reach, 12), f"mirror keeps the band for N = 12 with reach {reach}")
        start = bench.now
        await bench.write(N_REG, 12)
        reached = await acquire(bench, CAL_LIMIT)
        visited = bench.visited_since(start)
        case.check(reached and "BAND" in visited and "TRIM" in visited, f"states {visited} after 19 to 12")
        check_mirror(case, bench, bench.trials_since(start), 12, bench.table, "19 to 12")
        case.check(await bench.until(lambda: bench.lock, LOCK_LIMIT), "no lock at N = 12")
    return [case]


async def case_out_of_range(bench, table, cases):
    case = Case("n_out_of_range", cases.label)
    if case.check(await cold_lock(bench), "no lock at N = 19"):
        start = bench.now
        for value in (20, 11, 0, 0x33):
            await bench.write(N_REG, value)
            status = await bench.read_register(STATUS)
            n_read = await bench.read_register(N_REG)
            case.check(status & 0x08, f"N = {value:#04x}: error bit clear")
            case.check(n_read == 19 and bench.read("n") == 19, f"N = {value:#04x}: N became {n_read}")
        case.check(bench.visited_since(start) == ["LOCK"], f"states {bench.visited_since(start)} after refused writes")
        case.check(bench.lock, "lock lost on a refused N")
        await bench.write(N_REG, 18)
        status = await bench.read_register(STATUS)
        case.check(not status & 0x08, "error bit not cleared by a valid N")
        case.check(await bench.read_register(N_REG) == 18, "valid N after a refused one not taken")
    return [case]


async def case_registers(bench, table, cases):
    case = Case("registers", cases.label)
    await bench.reset()
    await bench.cycles(4)
    expected = {CONTROL: DEFAULT_CONTROL, N_REG: 19, BAND_REG: 9, GAIN_REG: 4, PUMP_REG: 19,
                TARGET: TARGET_RESET, WINDOW: 1}
    for address, value in expected.items():
        read = await bench.read_register(address)
        case.check(read == value, f"register {address} reset value {read:#04x}, expected {value:#04x}")

    await bench.write(CONTROL, 0)
    idle = await run_to(bench, "IDLE", 80)
    case.check(idle, f"state {bench.state} with start clear after RESET")
    writes = {BAND_REG: (0x3A, 10), GAIN_REG: (0xFD, 5), PUMP_REG: (0xF1, 17), TARGET: (0x5A, 0x5A),
              WINDOW: (0x03, 3), N_REG: (13, 13), CONTROL: (0xE4, 0x24)}
    for address, (value, back) in writes.items():
        await bench.write(address, value)
        read = await bench.read_register(address)
        case.check(read == back, f"register {address} wrote {value:#04x}, read {read:#04x}, expected {back:#04x}")
    await bench.cycles(2)
    case.check((bench.read("band"), bench.read("gain"), bench.read("pump"), bench.read("n")) == (10, 5, 17, 13),
               "outputs do not follow the registers in IDLE")
    await bench.write(STATUS, 0xFF)
    status = await bench.read_register(STATUS)
    case.check(status == 0x10, f"status {status:#04x} after a write, expected IDLE and no flags")
    return [case]


async def case_loss_of_lock(bench, table, cases):
    case = Case("loss_of_lock", cases.label)
    if case.check(await cold_lock(bench), "no lock at N = 19"):
        calibrated = registers(bench)["band"]
        start = bench.now
        await bench.write(BAND_REG, (calibrated + 4) % 16)
        lost = await bench.until(lambda: not bench.lock, int(2e-6 / CYCLE))
        case.check(lost, "lock flag stayed set with the band moved by four")
        await bench.cycles(1)
        status = await bench.read_register(STATUS)
        case.check(status & 0x02, f"status {status:#04x}: loss of lock not flagged")
        relocked = await acquire(bench, CAL_LIMIT + 600)
        case.check(relocked and "BAND" in bench.visited_since(start), "auto-relock did not recalibrate")
        case.check(registers(bench)["band"] == calibrated, f"band {registers(bench)['band']} after relock, was {calibrated}")
        case.check(await bench.until(lambda: bench.lock, LOCK_LIMIT), "no lock after auto-relock")
    return [case]


async def case_slow_slip(bench, table, cases):
    case = Case("slow_slip", cases.label)
    slipping, band = slip_table(table)
    case.info["preset_band"] = band
    writes = [(BAND_REG, band), (GAIN_REG, PRESET_GAIN), (PUMP_REG, 19), (CONTROL, START | PRESET)]
    await bench.reset(table=slipping, writes=writes)
    locked = await bench.until(lambda: bench.lock, int(3e-6 / CYCLE))
    case.check(locked, "window lock never set (windows must read 127)")
    if locked:
        lock_time = bench.now
        lost = await bench.until(lambda: not bench.lock, int(3e-6 / CYCLE))
        case.check(lost, "slow slip not caught within 3 us of lock")
        if lost:
            case.info["loss_after_us"] = round((bench.now - lock_time) * 1e6, 3)
        await bench.cycles(1)
        status = await bench.read_register(STATUS)
        case.check(status & 0x02, f"status {status:#04x}: loss of lock not flagged")
    return [case]


async def case_standby(bench, table, cases):
    case = Case("standby_relock", cases.label)
    if not case.check(await cold_lock(bench), "no lock at N = 19"):
        return [case]
    held = registers(bench)

    async def sleep_and_wake(new_n, expect_band, label):
        await bench.write(CONTROL, DEFAULT_CONTROL | STANDBY)
        asleep = []
        for _ in range(250):
            await bench.cycles(1)
            if bench.state == "STANDBY":
                asleep.append(dict(bench.codes))
        case.check(bench.state == "STANDBY", f"{label}: state {bench.state} in standby")
        codes = bench.codes
        case.check(not codes["en"] and not codes["pump_en"] and codes["force_on"],
                   f"{label}: en {codes['en']}, pump_en {codes['pump_en']}, force {codes['force_on']} in standby")
        case.check((codes["band"], codes["gain"]) == (held["band"], held["gain"]), f"{label}: codes lost in standby")

        # ring_rst low and div_rst high through standby, after the output flops
        settled = asleep[2:]
        case.check(len(settled) > 200 and not any(c["ring_rst"] for c in settled),
                   f"{label}: ring_rst high in {sum(c['ring_rst'] for c in settled)} of {len(settled)} standby cycles")
        case.check(all(c["div_rst"] for c in settled), f"{label}: divider released in standby")
        case.check(not any(c["bias_rst"] for c in settled),
                   f"{label}: bias_rst high in {sum(c['bias_rst'] for c in settled)} of {len(settled)} standby cycles")
        if new_n is not None:
            await bench.write(N_REG, new_n)
        start = bench.now
        await bench.write(CONTROL, DEFAULT_CONTROL)

        # wake: ring_rst rises with en and is held for the 16 wake cycles
        waking = []
        for _ in range(24):
            await bench.cycles(1)
            waking.append(dict(bench.codes))
        pulse = [c["ring_rst"] for c in waking]
        first = pulse.index(1) if 1 in pulse else None
        case.check(first is not None and waking[first]["en"],
                   f"{label}: ring_rst not set with en on waking")
        if first is not None:
            width = next((index for index, value in enumerate(pulse[first:]) if not value), len(pulse) - first)
            case.check(16 <= width <= 17 and all(c["en"] and c["div_rst"] for c in waking[first:first + width]),
                       f"{label}: ring_rst on for {width} cycles on waking (16), en and div_rst held with it")
            # bias_rst closes the VIC's gate-line bypass over the same cycles
            case.check([c["bias_rst"] for c in waking] == pulse,
                       f"{label}: bias_rst on waking {[c['bias_rst'] for c in waking]} against ring_rst {pulse}")
        case.check(not waking[-1]["ring_rst"] and not waking[-1]["bias_rst"],
                   f"{label}: ring_rst or bias_rst still high 24 cycles after waking")
        if expect_band:
            reached = await run_to(bench, "ACQUIRE", CAL_LIMIT + 100)
            case.check(reached and "BAND" in bench.visited_since(start), f"{label}: woke without recalibration")
        else:
            reached = await run_to(bench, "ACQUIRE", 100)
            visited = bench.visited_since(start)
            case.check(reached and "BAND" not in visited, f"{label}: states {visited}, expected ACQUIRE")
        locked = await bench.until(lambda: bench.lock, LOCK_LIMIT)
        case.check(locked, f"{label}: no lock after waking")
        if locked:
            await bench.cycles(int(HOLD / CYCLE))
            settle = bench.settle_time(start)
            if case.check(settle is not None, f"{label}: phase error never held under 10 ps"):
                case.info[f"wake_us_{label}"] = round((settle - start) * 1e6, 3)

    await sleep_and_wake(None, False, "same_n")
    await sleep_and_wake(18, False, "n18")
    await sleep_and_wake(12, True, "n12")
    return [case]


async def case_q_enable(bench, table, cases):
    case = Case("q_enable", cases.label)

    async def levels(count):
        """en and en_q after each of count reference cycles."""
        seen = []
        for _ in range(count):
            await bench.cycles(1)
            seen.append((bench.read("en"), bench.read("en_q")))
        return seen

    def apart(seen):
        return sum(1 for en, en_q in seen if en != en_q)

    # out of reset into the band search
    await bench.reset()
    seen = await levels(80)
    case.check(all(pair == (1, 1) for pair in seen),
               f"en or en_q low in {sum(1 for pair in seen if pair != (1, 1))} of 80 cycles from reset")
    case.check(bench.state == "BAND" and not bench.read("ring_rst"), f"state {bench.state}, ring_rst {bench.read('ring_rst')} 80 cycles after reset")
    locked = await acquire(bench, CAL_LIMIT) and await bench.until(lambda: bench.lock, LOCK_LIMIT)
    if not case.check(locked, "no lock at N = 19"):
        return [case]

    # Q off and on again while locked
    await bench.write(CONTROL, DEFAULT_CONTROL & ~Q_EN)
    seen = await levels(16)
    case.check(all(pair == (1, 0) for pair in seen), f"en, en_q {sorted(set(seen))} with q_en clear, expected (1, 0)")
    control = await bench.read_register(CONTROL)
    case.check(control == DEFAULT_CONTROL & ~Q_EN, f"control read {control:#04x} with q_en clear")
    await bench.write(CONTROL, DEFAULT_CONTROL)
    seen = await levels(16)
    case.check(all(pair == (1, 1) for pair in seen), f"en, en_q {sorted(set(seen))} with q_en set again")
    case.check(bench.state == "LOCK" and bench.lock, f"state {bench.state}, lock {bench.lock} after q_en toggled")

    # standby turns off both buffers on one edge
    await bench.write(CONTROL, DEFAULT_CONTROL | STANDBY)
    seen = await levels(40)
    case.check(bench.state == "STANDBY" and seen[-1] == (0, 0), f"state {bench.state}, en, en_q {seen[-1]} in standby")
    case.check(apart(seen) == 0, f"en and en_q apart in {apart(seen)} cycles on entering standby")

    # q_en clear through standby, then set with the wake in one write
    await bench.write(CONTROL, (DEFAULT_CONTROL & ~Q_EN) | STANDBY)
    seen = await levels(8)
    case.check(all(pair == (0, 0) for pair in seen), f"en, en_q {sorted(set(seen))} in standby with q_en clear")
    await bench.write(CONTROL, DEFAULT_CONTROL)
    seen = await levels(24)
    case.check(seen[0] == (0, 0) and seen[-1] == (1, 1), f"en, en_q {seen[0]} then {seen[-1]} on waking")
    case.check(apart(seen) == 0, f"en and en_q apart in {apart(seen)} cycles on waking")
    return [case]


async def case_end(bench, table, cases, name, shaped, n, expect, need_lock=False):
    case = Case(name, cases.label)
    reached = await calibrate(bench, n, table=shaped)
    case.check(reached, "ACQUIRE not reached")
    mirror = check_mirror(case, bench, list(bench.trials), n, shaped, f"N = {n}")
    held = registers(bench)
    for key, value in expect.items():
        case.check(held[key] == value, f"{key} {held[key]}, expected {value}")
    case.info.update({"band": held["band"], "gain": held["gain"]})
    if need_lock:
        case.check(await bench.until(lambda: bench.lock, LOCK_LIMIT), "no lock")
    return [case], mirror


async def case_ends(bench, table, cases):
    results = []
    fast = reshaped(table, freq_scale=3.02e9 / table.freq(0, PRESET_GAIN, 0.0), note="band 0 at 3.02 GHz")
    slow = reshaped(table, freq_scale=4.74e9 / table.freq(15, PRESET_GAIN, 0.0), note="band 15 at 4.74 GHz")
    low = min(span(table, band, 0) for band in range(16))
    high = max(span(table, band, 7) for band in range(16))
    steep = reshaped(table, gain_scale=1.15 * target_span() / low, note="code 0 above target")
    shallow = reshaped(table, gain_scale=0.87 * target_span() / high, note="code 7 below target")
    top = max(table.freq(15, gain, table.vcal) for gain in range(8))
    short = reshaped(table, freq_scale=4.3e9 / top, note="band 15 tops out at 4.3 GHz")

    found, _ = await case_end(bench, table, cases, "band_end_low", fast, 12, {"band": 0, "cal_fail": False})
    results += found
    found, _ = await case_end(bench, table, cases, "band_end_high", slow, 19, {"band": 15, "cal_fail": False},
                              need_lock=True)
    results += found
    found, _ = await case_end(bench, table, cases, "gain_end_low", steep, 19, {"gain": 0})
    results += found
    found, _ = await case_end(bench, table, cases, "gain_end_high", shallow, 19, {"gain": 7})
    results += found

    found, mirror = await case_end(bench, table, cases, "failed_calibration", short, 19,
                                   {"band": 15, "cal_fail": True})
    status = await bench.read_register(STATUS)
    found[0].check(status & 0x04, f"status {status:#04x}: cal_fail not flagged")
    results += found
    return results


async def case_acquire_start(bench, table, cases):
    """ACQUIRE from a cold calibration at N = 19 with each first divided period."""
    case = Case("acquire_start", cases.label)
    latency = table.loop["latency_s"]
    expected = {kind: count(19) for kind, count in FIRST_PERIODS.items()}
    for kind in FIRST_PERIODS:
        await bench.reset(table=table)
        if not case.check(await run_to(bench, "ACQUIRE", CAL_LIMIT), f"{kind}: ACQUIRE not reached"):
            continue

        # armed after calibration, so only the release of ACQUIRE takes it
        bench.model.first_period = kind
        start = max(when for when, state in bench.states if STATES[state] == "ACQUIRE")
        locked = await bench.until(lambda: bench.lock, LOCK_LIMIT)
        case.check(locked, f"{kind}: lock flag not set")
        if locked:
            await bench.cycles(int(HOLD / CYCLE))

        # first count in ring cycles, at the frequency held by force until the pump starts
        releases = [(when, frequency) for when, frequency in bench.releases if when > start]
        edges = [edge for edge in bench.edges if releases and edge > releases[0][0]]
        if case.check(releases and edges, f"{kind}: no divider release or divided edge in ACQUIRE"):
            release, frequency = releases[0]
            first = (edges[0] - release - latency) * frequency
            case.info[f"first_count_{kind}"] = round(first, 2)
            case.check(abs(first - expected[kind]) < 0.1,
                       f"{kind}: first count {first:.2f} ring cycles, expected {expected[kind]}")

        settle = bench.settle_time(start)
        if case.check(settle is not None and bench.now - settle >= HOLD,
                      f"{kind}: phase error not held under 10 ps for {HOLD * 1e6:.0f} us"):
            case.info[f"acquire_settle_{kind}_ns"] = round((settle - start) * 1e9, 1)
    return [case]


# =============================================================================
# Runner
# =============================================================================

class Cases:
    def __init__(self, label):
        self.label = label


SEQUENCE = ("cold_start", "registers", "n_out_of_range", "steps", "recalibrate", "loss_of_lock",
            "slow_slip", "standby", "q_enable", "ends", "acquire_start")


@cocotb.test()
async def logic_cases(dut):
    path = os.environ["LOGIC_TABLE"]
    results = Path(os.environ["LOGIC_RESULTS"])
    only = set(filter(None, os.environ.get("LOGIC_ONLY", "").split(",")))
    table = OscillatorTable.load(path)
    cases = Cases(Path(path).stem)
    bench = Bench(dut, table)

    async def cold_and_sweep(bench, table, cases):
        found = await case_cold_start(bench, table, cases)
        if os.environ.get("LOGIC_SWEEP", "1") != "0":
            await case_sweep(bench, table, cases, found[1], found[2])
        return found

    runners = {
        "cold_start": cold_and_sweep, "registers": case_registers, "n_out_of_range": case_out_of_range,
        "steps": case_steps, "recalibrate": case_recalibrate, "loss_of_lock": case_loss_of_lock,
        "slow_slip": case_slow_slip, "standby": case_standby, "q_enable": case_q_enable,
        "ends": case_ends, "acquire_start": case_acquire_start,
    }

    # the first-period starts run on the table that the runner names for them
    starts = os.environ.get("LOGIC_ACQUIRE", "0") == "1"
    failures = 0
    for key in SEQUENCE:
        if only and key not in only:
            continue
        if key == "acquire_start" and not (starts or key in only):
            continue
        try:
            found = await runners[key](bench, table, cases)
        except Exception:
            crashed = Case(key, cases.label)
            crashed.check(False, "bench error: " + traceback.format_exc(limit=3).strip().splitlines()[-1])
            dut._log.error(traceback.format_exc())
            found = [crashed]
        with results.open("a") as handle:
            for case in found:
                handle.write(json.dumps(case.record()) + "\n")
                failures += case.failures
                dut._log.info(f"{case.name}: {'pass' if not case.failures else 'FAIL'} {case.info}")
    with results.open("a") as handle:
        handle.write(json.dumps({"done": True}) + "\n")
    assert failures == 0, f"{failures} failed checks"
