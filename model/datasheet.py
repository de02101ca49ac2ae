#!/usr/bin/env python3
# =============================================================================
# datasheet.py    datasheet tables from a sign-off run
# =============================================================================
# The rows' verdicts, open items and goals come from the run's report.json.
# report.json keeps one figure a row, so the figure at each corner, and the
# figures that no row judges, are read from what each bench run printed
# (spec/BENCH/CORNER/command.log).

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.wireload import margin  # noqa: E402

CONFIG  = ROOT / "signoff" / "nitclk.toml"
DOC     = ROOT / "doc" / "datasheet.md"
CORNERS = ("tt", "ss", "ff")
# oscillator tables of the block bench that the logic bench runs on
TABLES  = [ROOT / "tests" / "cases" / f"oscillator_{corner}.json" for corner in CORNERS]

# -----------------------------------------------------------------------------
# Tag and source of each row
# -----------------------------------------------------------------------------
# A row of the configuration that is missing here stops the generator, so a
# new row gets its tag before it reaches the datasheet.

SOURCE = {
    "f_low":                   ("schematic", "blocks, direct oscillator run"),
    "f_high":                  ("schematic", "blocks, direct oscillator run"),
    "f_high_reach":            ("schematic", "blocks, direct oscillator run at the held reach"),
    "calibration_clear":       ("model",     "blocks, oscillator table and the logic's calibration rules"),
    "band_overlap":            ("schematic", "blocks, oscillator table"),
    "kvco_trim_highest":       ("schematic", "blocks, oscillator table and trim rule"),
    "kvco_trim_lowest":        ("schematic", "blocks, oscillator table and trim rule"),
    "kvco_trim_spread":        ("schematic", "blocks, oscillator table and trim rule"),
    "iq_phase_spacing":        ("schematic", "blocks, oscillator"),
    "iq_mismatch_spacing":     ("schematic", "iq_mismatch, 16 seeds"),
    "bandwidth_low":           ("model",     "blocks, fitted loop"),
    "bandwidth_high":          ("model",     "blocks, fitted loop"),
    "phase_margin":            ("model",     "blocks, fitted loop"),
    "cold_lock":               ("model",     "blocks, event model and logic in cocotb"),
    "relock":                  ("model",     "blocks, event model"),
    "jitter":                  ("estimate",  "budget"),
    "lock_typical":            ("model and schematic", "loop, settling run"),
    "lock":                    ("model and schematic", "loop, settling run"),
    "reference_spur":          ("model and schematic", "loop, settling run"),
    "power":                   ("schematic", "loop, transistor check"),
    "model_agreement":         ("model against schematic", "loop, comparison"),
    "static_phase_error":      ("schematic", "pump, 16 mismatch seeds"),
    "logic_failures":          ("model",     "logic, RTL around the event model"),
    "logic_cases":             ("model",     "logic, RTL around the event model"),
    "cosim_cold_lock":         ("model",     "logic, Verilator d_cosim on the behavioural loop"),
    "setup_slack":             ("layout",    "flow, routed logic"),
    "hold_slack":              ("layout",    "flow, routed logic"),
    "route_violations":        ("layout",    "flow, routed logic"),
    "divider_count":           ("schematic", "blocks, divider decks"),
    "divider_code_step":       ("schematic", "blocks, divider code step"),
    "divider_release_extra_edges": ("schematic", "blocks, divider release deck"),
    "divider_release_miscounts":   ("schematic", "blocks, divider release deck"),
    "bias_chain_jitter":       ("estimate",  "blocks, .noise of a ring tail"),
    "pump_balance":            ("schematic", "pump, without mismatch"),
    "pump_balance_reach_low":  ("schematic", "pump, without mismatch, Vd at the low end of the reach"),
    "pump_balance_reach_high": ("schematic", "pump, without mismatch, Vd at the high end of the reach"),
    "power_up":                ("schematic", "power_up, vdd ramp"),
    "power_up_vbn":            ("schematic", "power_up, vdd ramp against the released operating point"),
    "power_up_frequency":      ("schematic", "power_up, vdd ramp against a run from the released operating point"),
    "wake":                    ("schematic", "blocks, wake deck of the whole IP"),
    "standby_power":           ("schematic", "blocks, standby operating point of the whole IP"),
    "mismatch_pump_sigma_19":  ("schematic", "mismatch, bound over 64 seeds (256 at ff)"),
    "mismatch_pump_sigma_12":  ("schematic", "mismatch, bound over 64 seeds (256 at ff)"),
    "mismatch_vic_sigma":      ("schematic", "mismatch, bound over 64 seeds (256 at ff)"),
    "mismatch_bandwidth_low":  ("model",     "mismatch, fitted loop at three bound sigmas"),
    "mismatch_bandwidth_high": ("model",     "mismatch, fitted loop at three bound sigmas"),
    "mismatch_margin":         ("model",     "mismatch, fitted loop at three bound sigmas"),
    "mismatch_unit_headroom":  ("schematic", "mismatch, pump common mode free, worst seed"),
    "mismatch_cm_headroom":    ("schematic", "mismatch, pump common mode at three sigma"),
    "mismatch_cm_headroom_ss_cold": ("schematic", "mismatch, ss at -40 C, common mode at three sigma"),
    "mismatch_cm_headroom_ss_hot":  ("schematic", "mismatch, ss at 125 C, common mode at three sigma"),
    "mismatch_top_band15":     ("schematic", "mismatch, 64 seeds through the ring's measured frequency"),
    "vic_reset_step":          ("schematic", "mismatch, 64 seeds"),
    "pump_lock_cm_error":      ("schematic", "blocks, pump in lock from a low common mode"),
    "pump_lock_cm_overshoot":  ("schematic", "blocks, pump in lock from a low common mode"),
    "wake_keeper_forced":      ("schematic", "blocks, wake deck with the keeper's three-sigma offset"),
    "force_common_mode":       ("schematic", "blocks, filter under force"),
    "force_common_mode_drift": ("schematic", "blocks, filter under force"),
}

# Figures that no row judges: figure, description, unit, tag
EXTRA = (
    ("logic.cold_lock_us",        "cold lock, N = 19, logic in cocotb around the event model", "us",  "model"),
    ("logic.cosim_cold_lock_us",  "cold lock, N = 19, logic in ngspice through d_cosim",       "us",  "model"),
    ("flow.area_um2",             "area of the routed logic",                                  "um2", "layout"),
    ("flow.power_mw",             "power of the routed logic",                                 "mW",  "layout"),
)


# =============================================================================
# Configuration
# =============================================================================

def configuration(path=CONFIG):
    """Corners, rows and goals of a configuration and the files that it includes, in order."""
    merged = {"corner": [], "spec": [], "goal": []}

    def read(file):
        data = tomllib.loads(Path(file).read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(ROOT / name)
        for key in merged:
            merged[key] += data.get(key, [])

    read(path)
    names = [row["name"] for row in merged["spec"]]
    if len(set(names)) != len(names):
        raise ValueError("a row name repeats in the configuration")
    for row in merged["spec"]:
        if row["name"] not in SOURCE:
            raise ValueError(f"{row['name']}: no tag in the datasheet's table of sources")
    for goal in merged["goal"]:
        if goal["figure"] not in SOURCE:
            raise ValueError(f"{goal['figure']}: no tag in the datasheet's table of sources")
    return merged


def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def shorten(reason):
    """The first clause of an open item's reason."""
    cut = len(reason)
    for mark in (", ", "; ", ": ", " ("):
        where = reason.find(mark)
        if where > 0:
            cut = min(cut, where)
    return reason[:cut].strip()


# =============================================================================
# Run
# =============================================================================

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise ValueError(f"{path}: no such file; give the --out folder of a signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ValueError(f"{path}: no checks")
    if "spec" not in report["checks"]:
        raise ValueError(f"{path}: the run did not judge the specification (no spec check)")
    for check in ("spec", "goals"):
        if check not in report["checks"] and check not in report.get("not_run", []):
            raise ValueError(f"{path}: the {check} check is neither reported nor listed as not run")
    for check in report["checks"].values():
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise ValueError(f"{path}: a check without items")
        for item in check["items"]:
            if not isinstance(item, dict) or "name" not in item or item.get("status") not in ("pass", "fail", "error"):
                raise ValueError(f"{path}: an item without a name or a known status: {item!r}")
    return report


def read_printed(run):
    """Every number that each bench run printed, {(bench, corner): {name: [values]}}.

    A bench run that printed an error line gives no figures, as the sign-off
    tool takes none from it.
    """
    found = {}
    for log in sorted(Path(run).glob("spec/*/*/command.log")):
        lines = log.read_text(errors="replace").splitlines()
        printed = found.setdefault((log.parent.parent.name, log.parent.name), {})
        if any(line.startswith("error:") for line in lines):
            continue
        for line in lines:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match[1]} is {match[2]}")
            printed.setdefault(match[1], []).append(value)
    return found


def stretch_notes(report):
    """Verdict of each stretch row from the spec check's notes: {row: met, missed or not measured}."""
    found = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|not measured)\b", note)
        if match:
            found[match[1]] = match[2]
    return found


# =============================================================================
# Tables
# =============================================================================

def row_lines(config, report, printed):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = stretch_notes(report)
    figures = report.get("figures", {})
    lines = []
    for row in config["spec"]:
        bench, name = row["figure"].split(".", 1)
        named = tuple(row.get("corners", CORNERS))
        values = {}
        for corner in named:
            # a no_corners bench runs once, in the folder of the first corner
            found = printed.get((bench, corner), {}).get(name)
            if found:
                values[corner] = min(found, key=lambda value: margin(row, value))
        margins = {corner: margin(row, value) for corner, value in values.items()}
        worst = min(margins, key=margins.get) if margins else None

        judged = figures.get(f"spec.{row['name']}")
        if judged is not None and not any(math.isclose(judged, value, rel_tol=1e-6, abs_tol=1e-15)
                                          for value in values.values()):
            raise ValueError(f"{row['name']}: the report's figure {judged:g} was printed by no run of bench {bench}")

        item = items.get(row["name"])
        if row.get("stretch"):
            if row["name"] not in stretch:
                raise ValueError(f"{row['name']}: the report has no verdict of this stretch row")
            status = f"{stretch[row['name']]} (stretch)"
        elif item is None:
            raise ValueError(f"{row['name']}: the report has no item of this row")
        elif item.get("pending"):
            status = f"open: {shorten(item['pending'])}"
        elif item["status"] == "pass":
            status = "met"
        elif len(values) < len(named):
            status = f"failed: {shorten(item.get('text', 'no reason given'))}"
        else:
            status = "failed"

        lines.append({
            "row": row["name"], "limit": limit_text(row), "unit": row.get("unit", ""),
            "corners": named, "values": values, "worst": worst,
            "margin": None if worst is None else margins[worst],
            "tag": SOURCE[row["name"]][0], "source": SOURCE[row["name"]][1], "status": status,
        })
    return lines


def goal_lines(config, report):
    lines = []
    goals = report["checks"].get("goals")
    for goal in config["goal"]:
        item = None if goals is None else next((i for i in goals["items"] if i["name"] == goal["figure"]), None)
        if goals is not None and item is None:
            raise ValueError(f"{goal['figure']}: the report has no item of this goal")
        value = report.get("figures", {}).get(goal["figure"])
        if item is None:
            status = "not run"
        elif item.get("pending"):
            status = f"open: {shorten(item['pending'])}"
        elif item["status"] == "pass":
            status = "met"
        else:
            status = "failed" if value is not None else f"failed: {shorten(item.get('text', 'no reason given'))}"
        lines.append({
            "row": goal["figure"], "formula": goal["value"], "limit": limit_text(goal), "value": value,
            "margin": None if value is None else margin(goal, value),
            "tag": SOURCE[goal["figure"]][0], "source": SOURCE[goal["figure"]][1], "status": status,
        })
    return lines


def extra_lines(printed):
    lines = []
    for figure, text, unit, tag in EXTRA:
        bench, name = figure.split(".", 1)
        values = [value for (b, _), found in printed.items() if b == bench for value in found.get(name, [])]
        lines.append({"figure": figure, "text": text, "unit": unit, "tag": tag, "values": values})
    return lines


# =============================================================================
# Markdown
# =============================================================================

def number(value):
    if value is None:
        return "not measured"
    return format(value, ".4g")


def performance(rows, goals, extras, run):
    out = [
        f"Generated by model/datasheet.py from {run}.",
        "",
        "The table below gives every row of the specification with its limit, its figure at each",
        "corner that the row names, its margin (distance to the nearer limit in the row's unit,",
        "negative where the row is missed, at the corner given) and the bench and run that made it.",
        "A dash marks a corner that the row does not name.",
        "",
        "| Row | Limit | tt | ss | ff | Margin | Tag | Bench, run | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for line in rows:
        cells = [number(line["values"].get(corner)) if corner in line["corners"] else "-" for corner in CORNERS]
        where = "" if line["margin"] is None or len(line["corners"]) == 1 else f" ({line['worst']})"
        out.append(f"| {line['row']} | {line['limit']} | " + " | ".join(cells)
                   + f" | {number(line['margin'])}{where} | {line['tag']} | {line['source']} | {line['status']} |")
    out += [
        "",
        "The goal below is a ratio of two stretch rows over every corner.",
        "",
        "| Goal | Formula | Limit | Figure | Margin | Tag | Bench, run | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in goals:
        out.append(f"| {line['row']} | {line['formula']} | {line['limit']} | {number(line['value'])} | "
                   f"{number(line['margin'])} | {line['tag']} | {line['source']} | {line['status']} |")
    out += [
        "",
        "The figures below are printed by the benches and judged by no row. Where a bench prints",
        "a figure more than once (the logic bench once for each oscillator table), the range is given.",
        "",
        "| Figure | Description | Value | Unit | Tag |",
        "|---|---|---|---|---|",
    ]
    for line in extras:
        values = line["values"]
        if not values:
            text = "not measured"
        elif min(values) == max(values):
            text = format(values[0], ".4g")
        else:
            text = f"{min(values):.4g} to {max(values):.4g}"
        out.append(f"| {line['figure']} | {line['text']} | {text} | {line['unit']} | {line['tag']} |")
    return "\n".join(out)


def corners_table(config):
    out = [
        "Generated by model/datasheet.py from the corners of the sign-off configuration.",
        "",
        "The corners are given below. R and C scale every resistor and capacitor of the IP, and the",
        "wire load is placed on every local net.",
        "",
        "| Corner | Process | vdd (V) | Temperature (C) | R scale | C scale | Wire load (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        params = corner.get("params", {})
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.3f} | {corner['temp']:g} | "
                   f"{params['rscale']:g} | {params['cscale']:g} | {params['cwire'] * 1e15:g} |")
    return "\n".join(out)


MARKER = "<!-- {edge} generated part {part}: model/datasheet.py{source} -->"


def replace(text, part, body, source=""):
    """Put body between the begin and end markers of one part, leaving the rest as it is."""
    begin = re.compile(r"<!-- begin generated part " + re.escape(part) + r":[^>]*-->")
    end = MARKER.format(edge="end", part=part, source="")
    starts = list(begin.finditer(text))
    if len(starts) != 1 or text.count(end) != 1:
        raise ValueError(f"the document needs exactly one begin and one end marker of part {part}")
    stop = text.index(end)
    if stop < starts[0].end():
        raise ValueError(f"the end marker of part {part} comes before its begin marker")
    head = MARKER.format(edge="begin", part=part, source=source)
    return text[:starts[0].start()] + head + "\n" + body + "\n" + text[stop:]


def generate(run, name, doc=DOC, config_path=CONFIG):
    if not name or not name.strip():
        raise ValueError("name the run (--name)")
    config = configuration(config_path)
    report = read_report(run)
    printed = read_printed(run)
    rows = row_lines(config, report, printed)
    text = Path(doc).read_text()
    text = replace(text, "corners", corners_table(config), ", from the configuration")
    text = replace(text, "performance", performance(rows, goal_lines(config, report), extra_lines(printed), name),
                   f", from {name}")
    Path(doc).write_text(text)
    return rows


def tuning_plot(folder):
    sys.path.insert(0, str(ROOT))
    from model import plots

    plots.tuning_curves([json.loads(table.read_text()) for table in TABLES], Path(folder))


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("run", help="the --out folder of a signoff run")
    parser.add_argument("--name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--tuning", action="store_true",
                        help="also draw tuning_curves.png beside the document from the committed oscillator tables")
    args = parser.parse_args()
    try:
        rows = generate(args.run, args.name, args.doc, args.config)
        if args.tuning:
            tuning_plot(Path(args.doc).parent)
    except (ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in rows:
        print(f"{line['row']:26s} " + " ".join(f"{number(line['values'].get(c)):>12s}" for c in CORNERS)
              + f"  margin {number(line['margin']):>12s}  {line['status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
