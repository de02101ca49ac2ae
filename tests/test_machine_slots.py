# =============================================================================
# test_machine_slots.py    a bench's priority, its share of the cores and the
#                          machine's slots
# =============================================================================
# Each test takes a slot folder of its own, so no run of a bench on the
# machine shares its slots.

import fcntl
import os
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

TRIES = 400  # polls of 0.01 s at most for a state that the test waits for


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    monkeypatch.setattr(spice, "BENCH", "blocks")
    monkeypatch.setattr(spice, "_SHARE", None)
    monkeypatch.setattr(spice, "_GOING", {"runs": 0})
    return tmp_path / "slots"


def peak_runs(threads, count, monkeypatch, bench="blocks"):
    """The most runs at once, of threads runs of bench on count slots."""
    monkeypatch.setattr(spice, "SLOT_COUNT", count)
    monkeypatch.setattr(spice, "workers", lambda: 8)
    spice.set_bench(bench)
    lock = threading.Lock()
    state = {"now": 0, "peak": 0, "done": 0}
    gate = threading.Barrier(threads)

    def one():
        gate.wait()
        with spice.machine_slot():
            with lock:
                state["now"] += 1
                state["peak"] = max(state["peak"], state["now"])
            time.sleep(0.05)
            with lock:
                state["now"] -= 1
        with lock:
            state["done"] += 1

    workers = [threading.Thread(target=one) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert state["done"] == threads
    return state["peak"]


@pytest.mark.parametrize("count", [1, 2, 3])
def test_the_long_benches_never_pass_the_slots(slots, monkeypatch, count):
    assert peak_runs(8, count, monkeypatch) == count
    assert spice._going() == 0


def test_a_lock_that_holds_nothing_fails_the_count(slots, monkeypatch):
    # a slot that is not locked lets every run through at once
    real = fcntl.flock

    def no_lock(handle, operation):
        if operation & fcntl.LOCK_EX:
            return None
        return real(handle, operation)

    monkeypatch.setattr(spice.fcntl, "flock", no_lock)
    assert peak_runs(8, 2, monkeypatch) > 2


def test_a_short_bench_runs_its_share_whatever_the_slots(slots, monkeypatch):
    # on one slot the budget bench's share is its least, 2 runs, and it takes no slot
    assert peak_runs(8, 1, monkeypatch, bench="budget") == 2


HOLDER = textwrap.dedent("""
    import sys
    from pathlib import Path
    sys.path.insert(0, sys.argv[1])
    from model import spice
    spice.SLOT_FOLDER = Path(sys.argv[2])
    spice.SLOT_COUNT = 1
    spice.SLOT_POLL_S = 0.01
    spice.set_bench(sys.argv[3])
    spice._GOING["runs"] = int(sys.argv[4])
    with spice.machine_slot():
        print("holding", flush=True)
        sys.stdin.readline()
""")


def holder(folder, bench="blocks", going=0, wait=True):
    """A bench process with going runs of its own going, that holds one run (on the only slot, for a long
    bench) until its input ends a line."""
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(ROOT), str(folder), bench, str(going)],
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    if wait:
        assert process.stdout.readline().strip() == "holding"
    return process


def release(process):
    process.stdin.write("\n")
    process.stdin.flush()
    process.wait()


def stop(*processes):
    for process in processes:
        process.kill()
        process.wait()


def until(condition):
    for _ in range(TRIES):
        if condition():
            return True
        time.sleep(0.01)
    return False


def slot_taken():
    handle = spice._free_slot()
    if handle is None:
        return False
    os.close(handle)
    return True


def waits_at(count):
    handle = spice._lock_file(f"wait{count}")
    try:
        return spice._waiting(handle)
    finally:
        os.close(handle)


def test_a_slot_is_free_when_its_process_is_killed(slots, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    process = holder(slots)
    try:
        assert spice._free_slot() is None
        process.kill()
        process.wait()
        assert until(slot_taken)
    finally:
        stop(process)


def run_in_thread(order, tag):
    def body():
        with spice.machine_slot():
            order.append(tag)
    thread = threading.Thread(target=body)
    thread.start()
    return thread


def test_a_short_bench_starts_while_every_slot_is_held(slots, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    spice.set_bench("iq_mismatch")
    other = holder(slots)
    try:
        order = []
        run_in_thread(order, "short").join(timeout=TRIES * 0.01)
        assert order == ["short"]
    finally:
        release(other)


def test_a_long_bench_waits_for_a_slot(slots, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    other = holder(slots)
    try:
        order = []
        thread = run_in_thread(order, "long")
        assert until(lambda: waits_at(0))
        time.sleep(0.1)
        assert order == []
        release(other)
        thread.join(timeout=TRIES * 0.01)
        assert order == ["long"]
    finally:
        stop(other)


@pytest.mark.parametrize("own, others, first", [(2, 0, "other"), (0, 2, "own")])
def test_a_freed_slot_goes_to_the_bench_with_fewer_runs_going(slots, monkeypatch, own, others, first):
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    spice._GOING["runs"] = own
    keeper = holder(slots)                                        # holds the only slot
    waiter = holder(slots, bench="loop", going=others, wait=False)
    try:
        assert until(lambda: waits_at(others))
        order = []
        thread = run_in_thread(order, "own")
        assert until(lambda: waits_at(own))
        release(keeper)
        if first == "other":
            assert waiter.stdout.readline().strip() == "holding"
            time.sleep(0.1)
            assert order == []
            release(waiter)
            thread.join(timeout=TRIES * 0.01)
            assert order == ["own"]
        else:
            thread.join(timeout=TRIES * 0.01)
            assert order == ["own"]
            assert waiter.stdout.readline().strip() == "holding"
            release(waiter)
    finally:
        stop(keeper, waiter)


def test_waiting_below_sees_only_lower_counts(slots):
    other = spice._lock_file("wait1")
    try:
        fcntl.flock(other, fcntl.LOCK_SH)
        assert spice._waiting_below(2) is True
        # a bench with one run going is not held back by another at one
        assert spice._waiting_below(1) is False
        assert spice._waiting_below(0) is False
        os.close(other)
        other = None
        assert spice._waiting_below(2) is False
    finally:
        if other is not None:
            os.close(other)


def test_no_waiting_run_is_seen_as_none(slots):
    handle = spice._lock_file("wait0")
    try:
        assert spice._waiting(handle) is False
        other = spice._lock_file("wait0")
        fcntl.flock(other, fcntl.LOCK_SH)
        assert spice._waiting(handle) is True
        os.close(other)
        assert spice._waiting(handle) is False
    finally:
        os.close(handle)


# -----------------------------------------------------------------------------
# Priorities
# -----------------------------------------------------------------------------

def signoff_minutes():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "nitclk.toml").read_text())
    return {bench["name"]: bench["minutes"] for bench in config["bench"]}


def out_of_rank(minutes, table):
    """Pairs of benches where the one that signoff stops sooner runs at a higher nice value."""
    return [(a, b) for a in table for b in table
            if minutes[a] < minutes[b] and table[a][0] > table[b][0]]


def test_every_simulating_bench_has_a_priority():
    assert set(signoff_minutes()) - {"logic", "flow"} == set(spice.BENCHES)


def test_the_benches_stopped_sooner_run_ahead():
    minutes = signoff_minutes()
    assert out_of_rank(minutes, spice.BENCHES) == []
    swapped = dict(spice.BENCHES, pump=(19, 1))
    assert ("pump", "loop") in out_of_rank(minutes, swapped)


def test_the_loop_runs_ahead_of_the_blocks():
    # the loop bench's settling run is the longest chain of a sign-off run
    assert spice.BENCHES["loop"][0] < spice.BENCHES["blocks"][0]


def test_the_long_benches_run_on_the_slots():
    minutes = signoff_minutes()
    on_slots = {name for name, (_, part) in spice.BENCHES.items() if part is None}
    assert on_slots == {name for name in spice.BENCHES if minutes[name] == max(minutes.values())}


@pytest.mark.parametrize("bench", ["iq_mismatch", "budget", "loop", "blocks"])
def test_ngspice_starts_at_the_bench_nice(slots, tmp_path, monkeypatch, bench):
    # a stand-in for ngspice that prints its own nice value
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nnice\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    spice.set_bench(bench)
    done = spice._ngspice("deck.sp", tmp_path, 60)
    assert int(done.stdout) == os.nice(0) + spice.BENCHES[bench][0]


# -----------------------------------------------------------------------------
# Shares
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, cores, expected", [("blocks", 8, 0), ("loop", 8, 0), ("pump", 8, 8),
                                                    ("budget", 8, 4), ("iq_mismatch", 8, 8), ("mismatch", 4, 2),
                                                    ("budget", 2, 2), ("pump", 16, 16), ("budget", 16, 8)])
def test_share_of_the_cores(slots, monkeypatch, bench, cores, expected):
    monkeypatch.setattr(spice, "SLOT_COUNT", cores)
    monkeypatch.delenv("NITCLK_WORKERS", raising=False)
    monkeypatch.setattr(spice, "workers", lambda: cores)
    spice.set_bench(bench)
    assert spice.share() == expected


def test_share_is_held_to_the_worker_count(slots, monkeypatch):
    monkeypatch.setenv("NITCLK_WORKERS", "1")
    spice.set_bench("pump")
    assert spice.share() == 1


def test_a_bench_without_a_priority_fails(slots):
    with pytest.raises(spice.SimulationError, match="no priority"):
        spice.set_bench("nobench")


def test_workers_default_to_every_core(monkeypatch):
    monkeypatch.delenv("NITCLK_WORKERS", raising=False)
    assert spice.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("NITCLK_WORKERS", "3")
    assert spice.workers() == 3
    monkeypatch.setenv("NITCLK_WORKERS", "0")
    with pytest.raises(spice.SimulationError):
        spice.workers()


# -----------------------------------------------------------------------------
# Stopping a run
# -----------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "ngspice").write_text("#!/bin/sh\n" + script + "\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_stopped_run_is_killed(slots, tmp_path, monkeypatch):
    # a stand-in that would run for a minute, and writes its pid
    stand_in(tmp_path, monkeypatch, "echo $$ > pid\nexec sleep 60")
    monkeypatch.setattr(spice, "STOP_POLL_S", 0.05)
    stop = threading.Event()
    threading.Timer(0.5, stop.set).start()
    began = time.monotonic()
    with pytest.raises(spice.Stopped):
        spice._ngspice("deck.sp", tmp_path, 60, stop)
    assert time.monotonic() - began < 10
    pid = int((tmp_path / "pid").read_text())
    assert not Path(f"/proc/{pid}").exists()


def test_a_run_that_is_not_stopped_ends_with_its_output(slots, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sleep 0.3\necho done")
    monkeypatch.setattr(spice, "STOP_POLL_S", 0.05)
    done = spice._ngspice("deck.sp", tmp_path, 60, threading.Event())
    assert done.returncode == 0 and done.stdout.strip() == "done"


def test_the_hang_guard_still_holds_a_run_that_may_be_stopped(slots, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "exec sleep 60")
    monkeypatch.setattr(spice, "STOP_POLL_S", 0.05)
    with pytest.raises(subprocess.TimeoutExpired):
        spice._ngspice("deck.sp", tmp_path, 0.3, threading.Event())
