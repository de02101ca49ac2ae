# =============================================================================
# test_solver.py    every deck runs on ngspice's KLU solver
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

TINY = """* divider of two resistors
V1 in 0 1
R1 in mid 1k
R2 mid 0 1k
.op
.end
"""


@pytest.fixture(autouse=True)
def short_bench(monkeypatch):
    # a short bench, which runs at once and takes no machine slot
    monkeypatch.setattr(spice, "BENCH", "pump")
    monkeypatch.setattr(spice, "_SHARE", None)


def test_every_deck_sets_the_solver(signoff_env):
    lines = spice.deck_text(TINY).splitlines()
    assert lines.count(spice.SOLVER_LINE) == 1
    # after the models, ahead of the netlist and the deck's own lines
    assert lines.index(spice.SOLVER_LINE) == 2 and lines[1].startswith(".include") and lines[3].startswith(".include")


def test_a_run_says_that_klu_ran(signoff_env):
    log = spice.run("tiny", TINY)
    assert spice.SOLVER_USED in log
    assert "mid" in log


NOISE = TINY.replace(".op\n", ".options sparse\n.op\n")


def test_a_deck_that_asks_for_sparse_runs_on_it(signoff_env):
    # the noise decks set the sparse solver after the KLU line
    assert spice.solver_used(spice.deck_text(NOISE)) == spice.SPARSE_USED
    log = spice.run("tiny_noise", NOISE)
    assert spice.SPARSE_USED in log and spice.SOLVER_USED not in log


def test_a_deck_that_asks_for_sparse_and_runs_on_klu_fails(signoff_env, monkeypatch):
    def klu(deck, folder, guard_s, stop=None):
        return subprocess.CompletedProcess(["ngspice"], 0, spice.SOLVER_USED + "\nTotal analysis time (seconds) = 1\n", "")
    monkeypatch.setattr(spice, "_ngspice", klu)
    with pytest.raises(spice.SimulationError, match="SPARSE"):
        spice.run("faked_noise", NOISE)


NOISE_ANALYSIS = re.compile(r"^\s*\.?noise\s+v\(", re.IGNORECASE | re.MULTILINE)


def test_every_noise_deck_asks_for_sparse():
    decks = {deck.name: deck.read_text() for deck in sorted((spice.ROOT / "benches").glob("*.sp"))}
    noisy = [name for name, text in decks.items() if NOISE_ANALYSIS.search(text)]
    assert len(noisy) >= 6
    assert [name for name in noisy if not spice.SPARSE_LINE.search(decks[name])] == []
    # a deck whose noise analysis runs on KLU is told apart
    assert not spice.SPARSE_LINE.search(decks["pump_noise.sp"].replace(".options sparse", "* solver left"))


def test_a_run_without_klu_fails(signoff_env, monkeypatch):
    # the deck as it would be without the solver line
    monkeypatch.setattr(spice, "SOLVER_LINE", "* no solver line")
    with pytest.raises(spice.SimulationError, match="KLU"):
        spice.run("tiny_sparse", TINY)


def test_a_log_without_the_solver_line_fails(signoff_env, monkeypatch):
    def sparse(deck, folder, guard_s, stop=None):
        return subprocess.CompletedProcess(["ngspice"], 0, "Total analysis time (seconds) = 1\n", "")
    monkeypatch.setattr(spice, "_ngspice", sparse)
    with pytest.raises(spice.SimulationError, match="KLU"):
        spice.run("faked", TINY)


def test_an_error_after_blank_lines_is_quoted(signoff_env, monkeypatch):
    # the loop deck's copy at ff printed its failed operating point after a blank line
    output = spice.SOLVER_USED + "\nWarning: singular matrix\n\n\nError: Transient op failed, timestep too small\n"

    def failed(deck, folder, guard_s, stop=None):
        return subprocess.CompletedProcess(["ngspice"], 1, output, "")
    monkeypatch.setattr(spice, "_ngspice", failed)
    with pytest.raises(spice.SimulationError, match="exited with 1: Error: Transient op failed"):
        spice.run("faked_op", TINY)


def test_a_run_stopped_before_it_starts_runs_no_ngspice(signoff_env, monkeypatch):
    import threading
    started = []
    monkeypatch.setattr(spice, "_ngspice", lambda *args: started.append(args))
    stop = threading.Event()
    stop.set()
    with pytest.raises(spice.Stopped, match="before it ran"):
        spice.run("stopped", TINY, stop=stop)
    assert started == []


# -----------------------------------------------------------------------------
# A second run on the sparse solver where the operating point fails on KLU
# -----------------------------------------------------------------------------
# The loop bench's direct replica-pole deck at ff failed its operating point
# on KLU and solved on the sparse solver; the stand-in below does the same.

OP_FAIL = spice.SOLVER_USED + "\n\nError: Transient op failed, timestep too small\n"
SPARSE_END = spice.SPARSE_USED + "\npole_mhz = 109\nTotal analysis time (seconds) = 1\n"


def solver_stand_in(monkeypatch, klu_output=OP_FAIL, sparse_output=SPARSE_END):
    """A stand-in ngspice that answers by the solver line of the deck it is given; returns its calls."""
    calls = []

    def stand_in(deck, folder, guard_s, stop=None):
        text = (Path(folder) / deck).read_text()
        sparse = spice.SPARSE_LINE.search(text) is not None
        calls.append((deck, "sparse" if sparse else "klu"))
        output = sparse_output if sparse else klu_output
        return subprocess.CompletedProcess(["ngspice"], 1 if "Error" in output else 0, output, "")
    monkeypatch.setattr(spice, "_ngspice", stand_in)
    return calls


def test_an_operating_point_failed_on_klu_runs_again_on_sparse(signoff_env, monkeypatch):
    calls = solver_stand_in(monkeypatch)
    log = spice.run("pole", TINY)
    assert calls == [("pole.sp", "klu"), ("pole.sp", "sparse")]
    assert "pole_mhz = 109" in log
    folder = spice.run_folder("pole")
    # the deck under its own name is the sparse one, and its log the one returned
    assert spice.SPARSE_LINE.search((folder / "pole.sp").read_text())
    assert spice.SOLVER_LINE not in (folder / "pole.sp").read_text()
    assert (folder / "pole.log").read_text() == log
    # the failed KLU run is kept beside it
    assert "Transient op failed" in (folder / "pole_klu.log").read_text()
    assert spice.SOLVER_LINE in (folder / "pole_klu.sp").read_text()


# Failures that are not run again: (deck, run's options, KLU output, sparse output, error, calls)
NOT_RUN_AGAIN = {
    # a caller with starts of its own gets the KLU failure
    "caller_with_starts": (TINY, {"sparse_retry": False}, OP_FAIL, SPARSE_END, "Transient op failed",
                           [("pole.sp", "klu")]),
    # the operating point solved; a run that stops later is not the solver's start
    "stop_in_the_run": (TINY, {}, spice.SOLVER_USED + "\nError: timestep too small; time = 1.2e-08, timestep = 1e-21\n",
                        SPARSE_END, "time = 1.2e-08", [("pole.sp", "klu")]),
    # a deck that asks for the sparse solver has no other solver to run on
    "sparse_deck": (NOISE, {}, OP_FAIL, spice.SPARSE_USED + "\nError: Transient op failed, timestep too small\n",
                    "Transient op failed", [("pole.sp", "sparse")]),
}


@pytest.mark.parametrize("case", sorted(NOT_RUN_AGAIN))
def test_a_failure_that_is_not_run_again(signoff_env, monkeypatch, case):
    deck, options, klu, sparse, error, expected = NOT_RUN_AGAIN[case]
    calls = solver_stand_in(monkeypatch, klu_output=klu, sparse_output=sparse)
    with pytest.raises(spice.SimulationError, match=error):
        spice.run("pole", deck, **options)
    assert calls == expected


def test_a_failure_on_both_solvers_raises_the_sparse_one(signoff_env, monkeypatch):
    failed = spice.SPARSE_USED + "\nError: no convergence in the operating point; initial timepoint\n"
    calls = solver_stand_in(monkeypatch, sparse_output=failed)
    with pytest.raises(spice.SimulationError, match="initial timepoint"):
        spice.run("pole", TINY)
    assert calls == [("pole.sp", "klu"), ("pole.sp", "sparse")]
    assert "initial timepoint" in (spice.run_folder("pole") / "pole.log").read_text()


def test_a_settled_sweep_that_stopped_on_klu_runs_again_on_sparse(signoff_env, monkeypatch):
    # the wake deck's own start at ss stopped its sweep of temperature on KLU
    stopped = spice.SOLVER_USED + "\nerror: the settled sweep did not end at the corner's temperature\n"
    calls = solver_stand_in(monkeypatch, klu_output=stopped)
    assert "pole_mhz = 109" in spice.run("wake_own_start", TINY)
    assert calls == [("wake_own_start.sp", "klu"), ("wake_own_start.sp", "sparse")]
