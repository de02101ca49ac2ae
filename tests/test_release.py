# =============================================================================
# test_release.py    miscounts of the divider release deck
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import run as runner  # noqa: E402
from model import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
N = 19


def releases(first=18.0, width=3.09, counts=(19.0, 19.0), phases=None, **changes):
    """Figures of a release deck whose eight releases step through the period in eighths."""
    phases = phases or [(0.874 + 0.625 * k) % 1.0 for k in range(runner.RELEASES)]
    found = {}
    for k in range(runner.RELEASES):
        found |= {f"phase{k}": phases[k], f"first{k}": first, f"width{k}": width,
                  f"count1_{k}": counts[0], f"count2_{k}": counts[1]}
    return found | changes


def test_whole_releases_count_nothing():
    figures = runner.release_figures(releases(), N)
    assert figures["miscounts"] == 0
    assert figures["phase_gap"] == pytest.approx(0.125, abs=1e-6)


def test_an_edge_at_the_release_is_a_miscount():
    # the early divided edge of the counter without its retiming (0.44 cycles)
    assert runner.release_figures(releases(first3=0.44), N)["miscounts"] == 1


def test_a_first_edge_a_period_late_is_a_miscount():
    assert runner.release_figures(releases(first5=2 * N), N)["miscounts"] == 1


def test_the_first_edge_window_ends():
    assert runner.release_figures(releases(first0=N - 2.0, first1=N + 1.0), N)["miscounts"] == 0
    assert runner.release_figures(releases(first0=N - 2.1), N)["miscounts"] == 1
    assert runner.release_figures(releases(first0=N + 1.1), N)["miscounts"] == 1


def test_a_runt_first_pulse_is_a_miscount():
    assert runner.release_figures(releases(width2=0.4), N)["miscounts"] == 1


def test_a_period_without_its_swallow_is_a_miscount():
    assert runner.release_figures(releases(count1_4=18.0), N)["miscounts"] == 1
    assert runner.release_figures(releases(count2_6=20.0), N)["miscounts"] == 1


def test_every_release_counts():
    assert runner.release_figures(releases(counts=(18.0, 19.0)), N)["miscounts"] == runner.RELEASES


def test_phases_that_repeat_fail_the_deck():
    # four phases, each twice, as the swallow count of the unretimed counter gave
    phases = [0.879, 0.003, 0.629, 0.254] * 2
    with pytest.raises(spice.SimulationError, match="gap"):
        runner.release_figures(releases(phases=phases), N)


def test_a_missing_figure_fails_the_deck():
    found = releases()
    del found["width7"]
    with pytest.raises(spice.SimulationError, match="width7"):
        runner.release_figures(found, N)


def test_dev_run_of_the_retimed_counter_at_ss_with_doubled_wire_loads():
    case = json.loads((CASES / "release_retimed_ss_0p3.json").read_text())
    assert runner.release_figures(case["figures"], N)["miscounts"] == 0


def test_dev_run_of_the_counter_without_retiming_fails():
    # its swallow count differs between runs, so four phases repeat, and two
    # releases gave a divided edge 0.44 input cycles after the release
    case = json.loads((CASES / "release_unretimed_ss_0p3.json").read_text())
    assert sum(1 for k in range(runner.RELEASES) if case["figures"][f"first{k}"] < 1) == 2
    with pytest.raises(spice.SimulationError, match="gap"):
        runner.release_figures(case["figures"], N)
