#!/usr/bin/env python3
# =============================================================================
# crossings.py    block rows at the crossings of the ranges
# =============================================================================
# `make crossings` runs the block and power-up benches once, outside CI, at
# the crossings of the specification's ranges: slow and cold, fast and hot at
# the low supply, and the passives' spread against the transistors'. This script
# reads each run's values.csv and writes one table of every block row:
# its figure at each crossing and whether the row is met there.

import argparse
import csv
import re
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import wireload  # noqa: E402

MAKEFILE = wireload.ROOT / "Makefile"
LIMITS = wireload.ROOT / "signoff" / "nitclk.limits.toml"


def crossing_list(makefile=MAKEFILE):
    """The Makefile's CROSSINGS, name:corner:settings, with its continued lines joined."""
    text = Path(makefile).read_text().replace("\\\n", " ")
    found = re.findall(r"^CROSSINGS\s*=(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{makefile}: {len(found)} CROSSINGS lines, not one")
    cases = []
    for token in found[0].split():
        name, corner, settings = token.split(":")
        values = dict(item.split("=") for item in settings.split(","))
        cases.append((name, corner, {key: float(value) for key, value in values.items()}))
    if not cases:
        raise ValueError(f"{makefile}: CROSSINGS names no case")
    return cases


def spread(scale):
    return "nominal" if scale == 1.0 else f"{(scale - 1) * 100:+.0f}%"


def describe(corner, settings, limits=LIMITS):
    """Transistors, supply, temperature and passives of a crossing: the corner's, with the settings over them."""
    corners = {item["name"]: item for item in tomllib.loads(Path(limits).read_text())["corner"]}
    base = corners[corner]
    unknown = set(settings) - {"vdd", "temp", "rscale", "cscale"}
    if unknown:
        raise ValueError(f"crossing setting {', '.join(sorted(unknown))} is not described")
    vdd = settings.get("vdd", base["vdd"])
    temp = settings.get("temp", base["temp"])
    rscale = settings.get("rscale", base["params"]["rscale"])
    cscale = settings.get("cscale", base["params"]["cscale"])
    passives = (f"R and C {spread(rscale)}" if rscale == cscale
                else f"R {spread(rscale)}, C {spread(cscale)}")
    return f"{base['process']}, {vdd:.3f} V, {temp:g} C, {passives}"


def crossing_cases(makefile=MAKEFILE, limits=LIMITS):
    """(run folder, description) of every crossing that the Makefile runs."""
    return tuple((name, describe(corner, settings, limits)) for name, corner, settings in crossing_list(makefile))


def applies(row, name):
    """A row set at named corners only (bias_chain_jitter at tt) is not judged at a crossing of another."""
    return name[:2] in row.get("corners", ("tt", "ss", "ff"))


def read_case(folder):
    """Figures of one run by row, and the error line of the bench where it stopped."""
    spec = Path(folder) / "spec"
    errors = [line[len("error:"):].strip() for log in sorted(spec.glob("*/*/command.log"))
              for line in log.read_text(errors="replace").splitlines() if line.startswith("error:")]
    path = spec / "values.csv"
    found = {}
    if path.is_file():
        with path.open(newline="") as handle:
            for line in csv.DictReader(handle):
                try:
                    value = float(line["value"])
                except ValueError:
                    raise ValueError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
                if line["row"] in found:
                    raise ValueError(f"{path}: row {line['row']} appears twice")
                found[line["row"]] = value
    # A bench that signoff sim stopped at its time-out leaves no error line of
    # its own. The sim's log, which the Makefile writes beside the folder of
    # the runs as crossings-NAME.log, names it.
    log = Path(folder).parent.parent / f"crossings-{Path(folder).name}.log"
    timeouts = []
    if log.is_file():
        stopped = sorted(set(re.findall(r"the command of bench (\w+) had not finished after (\d+) minutes",
                                        log.read_text(errors="replace"))))
        timeouts = [f"bench {bench} had not finished after {minutes} minutes (signoff sim's time-out, {log.name})"
                    for bench, minutes in stopped]
    if not found and not errors and not timeouts:
        raise ValueError(f"{spec}: neither figures nor an error; the run did not end")
    reasons = errors[-1:] + timeouts
    return found, ("; ".join(reasons) if reasons else None)


def main():
    parser = argparse.ArgumentParser(description="block rows at the crossings")
    parser.add_argument("build", help="folder of the runs, one a crossing")
    parser.add_argument("--doc", help="write the table to this markdown file")
    parser.add_argument("--name", default=None, help="name of the runs for the document")
    args = parser.parse_args()
    try:
        crossings = crossing_cases()
        rows = [row for row in wireload.rows(benches=("blocks", "power_up")) if any(applies(row, name) for name, _ in crossings)]
        cases = {name: read_case(Path(args.build) / name) for name, _ in crossings}
        open_items = wireload.open_rows()
        missing = [f"{row['name']} at {name}" for row in rows for name, (found, error) in cases.items()
                   if applies(row, name) and row["name"] not in found and error is None
                   and row["name"] not in open_items]
        if missing:
            raise ValueError("no figure for " + "; ".join(missing))
        out = [
            "# nitclk block rows at the crossings of the ranges",
            "",
            f"Generated by model/crossings.py (`make crossings`) from {len(crossings)} runs of the block and power-up benches,",
            "run once outside CI; do not edit, regenerate with make crossings. The runs: "
            + (args.name or f"signoff sim of blocks and power_up, {time.strftime('%Y-%m-%d', time.gmtime())}") + ".",
            "",
            "## 1 Crossings",
            "",
            f"The {len(crossings)} runs are these:",
            "",
            "| Run | Transistors, supply, temperature, passives |",
            "|---|---|",
        ]
        out += [f"| {name} | {text} |" for name, text in crossings]
        out += [
            "",
            "## 2 Rows",
            "",
            "The table below gives each block row's figure at every crossing; a row missed there is",
            "marked missed, and a stretch row is marked as such.",
            "",
            "| Row | Limit | Unit | " + " | ".join(name for name, _ in crossings) + " |",
            "|---|---|---|" + "---|" * len(crossings),
        ]
        missed = []
        for row in rows:
            cells = []
            for name, _ in crossings:
                found, _ = cases[name]
                if not applies(row, name):
                    cells.append("not judged here")
                    continue
                if row["name"] not in found and row["name"] in open_items:
                    cells.append("open item")
                    continue
                if row["name"] not in found:
                    missed.append(f"{row['name']} at {name} (not measured)")
                    cells.append("not measured")
                    continue
                value = found[row["name"]]
                met = wireload.margin(row, value) >= 0
                if not met and not row.get("stretch"):
                    missed.append(f"{row['name']} at {name}")
                cells.append(f"{value:.4g}" + ("" if met else " missed") + (" (stretch)" if row.get("stretch") else ""))
            out.append(f"| {row['name']} | {wireload.limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
            print(f"{row['name']:26s} " + "  ".join(f"{c:>18s}" for c in cells))
        stopped = [(name, cases[name][1]) for name, _ in crossings if cases[name][1]]
        if stopped:
            out += ["", "A row marked not measured has no figure because the bench stopped in that run:", ""]
            out += [f"- {name}: {text.replace(str(wireload.ROOT) + '/', '')}" for name, text in stopped]
        unmeasured = sorted({name for name, _ in crossings for row in rows
                             if applies(row, name) and row["name"] not in cases[name][0]
                             and row["name"] not in open_items})
        failed = [text for text in missed if not text.endswith("(not measured)")]
        out += ["", "## 3 Summary", "",
                f"{len(failed)} binding rows missed where measured" + (": " + ", ".join(failed) if failed else "")
                + (f"; every row not measured at {' and '.join(unmeasured)}, where the bench stopped" if unmeasured else "")
                + ".", ""]
        if args.doc:
            Path(args.doc).write_text("\n".join(out))
        print(f"crossings_missed = {len(missed)}")
        return 0
    except (ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
