# =============================================================================
# test_wireload.py    margins at single and doubled wire loads
# =============================================================================
# tests/cases/wireload/ is a made-up sweep folder with one command.log a bench
# run, as the sign-off tool leaves them: phase_margin is missed at ss with the
# doubled load, and pump_balance is missed on its lower side.

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import wireload  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "wireload" / "spec"
ROWS = [
    {"name": "phase_margin", "figure": "blocks.pm_min_deg", "min": 50, "unit": "deg"},
    {"name": "pump_balance", "figure": "pump.nominal_error_ps", "min": -2, "max": 2, "unit": "ps", "corners": ["tt"]},
]


def lines():
    return {(l["row"], l["corner"]): l for l in wireload.table(ROWS, wireload.read_runs(CASE, ROWS))}


def test_margin_sides():
    assert wireload.margin({"name": "a", "min": 50}, 56.5) == pytest.approx(6.5)
    assert wireload.margin({"name": "a", "max": 4}, 3.25) == pytest.approx(0.75)
    assert wireload.margin({"name": "a", "min": -2, "max": 2}, -0.12) == pytest.approx(1.88)
    # a figure past the limit gives a negative margin, whichever side
    assert wireload.margin({"name": "a", "min": -2, "max": 2}, -2.5) < 0
    assert wireload.margin({"name": "a", "max": 4}, 8) < 0


@pytest.mark.parametrize("value, expected", [(2.5, 0.5), (-0.25, 0.75), (3.4, -0.4), (-1.3, -0.3)])
def test_two_sided_margin_is_the_nearer_side(value, expected):
    # the sides lie 4 apart, so the nearer and the farther side always differ
    assert wireload.margin({"name": "a", "min": -1, "max": 3}, value) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("row, value, expected", [
    ({"name": "a", "min": 50}, 48.5, -1.5), ({"name": "a", "min": 50}, 51.5, 1.5),
    ({"name": "a", "max": 4}, 2.5, 1.5), ({"name": "a", "max": 4}, 5.5, -1.5),
])
def test_one_sided_margin_has_its_sign(row, value, expected):
    assert wireload.margin(row, value) == pytest.approx(expected, rel=1e-12, abs=0)


def test_row_without_a_limit_is_refused():
    with pytest.raises(ValueError, match="no limit"):
        wireload.margin({"name": "a"}, 1.0)


@pytest.mark.parametrize("single, double", [(1.5, -0.5), (-0.5, 1.5)])
def test_table_margins_follow_each_load(single, double):
    rows = [{"name": "pump_balance", "figure": "pump.nominal_error_ps", "min": -2, "max": 2, "corners": ["tt"]}]
    values = {("pump_balance", "tt", 0.15e-15): single, ("pump_balance", "tt", 0.3e-15): double}
    (line,) = wireload.table(rows, values)
    assert line["margin_single"] == pytest.approx(2 - abs(single), rel=1e-12, abs=0)
    assert line["margin_double"] == pytest.approx(2 - abs(double), rel=1e-12, abs=0)
    assert line["move"] == pytest.approx(double - single, rel=1e-12, abs=0)


def test_table_reads_both_loads():
    found = lines()
    assert found[("phase_margin", "ss")]["margin_single"] == pytest.approx(4.2)
    assert found[("phase_margin", "ss")]["margin_double"] == pytest.approx(-1.0)
    assert found[("phase_margin", "ss")]["move"] == pytest.approx(-5.2)
    assert found[("pump_balance", "tt")]["margin_double"] == pytest.approx(-0.5)
    assert ("pump_balance", "ss") not in found


def test_missed_rows_are_marked():
    found = lines()
    assert wireload.status(found[("phase_margin", "ss")], "margin_double") == "missed"
    assert wireload.status(found[("phase_margin", "tt")], "margin_double") == "met"


def test_a_row_without_its_corner_is_an_error():
    rows = [{"name": "phase_margin", "figure": "blocks.pm_min_deg", "min": 50, "corners": ["tt", "ss", "ff", "sf"]}]
    with pytest.raises(ValueError, match="phase_margin at sf"):
        wireload.table(rows, wireload.read_runs(CASE, rows))


def test_run_folder_without_load_is_refused(tmp_path):
    (tmp_path / "blocks" / "tt").mkdir(parents=True)
    (tmp_path / "blocks" / "tt" / "command.log").write_text("pm_min_deg = 56.5\nbench_cpu_s = 1.0\n")
    with pytest.raises(ValueError, match="not a corner with a wire load"):
        wireload.read_runs(tmp_path, ROWS)


def test_figure_that_is_not_finite_is_refused(tmp_path):
    (tmp_path / "blocks" / "tt_cwire_3e-16").mkdir(parents=True)
    (tmp_path / "blocks" / "tt_cwire_3e-16" / "command.log").write_text("pm_min_deg = nan\nbench_cpu_s = 1.0\n")
    with pytest.raises(ValueError, match="nan"):
        wireload.read_runs(tmp_path, ROWS)


def test_last_printed_figure_wins(tmp_path):
    (tmp_path / "blocks" / "tt_cwire_3e-16").mkdir(parents=True)
    (tmp_path / "blocks" / "tt_cwire_3e-16" / "command.log").write_text("pm_min_deg = 40\npm_min_deg = 55\nbench_cpu_s = 1.0\n")
    assert wireload.read_runs(tmp_path, ROWS)[("phase_margin", "tt", 0.3e-15)] == 55


def test_configuration_rows_are_the_analog_benches():
    names = [row["name"] for row in wireload.rows()]
    assert "jitter" in names and "static_phase_error" in names and "pump_balance" in names
    assert "logic_failures" not in names and "setup_slack" not in names


def test_stopped_bench_gives_not_measured(tmp_path):
    run = tmp_path / "loop" / "ss_cwire_3e-16"
    run.mkdir(parents=True)
    (run / "command.log").write_text("deck check_free ended after 209.8 s\nerror: the free run divided by [18, 19], not 19\n")
    (tmp_path / "loop" / "ss_cwire_1.5e-16").mkdir(parents=True)
    (tmp_path / "loop" / "ss_cwire_1.5e-16" / "command.log").write_text("lock_error_ps = 1.37\nbench_cpu_s = 1.0\n")
    errors = wireload.bench_errors(tmp_path)
    rows = [{"name": "lock", "figure": "loop.lock_error_ps", "max": 10, "corners": ["ss"]}]
    values = wireload.read_runs(tmp_path, rows)
    assert values == {("lock", "ss", 0.15e-15): 1.37}
    (line,) = wireload.table(rows, values, errors)
    assert line["double"] is None and line["margin_single"] == pytest.approx(8.63)
    assert "divided by" in line["reason_double"]
    assert wireload.status(line, "margin_double") == "not measured"
    assert wireload.missed(line)
    # without the bench's error the missing figure is an error of the table
    with pytest.raises(ValueError, match="lock at ss, cwire 0.3 fF"):
        wireload.table(rows, values, {})


def test_run_that_did_not_end_gives_no_figure(tmp_path):
    # the tool stopped the bench at its time-out after it had printed a figure
    (tmp_path / "loop" / "tt_cwire_3e-16").mkdir(parents=True)
    (tmp_path / "loop" / "tt_cwire_3e-16" / "command.log").write_text("power_mw = 16.4\ndeck settle ended after 900 s\n")
    rows = [{"name": "power", "figure": "loop.power_mw", "max": 20, "corners": ["tt"]}]
    assert wireload.read_runs(tmp_path, rows) == {}
    assert "did not end" in wireload.bench_errors(tmp_path)[("loop", "tt", 0.3e-15)]


def test_open_row_without_a_figure_is_listed_as_open(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nnitclk:spec:lock the reason of the item\nother-item      not a row\n")
    assert wireload.open_rows(pending) == {"lock": "the reason of the item"}
    rows = [{"name": "lock", "figure": "loop.lock_error_ps", "max": 10, "corners": ["ss"]}]
    (line,) = wireload.table(rows, {}, {}, wireload.open_rows(pending))
    assert line["single"] is None and line["reason_single"] == "open item: the reason of the item"
    assert wireload.missed(line)
    # a row that is not open still has to have its figure
    with pytest.raises(ValueError, match="lock at ss, cwire 0.15 fF"):
        wireload.table(rows, {}, {}, {"jitter": "another row"})
