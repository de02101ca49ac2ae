# =============================================================================
# test_loop_start.py    solved start of the loop deck and its guards
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop, spice, start  # noqa: E402

LOOP = (spice.ROOT / "benches" / "loop.sp").read_text()
SOLVED = {"xip.vbn": 0.35127, "xip.div_clk": 0.665, "xip.xcnt.q0": 0.0, "xip.xcnt.rst_int": 0.665,
          "xip.ring_p1": 0.41236, "xip.lfp": 0.3, "xip.xpfd.q_ref": 0.0}
NO_OP = "Error: Transient op failed, timestep too small"


def table(nodes):
    rows = "".join(f"\t{node:<40}{value:.6e}\n" for node, value in nodes.items())
    return f"\tNode                                  Voltage\n\t----                                  -------\n{rows}\n"


# -----------------------------------------------------------------------------
# Deck text that the runner writes
# -----------------------------------------------------------------------------

@pytest.fixture
def written(monkeypatch, tmp_path):
    decks = {}

    def run(name, text, params=None, **_):
        decks[name] = text
        if ".op\n" in text and "noopiter" not in text:
            raise spice.SimulationError(f"{name}: {NO_OP}; see {name}.log")
        nodes = {"ref": 0.0, "vdd": 0.665} | SOLVED | {node: 0.1 for node in closed_loop.START_NODES}
        return table(nodes) + "Total analysis time (seconds) = 1\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_folder", lambda name: tmp_path)
    monkeypatch.setattr(closed_loop.measure, "read_wrdata", lambda path: {"time": [0.0]})
    closed_loop.OP_START_USED.clear()
    return decks


def nodesets(text, node):
    return [line for line in text.splitlines() if line.lower().startswith(f".nodeset v({node})=")]


def test_every_solved_node_gets_a_nodeset(written):
    closed_loop.run_wrdata("check", LOOP, "loop.data", {"nval": 19}, SOLVED)
    text = written["check"]
    held = closed_loop.ic_nodes(LOOP)
    assert {"xip.lfp", "xip.lfn", "xip.xpfd.q_ref"} <= held
    for node, value in SOLVED.items():
        assert nodesets(text, node) == ([] if node in held else [f".nodeset v({node})={value:.6g}"])
    assert all(line in text.splitlines() for line in LOOP.splitlines() if line.startswith(".ic "))


def test_loop_start_is_an_operating_point_of_the_same_deck(written):
    solved = closed_loop.loop_start(LOOP, {"nval": 19})
    # every start is written side by side; the first that solves is taken
    assert set(written) == {"loop_start", "loop_start_gmin", "loop_start_gentle_gmin", "loop_start_shunt"}
    text = written["loop_start_gmin"]
    assert ".control" not in text and ".tran" not in text and "\n.op\n" in text
    assert "\n.nodeset v(xip.xpfd.q_ref)=0 v(xip.xpfd.q_div)=0 " in text and "\n.ic " not in text
    assert closed_loop.OP_START_USED == {"loop_start": 1}
    assert set(solved) == set(SOLVED) | set(closed_loop.START_NODES)


# -----------------------------------------------------------------------------
# The copy's starts side by side
# -----------------------------------------------------------------------------

retries = {}  # start: whether spice.run may run it again on the sparse solver


def ladder(monkeypatch, outcomes, delays):
    """loop_start on runs whose outcome by start is 'solve', 'op' (no operating point) or 'other', each ending
    after its delay in s or when stopped; returns the starts that were stopped."""
    import threading
    import time
    stopped = []
    lock = threading.Lock()
    retries.clear()

    def run(name, text, params=None, stop=None, sparse_retry=True, **_):
        kind = next((kind for kind in sorted(closed_loop.OP_STARTS[1:], key=len, reverse=True)
                     if name.endswith("_" + kind)), "direct")
        with lock:
            retries[kind] = sparse_retry
        if stop.wait(delays[kind]):
            with lock:
                stopped.append(kind)
            raise spice.Stopped(f"{name}: stopped while it ran")
        if outcomes[kind] == "op":
            raise spice.SimulationError(f"{name}: {NO_OP}; see {name}.log")
        if outcomes[kind] == "other":
            raise spice.SimulationError(f"{name}: ngspice exited with 1: Error: unknown subckt")
        nodes = {"ref": 0.0, "vdd": 0.665} | SOLVED | {node: 0.1 for node in closed_loop.START_NODES}
        return table(nodes) + "Total analysis time (seconds) = 1\n"

    monkeypatch.setattr(spice, "run", run)
    closed_loop.OP_START_USED.clear()
    return stopped


FAST = {"direct": 0.3, "gmin": 0.2, "gentle_gmin": 0.0, "shunt": 0.0}


def test_a_later_start_that_ends_first_does_not_decide(monkeypatch):
    stopped = ladder(monkeypatch, {"direct": "op", "gmin": "solve", "gentle_gmin": "solve", "shunt": "solve"}, FAST)
    closed_loop.loop_start(LOOP, {"nval": 19})
    assert closed_loop.OP_START_USED == {"loop_start": 1}
    assert stopped == []


def test_the_runs_after_the_deciding_start_are_stopped(monkeypatch):
    slow = {"direct": 0.0, "gmin": 5.0, "gentle_gmin": 5.0, "shunt": 5.0}
    stopped = ladder(monkeypatch, {"direct": "solve", "gmin": "solve", "gentle_gmin": "op", "shunt": "solve"}, slow)
    closed_loop.loop_start(LOOP, {"nval": 19})
    assert closed_loop.OP_START_USED == {"loop_start": 0}
    assert sorted(stopped) == ["gentle_gmin", "gmin", "shunt"]


def test_another_failure_ahead_of_a_solved_start_raises(monkeypatch):
    ladder(monkeypatch, {"direct": "op", "gmin": "other", "gentle_gmin": "solve", "shunt": "solve"}, FAST)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        closed_loop.loop_start(LOOP, {"nval": 19})
    assert closed_loop.OP_START_USED == {}


def test_no_start_solves_raises_the_last_failure(monkeypatch):
    ladder(monkeypatch, dict.fromkeys(closed_loop.OP_STARTS, "op"), FAST)
    with pytest.raises(spice.SimulationError, match="loop_start_shunt"):
        closed_loop.loop_start(LOOP, {"nval": 19})
    # the runs then take their own starts, so no start of the copy runs again on the sparse solver
    assert retries == dict.fromkeys(closed_loop.OP_STARTS, False)


def test_the_deck_prints_every_start_node():
    for node in closed_loop.START_NODES:
        assert f"echo {node} $&" in LOOP


# -----------------------------------------------------------------------------
# ngspice and the node table
# -----------------------------------------------------------------------------

TINY = """* divider of two resistors
.subckt half a b
R1 a mid 1k
R2 mid b 1k
.ends
V1 in 0 1
X1 in 0 half
.op
.end
"""


@pytest.fixture
def tiny_run(signoff_env):
    return lambda name, nodes: spice.run(name, start.with_nodesets(TINY, nodes))


def test_nodesets_on_held_nodes_run(tiny_run):
    assert start.solution(tiny_run("held", {"x1.mid": 0.5, "in": 1.0}))["x1.mid"] == pytest.approx(0.5)


def test_a_nodeset_outside_the_deck_fails(tiny_run):
    with pytest.raises(spice.SimulationError, match="non-existent node"):
        tiny_run("outside", {"x1.mid": 0.5, "x2.mid": 0.5})


@pytest.mark.parametrize("log", [
    "Node Voltage\n---- -------\nxip.vbn 0.35\nxip.div_clk 0.6x5\n",
    "Node Voltage\n---- -------\nxip.vbn 0.35\nxip.div_clk nan\n",
    "Node Voltage\n---- -------\n\n",
    "No. of Data Rows : 1\n",
])
def test_a_garbled_node_table_fails(log):
    with pytest.raises(spice.SimulationError):
        start.solution(log)
