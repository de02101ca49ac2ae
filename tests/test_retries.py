# =============================================================================
# test_retries.py    the runner's numerical retries, on a stand-in for ngspice
# =============================================================================
# spice.run is replaced by a function that fails or passes by the deck's text
# and parameters, so these tests show which failures are retried, with what,
# and that a deck failing every try still fails.

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop, spice  # noqa: E402
from model import run as runner  # noqa: E402

STOP = "Timestep too small; time = 3.02328e-08, timestep = 5e-24: trouble with node \"ref\""
NO_OP = "Error: Transient op failed, timestep too small"


class FakeSpice:
    """Records each run; fail(name, text, params) gives an error line or None."""

    def __init__(self, fail):
        self.fail = fail
        self.calls = []
        self.sparse_retry = {}  # name: whether spice.run may run it again on the sparse solver

    def run(self, name, text, params=None, sparse_retry=True, **_):
        self.calls.append((name, text, dict(params or {})))
        self.sparse_retry[name] = sparse_retry
        line = self.fail(name, text, params or {})
        if line:
            raise spice.SimulationError(f"{name}: ngspice exited with 1: {line}; see {name}.log")
        return "miscounts = 0\nlatency_ps = 12\nTotal analysis time (seconds) = 1\n"


@pytest.fixture
def loop_runs(monkeypatch, tmp_path):
    def install(fail):
        fake = FakeSpice(fail)
        monkeypatch.setattr(spice, "run", fake.run)
        monkeypatch.setattr(spice, "run_folder", lambda name: tmp_path)
        monkeypatch.setattr(closed_loop.measure, "read_wrdata", lambda path: {"time": [0.0]})
        closed_loop.STEP_SCALE_USED.clear()
        closed_loop.OP_START_USED.clear()
        return fake
    return install


def test_stop_in_the_run_is_rerun_at_a_smaller_step(loop_runs):
    fake = loop_runs(lambda name, text, params: STOP if params["step_scale"] == "1" else None)
    closed_loop.run_wrdata("settle", "deck", "settle.data", {"nval": 19})
    assert [call[2]["step_scale"] for call in fake.calls] == ["1", "0.8"]
    assert [call[0] for call in fake.calls] == ["settle", "settle_step0.8"]
    assert closed_loop.STEP_SCALE_USED == {"settle": 0.8}


def test_a_run_that_passes_is_not_rerun(loop_runs):
    fake = loop_runs(lambda name, text, params: None)
    closed_loop.run_wrdata("check", "deck", "loop.data", {"nval": 19})
    assert len(fake.calls) == 1 and closed_loop.STEP_SCALE_USED == {"check": 1.0}


def test_stop_at_every_step_fails(loop_runs):
    fake = loop_runs(lambda name, text, params: STOP)
    with pytest.raises(spice.SimulationError, match="settle_step0.8"):
        closed_loop.run_wrdata("settle", "deck", "settle.data", {"nval": 19})
    assert len(fake.calls) == len(closed_loop.STEP_SCALES)


def test_operating_point_failure_is_rerun_with_gmin_stepping_first(loop_runs):
    fake = loop_runs(lambda name, text, params: None if "\n.options noopiter\n" in text else NO_OP)
    closed_loop.run_wrdata("check", "deck\n.end\n", "loop.data", {"nval": 19})
    assert [call[0] for call in fake.calls] == ["check", "check_gmin"]
    assert "\n.options noopiter\n" not in fake.calls[0][1]
    assert fake.calls[1][1].endswith("\n.options noopiter\n.end\n")
    assert [call[2]["step_scale"] for call in fake.calls] == ["1", "1"]
    assert closed_loop.OP_START_USED == {"check": 1} and closed_loop.STEP_SCALE_USED == {"check": 1.0}


def test_operating_point_failure_at_every_start_fails(loop_runs):
    fake = loop_runs(lambda name, text, params: NO_OP)
    with pytest.raises(spice.SimulationError, match="check_shunt"):
        closed_loop.run_wrdata("check", "deck\n.options rshunt=1e9\n.end\n", "loop.data", {"nval": 19})
    assert len(fake.calls) == len(closed_loop.OP_STARTS)
    assert ".options gminsteps=200" in fake.calls[2][1] and "gminsteps" not in fake.calls[1][1]
    assert ".options rshunt=3e8" in fake.calls[-1][1] and "rshunt=1e9" not in fake.calls[-1][1]
    assert all("rshunt=1e9" in call[1] for call in fake.calls[:-1])


def test_a_stop_after_gmin_start_keeps_that_start(loop_runs):
    def fail(name, text, params):
        if "\n.options noopiter\n" not in text:
            return NO_OP
        return STOP if params["step_scale"] == "1" else None
    fake = loop_runs(fail)
    closed_loop.run_wrdata("settle", "deck\n.end\n", "settle.data", {"nval": 19})
    assert [call[0] for call in fake.calls] == ["settle", "settle_gmin", "settle_step0.8_gmin"]
    assert closed_loop.OP_START_USED == {"settle": 1} and closed_loop.STEP_SCALE_USED == {"settle": 0.8}


def test_a_direct_start_that_passes_prints_zero(loop_runs):
    loop_runs(lambda name, text, params: None)
    closed_loop.run_wrdata("check", "deck\n.end\n", "loop.data", {"nval": 19})
    assert closed_loop.OP_START_USED == {"check": 0}


def test_settling_parameters_follow_the_step(loop_runs):
    fake = loop_runs(lambda name, text, params: STOP if params["step_scale"] == "1" else None)
    fit = {"f0": 4.75e9, "kvco": 2e9, "pole_hz": 2e8, "latency": 60e-12}
    closed_loop.run_wrdata("settle", "deck", "settle.data",
                           lambda scale: closed_loop.behavioural_params(19, fit, 0.0, 1e-9, 2e-9, 2e-9, 1e-7, scale))
    f0 = [float(call[2]["f0"]) for call in fake.calls]
    # the trapezoidal correction is (2 pi f h)^2 / 12, so 0.64 of it at 0.8 of the step
    assert (f0[1] / 4.75e9 - 1) == pytest.approx(0.64 * (f0[0] / 4.75e9 - 1), rel=1e-4)


# -----------------------------------------------------------------------------
# Divider starts
# -----------------------------------------------------------------------------

# Nodes of a solved divider deck, and the start table of each run's log
SOLVED = {"vbn": 0.4, "x12.q0": 0.0, "x12.rst_int": 0.7}
START_TABLE = "Node Voltage\n---- -------\n" + "".join(f"{node} 0.1\n" for node in runner.START_NODES) + "\n"


@pytest.fixture
def divider_runs(monkeypatch, tmp_path):
    def folder(name):
        path = tmp_path / name
        path.mkdir(exist_ok=True)
        (path / f"{name}.log").write_text(START_TABLE)
        return path

    def install(fail):
        fake = FakeSpice(fail)
        monkeypatch.setattr(spice, "run", fake.run)
        monkeypatch.setattr(spice, "run_folder", folder)
        return fake
    return install


def nodeset(text):
    return [line for line in text.splitlines() if line.startswith(".nodeset v(vbn)=")]


def test_divider_starts_in_turn(divider_runs):
    # fails unless the direct solve is kept
    fake = divider_runs(lambda name, text, params: NO_OP if "\n.options noopiter\n" in text else None)
    figures = runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert figures["start"] == 1 and figures["miscounts"] == 0
    assert [call[0] for call in fake.calls] == ["divider_n13", "divider_n13_start1"]
    assert nodeset(fake.calls[0][1]) == [".nodeset v(vbn)=0.35867"]


def test_divider_third_start_is_2_mv_higher(divider_runs):
    fake = divider_runs(lambda name, text, params: None if nodeset(text) == [".nodeset v(vbn)=0.36067"] else NO_OP)
    assert runner.divider_run("divider_n19", 19, 4.75e9, 0.35867, solved=SOLVED)["start"] == 2
    assert len(fake.calls) == 3


def test_divider_later_starts_move_vbn_both_ways(divider_runs):
    fake = divider_runs(lambda name, text, params: None if nodeset(text) == [".nodeset v(vbn)=0.33867"] else NO_OP)
    assert runner.divider_run("divider_n19", 19, 4.75e9, 0.35867, solved=SOLVED)["start"] == 5
    assert [nodeset(call[1])[0] for call in fake.calls][2:] == [
        ".nodeset v(vbn)=0.36067", ".nodeset v(vbn)=0.35367", ".nodeset v(vbn)=0.36867", ".nodeset v(vbn)=0.33867"]


def test_counter_deck_falls_back_to_its_own_start_last(divider_runs, monkeypatch):
    monkeypatch.setattr(runner, "deck", lambda name: "step\n.options noopiter\n.nodeset v(vbn)=0.4\n.end\n")
    fake = divider_runs(lambda name, text, params: None if name.endswith("_own_start") else NO_OP)
    figures = runner.counter_deck("divider_step", SOLVED, 0.372)
    assert figures["start"] == len(runner.DIVIDER_STARTS)
    assert len(fake.calls) == len(runner.DIVIDER_STARTS) + 1
    assert ".nodeset v(x12.q0)" not in fake.calls[-1][1] and ".nodeset v(x12.q0)" in fake.calls[0][1]
    assert nodeset(fake.calls[-1][1]) == [".nodeset v(vbn)=0.37200"]


def test_divider_without_a_start_fails(divider_runs):
    fake = divider_runs(lambda name, text, params: NO_OP)
    with pytest.raises(spice.SimulationError, match="divider_n13_own_start"):
        runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert len(fake.calls) == len(runner.DIVIDER_STARTS) + 1


def test_divider_stop_in_the_run_is_rerun_at_a_smaller_step(divider_runs):
    fake = divider_runs(lambda name, text, params: STOP if params["step_scale"] == "1" else None)
    figures = runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert [call[2]["step_scale"] for call in fake.calls] == ["1", "0.8"]
    assert [call[0] for call in fake.calls] == ["divider_n13", "divider_n13_step0.8"]
    assert figures["start"] == 0 and figures["step_scale"] == 0.8


def test_divider_smaller_step_keeps_the_start_that_solved(divider_runs):
    # the first start has no operating point; the direct solve runs and stops
    def fail(name, text, params):
        if "\n.options noopiter\n" in text:
            return NO_OP
        return STOP if params["step_scale"] == "1" else None
    fake = divider_runs(fail)
    figures = runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert [call[0] for call in fake.calls] == ["divider_n13", "divider_n13_start1", "divider_n13_start1_step0.8"]
    assert figures["start"] == 1 and figures["step_scale"] == 0.8


def test_divider_stop_at_every_step_fails(divider_runs):
    fake = divider_runs(lambda name, text, params: STOP)
    with pytest.raises(spice.SimulationError, match="time = 3.02328e-08"):
        runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert len(fake.calls) == len(runner.DIVIDER_STEP_SCALES)


# -----------------------------------------------------------------------------
# The sparse solver's second run, only at the last start of a ladder
# -----------------------------------------------------------------------------
# spice.run runs a deck whose operating point fails on KLU again on the sparse
# solver; a ladder asks for that at its last start alone, so that its earlier
# starts cost one run each.

SHUNTED = "deck\n.options rshunt=1e9\n.end\n"


def test_loop_runs_ask_for_the_sparse_run_at_their_first_and_last_start(loop_runs):
    fake = loop_runs(lambda name, text, params: NO_OP)
    with pytest.raises(spice.SimulationError):
        closed_loop.run_wrdata("free", SHUNTED, "free.data", {})
    asked = [name for name, retry in fake.sparse_retry.items() if retry]
    assert asked == ["free", "free_shunt"]
    assert len(fake.sparse_retry) == len(closed_loop.OP_STARTS)


def test_the_checks_keep_the_free_runs_shunts(loop_runs):
    # every start but the shunt start fails; the free run took the direct start
    fake = loop_runs(lambda name, text, params: None if "rshunt=3e8" in text else NO_OP)
    closed_loop.OP_START_USED["check_free"] = 0
    timing = {"first_edge": 30e-9, "t_ref0": 0.0}
    with pytest.raises(spice.SimulationError, match="check_gentle_gmin"):
        closed_loop.check_run(SHUNTED, 19, 9, 4, 0.02, timing, None)
    assert [call[0] for call in fake.calls] == ["check", "check_gmin", "check_gentle_gmin"]
    assert [name for name, retry in fake.sparse_retry.items() if retry] == ["check", "check_gentle_gmin"]


def test_the_checks_after_a_shunted_free_run_take_the_shunt_start(loop_runs):
    fake = loop_runs(lambda name, text, params: None if "rshunt=3e8" in text else NO_OP)
    closed_loop.OP_START_USED["check_free"] = closed_loop.OP_STARTS.index("shunt")
    timing = {"first_edge": 30e-9, "t_ref0": 0.0}
    closed_loop.check_run(SHUNTED, 19, 9, 4, 0.02, timing, None)
    assert [call[0] for call in fake.calls] == ["check_shunt"]
    assert closed_loop.OP_START_USED["check"] == closed_loop.OP_STARTS.index("shunt")


def test_a_check_without_the_free_runs_start_fails(loop_runs):
    loop_runs(lambda name, text, params: None)
    with pytest.raises(spice.SimulationError, match="free run's start"):
        closed_loop.check_run(SHUNTED, 19, 9, 4, 0.02, {"first_edge": 30e-9, "t_ref0": 0.0}, None)


def test_same_circuit_starts_split_on_the_shunt():
    assert closed_loop.same_circuit_starts(0) == ("direct", "gmin", "gentle_gmin")
    assert closed_loop.same_circuit_starts(2) == ("direct", "gmin", "gentle_gmin")
    assert closed_loop.same_circuit_starts(3) == ("shunt",)
    with pytest.raises(spice.SimulationError):
        closed_loop.same_circuit_starts(len(closed_loop.OP_STARTS))


def test_divider_runs_ask_for_the_sparse_run_at_their_own_start(divider_runs):
    fake = divider_runs(lambda name, text, params: NO_OP)
    with pytest.raises(spice.SimulationError):
        runner.divider_run("divider_n13", 13, 3.25e9, 0.35867, solved=SOLVED)
    assert [name for name, retry in fake.sparse_retry.items() if retry] == ["divider_n13_own_start"]
    assert len(fake.sparse_retry) == len(runner.DIVIDER_STARTS) + 1


def test_counter_decks_ask_for_the_sparse_run_at_their_own_start(divider_runs, monkeypatch):
    monkeypatch.setattr(runner, "deck", lambda name: "step\n.options noopiter\n.nodeset v(vbn)=0.4\n.end\n")
    fake = divider_runs(lambda name, text, params: NO_OP)
    with pytest.raises(spice.SimulationError):
        runner.counter_deck("divider_step", SOLVED, 0.372)
    assert [name for name, retry in fake.sparse_retry.items() if retry] == ["divider_step_own_start"]


def wake_tries(monkeypatch, corner="125", **options):
    """The tries of wake_run at the corner's temperature, each failing its settled sweep;
    returns each try's name with its sweep start and whether it asked for the sparse run."""
    asked = {}

    def run_text(name, body, sparse_retry=True, **params):
        asked[name] = (params.get("settle_from"), sparse_retry)
        raise spice.SimulationError(f"{name}: error: the settled sweep did not end at the corner's temperature")
    monkeypatch.setattr(runner, "run_text", run_text)
    monkeypatch.setenv("SIGNOFF_TEMP", corner)
    with pytest.raises(spice.SimulationError, match="settled sweep"):
        runner.wake_run("wake", "* wake\n.end\n", {"xip.vbn": 0.0077}, **options)
    return asked


def test_wake_tries_sweep_from_each_start_and_ask_for_the_sparse_run(monkeypatch):
    # at ss the sweep from 27 C stopped on both solvers in copies of a CI run's deck, and ran from 90 and 110 C
    assert wake_tries(monkeypatch) == {"wake": (None, True), "wake_from90": (90.0, True), "wake_from110": (110.0, True),
                                       "wake_corner": (126.0, True), "wake_own_start": (None, True)}


def test_wake_tries_at_the_cold_corner(monkeypatch):
    assert list(wake_tries(monkeypatch, corner="-40")) == [
        "wake", "wake_from90", "wake_from110", "wake_corner", "wake_own_start"]
    assert wake_tries(monkeypatch, corner="-40")["wake_corner"] == (-39.0, True)


def test_a_single_wake_try_asks_for_the_sparse_run(monkeypatch):
    assert wake_tries(monkeypatch, first_only=True) == {"wake": (None, True)}


def test_the_wake_deck_ends_where_its_sweep_stops():
    text = (spice.ROOT / "benches" / "wake.sp").read_text()
    error = text.index("echo \"error: the settled sweep did not end")
    assert text[error:text.index("end\n", error)].splitlines()[-1].strip() == "quit"
