# =============================================================================
# test_release.py    judge of the counter release runs
# =============================================================================

import json
from pathlib import Path

import pytest

from model import run, spice

CASES = Path(__file__).resolve().parent / "cases"
FIN = 7e9
TIN = 1 / FIN
N = 19
# count after the wait of the retimed counter at tt: N - 2 and 0.14 cycles
COUNT = N - 2 + 0.14  # N - 1 less the swallowed cycle of an odd N
FALLING = 1.0


def found(phase, first=None, count=N, width=3.0, third=False, falling=FALLING):
    """A release run's printed edges for a release at phase input cycles after a rising clk edge."""
    t_edge = 1.4e-9
    t_rel = t_edge + phase * TIN
    wait = (falling - phase) % 2.0
    first = COUNT + wait if first is None else first
    values = {"t_edge": t_edge, "t_fall": t_edge + falling * TIN, "t_rel": t_rel,
              "rise1": t_rel + first * TIN, "fall1": t_rel + (first + width) * TIN,
              "rise2": t_rel + (first + count) * TIN}
    if third:
        values["rise3"] = values["rise2"] + 0.4 * TIN
    return values


def judged(cases, n=N, form="falling"):
    results = {name: run.release_case(values, n, FIN, form) | {"start": 0} for name, values in cases.items()}
    return run.release_figures({n: results}), results


def clean_cases():
    phases = [0.25 * k for k in range(8)] + [-0.1, -0.05, 0.05, 0.1, 0.9, 0.95, 1.05, 1.1]
    return {f"p{index}": found(phase % 2.0) for index, phase in enumerate(phases)}


def test_clean_releases_pass():
    figures, results = judged(clean_cases())
    assert figures["divider_release_extra_edges"] == 0
    assert figures["divider_release_miscounts"] == 0
    assert figures[f"release_n{N}_offset_cycles"] == pytest.approx(0.14, abs=1e-6)
    assert figures[f"release_n{N}_rising_gap_cycles"] == pytest.approx(0.05, abs=1e-6)


def test_phase_and_wait_known_answer():
    case = run.release_case(found(0.25), N, FIN)
    assert case["phase"] == pytest.approx(0.25, abs=1e-6)
    assert case["wait"] == pytest.approx(0.75, abs=1e-6)
    assert case["first"] == pytest.approx(COUNT + 0.75, abs=1e-6)
    assert case["count1"] == pytest.approx(N, abs=1e-6)


def test_extra_edge_after_the_release_is_caught():
    cases = clean_cases() | {"runt": found(0.95, first=0.3)}
    figures, results = judged(cases)
    assert results["runt"]["extra_edge"] == 1
    assert figures["divider_release_extra_edges"] == 1
    assert figures["divider_release_miscounts"] == 0


@pytest.mark.parametrize("shift", [-2.0, -1.0, 1.0, 2.0, 16.0])
def test_mixed_load_moves_the_first_period_and_is_caught(shift):
    cases = clean_cases() | {"mixed": found(0.5, first=COUNT + 0.5 + shift)}
    figures, results = judged(cases)
    assert results["mixed"]["extra_edge"] + results["mixed"]["miscount"] == 1
    assert figures["divider_release_extra_edges"] + figures["divider_release_miscounts"] == 1


def test_sampled_release_may_wait_a_whole_clock_cycle_more():
    cases = clean_cases() | {"late": found(0.98, first=COUNT + 0.02 + 2.0)}
    figures, results = judged(cases)
    assert results["late"]["miscount"] == 0
    assert figures["divider_release_miscounts"] == 0


def test_a_whole_cycle_late_away_from_the_falling_edge_is_a_miscount():
    cases = clean_cases() | {"late": found(0.5, first=COUNT + 0.5 + 2.0)}
    _, results = judged(cases)
    assert results["late"]["miscount"] == 1


@pytest.mark.parametrize("change", [{"count": N - 1}, {"count": N + 2}, {"width": 0.5}, {"third": True}])
def test_wrong_second_period_runt_or_third_edge_is_a_miscount(change):
    cases = clean_cases() | {"bad": found(0.5, **change)}
    figures, results = judged(cases)
    assert results["bad"]["miscount"] == 1
    assert figures["divider_release_miscounts"] == 1


def test_missing_second_edge_is_a_miscount():
    values = found(0.5)
    del values["rise2"]
    _, results = judged(clean_cases() | {"short": values})
    assert results["short"]["miscount"] == 1


def test_offset_outside_one_cycle_fails_every_n():
    cases = {name: found(values_phase, first=N - 2 + 1.6 + (FALLING - values_phase) % 2.0)
             for name, values_phase in (("a", 0.25), ("b", 0.5), ("c", 0.75))}
    figures, _ = judged(cases)
    assert figures[f"release_n{N}_offset_cycles"] == pytest.approx(1.6, abs=1e-6)
    assert figures["divider_release_miscounts"] == 1


def test_rising_form_waits_for_the_rising_edge():
    case = run.release_case(found(0.25), N, FIN, "rising")
    assert case["wait"] == pytest.approx(1.75, abs=1e-6)


def test_garbled_inputs_fail():
    values = found(0.5)
    del values["rise1"]
    with pytest.raises(spice.SimulationError):
        run.release_case(values, N, FIN)
    with pytest.raises(ValueError):
        run.release_case(found(0.5), N, FIN, "sideways")
    with pytest.raises(spice.SimulationError):
        run.release_judge({"a": {"count": float("nan"), "form": "falling"}}, N)


def test_earlier_counter_release_is_a_listed_miss():
    """The earlier counter, released at once, run through the release deck at tt: its extra edges and mixed loads stay counted."""
    record = json.loads((CASES / "release_earlier_counter_tt.json").read_text())
    fin = record["fin_hz"]
    for n in (16, 19):
        assert record["expected"][str(n)] > 0
        cases = {name: run.release_case(values, n, fin, "rising") | {"start": 0}
                 for name, values in record["runs"][str(n)].items()}
        figures = run.release_figures({n: cases})
        assert figures[f"release_n{n}_extra_edges"] + figures[f"release_n{n}_miscounts"] \
            == record["expected"][str(n)]
