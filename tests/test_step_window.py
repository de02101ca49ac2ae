# =============================================================================
# test_step_window.py    step windows of the loop decks and the f0 correction
# =============================================================================
# The loop decks bound their step inside windows at the reference edges
# (benches/step_window.va). The settling run's f0 correction takes the time
# average of the squared step, so the windows' share must be the one that the
# decks run, and the decks' own defaults must be the runner's.

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import closed_loop  # noqa: E402


def deck_defaults(name):
    text = (ROOT / "benches" / name).read_text()
    line = re.search(r"^\.param win_h=.*$", text, re.MULTILINE).group(0)
    found = dict(re.findall(r"(win_\w+)=(\S+)", line))
    return {key: float(value.rstrip("p")) * 1e-12 for key, value in found.items()}


@pytest.mark.parametrize("deck", ["loop.sp", "loop_settle.sp"])
def test_deck_defaults_are_the_runner_constants(deck):
    assert deck_defaults(deck) == pytest.approx({
        "win_h": closed_loop.WINDOW_STEP, "win_lead": closed_loop.WINDOW_LEAD,
        "win_lead_f": closed_loop.WINDOW_LEAD_FALL, "win_trail": closed_loop.WINDOW_TRAIL,
        "win_trail_f": closed_loop.WINDOW_TRAIL_FALL}, rel=1e-9, abs=0)


@pytest.mark.parametrize("deck", ["loop.sp", "loop_settle.sp"])
def test_decks_pass_the_windows_to_the_instrument(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(r"^Nwin ref_src 0 step_window_model", text, re.MULTILINE)
    for key in ("hwin={win_h*step_scale}", "lead={win_lead}", "lead_f={win_lead_f}", "trail={win_trail}",
                "trail_f={win_trail_f}"):
        assert key in text


def test_runner_passes_the_windows():
    params = closed_loop.behavioural_params(19, {"f0": 4.75e9, "kvco": 2e9, "pole_hz": 2e8, "latency": 60e-12},
                                            0.0, 1e-9, 2e-9, 2e-9, 1e-7)
    assert [params[key] for key in ("win_h", "win_lead", "win_lead_f", "win_trail", "win_trail_f")] == \
        ["2p", "150p", "30p", "400p", "200p"]
    assert closed_loop.code_params(19, 9, 4, 0.0)["win_h"] == "2p"


def test_mean_square_step_counts_both_edges():
    # 250 MHz: (150 + 400) ps at the rising edge and (30 + 200) ps at the
    # falling one are 19.5% of the time at 2 ps, the rest at 4 ps
    assert closed_loop.mean_square_step(1.0) == pytest.approx((0.805 * 16 + 0.195 * 4) * 1e-24, rel=1e-9, abs=0)
    # counting the rising window alone would give 14.35 ps^2
    assert closed_loop.mean_square_step(1.0) != pytest.approx((0.8625 * 16 + 0.1375 * 4) * 1e-24, rel=1e-3, abs=0)


def test_f0_correction_follows_the_mean_square_step():
    fit = {"f0": 4.75e9, "kvco": 2e9, "pole_hz": 2e8, "latency": 60e-12}
    f0 = float(closed_loop.behavioural_params(19, fit, 0.0, 1e-9, 2e-9, 2e-9, 1e-7)["f0"])
    slow = (2 * 3.141592653589793 * 4.75e9) ** 2 * 13.66e-24 / 12
    assert f0 / 4.75e9 - 1 == pytest.approx(slow, rel=1e-5)
    # a correction at the 4 ps step alone is 17% larger and fails
    assert f0 / 4.75e9 - 1 != pytest.approx((2 * 3.141592653589793 * 4.75e9 * 4e-12) ** 2 / 12, rel=1e-2)
