# =============================================================================
# test_starts.py    solved starts mapped into the wake and edge decks
# =============================================================================

import re
from pathlib import Path

import pytest

from model import budget, run, spice, start

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

# Elements with a fixed count of nodes
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4}


# -----------------------------------------------------------------------------
# Node names of a deck from its text
# -----------------------------------------------------------------------------

def logical_lines(text, params=None):
    """The deck's lines with continuations joined, comments and the control block dropped, .if branches taken."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    taken, kept, in_control = [True], [], False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".if":
            condition = line[3:].strip()
            for name, value in (params or {}).items():
                condition = re.sub(rf"\b{name}\b", str(value), condition)
            taken.append(taken[-1] and bool(eval(condition, {"__builtins__": {}})))
        elif word == ".else":
            taken[-1] = not taken[-1] and taken[-2]
        elif word == ".endif":
            taken.pop()
        elif taken[-1]:
            kept.append(line)
    assert taken == [True], "unbalanced .if in the deck"
    return kept


def subcircuits(lines):
    """Each .subckt of the lines, by name: its ports and element lines."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def element_nodes(line):
    """The element's nodes, and the subcircuit or model that it takes for an X or N line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in FIXED_NODES:
        return [word.lower() for word in words[1:1 + FIXED_NODES[kind]]], None
    if kind in "xn":
        head = []
        for word in words[1:]:
            if "=" in word:
                break
            head.append(word.lower())
        return head[:-1], head[-1]
    raise AssertionError(f"element of an unknown kind: {line}")


def deck_nodes(path, **params):
    """Every node of a deck that ngspice names, and every instance of a kit cell (path to cell).

    Kit cells are not in cells/, so their internal nodes stand as the instance
    path with the cell's name.
    """
    library = {}
    for cell in CELLS.glob("*.sp"):
        library |= subcircuits(logical_lines(cell.read_text()))
    lines = logical_lines(path.read_text(), params)
    library |= subcircuits(lines)
    top = []
    depth = 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not word.startswith("."):
            top.append(line)

    nodes, kit = set(), {}

    def expand(elements, prefix, outer):
        for line in elements:
            names, cell = element_nodes(line)
            local = ["0" if name == "0" else outer.get(name, prefix + name) for name in names]
            for name, node in zip(names, local):
                # a dotted name at the top refers to a node inside an instance
                if node != "0" and (prefix or "." not in name):
                    nodes.add(node)
            if line[0].lower() == "x":
                instance = prefix + line.split()[0].lower()
                if cell in library:
                    ports, inner = library[cell]
                    assert len(ports) == len(local), f"{instance}: {len(local)} nodes for {len(ports)} ports"
                    expand(inner, instance + ".", dict(zip(ports, local)))
                else:
                    kit[instance] = cell

    expand(top, "", {})
    return nodes, kit


def assert_written_nodes_exist(mapping, source, target):
    """Every node that the mapping writes from the source's nodes is a node of the target.

    A kit cell's internal nodes are written when its instance maps to one of
    the same cell in the target.
    """
    (source_nodes, source_kit), (target_nodes, target_kit) = source, target
    written = mapping(dict.fromkeys(source_nodes, 0.5))
    missing = sorted(node for node in written if node not in target_nodes)
    assert not missing, f"{len(missing)} nodes written that the target lacks, first {missing[:5]}"
    for instance, cell in source_kit.items():
        for node in mapping({instance + ".kit_node": 0.5}):
            path = node.removesuffix(".kit_node")
            assert target_kit.get(path) == cell, f"{path} is {target_kit.get(path)} in the target, {cell} in the source"
    return written


# -----------------------------------------------------------------------------
# Wake from standby
# -----------------------------------------------------------------------------

def test_wake_takes_every_node_of_the_standby_ip():
    written = assert_written_nodes_exist(lambda nodes: start.mapped(nodes, run.WAKE_PATHS),
                                         deck_nodes(BENCHES / "standby.sp"), deck_nodes(BENCHES / "wake.sp"))
    assert len(written) > 300
    assert all(node.startswith("xip.") for node in written)
    for node in run.WAKE_START_NODES + run.WAKE_FOLLOWERS:
        assert node in written


def test_wake_start_leaves_out_the_bench_nets():
    source, _ = deck_nodes(BENCHES / "standby.sp")
    written = start.mapped(dict.fromkeys(source, 0.5), run.WAKE_PATHS)
    assert "xn4.hold" in source and "vdd" in source
    assert not {"xn4.hold", "vdd", "en", "n4"} & set(written)


# -----------------------------------------------------------------------------
# Edge runs from the divider deck
# -----------------------------------------------------------------------------

EDGE_STAGES = ["edge", *budget.DIVIDER_STAGES]


@pytest.mark.parametrize("index", range(len(EDGE_STAGES)))
def test_edge_run_takes_only_nodes_that_it_holds(index):
    name = EDGE_STAGES[index]
    written = assert_written_nodes_exist(lambda nodes: budget.edge_start(nodes, name),
                                         deck_nodes(BENCHES / "divider.sp"),
                                         deck_nodes(BENCHES / "edge_noise_divider.sp", stage=index))
    assert "vbn" not in written and "x13.q_ref" not in written
    assert ("x12.rst_int" in written) == (name != "c2c_out")
    assert ("x1.rstb" in written) == (name == "edge")
    assert ("pre_p" in written) == (name != "c2c_amp")
    assert "x13.arm_ref" in written


def test_edge_run_renames_the_detector_and_prescaler_outputs():
    written = budget.edge_start({"x15.arm_ref": 0.1, "outp": 0.2, "outn": 0.3, "vbn": 0.4, "x3.y": 0.5}, "edge")
    assert written == {"x13.arm_ref": 0.1, "pre_p": 0.2, "pre_n": 0.3}


# -----------------------------------------------------------------------------
# Node listing
# -----------------------------------------------------------------------------

LISTING = """No. of Data Rows : 1
operating point nodes:
in = 1.000000e+00
x1.m = 6.666667e-01
v1#branch = -3.33333e-04
end of operating point nodes
idd = 3.3e-04
"""


def test_listing_is_read_up_to_its_closing_line():
    assert start.solution(LISTING) == {"in": 1.0, "x1.m": 0.6666667}


@pytest.mark.parametrize("broken", [
    LISTING.replace("x1.m = 6.666667e-01", "x1.m = 6.66.7e-01 V"),
    LISTING.replace("x1.m = 6.666667e-01", "x1.m 6.666667e-01"),
    LISTING.replace("x1.m = 6.666667e-01", "x1.m = nan"),
    LISTING.replace("end of operating point nodes\n", ""),
    "operating point nodes:\nend of operating point nodes\n",
])
def test_garbled_listing_fails(broken):
    with pytest.raises(spice.SimulationError):
        start.solution(broken)


# -----------------------------------------------------------------------------
# A start under the wrong names fails the run
# -----------------------------------------------------------------------------

SOURCE = """* solved source
Vin in 0 0.7
Xa in out half
Rl out 0 1k
.control
op
echo "operating point nodes:"
print all
echo "end of operating point nodes"
rusage
.endc
.end
"""

TARGET = """* target
Vin in 0 0.7
Xb in out half
Rl out 0 1k
.tran 1n 10n
.control
run
rusage
.endc
.end
"""


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt half a b\nR1 a m 1k\nR2 m b 1k\n.ends half\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("NITCLK_WORKERS", "1")


def test_start_under_the_right_names_solves(signoff_files, capsys):
    solved = start.solution(spice.run("source", SOURCE))
    assert solved["xa.m"] == pytest.approx(0.7 * 2 / 3, abs=1e-6)
    log = spice.run("target", start.with_nodesets(TARGET, start.mapped(solved, {"xa.": "xb."})))
    assert start.printed("target", log, ["xb.m"])["xb.m"] == pytest.approx(0.7 * 2 / 3, abs=1e-5)
    assert "start of target: xb.m=0.4667" in capsys.readouterr().out


def test_start_under_a_wrong_prefix_fails(signoff_files):
    solved = start.solution(spice.run("source", SOURCE))
    body = start.with_nodesets(TARGET, start.mapped(solved, {"xa.": "xa."}))
    assert ".nodeset v(xa.m)=" in body
    with pytest.raises(spice.SimulationError, match="(?i)nodeset on non-existent node"):
        spice.run("target_wrong", body)


# -----------------------------------------------------------------------------
# The wake deck's settled operating point: a sweep of temperature to the corner's
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, celsius", [("-40", "-40"), ("125", "125"), (" 25 ", "25")])
def test_corner_temperature_is_the_one_signoff_gives(monkeypatch, text, celsius):
    monkeypatch.setenv("SIGNOFF_TEMP", text)
    assert run.corner_celsius() == celsius


@pytest.mark.parametrize("text", [None, "", "cold", "nan", "-300"])
def test_missing_or_garbled_corner_temperature_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(spice.SimulationError):
        run.corner_celsius()


@pytest.mark.parametrize("name, levels", [("wake", "dc1.vbp_settled"), ("power_up", "vbn_sweep[last]")])
def test_settled_point_sweeps_to_the_corner_temperature_with_no_default(name, levels):
    text = (BENCHES / f"{name}.sp").read_text()
    # the bench passes t_corner; a default would let a wrong corner pass
    assert not re.search(r"^\.param\s+t_corner\b", text, re.MULTILINE)
    assert re.search(r"^\.csparam settle_to=\{t_corner\}$", text, re.MULTILINE)
    assert "\ndc temp $&settle_from $&settle_to $&settle_step\n" in text
    # no single operating point is left before the run, and the levels come from the sweep's plot
    control = text[text.index(".control"):]
    assert not re.search(r"^op$", control, re.MULTILINE)
    assert "op1." not in control and levels in control
