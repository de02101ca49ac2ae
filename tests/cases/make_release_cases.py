#!/usr/bin/env python3
# =============================================================================
# make_release_cases.py    release runs of the earlier counter
# =============================================================================
# Generator of tests/cases/release_earlier_counter_tt.json. It reads the logs
# of the release deck (benches/divider_release.sp) run at tt through
# model/run.py's release_runs on a copy of the netlist whose counter was the
# earlier one, released at once on rst (counter.sp before the retimed reset),
# at N = 16 and 19 and 1.1 times the top of band 15 (development run of
# 2026-12-22), and keeps each run's printed edges. expected is the count of
# extra edges and miscounts that the judge gave on that run.

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import run, spice  # noqa: E402

KEPT = ("t_edge", "t_fall", "t_rel", "rise1", "fall1", "rise2", "rise3")


def main(folder, fin, target):
    runs, expected = {}, {}
    for n in run.RELEASE_N:
        logs = sorted(Path(folder, "runs").glob(f"release_n{n}_*/release_n{n}_*.log"))
        if not logs:
            raise SystemExit(f"no release logs at N = {n} under {folder}")
        runs[str(n)] = {}
        for log in logs:
            found = spice.values(log.read_text())
            runs[str(n)][log.stem] = {name: found[name] for name in KEPT if name in found}
        cases = {name: run.release_case(values, n, fin, "rising") | {"start": 0}
                 for name, values in runs[str(n)].items()}
        figures = run.release_figures({n: cases})
        expected[str(n)] = figures[f"release_n{n}_extra_edges"] + figures[f"release_n{n}_miscounts"]
    Path(target).write_text(json.dumps({
        "generator": "tests/cases/make_release_cases.py", "fin_hz": fin, "form": "rising",
        "expected": expected, "runs": runs}, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
