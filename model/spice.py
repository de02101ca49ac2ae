# =============================================================================
# spice.py    ngspice runs on the sign-off header and netlist
# =============================================================================

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# ngspice ignores a nodeset on a node that the deck does not hold, with a
# warning and exit code 0, so a start written under another deck's paths
# would be dropped without a sign; that warning is an error here.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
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


def deck_text(body, levels=(), preamble=(), header=None):
    """A deck that loads the corner's models, the leaf cells and the levels above them.

    preamble lines come ahead of the header: ngspice takes the first seed
    option that it reads, so a mismatch bench sets its seed there. header
    replaces the corner's header that signoff gives by another file.
    """
    given, netlist, _ = environment()
    header = header or given
    lines = [f"* {body.splitlines()[0].lstrip('* ')}" if body.strip() else "* nitclk", *preamble,
             f'.include "{header}"', f'.include "{netlist}"']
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


def run(name, body, levels=(), params=None, timeout_minutes=HANG_GUARD_MINUTES, measures_may_fail=False,
        preamble=(), header=None):
    """Run one deck in its own folder and return its log. Any error or a cut-short run raises.

    measures_may_fail lets a failed .meas through, for a caller that checks
    its figures itself; every other error still raises.
    """
    folder = run_folder(name)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    text = deck_text(body, levels, preamble, header)
    if extra:
        text = text.replace("\n.end\n", "\n" + extra + ".end\n") if "\n.end\n" in text else text + extra
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    try:
        with _slots():
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {timeout_minutes} minutes")
    output = done.stdout + done.stderr
    log.write_text(output)
    checked = re.sub(r"^\s*Error: measure .*$", "", output, flags=re.MULTILINE) if measures_may_fail else output
    found = ERROR.search(checked)
    line = checked[found.start():checked.find("\n", found.start())].strip() if found else ""
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}{': ' + line if line else ''}; see {log}")
    if found:
        raise SimulationError(f"{name}: {line}; see {log}")
    # ASAP7 runs can abort with exit code 0, so the end of the run must be in the log.
    if "Total analysis time" not in output:
        raise SimulationError(f"{name}: the log has no end of run; see {log}")
    CLOCK.add(output)
    print(f"deck {name} ended after {time.monotonic() - start:.1f} s", flush=True)
    return output


# -----------------------------------------------------------------------------
# Parallel workers
# -----------------------------------------------------------------------------

# Share of the cores that a bench takes when NITCLK_WORKERS is not set: one
# part in CORE_SHARE. The short benches (budget, pump, mismatch) take one
# half, since they end long before blocks and loop, and budget and pump are
# rerun alone under their faults.
CORE_SHARE = 4


def workers():
    """Worker count: NITCLK_WORKERS, else the bench's share of the cores, because sign-off runs several benches side by side."""
    value = os.environ.get("NITCLK_WORKERS")
    if value is not None:
        if not value.isdigit() or int(value) < 1:
            raise SimulationError(f"NITCLK_WORKERS must be a positive whole number, not {value!r}")
        return int(value)
    return max(2, len(os.sched_getaffinity(0)) // CORE_SHARE)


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
    """Main of a short command bench: half the cores, then its lines, its figures and its clock.

    bench returns (figures, lines). A failed run, a bad value or a missing
    figure prints the error and gives exit status 1.
    """
    global CORE_SHARE
    CORE_SHARE = 2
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
