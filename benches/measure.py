#!/usr/bin/env python3
"""Waveform measurements for the Mitpix benches."""
import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: time and value pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, found {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if any(math.isnan(x) or math.isinf(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: not a finite number")
            times.append(numbers[0])
            for k in range(columns):
                values[k].append(numbers[2 * k + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, values


def check_window(times, start, stop):
    """Refuse a window that is empty or reaches past the trace."""
    if stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} is empty")
    slack = 1e-9 * (times[-1] - times[0])
    if stop > times[-1] + slack:
        raise MeasureError(f"window ends at {stop:g} s, after the last sample at {times[-1]:g} s")
    if start < times[0] - slack:
        raise MeasureError(f"window starts at {start:g} s, before the first sample at {times[0]:g} s")


def rising_edges(times, values, level, start, stop):
    """Count crossings of `level` from below, in start <= t < stop."""
    count = 0
    for k in range(1, len(times)):
        if start <= times[k] < stop and values[k - 1] <= level < values[k]:
            count += 1
    return count


def settle_time(times, values, start, stop, final, tolerance, least):
    """Time after `start` of the last sample outside `tolerance` of `final`.

    A final value below `least` means the quantity never came up, and the
    whole window counts as unsettled.
    """
    if abs(final) < least:
        return stop - start
    last = start
    for t, v in zip(times, values):
        if start <= t <= stop and abs(v - final) > tolerance * abs(final):
            last = t
    return last - start


def crossing_time(times, values, level):
    """First time the trace rises through `level`, interpolated."""
    if values[0] >= level:
        raise MeasureError(f"trace starts at {values[0]:g}, already above {level:g}")
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise MeasureError(f"trace never rises through {level:g}")


def mean_between(times, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    area, span = 0.0, 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], start), min(times[k], stop)
        if b > a:
            area += 0.5 * (values[k - 1] + values[k]) * (b - a)
            span += b - a
    if span <= 0:
        raise MeasureError(f"no samples between {start} and {stop}")
    return area / span


def run_file(path):
    """A relative path names a file in the run folder of signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def parse_level(text):
    if text == "half-supply":
        supply = os.environ.get("SIGNOFF_VDD")
        if supply is None:
            raise MeasureError("half-supply needs SIGNOFF_VDD")
        return float(supply) / 2
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"level {text!r} is not a number")


def count_edges(args):
    level = parse_level(args.level)
    if len(args.label) != len(args.window):
        raise MeasureError("one --label for each --window")
    times, (values,) = read_wrdata(args.file, 1)
    for start, stop in args.window:
        check_window(times, start, stop)
    for label, (start, stop) in zip(args.label, args.window):
        print(f"{label} = {rising_edges(times, values, level, start, stop)}")


def worst_settling(args):
    times, columns = read_wrdata(args.file, args.columns)

    # split off the supply trace
    events = [tuple(event) for event in args.event or []]
    settled = list(range(1, args.columns + 1))
    if args.supply is not None:
        if not 1 <= args.supply <= args.columns:
            raise MeasureError(f"--supply {args.supply} names no vector of {args.columns}")
        settled.remove(args.supply)
    if args.ramp:
        if args.supply is None:
            raise MeasureError("--ramp needs --supply")
        stop, final_from, final_to = args.ramp
        check_window(times, final_from, final_to)
        supply = columns[args.supply - 1]
        level = args.fraction * mean_between(times, supply, final_from, final_to)
        start = crossing_time(times, supply, level)
        print(f"supply crosses {level:.4g} V at {start * 1e6:.4g} us")
        events.append((start, stop, final_from, final_to))
    if not events:
        raise MeasureError("no --event and no --ramp")
    if not settled:
        raise MeasureError("no vector left to settle")

    # one floor for every vector, or one each
    if len(args.least) == 1:
        floors = args.least * len(settled)
    elif len(args.least) == len(settled):
        floors = args.least
    else:
        raise MeasureError(f"{len(args.least)} values of --least for {len(settled)} vectors")

    worst = 0.0
    for number, least in zip(settled, floors):
        values = columns[number - 1]
        for start, stop, final_from, final_to in events:
            check_window(times, start, stop)
            check_window(times, final_from, final_to)
            final = mean_between(times, values, final_from, final_to)
            delay = settle_time(times, values, start, stop, final, args.tolerance, least)
            print(f"settle of vector {number} after {start * 1e6:.4g} us: "
                  f"final {final:.4g}, {delay * 1e6:.4g} us")
            worst = max(worst, delay)
    print(f"{args.name} = {worst * 1e6:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    count = sub.add_parser("edges", help="rising edges of a digital output")
    count.add_argument("file")
    count.add_argument("--level", required=True,
                       help="a voltage, or half-supply for SIGNOFF_VDD / 2")
    count.add_argument("--window", nargs=2, type=float, action="append", required=True,
                       metavar=("START", "STOP"))
    count.add_argument("--label", action="append", required=True)

    settle = sub.add_parser("settle", help="settling time of currents after events")
    settle.add_argument("file")
    settle.add_argument("--event", nargs=4, type=float, action="append",
                        metavar=("START", "STOP", "FINAL_FROM", "FINAL_TO"))
    settle.add_argument("--ramp", nargs=3, type=float,
                        metavar=("STOP", "FINAL_FROM", "FINAL_TO"),
                        help="event that starts as the supply crosses --fraction of its final value")
    settle.add_argument("--supply", type=int,
                        help="vector number of the supply trace, which is not settled itself")
    settle.add_argument("--fraction", type=float, default=0.95)
    settle.add_argument("--tolerance", type=float, default=0.05)
    settle.add_argument("--columns", type=int, default=1,
                        help="vectors in the file; the worst of them is reported")
    settle.add_argument("--least", type=float, nargs="+", required=True,
                        help="final value below which a vector never came up, once or per vector")
    settle.add_argument("--name", required=True)

    args = parser.parse_args(argv)
    try:
        args.file = run_file(args.file)
        if args.command == "edges":
            count_edges(args)
        else:
            worst_settling(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
