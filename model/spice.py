# =============================================================================
# spice.py    ngspice runs on the sign-off header and netlist
# =============================================================================

import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# ngspice ignores a nodeset on a node that the deck does not hold, with a
# warning and exit code 0, so a start written under another deck's paths
# would be dropped without a sign; that warning is an error here.
# An error line may follow blank lines; the pattern starts at the line that
# holds it, so that the line is quoted in the error and callers can tell a
# failed operating point from other failures.
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such (command|vector)|unable to open|undefined parameter|too (few|many) parameters|"
                   r"nodeset on non-existent node",
                   re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run through 'signoff sim' or 'signoff run'")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


# Every deck solves its matrix with ngspice's KLU solver. Copies of decks of
# the CI run of 2dc644c, run alone with and without it (dev runs of
# 2026-12-24), took 10.8 against 23.2 s for the loop deck's operating point at
# tt, 34.3 against 45.4 s for a release deck and 60.5 against 74.3 s for a
# band deck at tt, and 78.8 against 106.1 s for vic_dc at ss. The release and
# band decks printed the same measures to the printed digit, and the loop
# copy the same nodes to within 2e-5 of their values, but for nodes balanced
# on a knife edge in reset (the output buffers behind a ring held with equal
# sides), which may settle to either side (design notes on sign-off run time,
# section 4). In the CI run of de2816c the loop bench's replica-pole deck at
# ff failed its operating point on KLU, where it solved on the sparse solver
# (section 5 of the same notes), so a deck whose operating point fails on
# KLU runs once more on the sparse solver, in the same folder, unless its
# caller has further starts of its own (sparse_retry in run). KLU gives wrong
# .noise results, so the noise decks set the sparse solver after this line,
# and every run's log must name the solver that its deck asks for.
SOLVER_LINE = ".options klu"
SOLVER_USED = "Using KLU as Direct Linear Solver"
SPARSE_LINE = re.compile(r"^\.options\s+sparse\s*$", re.IGNORECASE | re.MULTILINE)
SPARSE_USED = "Using SPARSE 1.3 as Direct Linear Solver"
SPARSE_OPTION = ".options sparse"
# ngspice's words for an operating point that did not solve, and the line of
# the wake and power-up decks, which settle their operating point by a sweep
# of temperature, where that sweep stopped short of the corner's temperature
# (the wake deck at ss, CI run of a05afb5)
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated|op simulation\(s\) aborted|"
                       r"initial timepoint|the settled sweep did not end", re.IGNORECASE)


def solver_used(text):
    """The line that the log of deck text must hold: KLU, or the sparse solver where the deck asks for it."""
    return SPARSE_USED if SPARSE_LINE.search(text) else SOLVER_USED


def deck_text(body, levels=(), preamble=(), header=None):
    """A deck that loads the corner's models, the leaf cells and the levels above them.

    preamble lines come ahead of the header: ngspice takes the first seed
    option that it reads, so a mismatch bench sets its seed there. header
    replaces the corner's header that signoff gives by another file.
    """
    given, netlist, _ = environment()
    header = header or given
    lines = [f"* {body.splitlines()[0].lstrip('* ')}" if body.strip() else "* nitclk", *preamble,
             f'.include "{header}"', SOLVER_LINE, f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / (level + ".sp")}"' for level in levels]
    # a deck's own title line is replaced by the one above
    lines += body.splitlines()[1:]
    return "\n".join(lines) + "\n"


def run_folder(name):
    """Each run has a folder of its own under the bench's run folder."""
    _, _, folder = environment()
    folder = folder / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# A guard against a hung ngspice only, above any run's time on a loaded CI
# machine and below CI's own limit. Every run is bounded by its simulated time,
# never by this; a run that reaches it fails.
HANG_GUARD_MINUTES = 110


def corner_celsius():
    """The corner's temperature that signoff gives, C; there is no default."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise SimulationError("SIGNOFF_TEMP not set: run through 'signoff sim' or 'signoff run'")
    try:
        celsius = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not -273.15 < celsius < 1000:
        raise SimulationError(f"SIGNOFF_TEMP is {text}")
    return text.strip()


class Stopped(SimulationError):
    """A run that its caller stopped, because another run had decided what it was for."""


def run(name, body, levels=(), params=None, timeout_minutes=HANG_GUARD_MINUTES, measures_may_fail=False,
        preamble=(), header=None, stop=None, sparse_retry=True):
    """Run one deck in its own folder and return its log. Any error or a cut-short run raises.

    measures_may_fail lets a failed .meas through, for a caller that checks
    its figures itself; every other error still raises. stop is an event that
    ends the run, before or while ngspice runs, with Stopped. Where the
    operating point fails on KLU, the failed run's deck and log are kept as
    <name>_klu.sp and .log, and the same deck runs once more on the sparse
    solver under its own name, whose log is returned or error raised;
    sparse_retry=False leaves that to a caller that has further starts of its
    own.
    """
    folder = run_folder(name)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    text = deck_text(body, levels, preamble, header)
    if extra:
        text = text.replace("\n.end\n", "\n" + extra + ".end\n") if "\n.end\n" in text else text + extra
    try:
        return _run_text(folder, name, text, timeout_minutes, measures_may_fail, stop)
    except Stopped:
        raise
    except SimulationError as error:
        if not (sparse_retry and OP_FAILED.search(str(error)) and solver_used(text) == SOLVER_USED):
            raise
        for suffix in (".sp", ".log"):
            (folder / f"{name}{suffix}").replace(folder / f"{name}_klu{suffix}")
        print(f"{name}: the operating point failed on KLU (kept as {name}_klu.log); the same deck runs again "
              f"on the sparse solver", flush=True)
        sparse = text.replace(SOLVER_LINE, SPARSE_OPTION, 1)
        return _run_text(folder, name, sparse, timeout_minutes, measures_may_fail, stop)


def _run_text(folder, file, text, timeout_minutes, measures_may_fail, stop):
    """ngspice on the deck text, written to file.sp in folder, for run."""
    deck = folder / f"{file}.sp"
    log = folder / f"{file}.log"
    deck.write_text(text)
    if stop is not None and stop.is_set():
        raise Stopped(f"{file}: stopped before it ran")
    try:
        with _slots(), machine_slot():
            # stopped while it waited for a worker or a slot
            if stop is not None and stop.is_set():
                raise Stopped(f"{file}: stopped before it ran")
            # a deck's time is counted from its start, not from its wait for a slot
            start = time.monotonic()
            done = _ngspice(deck.name, folder, timeout_minutes * 60, stop)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{file}: ngspice had not finished after {timeout_minutes} minutes")
    output = done.stdout + done.stderr
    log.write_text(output)
    checked = re.sub(r"^\s*Error: measure .*$", "", output, flags=re.MULTILINE) if measures_may_fail else output
    found = ERROR.search(checked)
    line = checked[found.start():checked.find("\n", found.start())].strip() if found else ""
    if done.returncode != 0:
        raise SimulationError(f"{file}: ngspice exited with {done.returncode}{': ' + line if line else ''}; see {log}")
    if found:
        raise SimulationError(f"{file}: {line}; see {log}")
    # ASAP7 runs can abort with exit code 0, so the end of the run must be in the log.
    if "Total analysis time" not in output:
        raise SimulationError(f"{file}: the log has no end of run; see {log}")
    used = solver_used(text)
    if used not in output:
        raise SimulationError(f"{file}: the log does not say '{used}'; see {log}")
    CLOCK.add(output)
    print(f"deck {file} ended after {time.monotonic() - start:.1f} s", flush=True)
    return output


STOP_POLL_S = 1.0  # how often a run that may be stopped looks at its event


def _ngspice(deck, folder, guard_s, stop=None):
    """ngspice on deck in folder, at the bench's nice value; a set stop event kills it."""
    process = subprocess.Popen(["nice", "-n", str(nice()), "ngspice", "-b", deck], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    deadline = time.monotonic() + guard_s
    while True:
        try:
            stdout, stderr = process.communicate(timeout=STOP_POLL_S if stop is not None else guard_s)
            return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
        except subprocess.TimeoutExpired:
            stopped = stop is not None and stop.is_set()
            if stopped or time.monotonic() >= deadline:
                process.kill()
                process.communicate()
                if stopped:
                    raise Stopped(f"{deck}: stopped while it ran") from None
                raise


# -----------------------------------------------------------------------------
# Parallel workers
# -----------------------------------------------------------------------------

# A bench's own worker count: NITCLK_WORKERS, else every core. Its share of
# the cores or the machine's slots (below) may hold it to fewer runs at once.
def workers():
    """Worker count: NITCLK_WORKERS, else the machine's core count."""
    value = os.environ.get("NITCLK_WORKERS")
    if value is not None:
        if not value.isdigit() or int(value) < 1:
            raise SimulationError(f"NITCLK_WORKERS must be a positive whole number, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0))


# Workers may nest (a task that runs its own parallel decks), so the count of
# ngspice processes is held to the worker count here, where each one starts.
_SLOTS = None
_SLOTS_LOCK = threading.Lock()


def _slots():
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            _SLOTS = threading.BoundedSemaphore(workers())
        return _SLOTS


# -----------------------------------------------------------------------------
# Priorities, shares and machine slots
# -----------------------------------------------------------------------------
# signoff runs up to eight commands at once: the blocks and loop benches at
# three corners each take six of them for most of a run, and the short benches
# pass one after another through the other two. signoff stops a bench after
# its own minutes (signoff/nitclk.toml), so the benches are ranked by them:
#
# - Each bench's ngspice runs start at a nice value of its own. The short
#   benches that signoff stops after 15 minutes run at nice 0, those it stops
#   after 30 at nice 10, the loop bench at 14 and the block bench at 19. A
#   short bench therefore takes the cores that it needs as soon as it runs,
#   and the long runs go on in what it leaves.
# - A short bench starts its runs at once, up to its share of the cores.
# - The loop and block benches run on the machine's slots: a lock on one of
#   as many files as there are cores, in the machine's temporary folder, which
#   the kernel lets go of when the process ends, however it ends. So the long
#   runs never load the machine past its cores among themselves, and a bench
#   that still runs when the others have ended takes the cores that they leave.
# - A freed slot goes to a waiting run of the bench with the fewest runs going:
#   a waiting run holds a shared lock on the file wait<k>, where k is its
#   bench's count of runs going, and takes a free slot only while no run waits
#   at a lower count. So a bench that runs one deck after another is not held
#   behind one that has many decks waiting.
#
# The slots and wait files are shared by every copy of the project on the
# machine (the fault runs of signoff run copies of it).
#
# bench: (nice, share); share k is one part in k of the cores, at least 2, and
# None runs on the machine's slots.
BENCHES = {
    "iq_mismatch": (0, 1), "pump": (0, 1), "power_up": (0, 1),
    "budget": (10, 2), "mismatch": (10, 2),
    "loop": (14, None), "blocks": (19, None),
}
BENCH = "blocks"
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"nitclk-slots-{os.getuid()}"
SLOT_COUNT = None  # None: the machine's core count
SLOT_POLL_S = 0.2


def set_bench(name):
    """Name the bench that this process runs, which sets its priority and its share of the cores."""
    global BENCH, _SHARE
    if name not in BENCHES:
        raise SimulationError(f"no priority or share of the cores for bench {name!r}")
    with _SLOTS_LOCK:
        BENCH, _SHARE = name, None


def nice():
    """The nice value of this bench's ngspice runs."""
    return BENCHES[BENCH][0]


def slot_count():
    return SLOT_COUNT or len(os.sched_getaffinity(0))


def share():
    """Runs of this bench that start at once without a slot: one part in its share of the cores, at least 2;
    0 for a bench that runs on the machine's slots."""
    part = BENCHES[BENCH][1]
    if part is None:
        return 0
    return min(workers(), max(2, slot_count() // part))


_SHARE = None  # None until first asked; False for a bench on the machine's slots
_GOING = {"runs": 0}  # this process's runs that hold a machine slot


def _share():
    """The bench's share as a semaphore, or None for a bench on the machine's slots."""
    global _SHARE
    with _SLOTS_LOCK:
        if _SHARE is None:
            count = share()
            _SHARE = threading.BoundedSemaphore(count) if count else False
        return _SHARE or None


def _lock_file(name):
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    return os.open(SLOT_FOLDER / name, os.O_CREAT | os.O_RDWR, 0o644)


def _free_slot():
    """The file descriptor of a slot taken now, or None if every slot is held."""
    for index in range(slot_count()):
        handle = _lock_file(f"slot{index}")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            os.close(handle)
    return None


def _waiting(handle):
    """True while some run holds a shared lock on the file of handle."""
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    fcntl.flock(handle, fcntl.LOCK_UN)
    return False


def _waiting_below(count):
    """True while a run of a bench with fewer than count runs going waits for a slot."""
    for lower in range(count):
        handle = _lock_file(f"wait{lower}")
        try:
            if _waiting(handle):
                return True
        finally:
            os.close(handle)
    return False


def _going():
    with _SLOTS_LOCK:
        return _GOING["runs"]


@contextmanager
def machine_slot():
    """Run the body of the with-statement within the bench's share, or on a machine slot.

    A bench with a share starts its run as soon as the share allows. A bench
    without one waits for a free slot, and takes it only while no run of a
    bench with fewer runs going waits for one.
    """
    own = _share()
    if own is not None:
        with own:
            yield
        return
    wait, count, slot = None, None, None
    try:
        while True:
            going = _going()
            if going != count:
                if wait is not None:
                    os.close(wait)
                wait, count = _lock_file(f"wait{going}"), going
                fcntl.flock(wait, fcntl.LOCK_SH)
            if not _waiting_below(count):
                slot = _free_slot()
                if slot is not None:
                    break
            time.sleep(SLOT_POLL_S)
        with _SLOTS_LOCK:
            _GOING["runs"] += 1
        os.close(wait)
        wait = None
        try:
            yield
        finally:
            with _SLOTS_LOCK:
                _GOING["runs"] -= 1
    finally:
        if wait is not None:
            os.close(wait)
        if slot is not None:
            os.close(slot)


def parallel(tasks):
    """Run the callables of a dict side by side and return their results by key.

    Every task runs to its end; the first error is then raised, so that no
    worker is left running behind a failed bench.
    """
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
    errors = [future.exception() for future in futures.values() if future.exception() is not None]
    if errors:
        raise errors[0]
    return {key: future.result() for key, future in futures.items()}


class Clock:
    """CPU time of a bench's ngspice runs, from the children that it has waited for, and its wall time."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = 0
        self.start = time.monotonic()

    def add(self, log):
        with self.lock:
            self.runs += 1

    def figures(self):
        import resource
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return {"cpu_s": children.ru_utime + children.ru_stime, "wall_s": time.monotonic() - self.start,
                "spice_runs": self.runs}


CLOCK = Clock()


def print_clock():
    """The bench's CPU and wall time and its count of ngspice runs, as figures."""
    clock = CLOCK.figures()
    print(f"bench_cpu_s = {clock['cpu_s']:.1f}")
    print(f"bench_wall_s = {clock['wall_s']:.1f}")
    print(f"bench_spice_runs = {clock['spice_runs']}")


def run_bench(bench):
    """Main of a short command bench: its lines, its figures and its clock.

    bench returns (figures, lines). A failed run, a bad value or a missing
    figure prints the error and gives exit status 1.
    """
    try:
        figures, lines = bench()
        for line in lines:
            print(line)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print_clock()
        return 0
    except (SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def values(log):
    """Every 'name = number' line of a log, the last one winning; ngspice's memory report is left out."""
    log = log.split("Total DRAM available")[0]
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def failed_measures(log):
    return re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log, re.IGNORECASE | re.MULTILINE) + \
        re.findall(r"Error: measure\s+(\w+)", log)


def raw_vectors(path):
    """Read an ngspice ASCII raw file into a dict of numpy arrays."""
    import numpy as np
    text = Path(path).read_text()
    head, _, data = text.partition("Values:\n")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:")[1], re.MULTILINE)
    numbers = np.array(data.split(), dtype=object)
    count = len(names)
    rows = numbers.reshape(-1, count + 1)
    table = rows[:, 1:].astype(float)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}
