#!/usr/bin/env python3
"""Trim search testbench runner"""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ("reset_outputs", "search_every_channel", "search_fixed_widths", "search_code_limits",
         "search_back_to_back")
RESET_TEST = "reset_outputs"


def fail(message):
    print(f"run_trim: {message}", flush=True)
    sys.exit(2)


def read_summary(path):
    """Checks of each test that ran to its end."""
    records = {}
    if not path.is_file():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records[record["test"]] = {key: int(record[key]) for key in ("checks", "failed", "unknown_outputs")}
        except (ValueError, KeyError, TypeError):
            fail(f"{path} line {number} is garbled: {line!r}")
    return records


def read_cases(path):
    """Pass or fail of every test case in cocotb's results file."""
    from xml.etree import ElementTree

    if not path.is_file():
        fail(f"the simulation left no results file {path}")
    cases = {}
    for case in ElementTree.parse(path).iter("testcase"):
        failed = any(True for _ in case.iter("failure")) or any(True for _ in case.iter("error"))
        cases[case.get("name")] = failed
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build-dir", help="simulation folder (default $SIGNOFF_DIR/trim_search or build/trim)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a check fails")
    args = parser.parse_args()

    if args.build_dir:
        build_dir = Path(args.build_dir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        build_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "trim_search"
    else:
        build_dir = ROOT / "build" / "trim"
    build_dir.mkdir(parents=True, exist_ok=True)
    summary = build_dir / "checks.jsonl"
    summary.unlink(missing_ok=True)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed in {sys.executable} ({error}); run make check first")

    # Keep the model's input paths valid in the simulation folder
    for name in ("MODEL_PARAMS", "MODEL_CHANNELS"):
        if os.environ.get(name):
            os.environ[name] = str(Path(os.environ[name]).resolve())
            print(f"run_trim: {name} {os.environ[name]}", flush=True)

    # Put the project first on the path, which the runner hands to the simulator
    sys.path[:0] = [str(ROOT), str(ROOT / "rtl")]

    # Refuse missing or garbled model inputs before simulating
    from model import hit
    try:
        params = hit.read_params()
        channels = hit.read_channels()
    except (OSError, ValueError, KeyError) as error:
        fail(f"model inputs: {error}")
    print(f"run_trim: {len(channels)} channels, parameters from {params['source']}", flush=True)

    # Build and run in Icarus
    print(f"run_trim: building rtl/trim_search.sv in {build_dir}", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "trim_search.sv", ROOT / "rtl" / "trim_search_bench.sv"],
                     hdl_toplevel="trim_search_bench",
                     build_dir=build_dir, timescale=("1ns", "1ps"), always=True)
        print("run_trim: running the testbench", flush=True)
        results = runner.test(hdl_toplevel="trim_search_bench", test_module="test_trim_search",
                              build_dir=build_dir, test_dir=build_dir, seed=1,
                              extra_env={"TRIM_SUMMARY": str(summary)})
    except SystemExit as error:
        fail(f"the simulation exited with status {error.code}")
    except Exception as error:
        fail(f"the simulation could not run: {error}")

    # Count failures from the checks and the test cases
    cases = read_cases(Path(results))
    records = read_summary(summary)
    missing = [name for name in TESTS if name not in cases]
    if missing:
        fail(f"test cases {missing} did not run")
    failed_checks = 0
    for name in TESTS:
        record = records.get(name)
        if record is None:
            print(f"run_trim: {name} stopped before its end", flush=True)
            failed_checks += 1
            continue
        if record["checks"] == 0:
            print(f"run_trim: {name} made no check", flush=True)
            failed_checks += 1
        failed_checks += record["failed"]
        if cases[name] and not record["failed"] and not record["unknown_outputs"]:
            print(f"run_trim: {name} failed after its checks", flush=True)
            failed_checks += 1
        print(f"run_trim: {name}: {record['checks']} checks, {record['failed']} failed", flush=True)
    if RESET_TEST not in records:
        print(f"failures = {failed_checks}", flush=True)
        fail(f"{RESET_TEST} did not finish, so its unknown outputs are not known")

    print(f"failures = {failed_checks}")
    print(f"unknown_outputs = {records[RESET_TEST]['unknown_outputs']}")
    if args.strict and (failed_checks or records[RESET_TEST]["unknown_outputs"]):
        sys.exit(1)


if __name__ == "__main__":
    main()
