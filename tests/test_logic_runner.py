# =============================================================================
# test_logic_runner.py    logic bench runner on made-up case records
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402


def record(case, checks=3, failed=(), info=None, table="oscillator_tt"):
    return {"table": table, "case": case, "checks": checks, "failures": len(failed), "failed": list(failed),
            "info": info or {}}


def tables(folder, corners=run_logic.CORNERS):
    for name in ("synthetic",) + tuple(corners):
        (folder / f"oscillator_{name}.json").write_text("{}\n")


def no_simulation(*args, **kwargs):
    raise AssertionError("the bench went on to simulate")


# =============================================================================
# Tables
# =============================================================================

def test_every_corner_table_is_taken(tmp_path):
    tables(tmp_path)
    found = run_logic.default_tables(tmp_path)
    assert [path.name for path in found] == ["oscillator_synthetic.json", "oscillator_tt.json",
                                             "oscillator_ss.json", "oscillator_ff.json"]


@pytest.mark.parametrize("missing", ["tt", "ss", "ff", "synthetic"])
def test_a_missing_table_fails(tmp_path, missing):
    tables(tmp_path)
    (tmp_path / f"oscillator_{missing}.json").unlink()
    with pytest.raises(RuntimeError, match=f"oscillator_{missing}.json"):
        run_logic.default_tables(tmp_path)


def test_bench_without_a_corner_table_stops_with_an_error(tmp_path, monkeypatch, capsys):
    tables(tmp_path, corners=("tt", "ff"))
    project_tables = run_logic.default_tables
    monkeypatch.setattr(run_logic, "default_tables", lambda: project_tables(tmp_path))
    monkeypatch.setattr(run_logic, "reset_test", no_simulation)
    monkeypatch.setattr(run_logic, "cocotb_cases", no_simulation)
    monkeypatch.setattr(sys, "argv", ["run_logic.py", "--build", str(tmp_path / "build")])
    assert run_logic.main() == 2
    assert "oscillator_ss.json" in capsys.readouterr().err



# =============================================================================
# Case records
# =============================================================================

def test_passing_cases_are_counted():
    result = run_logic.tally([record("band_search", info={"band": 9}), record("gain_trim", info={"gain": 4}),
                              record("cold_lock", info={"cold_lock_us": 7.1})])
    assert result["failures"] == 0 and result["cases"] == 3
    assert result["cold"] == 7.1 and result["codes"] == (9, 4)
    assert all(" pass " in line for line in result["lines"])


def test_failed_checks_are_counted_and_printed():
    result = run_logic.tally([record("steps", checks=5, failed=["relock 1.2 us", "band moved"]), record("ends")])
    assert result["failures"] == 2 and result["cases"] == 2
    assert "FAIL" in result["lines"][0]
    assert result["lines"][1:3] == ["    miss: relock 1.2 us", "    miss: band moved"]
    assert result["codes"] is None and result["cold"] is None


def test_a_case_without_checks_is_a_failure():
    result = run_logic.tally([record("registers"), record("standby", checks=0)])
    assert result["failures"] == 1
    assert result["lines"][-2].startswith("standby [oscillator_tt]") and "FAIL" in result["lines"][-2]
    assert result["lines"][-1] == "    miss: the case made no check"


def test_a_table_without_cases_fails():
    with pytest.raises(ValueError, match="no case"):
        run_logic.tally([])


@pytest.mark.parametrize("broken", [{"checks": "3"}, {"failures": None}, {"failed": "x"}, {"checks": True}])
def test_a_garbled_record_fails(broken):
    with pytest.raises(ValueError, match="case record"):
        run_logic.tally([record("steps") | broken])


def test_a_record_without_its_keys_fails():
    bare = record("steps")
    del bare["checks"]
    with pytest.raises(ValueError, match="checks"):
        run_logic.judge(bare)


# =============================================================================
# Results file
# =============================================================================

def write_results(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))


def test_results_file_with_its_done_line(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [record("steps"), {"done": True}])
    assert run_logic.read_records(path, "table", "log") == [record("steps")]


def test_results_file_cut_short_fails(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [record("steps")])
    with pytest.raises(RuntimeError, match="stopped before its last case"):
        run_logic.read_records(path, "table", "log")
    with pytest.raises(RuntimeError, match="no case results"):
        run_logic.read_records(tmp_path / "absent.jsonl", "table", "log")


def test_bench_counts_a_case_without_checks(tmp_path, monkeypatch, capsys):
    table = tmp_path / "oscillator_made_up.json"
    table.write_text("{}\n")
    monkeypatch.setattr(run_logic, "reset_test", lambda build: (0, ""))
    monkeypatch.setattr(run_logic, "cocotb_cases", lambda build, table, only, sweep: [
        record("registers", table=table.stem), record("standby", checks=0, table=table.stem)])
    monkeypatch.setattr(run_logic, "cosim_case", no_simulation)
    monkeypatch.setattr(sys, "argv", ["run_logic.py", str(table), "--only", "registers,standby",
                                      "--build", str(tmp_path / "build")])
    assert run_logic.main() == 0
    out = capsys.readouterr().out
    assert "failures = 1" in out and "cases = 3" in out
    assert "    miss: the case made no check" in out
