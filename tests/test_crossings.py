# =============================================================================
# test_crossings.py    the crossings that make crossings runs and their names
# =============================================================================
# model/crossings.py reads the Makefile's CROSSINGS and describes each case
# from the corner that it starts from, with its settings over it. Made-up
# Makefiles are written to a temporary folder.

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import crossings  # noqa: E402


def makefile(tmp_path, text):
    path = tmp_path / "Makefile"
    path.write_text(text)
    return path


def test_project_crossings_and_their_conditions():
    found = dict(crossings.crossing_cases())
    assert found == {
        "ss_cold": "ss, 0.665 V, -40 C, R and C +20%",
        "ff_hot_low": "ff, 0.665 V, 125 C, R and C -20%",
        "ss_rc_low": "ss, 0.665 V, 125 C, R and C -20%",
        "ff_rc_high": "ff, 0.735 V, -40 C, R and C +20%",
        # fast and hot with the band currents at their lowest, at both ends of the supply
        "ff_hot_rc_high": "ff, 0.735 V, 125 C, R and C +20%",
        "ff_hot_rc_high_low": "ff, 0.665 V, 125 C, R and C +20%",
    }


def test_settings_override_the_corner(tmp_path):
    path = makefile(tmp_path, "CROSSINGS = a:tt:vdd=0.665 \\\n            b:tt:temp=125,rscale=0.8,cscale=0.8\n")
    assert crossings.crossing_cases(path) == (("a", "tt, 0.665 V, 25 C, R and C nominal"),
                                              ("b", "tt, 0.700 V, 125 C, R and C -20%"))


@pytest.mark.parametrize("settings, text", [
    # the sign of the spread follows the scale
    ("rscale=1.2,cscale=1.2", "ff, 0.735 V, -40 C, R and C +20%"),
    ("rscale=0.8,cscale=0.8", "ff, 0.735 V, -40 C, R and C -20%"),
    # R and C apart are named apart
    ("rscale=1.2", "ff, 0.735 V, -40 C, R +20%, C -20%"),
    # the corner's own values where nothing is set
    ("vdd=0.735", "ff, 0.735 V, -40 C, R and C -20%"),
])
def test_passives_and_supply(tmp_path, settings, text):
    path = makefile(tmp_path, f"CROSSINGS = x:ff:{settings}\n")
    assert crossings.crossing_cases(path) == (("x", text),)


def test_a_wrong_description_is_told_apart(tmp_path):
    # the fast and hot crossing described with the corner's passives is another case
    path = makefile(tmp_path, "CROSSINGS = x:ff:vdd=0.665,temp=125\n")
    assert crossings.crossing_cases(path)[0][1] != "ff, 0.665 V, 125 C, R and C +20%"


@pytest.mark.parametrize("text, match", [
    ("OTHER = a:tt:vdd=0.7\n", "0 CROSSINGS lines"),
    ("CROSSINGS = a:tt:vdd=0.7\nCROSSINGS = b:tt:vdd=0.7\n", "2 CROSSINGS lines"),
    ("CROSSINGS =\n", "names no case"),
    ("CROSSINGS = a:tt:cwire=0.3e-15\n", "cwire is not described"),
])
def test_bad_lists_fail(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        crossings.crossing_cases(makefile(tmp_path, text))


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        crossings.crossing_cases(makefile(tmp_path, "CROSSINGS = a:nokit:vdd=0.7\n"))


def run_folder(tmp_path, name, values="", log=None, command_error=None):
    """A made-up crossing run: values.csv with the rows given, a blocks command.log, and the sim's log beside."""
    spec = tmp_path / "crossings" / name / "spec"
    (spec / "blocks" / "ff").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "blocks" / "ff" / "command.log").write_text("deck band00 ended after 1 s\n"
                                                         + (f"error: {command_error}\n" if command_error else ""))
    if log is not None:
        (tmp_path / f"crossings-{name}.log").write_text(log)
    return spec.parent


TIMEOUT = ("row f_low, not measured: 1 of 1 runs gave no value: at ff, the command of bench blocks had not "
           "finished after 90 minutes (patience = 3 triples every time-out); see x\n")


def test_a_timed_out_bench_is_a_stop_with_its_reason(tmp_path):
    found, error = crossings.read_case(run_folder(tmp_path, "x", "power_up,ff,87.6,ns,schematic\n", TIMEOUT))
    assert found == {"power_up": 87.6}
    assert error.startswith("bench blocks had not finished after 90 minutes")


def test_a_run_without_figures_or_a_reason_fails(tmp_path):
    # the same run without the sim's log: nothing says why the rows are missing
    with pytest.raises(ValueError, match="neither figures nor an error"):
        crossings.read_case(run_folder(tmp_path, "x"))


def test_a_bench_error_and_a_time_out_are_both_named(tmp_path):
    log = TIMEOUT.replace("bench blocks", "bench power_up").replace("90 minutes", "15 minutes")
    _, error = crossings.read_case(run_folder(tmp_path, "x", log=log, command_error="wake: ngspice exited with 1"))
    assert error.startswith("wake: ngspice exited with 1; bench power_up had not finished after 15 minutes")
