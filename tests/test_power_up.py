# =============================================================================
# test_power_up.py    power-up measures and the row on a broken copy
# =============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, power_up  # noqa: E402

PATCH = ROOT / "tests" / "cases" / "power_up_gate_line_doubled.patch"

VDD       = 0.7
T95       = 9.5e-9
RELEASE   = T95 + 64e-9
BAND      = T95 + 256e-9
STOP      = BAND + 8e-9
STEP      = 5e-12
VBN_FINAL = 0.39
F_FINAL   = 4.5e9
SWING     = 0.37


# -----------------------------------------------------------------------------
# Stand-in waveforms
# -----------------------------------------------------------------------------

def ramp(t, level):
    return np.clip(t / 10e-9, 0, 1) * level


def edge_down(t, at):
    return np.where(t < at, 1.0, np.clip(1 - (t - at) / 20e-12, 0, 1))


def wave(vbn_share=0.0, vbn_tau=40e-9, f_share=0.0, f_tau=40e-9, f_offset=0.0, swing=SWING, ring=True,
         bias_release=BAND):
    """Power-up run from a vdd ramp: vbn and the ring's frequency approach their final values exponentially.

    vbn starts at (1 - vbn_share) of its final value at the release, and
    the frequency at (1 - f_share) of F_FINAL (1 + f_offset), which it
    approaches with f_tau.
    """
    t = np.arange(0, STOP + STEP / 2, STEP)
    since = np.clip(t - RELEASE, 0, None)
    final = F_FINAL * (1 + f_offset)
    phase = final * (since - f_share * f_tau * (1 - np.exp(-since / f_tau)))
    running = np.sin(2 * np.pi * phase + np.pi / 2) * swing / 2
    diff = np.where(t < RELEASE, swing / 2, running) if ring else np.full_like(t, swing / 2)
    vbn = VBN_FINAL * (1 - vbn_share * np.exp(-since / vbn_tau))
    return {"time": t, "v(vdd)": ramp(t, VDD), "v(ring_rst)": ramp(t, VDD) * edge_down(t, RELEASE),
            "v(bias_rst)": ramp(t, VDD) * edge_down(t, bias_release), "v(vbn)": vbn,
            "v(p2)": VDD - swing / 2 + diff / 2, "v(n2)": VDD - swing / 2 - diff / 2}


def reference(freq=F_FINAL, cycles=30, swing=SWING):
    t = np.arange(0, 3e-9 + cycles / freq, STEP / 5)
    diff = np.sin(2 * np.pi * freq * t) * swing / 2
    return {"time": t, "v(p2)": diff / 2, "v(n2)": -diff / 2}


def figures(run, freq=F_FINAL, vbn_final=VBN_FINAL):
    return power_up.power_up_figures(run, power_up.reference_figures(reference(freq)), vbn_final)


def entry(share, tau):
    """Time after the release at which an exponential approach enters 1%."""
    return tau * math.log(share / power_up.TOLERANCE)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_reference_frequency():
    found = power_up.reference_figures(reference(4.2e9))
    assert found["freq"] == pytest.approx(4.2e9, rel=1e-5)
    assert found["swing"] == pytest.approx(SWING, rel=1e-3)


def test_settled_run_has_no_error():
    found, lines = figures(wave())
    assert not lines
    assert found["vbn_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["freq_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["t95_ns"] == pytest.approx(9.5, abs=0.01)
    assert found["release_ns"] == pytest.approx(64.0, abs=0.02)
    assert found["swing_mv"] == pytest.approx(SWING * 1e3, rel=1e-3)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_frequency_error_keeps_size_and_sign(offset):
    found, _ = figures(wave(f_offset=offset))
    assert found["freq_error_pct"] == pytest.approx(offset * 100, abs=0.01)
    assert found["settled_in_run"] == 0


def test_vbn_error_at_the_start_of_band():
    # 40% short at the release, 40 ns time constant: 0.34% short over the
    # 16 cycles before BAND, whose centre lies 8 cycles ahead of it
    found, _ = figures(wave(vbn_share=0.4))
    centre = BAND - power_up.WINDOW_CYCLES / 2 / F_FINAL
    expected = -0.4 * math.exp(-(centre - RELEASE) / 40e-9) * 100
    assert found["vbn_error_pct"] == pytest.approx(expected, rel=0.02)
    assert found["vbn_settle_ns"] == pytest.approx((RELEASE - T95 + entry(0.4, 40e-9)) * 1e9, abs=0.02)


def test_frequency_entry_lies_within_one_window():
    # 30% slow at the release, 30 ns time constant: inside 1% 102 ns later
    found, _ = figures(wave(f_share=0.3, f_tau=30e-9))
    inside = (RELEASE - T95 + entry(0.3, 30e-9)) * 1e9
    window = power_up.WINDOW_CYCLES / F_FINAL * 1e9
    assert inside <= found["freq_settle_ns"] <= inside + window
    assert found["powerup_ns"] == found["freq_settle_ns"]


def test_slower_settling_sets_the_time_figure():
    fast, _ = figures(wave(vbn_share=0.4, vbn_tau=20e-9, f_share=0.3, f_tau=20e-9))
    slow, _ = figures(wave(vbn_share=0.4, vbn_tau=50e-9, f_share=0.3, f_tau=20e-9))
    assert slow["powerup_ns"] == pytest.approx(slow["vbn_settle_ns"])
    assert slow["vbn_settle_ns"] - fast["vbn_settle_ns"] == pytest.approx(30 * math.log(40), abs=0.05)


def test_still_outside_at_the_end_is_a_bound_over_the_row():
    found, lines = figures(wave(vbn_share=0.4, vbn_tau=300e-9))
    assert found["settled_in_run"] == 0
    assert found["powerup_ns"] == pytest.approx((STOP - T95) * 1e9, abs=0.01)
    assert found["powerup_ns"] > 200
    assert "vbn_settle_ns" not in found
    assert lines and "lower bound" in lines[0]


def test_window_frequencies():
    edges = np.arange(40) / 4e9
    ends, found = power_up.window_frequencies(edges)
    assert found == pytest.approx(4e9)
    assert ends[0] == edges[power_up.WINDOW_CYCLES]


def test_time_mean_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert power_up.time_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_dead_ring_fails():
    with pytest.raises(ValueError, match="did not start"):
        figures(wave(ring=False))


def test_unregulated_swing_fails():
    with pytest.raises(ValueError, match="not regulating"):
        figures(wave(swing=0.8))


def test_dead_reference_ring_fails():
    run = reference()
    run["v(p2)"] = np.zeros_like(run["time"])
    run["v(n2)"] = np.zeros_like(run["time"])
    with pytest.raises(ValueError, match="did not start"):
        power_up.reference_figures(run)


def test_short_reference_run_fails():
    with pytest.raises(ValueError, match="fewer than"):
        power_up.reference_figures(reference(cycles=10))


def test_missing_vector_fails():
    run = wave()
    del run["v(bias_rst)"]
    with pytest.raises(ValueError, match="bias_rst"):
        figures(run)


def test_bias_release_away_from_band_fails():
    with pytest.raises(ValueError, match="bias_rst falls"):
        figures(wave(bias_release=BAND - 10e-9))


@pytest.mark.parametrize("vbn_final", [0.0, -0.2, math.nan])
def test_bad_operating_point_fails(vbn_final):
    with pytest.raises(ValueError):
        figures(wave(), vbn_final=vbn_final)


@pytest.mark.parametrize("case", ["garbled", "empty", "header_only", "ragged", "backwards"])
def test_garbled_waveform_file_fails(case):
    with pytest.raises(ValueError):
        power_up.reference_figures(measure.read_wrdata(ROOT / "tests" / "cases" / f"{case}.wrdata"))


# -----------------------------------------------------------------------------
# The row on the project and on a copy with the gate-line capacitor doubled
# -----------------------------------------------------------------------------

def test_patch_is_marked():
    assert PATCH.read_text().startswith("Deliberate test bug")


def project_copy(folder, patch=None):
    """The project without its build and history, the compiled models added, and a patch applied without fuzz."""
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    shutil.copytree(ROOT / "build" / "model", copy / "build" / "model")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(copy), "-i", str(patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"
    return copy


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """What signoff sim of the power-up bench at tt printed, on the project and on the patched copy.

    Both runs start together, so the two ngspice runs share the wall time.
    """
    runs = {}
    for name, patch in (("project", None), ("doubled", PATCH)):
        copy = project_copy(tmp_path_factory.mktemp(name), patch)
        runs[name] = subprocess.Popen(["signoff", "sim", "signoff/nitclk.toml", "power_up", "--corner", "tt",
                                       "--out", str(copy / "build" / "sim")],
                                      cwd=copy, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return {name: run.communicate()[0] for name, run in runs.items()}


def row(log, name):
    found = re.search(rf"^row {name}, (\w[\w ]*?)(?: on the schematic)?: ([-+0-9.eE]+) ", log, re.MULTILINE)
    assert found, f"no verdict for row {name}:\n{log[-3000:]}"
    return found.group(1), float(found.group(2))


def test_project_meets_the_power_up_rows_at_tt(verdicts):
    for name in ("power_up", "power_up_vbn", "power_up_frequency"):
        verdict, _ = row(verdicts["project"], name)
        assert verdict == "met", verdicts["project"][-3000:]


def test_doubled_gate_line_capacitor_fails_the_power_up_row_at_tt(verdicts):
    verdict, value = row(verdicts["doubled"], "power_up")
    assert verdict != "met"
    assert value > 200
