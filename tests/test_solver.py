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
