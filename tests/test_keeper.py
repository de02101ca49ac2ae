# =============================================================================
# test_keeper.py    VIC standby switches and the forced keeper wake
# =============================================================================

import re
from pathlib import Path

import pytest

from model import run, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Keeper steps at ss nominal on the mismatch deck (dev run of 2026-12-23) with
# N2's offset doubled and with its sign swapped
DOUBLED_STEP_MV = 11.671
SWAPPED_STEP_MV = -4.596


def subckt(cell):
    text = (CELLS / f"{cell}.sp").read_text()
    return re.search(rf"^\.subckt {cell} .*?^\.ends {cell}\s*$", text, re.MULTILINE | re.DOTALL).group(0)


def devices(cell):
    """FinFETs of a subcircuit: name to (drain, gate, source, bulk, model, l, nfin)."""
    found = {}
    for line in subckt(cell).splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) >= 7 and words[5].endswith("_lvt"):
            sizes = dict(word.split("=", 1) for word in words[6:8])
            found[words[0].lower()] = (*words[1:6], sizes["l"], int(sizes["nfin"]))
    return found


def forced_wake():
    return run.keeper_forced(run.deck("wake"))


# -----------------------------------------------------------------------------
# Standby switches
# -----------------------------------------------------------------------------

SIDES = {
    # main part's source node: (stack's inner device, outer device, tie, rail of the stack, rail of the tie)
    "swn3": ("n45", "n47", "n49", "vss", "vdd"),
    "swm2": ("n46", "n48", "n50", "vdd", "vss"),
}


@pytest.mark.parametrize("node", SIDES)
def test_each_switch_is_a_stack_of_two_equal_devices(node):
    inner, outer, _, rail, _ = SIDES[node]
    found = devices("vic")
    middle = found[inner][2]
    assert found[inner][0] == node and found[outer][0] == middle and found[outer][2] == rail
    assert found[inner][1] == found[outer][1]
    # two devices of twice the fins in series keep the on-resistance of one 640-fin device
    assert found[inner][5:] == found[outer][5:] == ("20n", 1280)


@pytest.mark.parametrize("node", SIDES)
def test_tie_conducts_only_while_the_stack_is_off(node):
    inner, _, tie, rail, tie_rail = SIDES[node]
    found = devices("vic")
    middle = found[inner][2]
    drain, gate, source, _, model, *_ = found[tie]
    assert {drain, source} == {middle, tie_rail}
    # the tie is the other type on the stack's own gate, else it would short the supply while running
    assert model.split("_")[0] != found[inner][4].split("_")[0]
    assert gate == found[inner][1]


# -----------------------------------------------------------------------------
# Forced keeper offset
# -----------------------------------------------------------------------------

def test_forced_device_is_the_keepers_pmos_diode():
    top, instance, device = run.KEEPER_FORCED_DEVICE.split(".")
    assert top == "xip"
    line = next(line for line in (CELLS / "nitclk.sp").read_text().splitlines()
                if line.split() and line.split()[0].lower() == instance)
    assert line.split()[-1] == "vic"
    drain, gate, source, _, model, _, _ = devices("vic")[device]
    assert drain == gate == "pbias" and model == "pmos_lvt"


def test_forced_offset_precedes_every_analysis():
    control = forced_wake().split("\n.control\n", 1)[1].splitlines()
    alter = f"alter @n.{run.KEEPER_FORCED_DEVICE}[delvtrand]={run.KEEPER_FORCED_DVT:.6g}"
    forced = True
    analyses = 0
    for line in control:
        word = line.strip().split(" ")[0]
        if word == "reset":
            forced = False
        elif line.strip() == alter:
            forced = True
        elif word in ("op", "dc", "tran", "run", "ac"):
            assert forced, f"{line.strip()} runs without the forced offset"
            analyses += 1
    assert analyses >= 2


def test_forced_run_prints_its_offset_and_step():
    text = forced_wake()
    assert "\n.save v(xip.xvic.pbias)\n.tran " in text
    assert re.search(r"^print keeper_forced_dvt keeper_step_mv$", text, re.MULTILINE)
    assert text.endswith("\n.end\n")


def test_forced_wake_refuses_a_deck_it_cannot_place():
    body = run.deck("wake")
    with pytest.raises(spice.SimulationError, match="reset"):
        run.keeper_forced(body.replace("\nreset\n", "\nreset\nreset\n", 1))
    with pytest.raises(spice.SimulationError, match="vbp_settled"):
        run.keeper_forced(body.replace("let vbp_settled = v(xip.vbp)[last]", "let vbp_settled = 0"))


def test_stated_offset_and_step_pass():
    run.keeper_checked({"keeper_forced_dvt": run.KEEPER_FORCED_DVT, "keeper_step_mv": run.KEEPER_FORCED_STEP_MV})


@pytest.mark.parametrize("step", [DOUBLED_STEP_MV, SWAPPED_STEP_MV])
def test_doubled_or_swapped_offset_fails(step):
    with pytest.raises(spice.SimulationError, match="keeper step"):
        run.keeper_checked({"keeper_forced_dvt": run.KEEPER_FORCED_DVT, "keeper_step_mv": step})


def test_offset_that_did_not_take_fails():
    with pytest.raises(spice.SimulationError, match="read back"):
        run.keeper_checked({"keeper_forced_dvt": 0.0, "keeper_step_mv": run.KEEPER_FORCED_STEP_MV})


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="printed no keeper_step_mv"):
        run.keeper_checked({"keeper_forced_dvt": run.KEEPER_FORCED_DVT})
