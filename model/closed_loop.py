# =============================================================================
# closed_loop.py    transistor check and behavioural loop runs
# =============================================================================

import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import measure, spice, start
from model.fit import corner_scales

F_REF = 250e6
PERIOD = 1 / F_REF
PHASE_STEP = 100e-12
REF_BUFFER_DELAY = 15e-12

# -----------------------------------------------------------------------------
# Check timing, in reference cycles
# -----------------------------------------------------------------------------
# The free run holds the pump off and measures the ring and the divider in
# the whole transistor deck. The check then starts in lock: its first
# divided edge meets a reference edge, the pump starts half a cycle later,
# three cycles show the error and drift before the step, and eleven follow it.
FREE_RING_START = 1.2e-9
FREE_RELEASE    = 3.0e-9
FREE_STOP       = 14e-9
FREE_FROM       = 4e-9
CHECK_BEFORE    = 3
CHECK_AFTER     = 11
LOCK_ERROR_MAX  = 10e-12
LOCK_DRIFT_MAX  = 2e-12

# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------
# About 30 cycles recover from the step, and the filter zero's tail then takes
# about 90 at tt and scales with R C1 (settle_cycles). Lock is judged over the
# last 40, and the settling shown by the error's move over the last quarter.
PRESET_CYCLES   = 8
RECOVER_CYCLES  = 30
TAIL_CYCLES     = 90
SETTLE_CYCLES   = 120
LOCK_CYCLES     = 40
SETTLE_STEP     = 4e-12

# Step windows of the loop decks (benches/step_window.va): from WINDOW_LEAD
# before to WINDOW_TRAIL after each rising reference edge, from
# WINDOW_LEAD_FALL before to WINDOW_TRAIL_FALL after each falling one, and for
# WINDOW_TRAIL after the pump's turn-on and the counter's release, the step is
# at most WINDOW_STEP times the run's step scale.
WINDOW_STEP       = 2e-12
WINDOW_LEAD       = 150e-12
WINDOW_LEAD_FALL  = 30e-12
WINDOW_TRAIL      = 400e-12
WINDOW_TRAIL_FALL = 200e-12
WINDOW_SHARE      = F_REF * (WINDOW_LEAD + WINDOW_TRAIL + WINDOW_LEAD_FALL + WINDOW_TRAIL_FALL)

# cells/loop_filter.sp: C1, and C2 with half of each side's 0.2 pF
FILTER_R  = 4.7e3
FILTER_C1 = 24e-12
FILTER_C2 = 1.1e-12


def reference_edges(t, waves, vdd, name):
    return measure.crossings(t, waves[name], vdd / 2, "rise")


def edges(waves, vdd, prefix="xip."):
    t = waves["time"]
    ref = measure.crossings(t, waves[f"v({prefix}ref_sq)"], vdd / 2, "rise")
    div = measure.crossings(t, waves[f"v({prefix}div)"], vdd / 2, "rise")
    return ref, div


def behavioural_edges(waves, vdd, latency):
    """Reference and divided edges of a behavioural loop run, the divided ones
    taken off the time grid from the oscillator's own crossings."""
    ref, div = edges(waves, vdd, prefix="")
    return ref, measure.divided_edges(waves["time"], waves["v(outp)"] - waves["v(outn)"], div, latency)


# A loop deck's largest step is its own times step_scale. These decks have
# stopped with a time step too small at one event (at ff the counter's release
# and the pump's first pulses, once at tt in the settling run) at some steps
# and not at others a few tenths of a ps away (doc/notes/loop.md, sections 8
# to 11), so a run that stops that way is run again at each smaller scale in
# turn; the scale that ran is printed with the figures. A run that stops at
# every scale fails (tests/test_retries.py).
STEP_SCALES = (1.0, 0.8)
STEP_SCALE_USED = {}

# The operating point of a loop deck starts with ngspice's direct Newton
# solve. Where that diverges (the kit's model has no voltage limiting), the
# NaN it leaves spoils the gmin and source stepping that follow, so a deck
# whose operating point fails is run once more with noopiter, which begins
# with gmin stepping (doc/notes/loop.md, section 12). The start that gave the
# operating point is printed with the figures (0 direct, 1 gmin stepping, 2
# gmin stepping in 200 steps in place of ngspice's 10, which solved the
# counter decks where the others did not, doc/notes/divider.md, section 21).
OP_STARTS = ("direct", "gmin", "gentle_gmin", "shunt")

# The last start shunts every node with 300 MOhm in place of the deck's
# 1 GOhm. At ff the free run with the retimed counter found no operating
# point from the other starts (CI run of 2026-12-22), and copies of it solved
# so (doc/notes/loop.md, section 16.2). It is another circuit, not only
# another start: a check on it no longer matches a free run on 1 GOhm, so
# the checks keep the free run's shunts (same_circuit_starts, section 16.4).
SHUNT_LINES = (".options rshunt=1e9", ".options rshunt=3e8")
OP_START_USED = {}
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated|op simulation\(s\) aborted",
                       re.IGNORECASE)
RUN_STOPPED = re.compile(r"timestep too small; time =", re.IGNORECASE)


def with_start(deck_text, start):
    """The deck text for an operating-point start of OP_STARTS."""
    if start == "direct":
        return deck_text
    if start == "shunt":
        if SHUNT_LINES[0] not in deck_text:
            raise spice.SimulationError(f"the deck has no '{SHUNT_LINES[0]}' line to change")
        deck_text = deck_text.replace(*SHUNT_LINES)
    line = ".options noopiter\n" + (".options gminsteps=200\n" if start == "gentle_gmin" else "")
    return deck_text.replace("\n.end\n", "\n" + line + ".end\n") if "\n.end\n" in deck_text else deck_text + "\n" + line


def same_circuit_starts(used):
    """The starts of OP_STARTS whose shunts are those of the start at index used.

    The shunt start changes the circuit, not only its start: the transistor
    check at tt from the shunt start drifted by -7.13 ps a cycle against a free
    run from the direct start, and by +0.19 ps from the direct start (copies
    of the CI run of a05afb5's check deck, doc/notes/loop.md, section 16.4).
    So the checks take the starts on the free run's shunts.
    """
    if not 0 <= used < len(OP_STARTS):
        raise spice.SimulationError(f"no start of the loop deck has index {used}")
    shunted = OP_STARTS[used] == "shunt"
    return tuple(kind for kind in OP_STARTS if (kind == "shunt") == shunted)


def run_wrdata(name, deck_text, data, params, solved=None, starts=OP_STARTS):
    """params is a dict, or a function of the step scale where a parameter depends on the step.

    solved holds the nodes of the loop deck's solved start (loop_start); the
    run then starts from them and prints its own start. starts are the starts
    of OP_STARTS that it may take, in turn; the first and the last of them run
    once more on the sparse solver where their operating point fails on KLU
    (the check at tt solved so from the direct start, doc/notes/loop.md,
    section 16.4).
    """
    if solved is not None:
        deck_text = with_solved(deck_text, solved)
    retried = (starts[0], starts[-1])
    starts = list(starts)
    last = None
    for scale in STEP_SCALES:
        values = params(scale) if callable(params) else params
        for kind in list(starts):
            tag = (name if scale == 1.0 else f"{name}_step{scale:g}") + ("" if kind == "direct" else f"_{kind}")
            try:
                log = spice.run(tag, with_start(deck_text, kind), params=values | {"step_scale": f"{scale:g}"},
                                sparse_retry=kind in retried)
            except spice.SimulationError as error:
                last = error
                if OP_FAILED.search(str(error)) and kind != starts[-1]:
                    continue
                if RUN_STOPPED.search(str(error)):
                    # the operating point passed with this start; keep it at the next scale
                    starts = [kind]
                    break
                raise
            STEP_SCALE_USED[name] = scale
            OP_START_USED[name] = OP_STARTS.index(kind)
            if solved is not None:
                print(f"{tag}: from the solved loop start, start {OP_STARTS.index(kind)} ({kind}), "
                      f"step scale {scale:g}", flush=True)
                start.printed(tag, log, START_NODES)
            return measure.read_wrdata(spice.run_folder(tag) / data), log
    raise last


# -----------------------------------------------------------------------------
# Solved start of the loop deck
# -----------------------------------------------------------------------------
# Every run of the loop deck starts from a nodeset of every node under xip,
# taken from the same deck's operating point at the free run's parameters,
# solved first in the same bench run (doc/notes/loop.md, section 16). The
# nodes that the deck's .ic lines hold get no nodeset, so the preset filter
# and the clear detector stand as the deck sets them.
LOOP_PATHS = {"xip.": "xip."}
START_NODES = ("xip.vbn", "xip.div_clk", "xip.xcnt.q0", "xip.xcnt.q1", "xip.xcnt.q2", "xip.xcnt.q3",
               "xip.xcnt.qb4", "xip.xcnt.q6", "xip.xcnt.rst_int", "xip.lfp", "xip.lfn")
IC_NODE = re.compile(r"v\(([^)\s]+)\)", re.IGNORECASE)


def ic_nodes(deck_text):
    return {node.lower() for line in deck_text.splitlines() if line.lower().startswith(".ic ")
            for node in IC_NODE.findall(line)}


def with_solved(deck_text, solved):
    """The loop deck with a nodeset for every solved node that its .ic lines leave free."""
    held = ic_nodes(deck_text)
    if not held:
        raise spice.SimulationError("the loop deck has no .ic lines for its filter and detector")
    return start.with_nodesets(deck_text, {node: value for node, value in solved.items() if node not in held})


def loop_start(deck_text, params, name="loop_start"):
    """Nodes under xip of the loop deck's operating point at params, from the first start of OP_STARTS that solves.

    Every start runs side by side, and they are judged in the order of
    OP_STARTS, as if run one after another: the first that solves is taken,
    a failure other than the operating point's raises, and the runs after the
    one that decides are stopped. At ff every start fails, and one after
    another they held up the bench's later runs (doc/notes/loop.md, sections
    16.2 and 16.3).
    """
    # An operating point ignores .ic, so the copy takes them as nodesets, to
    # leave the detector's bistable latches clear as in the runs.
    body = re.sub(r"^\.ic ", ".nodeset ", start.op_only(deck_text), flags=re.MULTILINE | re.IGNORECASE)
    stop = threading.Event()

    def one(kind):
        tag = name if kind == "direct" else f"{name}_{kind}"
        # no start on the sparse solver: where none solves, the runs take their own starts
        return spice.run(tag, with_start(body, kind), params=params, stop=stop, sparse_retry=False)

    with ThreadPoolExecutor(max_workers=len(OP_STARTS)) as pool:
        futures = [pool.submit(one, kind) for kind in OP_STARTS]
        try:
            last = None
            for index, (kind, future) in enumerate(zip(OP_STARTS, futures)):
                try:
                    log = future.result()
                except spice.SimulationError as error:
                    last = error
                    if OP_FAILED.search(str(error)):
                        continue
                    raise
                OP_START_USED[name] = index
                print(f"{name}: operating point from start {index} ({kind})", flush=True)
                start.printed(name, log, START_NODES)
                solved = start.mapped(start.solution(log), LOOP_PATHS)
                if not solved:
                    raise spice.SimulationError(f"{name}: the solved deck has no node under xip")
                return solved
            raise last
        finally:
            stop.set()


# =============================================================================
# Transistor check
# =============================================================================

def code_params(n, band, gain, vd0):
    return {"nval": n, "band": band, "gain": gain, "vd0": f"{vd0:.6f}"} | window_params()


def free_run(deck_text, n, band, gain, vd0, vdd):
    """Pump off: ring frequency, first divided edge and divider latency in the whole deck, from the
    deck's own solved start at these parameters, which the checks then start from too."""
    params = code_params(n, band, gain, vd0) | {
        "t_ring": f"{FREE_RING_START * 1e9:.4f}n", "t_release": f"{FREE_RELEASE * 1e9:.4f}n",
        "t_pump": "1", "t_switch": "1", "t_stop": f"{FREE_STOP * 1e9:.4f}n"}
    # Where no start solves the copy, the runs take their own starts, as the
    # printed lines say; at ff the copy failed its direct and gmin starts in a
    # CI run of 2026-12-22 (doc/notes/loop.md, section 16).
    try:
        solved = loop_start(deck_text, params)
    except spice.SimulationError as error:
        if not OP_FAILED.search(str(error)):
            raise
        print(f"loop_start: no start solved ({error}); the loop runs take their own starts", flush=True)
        OP_START_USED["loop_start"] = len(OP_STARTS)
        solved = None
    waves, _ = run_wrdata("check_free", deck_text, "loop.data", params, solved)
    t = waves["time"]
    ring = measure.crossings(t, waves["v(xip.ring_p1)"] - waves["v(xip.ring_n1)"], 0.0, "rise")
    ref, div = edges(waves, vdd)
    div = div[div > FREE_RELEASE]
    if div.size < 2:
        raise spice.SimulationError(f"the free run gave {div.size} divided edges after the counter's release")
    frequency = measure.frequency(t, waves["v(xip.ring_p1)"] - waves["v(xip.ring_n1)"], 0.0, FREE_FROM, t[-1])
    periods = [int(np.count_nonzero((ring > a) & (ring <= b))) for a, b in zip(div, div[1:])]
    if any(count != n for count in periods):
        raise spice.SimulationError(f"the free run divided by {periods}, not {n}")
    latency = float(np.median([edge - ring[ring < edge][-1] for edge in div]))
    return {"frequency": frequency, "first_div": float(div[0]), "ref": ref, "latency": latency, "solved": solved}


def check_timing(free, target, n):
    """Move the reference so that one of its edges meets a divided edge of the check.

    The ring starts and the counter is released exactly as in the free run, so
    the ring's start-up is the same in both. Only the corrected Vd differs,
    and the time from ring start to the first divided edge scales with the
    ring period, which that Vd brings to target.
    """
    first_div = FREE_RING_START + (free["first_div"] - FREE_RING_START) * free["frequency"] / target
    ref = free["ref"]
    later = ref[ref > first_div - PERIOD]
    if later.size == 0:
        raise spice.SimulationError("no reference edge of the free run lies near its first divided edge")
    shift = first_div - later[0]
    return {"t_ref0": shift, "first_edge": first_div}


def check_run(deck_text, n, band, gain, vd, timing, solved, name="check"):
    """Transistor check from the free run's solved start: in lock, CHECK_BEFORE cycles, the step, CHECK_AFTER cycles."""
    first = timing["first_edge"]
    step_edge = first + (CHECK_BEFORE + 1) * PERIOD
    params = code_params(n, band, gain, vd) | {
        "t_ring": f"{FREE_RING_START * 1e9:.4f}n", "t_release": f"{FREE_RELEASE * 1e9:.4f}n",
        "t_ref0": f"{timing['t_ref0'] * 1e12:.2f}p",
        "t_pump": f"{(first + PERIOD / 2) * 1e9:.5f}n",
        "t_step": f"{PHASE_STEP * 1e12:.1f}p",
        # in the low phase before the step's edge, where the reference is flat
        "t_switch": f"{(step_edge - PERIOD / 4) * 1e9:.5f}n",
        "t_stop": f"{(step_edge + (CHECK_AFTER + 0.5) * PERIOD) * 1e9:.5f}n"}
    if "check_free" not in OP_START_USED:
        raise spice.SimulationError(f"{name}: the free run's start is not known")
    waves, log = run_wrdata(name, deck_text, "loop.data", params, solved,
                            starts=same_circuit_starts(OP_START_USED["check_free"]))
    return waves, log, step_edge


def check_offset(waves, vdd, timing):
    """First divided edge of the check after the counter's release, less the planned one."""
    _, div = edges(waves, vdd)
    div = div[div > FREE_RELEASE]
    if div.size == 0:
        raise spice.SimulationError("the check gave no divided edge after the counter's release")
    return float(div[0] - timing["first_edge"])


def retimed(timing, offset):
    return {"t_ref0": timing["t_ref0"] + offset, "first_edge": timing["first_edge"] + offset}


def check_figures(waves, vdd, n, step_edge):
    """Errors before and after the step, count, sign of the correction and power."""
    t = waves["time"]
    ref, div = edges(waves, vdd)
    ring = measure.crossings(t, waves["v(xip.ring_p1)"] - waves["v(xip.ring_n1)"], 0.0, "rise")
    first = step_edge - (CHECK_BEFORE + 0.5) * PERIOD
    ref = ref[(ref > first) & (ref < t[-1] - PERIOD / 4)]
    div = div[(div > first - PERIOD / 2)]
    errors = measure.phase_errors(ref, div, PERIOD)
    if errors.size < CHECK_BEFORE + CHECK_AFTER:
        raise spice.SimulationError(f"the check gave {errors.size} cycles, fewer than {CHECK_BEFORE + CHECK_AFTER}")
    before = errors[:CHECK_BEFORE]
    after = errors[CHECK_BEFORE:]
    drift = (before[-1] - before[0]) / (CHECK_BEFORE - 1)

    div_used = div[div < ref[-1] + PERIOD / 2]
    counts = [int(np.count_nonzero((ring > a) & (ring <= b))) for a, b in zip(div_used, div_used[1:])]

    # Over the cycle of the step the pump's net charge into the filter must
    # have the sign of that cycle's error (late divided edge: up). Vd alone
    # still relaxes through R into C1, so the charge on C1 and C2 is summed.
    _, cscale = corner_scales()
    vd = waves["v(xip.lfp)"] - waves["v(xip.lfn)"]
    charge = cscale * (FILTER_C1 * (waves["v(xip.xlf.zero)"] - waves["v(xip.lfn)"]) + FILTER_C2 * vd)
    q0, q1 = (np.interp(edge - 0.3e-9, t, charge) for edge in (step_edge, step_edge + PERIOD))
    in_lock = (first, step_edge - 0.5e-9)
    return {
        "check_error_before_ps": measure.worst(before) * 1e12,
        "check_drift_ps": drift * 1e12,
        "check_miscounts": sum(count != n for count in counts),
        "check_periods": len(counts),
        "correction_sign": 1.0 if np.sign(q1 - q0) == np.sign(after[0]) else -1.0,
        "check_step_error_ps": after[0] * 1e12,
        "check_step_charge_fc": (q1 - q0) * 1e15,
        "check_end_error_ps": after[-1] * 1e12,
        "power_mw": measure.average_power(t, waves["i(vip)"], vdd, *in_lock) * 1e3,
        "f_lock_ghz": measure.differential_frequency(t, waves["v(xip.ring_p1)"], waves["v(xip.ring_n1)"], *in_lock) / 1e9,
    }, errors


def judge_lock(figures):
    """The check must start in lock, or nothing after its step means anything."""
    if abs(figures["check_error_before_ps"]) > LOCK_ERROR_MAX * 1e12 or abs(figures["check_drift_ps"]) > LOCK_DRIFT_MAX * 1e12:
        raise spice.SimulationError(
            f"the transistor check was not in lock before its step: error {figures['check_error_before_ps']:.1f} ps, "
            f"drift {figures['check_drift_ps']:+.2f} ps a cycle (bounds {LOCK_ERROR_MAX * 1e12:g} ps, "
            f"{LOCK_DRIFT_MAX * 1e12:g} ps a cycle)")
    if figures["check_miscounts"]:
        raise spice.SimulationError(f"the transistor check miscounted {figures['check_miscounts']} divided periods")
    if figures["correction_sign"] < 0:
        raise spice.SimulationError("the transistor check corrected the step with the wrong sign")


# =============================================================================
# Behavioural loop
# =============================================================================

def window_params():
    return {"win_h": f"{WINDOW_STEP * 1e12:g}p", "win_lead": f"{WINDOW_LEAD * 1e12:g}p",
            "win_lead_f": f"{WINDOW_LEAD_FALL * 1e12:g}p", "win_trail": f"{WINDOW_TRAIL * 1e12:g}p",
            "win_trail_f": f"{WINDOW_TRAIL_FALL * 1e12:g}p"}


def mean_square_step(scale=1.0):
    """Time average of the squared step of loop_settle.sp: SETTLE_STEP outside
    the windows and WINDOW_STEP inside them, both times scale."""
    return ((1 - WINDOW_SHARE) * SETTLE_STEP ** 2 + WINDOW_SHARE * WINDOW_STEP ** 2) * scale ** 2


def behavioural_params(n, fit, vd0, t_first, pump_at, step_at, stop, scale=1.0):
    """Parameters of loop_settle.sp at a step scale. Trapezoidal steps of h slow
    an undamped oscillator by (2 pi f h)^2 / 12, so the model is set faster by
    that much at the time average of h^2."""
    slow = (2 * np.pi * fit["f0"]) ** 2 * mean_square_step(scale) / 12
    return window_params() | {"nval": n, "f0": f"{fit['f0'] * (1 + slow):.7e}", "kvco": f"{fit['kvco'] * (1 + slow):.7e}",
            "pole_hz": f"{fit['pole_hz']:.5e}", "cin": f"{fit.get('cin', 0.0):.4e}", "vd0": f"{vd0:.6f}",
            "latency": f"{fit['latency'] * 1e12:.2f}p", "t_first": f"{(t_first - REF_BUFFER_DELAY) * 1e12:.2f}p",
            "t_step": f"{PHASE_STEP * 1e12:.1f}p",
            "t_switch": f"{step_at * 1e9:.5f}n", "t_pump": f"{pump_at * 1e9:.5f}n", "t_stop": f"{stop * 1e9:.4f}n"}


def first_divided_edge(fit):
    """The behavioural divider's first edge follows the oscillator's first rising crossing, three quarters of a cycle after t = 0."""
    return 0.75 / fit["f0"] + fit["latency"]


def settle_cycles(rscale, cscale):
    """Cycles after the step: the recovery and the zero's tail at this corner's
    R C1, rounded up to a multiple of 8 and never fewer than SETTLE_CYCLES."""
    if not (rscale > 0 and cscale > 0):
        raise ValueError("rscale and cscale must be positive")
    cycles = RECOVER_CYCLES + TAIL_CYCLES * rscale * cscale
    return max(SETTLE_CYCLES, 8 * int(np.ceil(cycles / 8 - 1e-9)))


def settle_run(deck_text, n, fit, vd0, cycles):
    """cycles reference cycles from the measured frequency: pump off for PRESET_CYCLES, then the step."""
    first = first_divided_edge(fit)
    # pump on and step in the low phase a quarter period before a rising
    # edge, where the reference is flat before and after its 100 ps jump; at
    # half a period the jump fell on the falling edge and made an extra edge
    switch = first + (PRESET_CYCLES - 0.25) * PERIOD
    stop = first + (cycles + PRESET_CYCLES) * PERIOD
    waves, _ = run_wrdata("settle", deck_text, "settle.data",
                          lambda scale: behavioural_params(n, fit, vd0, first, switch, switch, stop, scale))
    return waves


def settle_figures(waves, vdd, n, fit):
    t = waves["time"]
    ref, div = behavioural_edges(waves, vdd, fit["latency"])
    ref = ref[ref > ref[PRESET_CYCLES] - PERIOD / 2]
    div = div[div > ref[0] - PERIOD / 2]
    ref = ref[ref < div[-1] + PERIOD / 2]
    errors = measure.phase_errors(ref, div, PERIOD)
    stop = t[-1]
    settled = stop - LOCK_CYCLES * PERIOD
    return {
        "lock_error_ps": measure.lock_error(errors, LOCK_CYCLES) * 1e12,
        "settle_move_ps": measure.settle_move(errors, errors.size // 4) * 1e12,
        "settle_cycles": errors.size,
        # from the control ripple through the oscillator model's own pole and
        # gain: the output's own spectrum carries the trapezoidal rule's
        # frequency error, which changes with the step at each step window
        # (doc/notes/loop.md, section 13)
        "spur_dbc": measure.fm_sideband_dbc(t, waves["v(lfp)"] - waves["v(lfn)"], fit["kvco"], fit["pole_hz"],
                                            F_REF, settled, stop),
        "settle_step_error_ps": errors[0] * 1e12,
        "settle_peak_error_ps": measure.worst(errors[1:]) * 1e12,
    }, errors


# =============================================================================
# Comparison run
# =============================================================================
# The behavioural loop of the comparison (benches/loop_compare.sp) carries an
# XSPICE detector and must start in the check's state. Its oscillator's
# start-up hold, the trapezoidal rule and the reference buffer each move its
# phase or frequency by more than the check's bounds, so a free run with the
# pump off measures both first and the compare run is set from it.
COMPARE_BEFORE_MAX = 2e-12
COMPARE_DRIFT_MAX  = 0.5e-12
NEVER              = 1e-6


# The pfd bench prints the reset pulse and the output edges; these measures
# add the input edges of the same cycle, so that the delay from an input at
# vdd/2 to its output at vdd/2 can be read.
DETECTOR_MEASURES = """
.meas tran ref_rise when v(ref)={vdd/2} rise=1 td=4.5n
.meas tran diva_rise when v(diva)={vdd/2} rise=1 td=4.5n
"""


def detector_timing(deck_text):
    """Delay from input edge to pump drive and reset pulse of the transistor detector, from the pfd bench."""
    if "\n.end\n" not in deck_text:
        raise spice.SimulationError("the pfd deck has no .end line")
    log = spice.run("pfd", deck_text.replace("\n.end\n", DETECTOR_MEASURES + ".end\n"))
    failed = spice.failed_measures(log)
    if failed:
        raise spice.SimulationError(f"pfd: measure {', '.join(failed)} failed")
    found = spice.values(log)
    missing = [name for name in ("up_rise", "dn_rise", "ref_rise", "diva_rise", "reset_ps") if name not in found]
    if missing:
        raise spice.SimulationError(f"pfd: the log has no {', '.join(missing)}")
    up = found["up_rise"] - found["ref_rise"]
    down = found["dn_rise"] - found["diva_rise"]
    if not (0 < up < PERIOD / 4 and 0 < down < PERIOD / 4):
        raise spice.SimulationError(f"pfd: delays of {up * 1e12:.1f} and {down * 1e12:.1f} ps are not edge delays")
    return {"delay": (up + down) / 2, "delay_up": up, "delay_down": down, "reset": found["reset_ps"] * 1e-12}


def direct_pole(deck_text, solved=None):
    """Pole of the pole bench with its input driven directly, without the filter's resistors (Hz).

    solved, the node voltages of the same deck with its resistors, starts it:
    no DC current flows in them, so both decks share one operating point.
    """
    line = re.compile(r"^(Rlf[pn]\s+lf[pn]in\s+lf[pn])\s+\{4\.7k\*rscale\}$", re.MULTILINE)
    if len(line.findall(deck_text)) != 2:
        raise spice.SimulationError("the pole deck has no pair of 4.7k input resistors to short")
    body = line.sub(r"\1 1", deck_text)
    if solved is not None:
        body = start.with_nodesets(body, solved)
    log = spice.run("replica_pole_direct", body)
    found = spice.values(log)
    if "pole_mhz" not in found or spice.failed_measures(log):
        raise spice.SimulationError("replica_pole_direct: no pole_mhz")
    return found["pole_mhz"] * 1e6


def gain_at(curve, vd):
    """Slope of the tuning curve at vd, from the parabola through its three points (Hz/V)."""
    points = sorted((volts, figures["freq"]) for volts, figures in curve)
    if len(points) != 3:
        raise spice.SimulationError(f"the gain at Vd needs a curve of three points, not {len(points)}")
    volts, freq = np.array(points).T
    if not volts[0] <= vd <= volts[-1]:
        raise spice.SimulationError(f"Vd = {vd * 1e3:.1f} mV lies outside the curve")
    a, b, _ = np.polyfit(volts, freq, 2)
    return float(2 * a * vd + b)


def fitted_parameters(fit, rscale, cscale):
    """The behavioural loop's parameters at this corner, in the units that they are printed in."""
    return {"f0_ghz": fit["f0"] / 1e9, "kvco_ghz_v": fit["kvco"] / 1e9, "pole_mhz": fit["pole_hz"] / 1e6,
            "latency_ps": fit["latency"] * 1e12, "detector_delay_ps": fit["delay"] * 1e12,
            "reset_ps": fit["reset"] * 1e12, "icp_ua": fit["icp"] * 1e6,
            "r_kohm": FILTER_R * rscale / 1e3, "c1_pf": FILTER_C1 * cscale * 1e12,
            "c2_pf": FILTER_C2 * cscale * 1e12, "cin_pf": fit["cin"] * 1e12}


def start_frequency(loop, errors):
    """Frequency error at the check's first cycle that gives the linear model
    the check's own drift before the step; the drift alone would count the
    loop's pull on the first error twice."""
    from model.loop import step_response
    phase0 = errors[0]
    wanted = (errors[CHECK_BEFORE - 1] - errors[0]) / (CHECK_BEFORE - 1)

    def drift(freq):
        before = step_response(loop, CHECK_BEFORE, phase0, freq, PHASE_STEP, CHECK_BEFORE)
        return (before[-1] - before[0]) / (CHECK_BEFORE - 1)

    probe = 1e6
    slope = (drift(probe) - drift(0.0)) / probe
    if not slope < 0:
        raise spice.SimulationError("the model's drift does not fall as its frequency rises")
    freq = (wanted - drift(0.0)) / slope
    return float(freq + (wanted - drift(freq)) / slope)


def compare_params(n, fit, vd, first, pump_at, step_at, stop, scale=1.0):
    """Parameters of loop_compare.sp; first is the first rising edge of ref_sq."""
    values = behavioural_params(n, fit, vd, first, pump_at, step_at, stop, scale)
    return values | {"delay": f"{fit['delay'] * 1e12:.2f}p",
                     "reset_width": f"{fit['reset'] * 1e12:.2f}p"}


def compare_edges(waves, vdd, latency, first):
    """Reference and divided edges from the first cycle after first."""
    t = waves["time"]
    ref, div = behavioural_edges(waves, vdd, latency)
    ref = ref[(ref > first + PERIOD / 2) & (ref < t[-1] - PERIOD / 4)]
    div = div[div > first - PERIOD / 2]
    return measure.phase_errors(ref, div, PERIOD), ref


def compare_free(deck_text, n, fit, vd, first, vdd):
    """Phase error, drift and edges of the behavioural loop with the pump off."""
    stop = first + (CHECK_BEFORE + 1.5) * PERIOD
    waves, _ = run_wrdata("compare_free", deck_text, "compare.data",
                          lambda scale: compare_params(n, fit, vd, first, NEVER, NEVER, stop, scale))
    errors, ref = compare_edges(waves, vdd, fit["latency"], first)
    if errors.size < CHECK_BEFORE + 1:
        raise spice.SimulationError(f"the comparison's free run gave {errors.size} cycles, "
                                    f"fewer than {CHECK_BEFORE + 1}")
    cycles = np.arange(CHECK_BEFORE + 1)
    drift, phase = np.polyfit(cycles, errors[:CHECK_BEFORE + 1], 1)
    return {"phase": float(phase), "drift": float(drift), "ref0": float(ref[0])}


def start_correction(free, phase0, freq0, target, latency):
    """Shift of the reference and of f0 that bring the free run's first cycle to phase0 and its frequency to
    target + freq0. The new frequency moves the divided edge of that cycle too, in proportion to its time
    since t = 0."""
    running = target - free["drift"] * F_REF * target
    shortfall = target + freq0 - running
    divided = free["ref0"] + free["phase"]
    phase = free["phase"] - (divided - latency) * shortfall / target
    return phase - phase0, shortfall


def compare_run(deck_text, n, fit, vd, phase0, freq0, target, vdd):
    """The behavioural loop on the check's timeline, started at the check's phase and frequency."""
    first = first_divided_edge(fit) - phase0
    free = compare_free(deck_text, n, fit, vd, first, vdd)
    shift, shortfall = start_correction(free, phase0, freq0, target, fit["latency"])
    first += shift
    fit = fit | {"f0": fit["f0"] + shortfall}

    step_edge = first + (CHECK_BEFORE + 1) * PERIOD
    stop = step_edge + (CHECK_AFTER + 0.5) * PERIOD
    waves, _ = run_wrdata("compare", deck_text, "compare.data",
                          lambda scale: compare_params(n, fit, vd, first, first + PERIOD / 2,
                                                       step_edge - PERIOD / 4, stop, scale))
    return waves, first, {"compare_free_phase_ps": free["phase"] * 1e12,
                          "compare_free_drift_ps": free["drift"] * 1e12,
                          "compare_f0_shift_mhz": shortfall / 1e6}


def compare_figures(waves, vdd, latency, first, check_errors):
    """Errors of the comparison run, its state before the step beside the check's."""
    errors, _ = compare_edges(waves, vdd, latency, first)
    if errors.size < len(check_errors):
        raise spice.SimulationError(f"the comparison run gave {errors.size} cycles, the check {len(check_errors)}")
    errors = errors[:len(check_errors)]
    before = errors[:CHECK_BEFORE]
    return {"compare_before_ps": measure.worst(before) * 1e12,
            "compare_drift_ps": (before[-1] - before[0]) / (CHECK_BEFORE - 1) * 1e12,
            "compare_start_diff_ps": measure.worst(before - np.asarray(check_errors[:CHECK_BEFORE])) * 1e12,
            }, errors


def judge_start(figures, check):
    """The comparison means nothing unless the behavioural loop starts in the check's state."""
    difference = abs(figures["compare_start_diff_ps"])
    drift = abs(figures["compare_drift_ps"] - check["check_drift_ps"])
    if difference > COMPARE_BEFORE_MAX * 1e12 or drift > COMPARE_DRIFT_MAX * 1e12:
        raise spice.SimulationError(
            f"the behavioural loop did not start in the check's state: error before the step "
            f"{figures['compare_before_ps']:+.2f} ps against {check['check_error_before_ps']:+.2f} ps "
            f"(largest difference {figures['compare_start_diff_ps']:+.2f} ps), drift "
            f"{figures['compare_drift_ps']:+.2f} against {check['check_drift_ps']:+.2f} ps a cycle "
            f"(bounds {COMPARE_BEFORE_MAX * 1e12:g} ps, {COMPARE_DRIFT_MAX * 1e12:g} ps a cycle)")
