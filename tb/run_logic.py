#!/usr/bin/env python3
# =============================================================================
# run_logic.py    logic bench and reset test, with the figures
# =============================================================================

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
TB      = ROOT / "tb"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP     = "nitclk_logic"
COSIM   = ROOT / "tests" / "cases" / "oscillator_tt.json"
CORNERS = ("tt", "ss", "ff")


def default_tables(cases=ROOT / "tests" / "cases"):
    """The synthetic table and every corner's; a corner without its table fails the bench."""
    tables = [Path(cases) / "oscillator_synthetic.json"] + [Path(cases) / f"oscillator_{corner}.json"
                                                            for corner in CORNERS]
    missing = [path.name for path in tables if not path.exists()]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {cases}: run make tables")
    return tables


# =============================================================================
# Reset test
# =============================================================================

def reset_test(build):
    """Icarus run of tb/reset_test.sv; returns (failures, log) or raises on a tool error."""
    image = build / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                                  str(TB / "reset_test.sv"), *map(str, SOURCES)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed on the reset test:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("reset_failures = ")]
    if run.returncode != 0 or not lines:
        raise RuntimeError(f"reset test did not finish:\n{run.stdout}\n{run.stderr}")
    return int(lines[-1].split("=")[1]), run.stdout


# =============================================================================
# cocotb cases
# =============================================================================

def cocotb_cases(build, table, only, sweep=True):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sim_build = build / "sim"
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=sim_build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=build / "build.log")
    results = build / f"cases-{table.stem}.jsonl"
    results.unlink(missing_ok=True)
    # the first-period starts of ACQUIRE run on the tt table alone
    starts = sweep and Path(table).resolve() == COSIM.resolve()
    env = {"LOGIC_TABLE": str(table.resolve()), "LOGIC_RESULTS": str(results.resolve()),
           "LOGIC_ONLY": ",".join(only), "LOGIC_SWEEP": "1" if sweep else "0",
           "LOGIC_ACQUIRE": "1" if starts else "0",
           "PYTHONPATH": f"{TB}{os.pathsep}{ROOT}"}
    log = build / f"sim-{table.stem}.log"
    try:
        runner.test(hdl_toplevel=TOP, test_module="test_logic", test_dir=TB, build_dir=sim_build,
                    extra_env=env, results_xml=str((build / f"results-{table.stem}.xml").resolve()),
                    log_file=log)
    except SystemExit:
        pass
    return read_records(results, table, log)


def read_records(results, table, log):
    """The case records of one table's results file, which must end with its done line."""
    if not results.exists():
        raise RuntimeError(f"no case results from the simulation of {table} (see {log})")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if not records or not records[-1].get("done"):
        raise RuntimeError(f"the simulation of {table} stopped before its last case (see {log})")
    return records[:-1]


# -----------------------------------------------------------------------------
# Case records
# -----------------------------------------------------------------------------

def judge(record):
    """Failures and missed checks of one case; a case that made no check is a failure."""
    for key, kind in (("case", str), ("table", str), ("checks", int), ("failures", int), ("failed", list),
                      ("info", dict)):
        if not isinstance(record.get(key), kind) or isinstance(record.get(key), bool):
            raise ValueError(f"case record without a valid {key}: {record!r}")
    failures, failed = record["failures"], list(record["failed"])
    if record["checks"] == 0:
        failures += 1
        failed.append("the case made no check")
    return failures, failed


def tally(records):
    """Printed lines, failures and case count of one table's records, its cold lock and cocotb's band and gain."""
    if not records:
        raise ValueError("the table ran no case")
    lines, failures, cold, found, figures = [], 0, None, {}, {}
    for record in records:
        count, failed = judge(record)
        name = f"{record['case']} [{record['table']}]"
        info = " ".join(f"{key}={value}" for key, value in record["info"].items())
        lines.append(f"{name:40s} {'pass' if count == 0 else 'FAIL'}  {record['checks']} checks  {info}")
        lines += [f"    miss: {text}" for text in failed]
        failures += count
        if record["case"] == "cold_lock" and "cold_lock_us" in record["info"]:
            cold = record["info"]["cold_lock_us"]
        for key in ("band", "gain"):
            if record["case"] in ("band_search", "gain_trim") and key in record["info"]:
                found[key] = record["info"][key]
        if record["case"] == "acquire_start":
            figures.update({key: value for key, value in record["info"].items() if key.startswith("acquire_settle_")})
    codes = (found["band"], found["gain"]) if len(found) == 2 else None
    return {"lines": lines, "failures": failures, "cases": len(records), "cold": cold, "codes": codes,
            "figures": figures}


# =============================================================================
# d_cosim run
# =============================================================================

def cosim_case(build, model_cold, codes):
    """The logic through d_cosim on the tt table against the cocotb cold start; returns failures."""
    sys.path.insert(0, str(TB))
    import run_cosim

    if not COSIM.exists():
        raise RuntimeError(f"table {COSIM} not found")
    if codes is None:
        raise RuntimeError(f"no band and gain from the cocotb cold start on {COSIM}")
    band, gain = codes
    figures = run_cosim.cold_start(COSIM, build / "cosim")
    for line in run_cosim.report(figures):
        print(line)

    failed = []
    if not figures["locked"]:
        failed.append("phase error not held under 10 ps")
    if (figures["band"], figures["gain"]) != (band, gain):
        failed.append(f"band {figures['band']} and gain {figures['gain']}, cocotb found {band} and {gain}")
    name = f"cosim_cold_lock [{COSIM.stem}]"
    lock = f"{figures['cold_lock_us']:.3f} us" if figures["locked"] else "no lock"
    model = f"{model_cold} us" if model_cold is not None else "not run"
    print(f"{name:40s} {'pass' if not failed else 'FAIL'}  cold lock {lock} (model {model}), "
          f"band {figures['band']} gain {figures['gain']} (cocotb {band} {gain}), "
          f"{figures['cpu_s']:.1f} s CPU")
    for text in failed:
        print(f"    miss: {text}")
    return len(failed)


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="nitclk logic bench: cocotb cases around the event model and the reset test")
    parser.add_argument("tables", nargs="*", type=Path, help="oscillator tables (default: the synthetic table and that of every corner)")
    parser.add_argument("--build", type=Path, help="work folder (default build/logic, or one per table with --cold-lock)")
    parser.add_argument("--only", default="", help="comma-separated case groups, for debugging")
    parser.add_argument("--cold-lock", action="store_true",
                        help="the cold start at N = 19 alone, without the sweep over N or the d_cosim run")
    args = parser.parse_args()

    try:
        tables = args.tables or default_tables()
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    only = [name for name in args.only.split(",") if name]
    if args.cold_lock:
        only = ["cold_start"]
    # corners may run their cold lock side by side, so each table gets its own folder
    build = args.build or ROOT / "build" / "logic"
    if args.cold_lock and not args.build:
        build = build / ("cold-" + "-".join(table.stem for table in tables))
    build = build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    failures = 0
    cases = 0
    colds = {}
    codes = {}
    try:
        reset_failures, _ = reset_test(build)
        print(f"reset                  {'pass' if reset_failures == 0 else 'FAIL'}  ({reset_failures} failed checks)")
        failures += reset_failures
        cases += 1

        for table in tables:
            if not table.exists():
                raise RuntimeError(f"table {table} not found")
            result = tally(cocotb_cases(build, table, only, sweep=not args.cold_lock))
            for line in result["lines"]:
                print(line)
            failures += result["failures"]
            cases += result["cases"]
            if result["cold"] is not None:
                print(f"cold_lock_us = {result['cold']}")
                colds[table.resolve()] = result["cold"]
            for name, value in result["figures"].items():
                print(f"{name} = {value}")
            if result["codes"] is not None:
                codes[table.resolve()] = result["codes"]

        # the d_cosim run belongs to the whole bench, never to a debug selection
        if args.cold_lock or only:
            print("cosim: not run with --cold-lock or --only")
        else:
            failures += cosim_case(build, colds.get(COSIM.resolve()), codes.get(COSIM.resolve()))
            cases += 1
    except (RuntimeError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
