#!/usr/bin/env python3
# =============================================================================
# wireload.py    every row's margin at single and doubled wire loads
# =============================================================================
# On ASAP7 no analog block is drawn, so the layout step of nitclk reruns the
# benches of every analog row with each local net's wire load doubled. `make
# wireload` runs the sign-off tool's sweep of cwire over 0.15 and 0.3 fF and
# this script reads what each bench run printed: for each row and corner it prints the
# figure and margin at both loads and the move between them, and writes the
# table to doc/wireload.md. The margin is the distance to the nearer limit in
# the row's unit, positive where the row is met.

import argparse
import math
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "nitclk.toml"
PENDING = ROOT / "signoff" / "pending"
LOADS   = (0.15e-15, 0.3e-15)
CORNERS = ("tt", "ss", "ff")
# the benches of the analog rows; the logic's rows carry no wire load
BENCHES = ("blocks", "loop", "budget", "pump", "power_up", "iq_mismatch")


# =============================================================================
# Rows and figures
# =============================================================================

def rows(config=CONFIG, benches=BENCHES):
    """The [[spec]] rows of these benches in the configuration and the files that it includes, in order."""
    found = []

    def read(path):
        data = tomllib.loads(path.read_text())
        for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(ROOT / name)
        for row in data.get("spec", []):
            if row["figure"].split(".")[0] in benches:
                found.append(row)

    read(config)
    names = [row["name"] for row in found]
    if len(set(names)) != len(names):
        raise ValueError("a row name repeats in the configuration")
    return found


def open_rows(pending=PENDING):
    """Rows that signoff/pending lists as open (nitclk:spec:ROW), with their reasons."""
    found = {}
    for line in Path(pending).read_text().splitlines():
        if line.startswith("nitclk:spec:"):
            key, _, reason = line.partition(" ")
            found[key.split(":")[2]] = reason.strip()
    return found


def margin(row, value):
    """Distance to the nearer limit, positive where the row is met."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"{row.get('name', row.get('figure'))}: no limit")
    return min(sides)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


def read_runs(spec, config_rows):
    """Figures of every row from each bench run of a cwire sweep, {(row, corner, cwire): value}.

    Each run's command.log holds what its bench printed, "name = number"
    with the last line of a name winning. signoff's values.csv is not used,
    because it leaves out every figure of a row whose runs did not all end.
    A run that printed an error, or that did not end (no END line, as where
    the tool stopped it at its time-out), gives no figure; bench_errors has
    the reason.
    """
    found = {}
    stopped = bench_errors(spec)
    for log in sorted(Path(spec).glob("*/*/command.log")):
        where = RUN_FOLDER.match(log.parent.name)
        if not where:
            raise ValueError(f"{log.parent}: not a corner with a wire load")
        bench, corner, cwire = log.parent.parent.name, where["corner"], float(where["cwire"])
        if (bench, corner, cwire) in stopped:
            continue
        printed = {name: value for name, value in FIGURE.findall(log.read_text(errors="replace"))}
        if END not in printed:
            continue
        for row in config_rows:
            row_bench, name = row["figure"].split(".", 1)
            if row_bench != bench or name not in printed:
                continue
            try:
                value = float(printed[name])
            except ValueError:
                raise ValueError(f"{log}: {name} is not a number: {printed[name]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{log}: {name} is {printed[name]}")
            found[(row["name"], corner, cwire)] = value
    return found


def expected(row):
    return tuple(row.get("corners", CORNERS))


RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_cwire_(?P<cwire>[-+0-9.eE]+)$")
# every bench script prints its CPU time last, and only when it ends
END = "bench_cpu_s"


def bench_errors(spec):
    """The error line of each bench run that stopped: {(bench, corner, cwire): text}."""
    found = {}
    for log in sorted(Path(spec).glob("*/*/command.log")):
        where = RUN_FOLDER.match(log.parent.name)
        if not where:
            continue
        text = log.read_text(errors="replace")
        errors = [line[len("error:"):].strip() for line in text.splitlines() if line.startswith("error:")]
        if not errors and END not in dict(FIGURE.findall(text)):
            errors = [f"the run did not end (no {END} printed)"]
        if errors:
            found[(log.parent.parent.name, where["corner"], float(where["cwire"]))] = errors[-1]
    return found


def table(config_rows, values, errors=None, open_items=None):
    """One line a row and corner.

    A figure that a load lacks is taken as not measured where that bench's run
    at that corner and load stopped with an error, and is an error otherwise.
    """
    errors = errors or {}
    open_items = open_rows() if open_items is None else open_items
    lines, missing = [], []
    for row in config_rows:
        bench = row["figure"].split(".")[0]
        for corner in expected(row):
            figures, reasons = [], []
            for load in LOADS:
                key = next((k for k in values if k[0] == row["name"] and k[1] == corner
                            and math.isclose(k[2], load, rel_tol=1e-6)), None)
                reason = next((text for (b, c, w), text in errors.items()
                               if b == bench and c == corner and math.isclose(w, load, rel_tol=1e-6)), None)
                if key is None and reason is None and row["name"] in open_items:
                    reason = "open item: " + open_items[row["name"]]
                if key is None and reason is None:
                    missing.append(f"{row['name']} at {corner}, cwire {load * 1e15:g} fF")
                figures.append(None if key is None else values[key])
                reasons.append(None if key is not None else reason)
            single, double = figures
            lines.append({
                "row": row["name"], "corner": corner, "unit": row.get("unit", ""),
                "limit": limit_text(row), "stretch": bool(row.get("stretch", False)),
                "single": single, "double": double,
                "margin_single": None if single is None else margin(row, single),
                "margin_double": None if double is None else margin(row, double),
                "move": None if None in figures else double - single,
                "reason_single": reasons[0], "reason_double": reasons[1],
            })
    if missing:
        raise ValueError("no figure for " + "; ".join(missing))
    return lines


def goal(lines):
    """kvco_trim_spread, the worst highest trimmed gain over the worst lowest, at each load."""
    out = []
    for key in ("single", "double"):
        high = [l[key] for l in lines if l["row"] == "kvco_trim_highest"]
        low = [l[key] for l in lines if l["row"] == "kvco_trim_lowest"]
        if not high or not low or None in high + low:
            raise ValueError("kvco_trim_highest or kvco_trim_lowest missing")
        out.append(max(high) / min(low))
    return out


# =============================================================================
# Output
# =============================================================================

def status(line, key):
    if line[key] is None:
        return "not measured"
    met = line[key] >= 0
    text = "met" if met else "missed"
    return text + (" (stretch)" if line["stretch"] else "")


def missed(line, key="margin_double"):
    """A binding row that is missed or not measured at that load."""
    return not line["stretch"] and (line[key] is None or line[key] < 0)


def number(value, form):
    return "-" if value is None else format(value, form)


def markdown(lines, spread, run):
    out = [
        "# nitclk rows with doubled wire loads",
        "",
        "Generated by model/wireload.py (`make wireload`) from the sign-off tool's sweep of cwire",
        "over 0.15 and 0.3 fF. Do not edit; regenerate with `make wireload`. The run: " + run + ".",
        "",
        "## 1 Rows",
        "",
        "The table below gives each row's figure and margin (distance to the nearer limit, positive",
        "where the row is met) at the single wire load of 0.15 fF and at the doubled load of 0.3 fF",
        "on every local net, and the move of the figure between them.",
        "",
        "| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.3 fF | Margin | Move | At 0.3 fF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for l in lines:
        out.append(f"| {l['row']} | {l['corner']} | {l['limit']} | {l['unit']} | {number(l['single'], '.4g')} | "
                   f"{number(l['margin_single'], '.4g')} | {number(l['double'], '.4g')} | "
                   f"{number(l['margin_double'], '.4g')} | {number(l['move'], '+.3g')} | {status(l, 'margin_double')} |")
    stopped = sorted({(l["corner"], k, l[k]) for l in lines for k in ("reason_single", "reason_double") if l[k]})
    if stopped:
        out += ["", "A row marked not measured has no figure because its bench stopped at that corner and load:", ""]
        out += [f"- {corner}, {'0.15' if key == 'reason_single' else '0.3'} fF: {text.replace(str(ROOT) + '/', '')}"
                for corner, key, text in stopped]
    failed = [l for l in lines if missed(l)]
    out += [
        "",
        "## 2 Goal",
        "",
        "The goal kvco_trim_spread (at most 1.5), the worst highest trimmed gain over the worst lowest:",
        "",
        "| 0.15 fF | 0.3 fF |",
        "|---|---|",
        f"| {spread[0]:.4f} | {spread[1]:.4f} |",
        "",
        "## 3 Summary",
        "",
        f"{len(lines)} row and corner pairs; {len(failed)} binding pairs missed or not measured at 0.3 fF"
        + (": " + ", ".join(f"{l['row']} at {l['corner']}" for l in failed) if failed else "") + ".",
        "",
    ]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="rows at single and doubled wire loads")
    parser.add_argument("runs", nargs="+",
                        help="the --out folder of the cwire sweep, then that of any rerun of a bench that stopped in it")
    parser.add_argument("--doc", help="write the table to this markdown file")
    parser.add_argument("--name", default=None, help="name of the run for the document")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches run, with commas between them")
    args = parser.parse_args()
    try:
        benches = tuple(args.benches.split(","))
        unknown = set(benches) - set(BENCHES)
        if unknown:
            raise ValueError(f"not an analog bench: {', '.join(sorted(unknown))}")
        config_rows = rows(benches=benches)
        values, errors = {}, {}
        for run in args.runs:
            spec = Path(run) / "spec"
            if not spec.is_dir():
                raise ValueError(f"{spec}: no such folder; run the sweep first")
            found = read_runs(spec, config_rows)
            repeated = sorted(set(found) & set(values))
            if repeated:
                raise ValueError(f"{run}: row {repeated[0][0]} at {repeated[0][1]} is in an earlier run too")
            values |= found
            # an error is shown only where no run gave the figure
            errors |= bench_errors(spec)
        lines = table(config_rows, values, errors)
        spread = goal(lines) if "blocks" in benches else None
        for l in lines:
            print(f"{l['row']:26s} {l['corner']:3s} {number(l['single'], '12.5g')} margin "
                  f"{number(l['margin_single'], '11.4g')}  | {number(l['double'], '12.5g')} margin "
                  f"{number(l['margin_double'], '11.4g')}  move {number(l['move'], '+10.3g')}"
                  f"  {status(l, 'margin_double')}")
        if spread:
            print(f"kvco_trim_spread {spread[0]:.4f} at 0.15 fF, {spread[1]:.4f} at 0.3 fF")
        if args.doc:
            if benches != BENCHES:
                raise ValueError("the document is written from a sweep of every analog bench")
            run = args.name or f"signoff sim of blocks, loop, budget, pump and power_up, {time.strftime('%Y-%m-%d', time.gmtime())}"
            Path(args.doc).write_text(markdown(lines, spread, run))
        print(f"wireload_missed = {sum(missed(l) for l in lines)}")
        return 0
    except (ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
