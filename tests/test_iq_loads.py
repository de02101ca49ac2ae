# =============================================================================
# test_iq_loads.py    ring loads of the benches against the top level
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from model import iq_mismatch

ROOT = Path(__file__).resolve().parent.parent

# benches that load the ring as the top level does, with their ring node names
BENCHES = ("vco", "iq", "power_up", "replica_pole", "vbp_gain")
LOADS   = ("prescaler", "out_buffer", "clock_load")


# -----------------------------------------------------------------------------
# Ring inputs of every load
# -----------------------------------------------------------------------------

def ring_loads(text, ring_node):
    """Sorted (cell, first input, second input) of every instance of LOADS, in ring node names p0 to n3."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] not in LOADS:
            continue
        inputs = tuple(ring_node(word) for word in words[1:3])
        found.append((words[-1], *inputs))
    return sorted(found)


def top_node(word):
    match = re.fullmatch(r"ring_([pn][0-3])", word)
    return match.group(1) if match else word


def bench_node(word):
    return word if re.fullmatch(r"[pn][0-3]", word) else "?" + word


def top_loads(text=None):
    return ring_loads(text or (ROOT / "cells" / "nitclk.sp").read_text(), top_node)


def test_top_level_takes_q_two_stages_after_i():
    loads = top_loads()
    assert ("out_buffer", "p3", "n3") in loads
    assert ("out_buffer", "n1", "p1") in loads
    assert ("clock_load", "p3", "n3") in loads
    assert ("prescaler", "p1", "n1") in loads


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_loads_the_ring_as_the_top_level(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ring_loads(text, bench_node) == top_loads()


def test_a_swapped_q_buffer_is_told_apart():
    # I and Q swapped at the top level: Q from stage 1 uncrossed
    text = (ROOT / "cells" / "nitclk.sp").read_text()
    swapped = text.replace("Xoutq ring_n1 ring_p1", "Xoutq ring_p1 ring_n1")
    assert swapped != text
    vco = (ROOT / "benches" / "vco.sp").read_text()
    assert ring_loads(vco, bench_node) != top_loads(swapped)


def test_a_missing_dummy_is_told_apart():
    vco = (ROOT / "benches" / "vco.sp").read_text()
    without = "\n".join(line for line in vco.splitlines() if not line.rstrip().endswith("clock_load"))
    assert ring_loads(without, bench_node) != top_loads()


# -----------------------------------------------------------------------------
# Ring stages paired for the spacing
# -----------------------------------------------------------------------------

def fins_on(text, node):
    """Fins of every device of ring.sp whose drain or gate is on node, by type and terminal."""
    fins = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("N") or len(words) < 6:
            continue
        fin = int(re.search(r"nfin=(\d+)", line).group(1))
        kind = words[5]
        for terminal, word in (("d", words[1]), ("g", words[2])):
            if word == node:
                fins[(kind, terminal)] = fins.get((kind, terminal), 0) + fin
    return fins


def test_stages_zero_and_two_carry_the_same_dummies():
    text = (ROOT / "cells" / "ring.sp").read_text()
    # ring_start's drains on stage 0, from cells/ring_start.sp
    start = (ROOT / "cells" / "ring_start.sp").read_text()
    drains = {}
    for node in ("a", "b"):
        for (kind, terminal), fin in fins_on(start, node).items():
            if terminal == "d":
                drains[(node, kind)] = fin
    for side, node in (("p", "a"), ("n", "b")):
        zero = fins_on(text, f"{side}0")
        two = fins_on(text, f"{side}2")
        assert two.get(("pmos_lvt", "d"), 0) == drains[(node, "pmos_lvt")]
        assert two.get(("nmos_lvt", "d"), 0) == drains[(node, "nmos_lvt")]
        assert zero.get(("nmos_lvt", "g"), 0) == two.get(("nmos_lvt", "g"), 0) > 0


# -----------------------------------------------------------------------------
# Mismatch bench summary
# -----------------------------------------------------------------------------

def result(mean_deg, error_deg):
    return {"mean_deg": mean_deg, "error_deg": error_deg, "duty_i": 0.5, "duty_q": 0.5,
            "duty_i_worst": 0.5, "duty_q_worst": 0.5, "frequency_hz": 4.75e9, "sign": 1,
            "ring_mean_deg": mean_deg, "ring_error_deg": error_deg}


def test_worst_seed_is_the_largest_departure():
    seeds = (1, 2, 3)
    results = {1: result(90.1, 0.2), 2: result(89.3, 0.9), 3: result(90.4, 0.5)}
    figures, lines = iq_mismatch.summary(result(90.0, 0.05), results, seeds)
    assert figures["iq_error_worst_seed"] == 2
    assert figures["iq_error_worst_deg"] == pytest.approx(0.9, abs=1e-9)
    assert figures["iq_spacing_sigma_deg"] == pytest.approx(float(np.std([90.1, 89.3, 90.4], ddof=1)), abs=1e-9)
    assert len(lines) == 3


def test_equal_seeds_fail_as_offsets_not_drawn():
    seeds = (1, 2, 3)
    results = {seed: result(90.02, 0.03) for seed in seeds}
    with pytest.raises(ValueError, match="no offset was drawn"):
        iq_mismatch.summary(result(90.02, 0.03), results, seeds)


# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------

def fake_ring(slope):
    """A ring whose log frequency is linear in vbn, 4.75 GHz at 0.40 V; the runs made, by tag."""
    made = {}

    def search_run(vbn, tag):
        made[tag] = vbn
        return iq_mismatch.TARGET_HZ * np.exp(slope * (vbn - 0.40))
    return search_run, made


@pytest.mark.parametrize("slope", [4.0, -4.0])
def test_bias_search_runs_both_guesses_then_steps(monkeypatch, slope):
    search_run, made = fake_ring(slope)
    monkeypatch.setattr(iq_mismatch, "search_run", search_run)
    vbn, runs = iq_mismatch.bias_search()
    # the guesses come first, in their order, whichever run ended first
    assert [v for v, _ in runs[:2]] == list(iq_mismatch.VBN_GUESSES)
    assert made["iq_search0"] == iq_mismatch.VBN_GUESSES[0] and made["iq_search1"] == iq_mismatch.VBN_GUESSES[1]
    # a linear log frequency is solved by the first secant step, in mV
    assert len(runs) == 3
    assert abs(vbn - 0.40) * 1e3 < 1e-6


def test_bias_search_stops_at_its_count(monkeypatch):
    # a ring that never reaches the target: at most 4.5 GHz, at 0.40 V
    monkeypatch.setattr(iq_mismatch, "search_run", lambda vbn, tag: 4.5e9 * np.exp(-(vbn - 0.40) ** 2))
    with pytest.raises(iq_mismatch.spice.SimulationError, match="no vbn within"):
        iq_mismatch.bias_search()
