# =============================================================================
# start.py    operating-point starts from a solved neighbouring deck
# =============================================================================

import re

from model import spice

# The node table of ngspice's .op print, or of the initial transient solution
# that a batch transient prints
TABLE_HEAD = re.compile(r"^\s*Node\s+Voltage\s*$", re.MULTILINE)
ROW = re.compile(r"^\s*(\S+)\s+([-+0-9.eE]+|-?nan)\s*$", re.IGNORECASE)

# The same nodes printed inside a control block, where an operating point
# prints no table: 'print all' between these two echoed lines
LISTING_HEAD = re.compile(r"^\s*operating point nodes:\s*$", re.MULTILINE | re.IGNORECASE)
LISTING_END = re.compile(r"^\s*end of operating point nodes\s*$", re.MULTILINE | re.IGNORECASE)
LISTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|-?nan)\s*$", re.IGNORECASE)


def solution(log):
    """Node voltages of the first node table or listing of a log, without device-internal nodes and branch currents.

    A log without either, or with a node that is not a number, raises.
    """
    found = TABLE_HEAD.search(log)
    listing = LISTING_HEAD.search(log)
    if listing is not None and (found is None or listing.start() < found.start()):
        return listed(log, listing)
    if found is None:
        raise spice.SimulationError("the log has no node table of an operating point")
    nodes = {}
    for line in log[found.end():].splitlines()[1:]:
        words = line.split()
        if not words or set(words[0]) <= set("-"):
            if nodes:
                break
            continue
        if nodes and words[0].lower() in ("source", "device") and ROW.match(line) is None:
            break
        node = _row(line, ROW, "table")
        if node is not None:
            nodes[node[0]] = node[1]
    if not nodes:
        raise spice.SimulationError("the node table of the log is empty")
    return nodes


def _row(line, pattern, kind):
    """A node and its voltage from one line, or None for a node left out; an unreadable line or NaN raises."""
    name = line.split()[0]
    # device-internal nodes, and the kit cells' parasitic nodes whose long
    # names run into their values
    if "#" in name or "%" in name:
        return None
    row = pattern.match(line)
    if row is None:
        raise spice.SimulationError(f"unreadable line in the node {kind}: {line.strip()}")
    name, value = row.group(1).lower(), row.group(2)
    if "nan" in value.lower():
        raise spice.SimulationError(f"node {name} of the solved deck is {value}")
    return name, float(value)


def listed(log, head):
    """Node voltages of a listing from 'print all' after an operating point, up to its closing line."""
    end = LISTING_END.search(log, head.end())
    if end is None:
        raise spice.SimulationError("the node listing of the log has no closing line")
    nodes = {}
    for line in log[head.end():end.start()].splitlines():
        if not line.strip():
            continue
        node = _row(line, LISTED, "listing")
        if node is not None:
            nodes[node[0]] = node[1]
    if not nodes:
        raise spice.SimulationError("the node listing of the log is empty")
    return nodes


def mapped(nodes, paths):
    """The solved nodes that a target deck holds, under its own names.

    paths maps a source name or instance prefix (ending in '.') to the
    target's; a node matched by no entry is left out. The longest prefix wins.
    """
    order = sorted(paths, key=len, reverse=True)
    result = {}
    for name, value in nodes.items():
        for source in order:
            if source.endswith("."):
                if name.startswith(source):
                    result[paths[source] + name[len(source):]] = value
                    break
            elif name == source:
                result[paths[source]] = value
                break
    return result


def with_nodesets(body, nodes, keep=()):
    """The deck with its own .nodeset lines replaced by one for each node given.

    keep names nodes whose deck line stays, written over the solution's value
    (the runner's vbn for the target's frequency).
    """
    lines = []
    for line in body.splitlines():
        if line.lower().startswith(".nodeset"):
            if any(f"v({node})" in line.lower() for node in keep):
                lines.append(line)
            continue
        lines.append(line)
    block = "* start from the solved neighbouring deck\n" + "".join(
        f".nodeset v({node})={value:.6g}\n" for node, value in sorted(nodes.items()) if node not in keep)
    text = "\n".join(lines) + "\n"
    if "\n.end\n" not in text:
        raise spice.SimulationError("the deck has no .end line to put its start before")
    return text.replace("\n.end\n", "\n" + block + ".end\n")


def op_only(body):
    """The deck as an operating point alone: its transient, measures and control block left out."""
    text = re.sub(r"^\.control\n.*?^\.endc\n", "", body, flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"^\.meas.*\n(\+.*\n)*", "", text, flags=re.MULTILINE)
    text, count = re.subn(r"^\.tran .*$", ".op", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"the deck has {count} .tran lines, not one, to replace by an operating point")
    return text


def printed(name, log, nodes):
    """One line with the named nodes of the deck's own solved start, for the bench's log."""
    found = solution(log)
    missing = [node for node in nodes if node not in found]
    if missing:
        raise spice.SimulationError(f"{name}: its solved start has no node {', '.join(missing)}")
    values = " ".join(f"{node}={found[node]:.4f}" for node in nodes)
    print(f"start of {name}: {values}", flush=True)
    return {node: found[node] for node in nodes}
