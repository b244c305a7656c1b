#!/usr/bin/env python3
"""Mismatch run report"""
import argparse
import math
import os
import re
import statistics
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LEVELS = ("shaper1_level_mv", "shaper2_step_mv", "comparator_trip_mv", "trip_level_mv")
BLOCKS = (("offset_shaper1_mv", "shaper1_level_mv"),
          ("offset_shaper2_mv", "shaper2_step_mv"),
          ("offset_comparator_mv", "comparator_trip_mv"))

# print rounding of ngspice, with room to spare
TELESCOPE_TOLERANCE_MV = 0.01


class MismatchError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{where}: not a number: {text}")
    if math.isnan(value) or math.isinf(value):
        raise MismatchError(f"{where}: not a finite number: {text}")
    return value


def read_levels(path):
    """Read the levels file of the offsets bench; every line must be a figure."""
    if not os.path.isfile(path):
        raise MismatchError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = FIGURE.match(line)
            if not match:
                raise MismatchError(f"{path}:{number}: not a figure: {line.strip()}")
            name, text = match.groups()
            if name in figures:
                raise MismatchError(f"{path}:{number}: {name} given twice")
            figures[name] = parse_number(text, f"{path}:{number}")
    missing = [name for name in LEVELS if name not in figures]
    if missing:
        raise MismatchError(f"{path}: missing {', '.join(missing)}")

    # the three steps must add up to the trip level
    steps = sum(figures[level] for _, level in BLOCKS)
    if abs(steps - figures["trip_level_mv"]) > TELESCOPE_TOLERANCE_MV:
        raise MismatchError(f"{path}: the block levels add up to {steps:.4f} mV, "
                            f"but the trip level is {figures['trip_level_mv']:.4f} mV")
    return figures


def find_figure(path, name):
    """Find the one line `name = value` in a simulator or script log."""
    if not os.path.isfile(path):
        raise MismatchError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE.match(line)
            if match and match.group(1) == name:
                values.append(parse_number(match.group(2), f"{path}:{number}"))
    if not values:
        raise MismatchError(f"{path}: no line gives {name}")
    if len(set(values)) > 1:
        raise MismatchError(f"{path}: {name} is given {len(values)} times with different values")
    return values[0]


def block_offsets(nominal, sample):
    """Offset of each block in one sample: its level less the level without mismatch."""
    offsets = {name: sample[level] - nominal[level] for name, level in BLOCKS}
    offsets["offset_total_mv"] = sum(offsets.values())
    return offsets


def run_folder(out, bench, point):
    """A run folder of `signoff sim --out OUT`, named after its corner, parameters and sample."""
    return os.path.join(out, "spec", bench, point)


def report_seed(nominal, runs, seed, offsets_only):
    print(f"mismatch: seed {seed} at tt")
    figures = {}
    if not offsets_only:
        threshold_log = os.path.join(run_folder(runs, "threshold", f"tt_sample_{seed}"), "run.log")
        for name in ("threshold_fc", "threshold_code0_fc", "threshold_code63_fc"):
            figures[name] = find_figure(threshold_log, name)
        post_log = os.path.join(run_folder(runs, "count_pair", f"tt_sample_{seed}"), "post.log")
        for row in ("hits_1fc", "hits_quarter_fc"):
            figures[row] = find_figure(post_log, row)
    sample = read_levels(os.path.join(run_folder(runs, "offsets", f"tt_sample_{seed}"), "levels.txt"))
    figures.update(block_offsets(nominal, sample))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if "hits" not in name else f"{name} = {value:.0f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", help="signoff sim folder of the offsets run without mismatch")
    parser.add_argument("runs", help="signoff sim folder of the mismatch runs")
    parser.add_argument("--seed", type=int, action="append", required=True,
                        help="mismatch seed to report; repeat for a spread")
    parser.add_argument("--offsets-only", action="store_true",
                        help="report the offsets alone, without the threshold and count runs")
    args = parser.parse_args(argv)

    try:
        nominal = read_levels(os.path.join(run_folder(args.nominal, "offsets", "tt"), "levels.txt"))
        print("mismatch: levels without mismatch, "
              + ", ".join(f"{name} {nominal[name]:.4f}" for name in LEVELS))
        reports = [report_seed(nominal, args.runs, seed, args.offsets_only) for seed in args.seed]
    except MismatchError as error:
        print(f"mismatch: {error}")
        return 1

    # spread over the seeds
    if len(reports) > 1:
        for name in ("offset_shaper1_mv", "offset_shaper2_mv", "offset_comparator_mv", "offset_total_mv"):
            values = [report[name] for report in reports]
            print(f"mismatch: {name} over {len(values)} seeds: mean {statistics.mean(values):.3f}, "
                  f"sigma {statistics.stdev(values):.3f}, "
                  f"from {min(values):.3f} to {max(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
