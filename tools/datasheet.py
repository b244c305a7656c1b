#!/usr/bin/env python3
"""Mitpix datasheet generator"""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from results_table import commit_name  # noqa: E402
import measure  # noqa: E402

ELECTRONS_PER_FC = 6241.5
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CODES = ("0", "1", "2", "4", "8", "15", "16", "31", "32")
TRIM_KEYS = ("seed", "baseline_mv", "levels_mv", "gain_mv_per_fc", "code_before",
             "threshold_before_e", "final_code", "threshold_after_e")
MODEL_KEYS = ("corner", "params", "predicted_peak_mv", "transistor_peak_mv", "peak_error_pct",
              "pulse")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# windows of the noise bench: baseline before the 2 us step, pulse after it
PULSE_START_S = 2e-6
BASELINE_WINDOW_S = (1e-6, 1.9e-6)

# wake bench: PD falls at 100 us, the pulses start 40 us later
WAKE_PULSES_S = (140e-6, 335e-6)
WAKE_QUIET_S = (100e-6, 140e-6)

# The model's stated error is rounded by the bench, so allow a little slack
# before calling it inconsistent with its own peaks.
MODEL_ERROR_SLACK_PCT = 0.05

# printed gain against the peak of the written pulse, in mV
PULSE_PEAK_SLACK_MV = 0.05


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# numbers and limits

def electrons(charge_fc):
    return charge_fc * ELECTRONS_PER_FC


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return finite(value, where)


def si_value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise DatasheetError(f"{text!r} is not a number with an SI prefix")
    return float(match.group(1)) * SI_PREFIX[match.group(2)]


def rms_spread(values):
    """RMS deviation from the mean."""
    if len(values) < 2:
        raise DatasheetError(f"a spread needs two values or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def parse_limit(text):
    """Bounds of a limit in signoff's words, such as 'at least 0.9, at most 1.1'."""
    low = high = None
    parts = [part.strip() for part in text.split(",")]
    for part in parts:
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match:
            raise DatasheetError(f"limit {text!r} is not 'at least X' or 'at most X'")
        bound = number(match.group(2), f"limit {text!r}")
        if match.group(1) == "least":
            low = bound
        else:
            high = bound
    if low is None and high is None:
        raise DatasheetError(f"limit {text!r} gives no bound")
    return low, high


def worst(values, low, high):
    """The value nearest to failing its limit, or furthest past it."""
    if not values:
        raise DatasheetError("no value to pick the worst of")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


STATISTIC = re.compile(r",\s*(sigma|mean|3sigma|sigma/mean) of (\d+) samples$")


def parse_where(text):
    """Corner, point and mismatch sample of a values.csv 'where' field.

    A row judged on a statistic of its samples ("tt, sigma of 200 samples")
    gives its corner and point with no sample.
    """
    statistic = STATISTIC.search(text)
    if statistic:
        text = text[:statistic.start()]
    elif "," in text:
        raise DatasheetError(f"'where' {text!r}: unknown statistic")
    fields = text.split()
    if not fields:
        raise DatasheetError("empty 'where' field")
    corner, point, sample = fields[0], [], None
    rest = fields[1:]
    while rest:
        field = rest.pop(0)
        if field == "sample":
            if not rest:
                raise DatasheetError(f"'where' {text!r}: sample without a number")
            sample = int(number(rest.pop(0), f"'where' {text!r}"))
        elif "=" in field:
            point.append(field)
        else:
            raise DatasheetError(f"'where' {text!r}: {field!r} is neither a point nor a sample")
    return corner, " ".join(point), sample


def format_value(value):
    if value == round(value):
        return f"{value:.0f}"
    return f"{value:.4g}"


# run files

def read_json(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})")


def read_figures(path):
    """The 'name = number' lines of a run log, each name with all its values."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                figures.setdefault(match.group(1), []).append(value)
    return figures


def one_figure(path, name):
    values = read_figures(path).get(name)
    if not values:
        raise DatasheetError(f"{path}: prints no {name}")
    if len(set(values)) != 1:
        raise DatasheetError(f"{path}: prints {name} {len(values)} times with different values")
    return finite(values[0], f"{path}: {name}")


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "unit", "netlist"):
            if field not in (reader.fieldnames or []):
                raise DatasheetError(f"{path}: no column {field}")
        rows = []
        for line, record in enumerate(reader, 2):
            corner, point, sample = parse_where(record["where"] or "")
            rows.append({"row": record["row"], "corner": corner, "point": point,
                         "sample": sample, "unit": record["unit"],
                         "value": number(record["value"], f"{path}:{line}")})
    if not rows:
        raise DatasheetError(f"{path}: holds no figures")
    return rows


def read_table(path):
    """Rows of spec/table.md: description, limit, unit and status."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for field in ("Row", "Limit", "Unit", "Status"):
        if field not in header:
            raise DatasheetError(f"{path}: no column {field}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: row {line!r} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_config(path):
    """[[spec]] rows of a configuration and the files that it includes."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}")
    rows = []
    include = data.get("include")
    if include:
        for name in include if isinstance(include, list) else [include]:
            rows += read_config(name)
    return rows + list(data.get("spec", []))


def run_commit(folder, name):
    """Commit of a run: the one recorded by make signoff, or the checkout's."""
    recorded = os.path.join(os.path.dirname(folder.rstrip("/")), f"{name}.commit")
    if os.path.isfile(recorded) and not os.environ.get("COMMIT"):
        with open(recorded) as handle:
            commit = handle.read().strip()
        if not commit:
            raise DatasheetError(f"{recorded}: empty")
        return commit
    try:
        return commit_name()
    except RuntimeError as error:
        raise DatasheetError(str(error))


def check_sources(report, commit, where):
    """The project files that a run read must be those of the named commit."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{where}: report.json lists no inputs")
    base = commit.removesuffix("-dirty")
    checked = 0
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        done = subprocess.run(["git", "show", f"{base}:{path}"], capture_output=True)
        if done.returncode != 0:
            raise DatasheetError(f"{where}: {path} is not in commit {base}")
        if hashlib.sha256(done.stdout).hexdigest() != digest:
            raise DatasheetError(f"{where}: the run read a {path} that differs from commit {base}; "
                                 "run make signoff again, or set COMMIT to the commit of the run")
        checked += 1
    if checked == 0:
        raise DatasheetError(f"{where}: report.json lists no project file to check")
    return checked


def netlist_tag(folder):
    """'extracted' when the run simulated Magic's extraction of the core."""
    path = os.path.join(folder, "netlists", "core.spice")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, so the netlist of the core is unknown")
    with open(path) as handle:
        first = handle.readline()
    return "extracted" if "extracted by Magic" in first else "schematic"


class Run:
    """One sign-off run folder with its report, figures and tags."""

    def __init__(self, folder, config):
        self.folder = folder
        self.name = os.path.basename(folder.rstrip("/"))
        self.config = config
        self.report = read_json(os.path.join(folder, "report.json"))
        for key in ("verdict", "checks", "inputs"):
            if key not in self.report:
                raise DatasheetError(f"{folder}/report.json: no {key}")
        self.values = read_values(os.path.join(folder, "spec", "values.csv"))
        self.table = read_table(os.path.join(folder, "spec", "table.md"))
        self.tag = netlist_tag(folder)
        self.commit = run_commit(folder, self.name)
        checked = check_sources(self.report, self.commit, folder)
        say(f"{self.name}: verdict {self.report['verdict']}, {self.tag}, commit {self.commit} "
            f"({checked} project files match)")

    def spec_path(self, *parts):
        return os.path.join(self.folder, "spec", *parts)

    def label(self, corners, plain=False):
        where = ", ".join(corners) if isinstance(corners, (list, tuple)) else corners
        config = self.config if plain else f"`{self.config}`"
        return f"{config}, {where}, commit {self.commit}"

    def tag_text(self, plain=False):
        if self.tag == "extracted":
            core = "csa and shaper1" if plain else "`csa` and `shaper1`"
            return f"extracted (core {core} extracted, other blocks schematic)"
        return "schematic"

    def caption(self, corners, tag=None):
        """Tag and run for the foot of a plot."""
        return f"Tag: {tag or self.tag_text(plain=True)}. Run: {self.label(corners, plain=True)}."

    def figure(self, row, corner):
        values = [r["value"] for r in self.values
                  if r["row"] == row and r["corner"] == corner and r["sample"] is None]
        if not values:
            raise DatasheetError(f"{self.folder}: values.csv has no {row} at {corner}")
        return values

    def notes(self, word):
        spec = self.report["checks"].get("spec", {})
        return [note for note in spec.get("notes", []) if word in note]


# results table

def results_rows(run, config_rows, pending):
    """Every row of a run with its limit and its worst value at each corner."""
    described = {row["Row"]: row for row in run.table}
    rows = []
    for spec in config_rows:
        about = spec.get("about")
        if about not in described:
            raise DatasheetError(f"{run.folder}/spec/table.md has no row for {spec['name']} "
                                 f"({about!r}); the configuration differs from the run")
        entry = described[about]
        low, high = parse_limit(entry["Limit"])
        corners = {}
        for record in run.values:
            if record["row"] == spec["name"]:
                corners.setdefault(record["corner"], []).append(record["value"])
        cells = {corner: (worst(values, low, high), len(values))
                 for corner, values in corners.items()}
        status = entry["Status"].replace(" on the schematic", "").replace(" on the layout", "")
        key = f"{run.name}:spec:{spec['name']}"
        if key in pending and not status.startswith("met"):
            status += ", listed as open"
        rows.append({"name": spec["name"], "about": about,
                     "limit": f"{entry['Limit']} {entry['Unit']}".strip(),
                     "cells": cells, "status": status,
                     "tag": row_tag(run, spec) if cells else ""})
    names = {spec["name"] for spec in config_rows}
    unknown = sorted({r["row"] for r in run.values} - names)
    if unknown:
        raise DatasheetError(f"{run.folder}: values.csv has rows that the configuration lacks: "
                             f"{', '.join(unknown)}")
    return rows


def row_tag(run, spec):
    """Model for the rows that the model computes, else the netlist of the run."""
    bench = str(spec.get("figure", "")).split(".")[0]
    if bench in ("model", "trim"):
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    return run.tag


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        return {line.split()[0] for line in handle if line.strip()}


# waveforms

def read_pulse(path):
    """Baseline, peak and trace (us, mV above baseline) of the 1 fC pulse."""
    try:
        times, (values,) = measure.read_wrdata(path, 1)
        measure.check_window(times, BASELINE_WINDOW_S[0], times[-1])
        baseline = measure.mean_between(times, values, *BASELINE_WINDOW_S)
    except measure.MeasureError as error:
        raise DatasheetError(str(error))
    after = [v for t, v in zip(times, values) if t >= PULSE_START_S]
    if not after:
        raise DatasheetError(f"{path}: no sample after the pulse at {PULSE_START_S * 1e6:g} us")
    peak_mv = (max(after) - baseline) * 1000
    trace = ([(t - PULSE_START_S) * 1e6 for t in times], [(v - baseline) * 1000 for v in values])
    return baseline, peak_mv, trace


def read_columns(path, names):
    """Single-scale wrdata file with a header of vector names."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header[1:] != list(names) or len(header) != len(names) + 1:
            raise DatasheetError(f"{path}: columns {header}, expected a scale and {list(names)}")
        columns = [[] for _ in header]
        for line, text in enumerate(handle, 2):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not {len(header)}")
            for k, field in enumerate(fields):
                columns[k].append(number(field, f"{path}:{line}"))
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path}: fewer than two samples")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return columns[0], dict(zip(names, columns[1:]))


def falling_time(times, values, level):
    """First time the trace falls through level, interpolated."""
    if values[0] <= level:
        raise DatasheetError(f"trace starts at {values[0]:g}, already below {level:g}")
    for k in range(1, len(times)):
        if values[k - 1] > level >= values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise DatasheetError(f"trace never falls through {level:g}")


def wake_timing(path, supply):
    """PD and RST falling edges and the HIT edges of a wake trace."""
    times, traces = read_columns(path, ("pd", "rst", "sh2", "hit"))
    level = supply / 2
    pd_fall = falling_time(times, traces["pd"], level)
    rst_fall = falling_time(times, traces["rst"], level)
    try:
        first_hit = measure.crossing_time(times, traces["hit"], level)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: HIT: {error}")
    quiet = measure.rising_edges(times, traces["hit"], level, *WAKE_QUIET_S)
    pulses = measure.rising_edges(times, traces["hit"], level, *WAKE_PULSES_S)
    return {"times": times, "traces": traces, "pd_fall": pd_fall, "rst_fall": rst_fall,
            "first_hit": first_hit, "quiet_edges": quiet, "pulse_edges": pulses}


def read_baseline(path):
    """Leakage (A) and shaper output (V) pairs of the baseline bench."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    points = []
    with open(path) as handle:
        for line, text in enumerate(handle, 1):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise DatasheetError(f"{path}:{line}: expected leakage and level, got {text.strip()!r}")
            try:
                leak = si_value(fields[0])
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{line}: {error}")
            points.append((leak, number(fields[1], f"{path}:{line}")))
    if len(points) < 2:
        raise DatasheetError(f"{path}: fewer than two leakage points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise DatasheetError(f"{path}: leakage does not increase")
    return points


# trim and model

def read_trim(path):
    data = read_json(path)
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not an object")
    missing = [key for key in TRIM_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    levels = data["levels_mv"]
    if not isinstance(levels, dict) or sorted(levels, key=int) != list(TRIM_CODES):
        raise DatasheetError(f"{path}: levels_mv must hold the codes {', '.join(TRIM_CODES)}")
    record = {key: finite(data[key], f"{path}: {key}") for key in TRIM_KEYS if key != "levels_mv"}
    record["levels_mv"] = {int(code): finite(levels[code], f"{path}: levels_mv {code}")
                           for code in TRIM_CODES}
    if not 0 <= record["final_code"] <= 63 or record["final_code"] != int(record["final_code"]):
        raise DatasheetError(f"{path}: final_code {record['final_code']} is not a 6-bit code")
    return record


def read_trim_runs(folder, samples):
    """The run without mismatch and samples 1 to N, every one present."""
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder; the trim bench has not run")
    nominal = read_trim(os.path.join(folder, "tt", "trim.json"))
    found = sorted(int(name.rsplit("_", 1)[1]) for name in os.listdir(folder)
                   if re.fullmatch(r"tt_sample_[0-9]+", name))
    if found != list(range(1, samples + 1)):
        raise DatasheetError(f"{folder}: expected samples 1 to {samples}, found {len(found)} "
                             f"({', '.join(map(str, found[:5]))}{'...' if len(found) > 5 else ''})")
    draws = [read_trim(os.path.join(folder, f"tt_sample_{n}", "trim.json")) for n in found]
    return nominal, draws


def dac_steps(levels):
    """Mean LSB and the single-bit and carry steps of a DAC transfer, in LSB."""
    lsb = (levels[32] - levels[0]) / 32
    if lsb == 0:
        raise DatasheetError("the DAC transfer is flat from code 0 to 32")
    steps = {"bit 0": (levels[1] - levels[0]) / lsb, "bit 1": (levels[2] - levels[0]) / lsb / 2,
             "bit 2": (levels[4] - levels[0]) / lsb / 4, "bit 3": (levels[8] - levels[0]) / lsb / 8,
             "15 to 16": (levels[16] - levels[15]) / lsb, "31 to 32": (levels[32] - levels[31]) / lsb}
    return lsb, steps


def dispersion(draws):
    before = [d["threshold_before_e"] for d in draws]
    after = [d["threshold_after_e"] for d in draws]
    limits = sum(1 for d in draws if d["final_code"] in (0, 63))
    return {"before": before, "after": after, "before_rms": rms_spread(before),
            "after_rms": rms_spread(after), "at_limit": limits,
            "before_mean": sum(before) / len(before), "after_mean": sum(after) / len(after)}


def peak_error_pct(predicted, transistor):
    if transistor == 0:
        raise DatasheetError("transistor peak of 0 mV")
    return (predicted - transistor) / transistor * 100


def read_model(path, corner):
    data = read_json(path)
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not an object")
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise DatasheetError(f"{path}: corner {data['corner']!r}, expected {corner}")
    if not isinstance(data["params"], dict) or not data["params"]:
        raise DatasheetError(f"{path}: params must be a non-empty object")
    # the fitted polynomials and pole lists stay in model.json; the sheet lists the scalars
    record = {"corner": corner,
              "params": {k: finite(v, f"{path}: params {k}") for k, v in data["params"].items()
                         if not isinstance(v, (list, dict))}}
    for key in ("predicted_peak_mv", "transistor_peak_mv", "peak_error_pct"):
        record[key] = finite(data[key], f"{path}: {key}")
    pulse = data["pulse"]
    if not isinstance(pulse, dict):
        raise DatasheetError(f"{path}: pulse is not an object")
    lengths = set()
    for key in ("t_us", "model_mv", "transistor_mv"):
        if not isinstance(pulse.get(key), list) or len(pulse[key]) < 2:
            raise DatasheetError(f"{path}: pulse has no {key} of two points or more")
        record[key] = [finite(v, f"{path}: pulse {key}") for v in pulse[key]]
        lengths.add(len(pulse[key]))
    if len(lengths) != 1:
        raise DatasheetError(f"{path}: pulse vectors differ in length")
    computed = peak_error_pct(record["predicted_peak_mv"], record["transistor_peak_mv"])
    if abs(computed - record["peak_error_pct"]) > MODEL_ERROR_SLACK_PCT:
        raise DatasheetError(f"{path}: peak_error_pct {record['peak_error_pct']:g} does not follow "
                             f"from the peaks ({computed:.3f} %)")
    record["computed_error_pct"] = computed
    return record


# plots

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(8, 5), dpi=100, **options)


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# the document

class Sheet:
    """Markdown lines of the datasheet and the folder of its plots."""

    def __init__(self, figures_folder, markdown_folder, channel, core, limits):
        self.lines = []
        self.figures_folder = figures_folder
        self.markdown_folder = markdown_folder
        self.prefix = None
        self.channel = channel
        self.core = core
        self.limits = limits
        self.tag = channel.tag_text()

    def add(self, *lines):
        self.lines.extend(lines)

    def table(self, header, rows):
        self.add("| " + " | ".join(header) + " |", "|" + "---|" * len(header))
        for row in rows:
            self.add("| " + " | ".join(str(cell) for cell in row) + " |")
        self.add("")

    def image(self, name, alt, tag, run):
        self.add(f"![{alt}]({self.prefix}/{name})", "",
                 f"*{alt}. Tag: {tag}. Run: {run}.*", "")

    def path(self, name):
        return os.path.join(self.figures_folder, name)

    def limit(self, name):
        if name not in self.limits:
            raise DatasheetError(f"no row {name} in the configurations, so its limit is unknown")
        return self.limits[name]

    def stamp(self, corners, run=None):
        run = run or self.channel
        self.add(f"Tag: {run.tag_text()}. Run: {run.label(corners)}.", "")


def bench_parameter(path, name):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", handle.read(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines set {name}, expected one")
    return number(found[0], f"{path}: {name}")


def port_table(readme):
    """The rows of the README's port table."""
    if not os.path.isfile(readme):
        raise DatasheetError(f"{readme}: no such file")
    with open(readme) as handle:
        text = handle.read()
    match = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{readme}: no Ports section")
    rows = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Port |"):
        raise DatasheetError(f"{readme}: the Ports section holds no port table")
    return rows


def check_test_capacitance(run, cinj):
    """Every charge bench at a corner must have measured the same test capacitor."""
    spec = run.spec_path()
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for name in sorted(os.listdir(folder)):
            if "_sample_" in name:
                continue
            corner = next((c for c in CORNERS if name == c or name.startswith(c + "_")), None)
            log = os.path.join(folder, name, "run.log")
            if corner is None or not os.path.isfile(log):
                continue
            for value in read_figures(log).get("cinj_ff", []):
                if abs(value - cinj[corner]) > 1e-3 * cinj[corner]:
                    raise DatasheetError(f"{log}: test capacitance {value:.3f} fF, but the noise "
                                         f"bench measured {cinj[corner]:.3f} fF at {corner}")


def noise_figures(channel):
    """Gain, peaking time and test capacitance of the noise bench at each corner."""
    figures = {}
    for corner in CORNERS:
        log = channel.spec_path("noise", corner, "run.log")
        figures[corner] = {name: one_figure(log, name)
                           for name in ("gain_mv", "peaking_us", "cinj_ff")}
    check_test_capacitance(channel, {c: figures[c]["cinj_ff"] for c in CORNERS})
    return figures


# sections

def describe(sheet):
    sheet.add("## Description", "",
              "Mitpix is one photon-counting channel of a hybrid X-ray imager with 1 mm pixels, "
              "on SKY130. Only its core (the charge amplifier and the first shaper stage) is drawn "
              "so far. The other blocks are schematics, so the channel is not yet a hard macro. "
              "Holes from a bump-bonded silicon pixel enter a charge amplifier "
              "whose feedback MOSFET is biased by a replica, so that the continuous reset adapts "
              "to the detector leakage. A copy of the feedback MOSFET and of Cf, twenty times "
              "larger, feeds the first shaper stage with twenty times the input current, which "
              "gives current gain and pole-zero cancellation with no tuning. A second stage "
              "completes a CR-RC2 shaper of 1 us peaking, and a continuous-time comparator with a "
              "6-bit trim DAC sends a HIT pulse to the pixel counter for every pulse above the "
              "global threshold. The channel runs from 1.7 to 1.9 V over -40 to 70 C, and it "
              "sleeps between frames.", "",
              "Every figure below names its tag and its run. A tag of extracted means that the "
              "drawn core (`csa` and `shaper1`) was simulated from its Magic extraction and the "
              "other blocks (`shaper2`, `comparator`, `trim_dac`, `bias`) from their schematics. "
              "A tag of model means the Python model of the channel.", "")
    sheet.table(["Configuration", "Verdict", "Commit", "Tag"],
                [[f"`{run.config}`", run.report["verdict"], run.commit, run.tag_text()]
                 for run in (sheet.channel, sheet.core)])


def ports(sheet, readme, bench_environment):
    vthr = bench_parameter(bench_environment, "vthr_level")
    sheet.add("## Ports", "", *port_table(readme), "",
              f"The benches hold VTHR at {vthr:g} V at every corner, which gives the 0.5 fC "
              "threshold at tt and 60 pA. The baseline falls with the leakage (see Baseline "
              "against leakage), so at lower leakage the same VTHR gives a higher threshold.", "")


def results(sheet, rows):
    sheet.add("## Results", "",
              "Each cell gives the worst value at that corner over the points of the row (such as "
              "1 and 60 pA) and, where the row draws mismatch, over its samples. The status is the "
              "one that signoff gave the row.", "")
    extra = sorted({c for _, row in rows for c in row["cells"]} - set(CORNERS))
    columns = list(CORNERS) + extra
    body = []
    for run, row in rows:
        cells = []
        for corner in columns:
            if corner not in row["cells"]:
                cells.append("")
                continue
            value, count = row["cells"][corner]
            cells.append(format_value(value) + (f" (worst of {count})" if count > 1 else ""))
        body.append([row["about"], row["limit"], *cells, row["status"], row["tag"],
                     f"`{run.config}`, {run.commit}"])
    sheet.table(["Row", "Limit", *columns, "Status", "Tag", "Run"], body)

    # list the runs that fell back to a transient
    fallback = sheet.channel.notes("transient fallback") + sheet.core.notes("transient fallback")
    if fallback:
        sheet.add("Note that signoff reported an operating point that converged only by "
                  "ngspice's transient fallback in these runs, so their small-signal and "
                  "operating-point figures are not to be trusted:", "")
        sheet.add(*[f"- {note}" for note in fallback], "")


def pulse(sheet, noise):
    channel = sheet.channel
    sheet.add("## Pulse shape", "",
              "A 1 fC test pulse is injected through TP at 2 us, with the step of TP sized by the "
              "test capacitance that each run measures at its own corner. The figure shows the "
              "shaped pulse at the comparator input, less its baseline.", "")
    figure, axes = new_figure()
    for corner in CORNERS:
        path = channel.spec_path("noise", corner, "pulse.data")
        _, peak_mv, (t_us, v_mv) = read_pulse(path)
        gain = noise[corner]["gain_mv"]
        if abs(peak_mv - gain) > PULSE_PEAK_SLACK_MV:
            raise DatasheetError(f"{path}: peak of {peak_mv:.3f} mV, but the run printed a gain "
                                 f"of {gain:.3f} mV for 1 fC")
        axes.plot(t_us, v_mv, label=f"{corner}, {peak_mv:.1f} mV")
    axes.set_xlim(-1, 6)
    axes.set_xlabel("time after the test step (us)")
    axes.set_ylabel("comparator input above baseline (mV)")
    axes.set_title("1 fC pulse at the comparator input")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, sheet.path("pulse.png"), channel.caption(CORNERS))
    sheet.image("pulse.png", "Shaped 1 fC pulse at each corner", sheet.tag, channel.label(CORNERS))


def noise_charge(sheet):
    channel, core = sheet.channel, sheet.core
    sheet.add("## Noise", "",
              "The equivalent noise charge is the output noise at the comparator input from "
              "`.noise`, divided by the transient gain for 1 fC, at 5 pA of leakage with its "
              "shot noise. The core configuration simulates the extracted core with the rest of "
              "the shaper as schematic, and the channel configuration repeats the same bench.", "")
    sheet.table(["Corner", "ENC, core run (e- rms)", "ENC, channel run (e- rms)", "Limit"],
                [[c, format_value(core.figure("enc", c)[0]),
                  format_value(channel.figure("enc", c)[0]), sheet.limit("enc")]
                 for c in CORNERS])
    sheet.add(f"Tag: {core.tag_text()}. Runs: {core.label(CORNERS)} and "
              f"{channel.label(CORNERS)}.", "")


def gain_and_threshold(sheet, noise):
    log = sheet.channel.spec_path("threshold", "tt", "run.log")
    threshold_fc = one_figure(log, "threshold_fc")
    code0_fc = one_figure(log, "threshold_code0_fc")
    code63_fc = one_figure(log, "threshold_code63_fc")
    sheet.add("## Gain and threshold", "",
              "The gain is the peak of the shaped 1 fC pulse above the baseline at the comparator "
              "input. The threshold is the smallest test charge that gives a hit at tt and 60 pA "
              "with the trim at mid-code (32). VTHR is held at the same level at the other "
              "corners, where the threshold is not measured.", "")
    rows = []
    for corner in CORNERS:
        gain = noise[corner]["gain_mv"]
        row = [corner, f"{gain:.2f}", f"{noise[corner]['peaking_us']:.3f}"]
        if corner == "tt":
            row += [f"{threshold_fc:.3f}", f"{electrons(threshold_fc):.0f}",
                    f"{threshold_fc * gain:.2f}"]
        else:
            row += ["not measured", "", ""]
        rows.append(row)
    sheet.table(["Corner", "Gain (mV/fC)", "Peaking time (us)", "Threshold (fC)",
                 "Threshold (e-)", "Threshold above baseline (mV)"], rows)
    sheet.add(f"At tt the trim moves the threshold from {code0_fc:.3f} fC "
              f"({electrons(code0_fc):.0f} e-) at code 0 to {code63_fc:.3f} fC "
              f"({electrons(code63_fc):.0f} e-) at code 63. One fC is {ELECTRONS_PER_FC} e-.", "")
    sheet.stamp(CORNERS)


def test_capacitance(sheet, noise):
    sheet.add("## Test capacitance", "",
              "TP drives one 3.4 um MIM unit, whose value follows the capacitor corner. Each "
              "charge bench reads the test capacitance of the channel itself, as the ratio at "
              "100 kHz of the response at the comparator input to TP and to a current into IN, "
              "and sizes the TP step from it. On the extracted core it is about 7 % above the "
              "kit's unit alone, because Magic extracts the capacitance between the plates. "
              "Size your own TP steps from the table below.", "")
    sheet.table(["Corner", "Test capacitance (fF)", "TP step for 1 fC (mV)"],
                [[c, f"{noise[c]['cinj_ff']:.2f}", f"{1000 / noise[c]['cinj_ff']:.1f}"]
                 for c in CORNERS])
    sheet.stamp([*CORNERS, "noise bench"])


def trim(sheet, samples):
    channel = sheet.channel
    nominal, draws = read_trim_runs(channel.spec_path("trim"), samples)
    spread = dispersion(draws)
    lsb, steps = dac_steps(nominal["levels_mv"])
    sheet.add("## Threshold dispersion and trim", "",
              f"In each of {len(draws)} mismatch samples at tt the baseline at the comparator "
              "input comes from the operating point of the whole channel, and the trip level of "
              "the comparator against TRIM from slow ramps on a block run of the bias, the "
              "comparator and the trim DAC, which carries the same mismatch draws. The model runs "
              "the binary search of the trim code on that transfer at the common 0.5 fC "
              "threshold. The dispersion is the rms spread of the thresholds about their mean.", "")
    sheet.table(["", "Mean (e-)", "Dispersion (e- rms)", "Limit"],
                [["Before trim, code 32", f"{spread['before_mean']:.0f}",
                  f"{spread['before_rms']:.1f}", ""],
                 ["After trim", f"{spread['after_mean']:.0f}", f"{spread['after_rms']:.1f}",
                  f"{sheet.limit('dispersion_after_trim')} "
                  f"(stretch: {sheet.limit('dispersion_after_trim_stretch')})"]])
    sheet.add(f"{spread['at_limit']} of {len(draws)} samples end at code 0 or 63.", "")

    # plot both histograms
    figure, (left, right) = new_figure(1, 2)
    left.hist(spread["before"], bins=20, color="tab:red")
    left.set_title(f"before trim, {spread['before_rms']:.0f} e- rms")
    right.hist(spread["after"], bins=20, color="tab:green")
    right.set_title(f"after trim, {spread['after_rms']:.0f} e- rms")
    for axes in (left, right):
        axes.axvline(electrons(0.5), color="0.3", linestyle="--", linewidth=0.8)
        axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axes.set_xlabel("threshold (e-)")
        axes.set_ylabel("samples")
        axes.grid(alpha=0.3)
    search_tag = f"model, searching on the DC transfer of the {channel.tag} channel"
    where = f"tt, {len(draws)} mismatch samples"
    save(figure, sheet.path("dispersion.png"), channel.caption(where, search_tag))
    sheet.image("dispersion.png", "Threshold dispersion before and after trim", search_tag,
                channel.label(where))

    # plot the DAC transfer
    sheet.add("The trim DAC adds (code - 32) times one LSB at the comparator input, so mid-code "
              f"adds no offset. Without mismatch one LSB is {lsb:.3f} mV at tt "
              f"({electrons(lsb / nominal['gain_mv_per_fc']):.0f} e-). The table gives the "
              "steps of the transfer without mismatch in LSB.", "")
    sheet.table(["Step", "Size (LSB)"], [[name, f"{value:.3f}"] for name, value in steps.items()])
    figure, axes = new_figure()
    codes = [int(c) for c in TRIM_CODES]
    for draw in draws:
        axes.plot(codes, [draw["levels_mv"][c] for c in codes], color="0.6", linewidth=0.5)
    axes.plot(codes, [nominal["levels_mv"][c] for c in codes], "o-", color="tab:blue",
              label="no mismatch")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("DC threshold amplitude at the comparator input (mV)")
    axes.set_title("Trim DAC transfer at tt (grey: mismatch samples)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, sheet.path("dac_transfer.png"), channel.caption(where))
    sheet.image("dac_transfer.png", "Trim DAC transfer", sheet.tag, channel.label(where))


def baseline(sheet):
    channel = sheet.channel
    sheet.add("## Baseline against leakage", "",
              "The shaper output is read at DC for each leakage current. The copy of the feedback "
              "MOSFET carries twenty times the leakage into the first shaper stage, so the "
              "baseline rises only slightly with leakage.", "")
    figure, axes = new_figure()
    shifts = []
    for corner in CORNERS:
        path = channel.spec_path("baseline", corner, "baseline.data")
        points = read_baseline(path)
        if abs(points[0][0] - 1e-12) > 1e-15 or abs(points[-1][0] - 60e-12) > 1e-15:
            raise DatasheetError(f"{path}: the points must run from 1 to 60 pA")
        shift = channel.figure("baseline_shift", corner)[0]
        drawn = abs(points[-1][1] - points[0][1]) * 1000
        if abs(drawn - shift) > 0.01:
            raise DatasheetError(f"{path}: 1 to 60 pA moves {drawn:.3f} mV, but the row gives "
                                 f"{shift:.3f} mV")
        reference = points[0][1]
        axes.semilogx([p[0] * 1e12 for p in points], [(p[1] - reference) * 1000 for p in points],
                      "o-", label=corner)
        shifts.append([corner, f"{reference:.4f}", f"{shift:.2f}"])
    axes.set_xlabel("leakage (pA)")
    axes.set_ylabel("baseline above its level at 1 pA (mV)")
    axes.set_title("Shaper output baseline against leakage")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(figure, sheet.path("baseline.png"), channel.caption(CORNERS))
    sheet.image("baseline.png", "Baseline against leakage", sheet.tag, channel.label(CORNERS))
    sheet.table(["Corner", "Baseline at 1 pA (V)", "Shift from 1 to 60 pA (mV)"], shifts)


def power(sheet):
    channel = sheet.channel
    sheet.add("## Power", "",
              "Active power counts every source that feeds the channel, with test pulses at "
              "100 kHz. The power-down current is taken from a transient with PD high.", "")
    sheet.table(["Figure", "tt", "Limit"],
                [["Active power (mW)", f"{channel.figure('active_power', 'tt')[0]:.3f}",
                  sheet.limit("active_power")],
                 ["Power-down current (uA)", f"{channel.figure('pd_current', 'tt')[0]:.2f}",
                  sheet.limit("pd_current")]])
    sheet.stamp("tt")


def wake(sheet):
    channel = sheet.channel
    supply = one_figure(channel.spec_path("wake", "tt_ileak_60p", "run.log"), "supply")
    timing = wake_timing(channel.spec_path("wake", "tt_ileak_60p", "wake.data"), supply)

    # check the trace against the counts of the rows
    counted = {r["row"]: r["value"] for r in channel.values
               if r["corner"] == "tt" and r["point"] == "ileak=60p" and r["sample"] is None}
    if "false_hits" not in counted or "wake_hits" not in counted:
        raise DatasheetError(f"{channel.folder}: no false_hits or wake_hits at tt, 60 pA")
    edges = (timing["quiet_edges"], timing["pulse_edges"])
    if edges != (counted["false_hits"], counted["wake_hits"]):
        raise DatasheetError(f"wake trace at tt, 60 pA: {edges[0]} HIT edges before the pulses "
                             f"and {edges[1]} during them, but the rows count "
                             f"{counted['false_hits']:.0f} and {counted['wake_hits']:.0f}")

    sheet.add("## Wake sequence", "",
              "Hold PD and RST high while the channel sleeps. The reset switch then shorts Cf, "
              "the input device is cut off at its source, a small replica of it holds IN near "
              "its active level, and the cascode bias and the replica of the feedback MOSFET "
              "stay biased from the always-on reference. To wake the channel, drive PD low at "
              "t0 and RST low at t0 + 10 us (at most t0 + 15 us). While RST is high a current "
              "into the reset resistor sets the amplifier output about 0.25 V below IN, and Cf "
              "holds that drop when RST falls, so the amplifier keeps its full gain while its "
              "output walks to its working level. HIT stays low while PD or RST is high, and "
              "the shaper output is within 5 mV of its settled value by t0 + 20 us. Hold PD high "
              "while the supply comes up, and wait for the power-on settling time before the "
              "first wake. If the supply comes up with PD low, the charge amplifier does not "
              "start and HIT stays high until PD has been raised and the channel woken as "
              "above.", "")
    t0 = timing["pd_fall"]
    figure, panels = new_figure(4, 1, sharex=True)
    t_us = [(t - t0) * 1e6 for t in timing["times"]]
    for axes, key, label in zip(panels, ("pd", "rst", "sh2", "hit"),
                                ("PD (V)", "RST (V)", "shaper (V)", "HIT (V)")):
        axes.plot(t_us, timing["traces"][key], linewidth=0.8)
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_title("Wake at tt, 60 pA, twenty 1 fC pulses from t0 + 40 us")
    panels[-1].set_xlabel("time after PD falls (us)")
    save(figure, sheet.path("wake.png"), channel.caption("tt, 60 pA"))
    sheet.image("wake.png", "Wake sequence", sheet.tag, channel.label("tt, 60 pA"))
    sheet.add(f"In this run RST falls {(timing['rst_fall'] - t0) * 1e6:.2f} us after PD, and the "
              f"first HIT rises {(timing['first_hit'] - t0) * 1e6:.1f} us after PD, on the first "
              "test pulse.", "")

    # tabulate every corner and leakage
    rows = []
    for corner in CORNERS:
        for leak in ("1p", "60p"):
            found = {r["row"]: r["value"] for r in channel.values if r["corner"] == corner
                     and r["point"] == f"ileak={leak}" and r["sample"] is None}
            for name in ("wake_baseline", "false_hits", "wake_hits"):
                if name not in found:
                    raise DatasheetError(f"{channel.folder}: no {name} at {corner}, {leak}A")
            rows.append([corner, f"{leak}A", f"{found['wake_baseline']:.2f}",
                         f"{found['false_hits']:.0f}", f"{found['wake_hits']:.0f}"])
    sheet.table(["Corner", "Leakage", "Baseline error at t0 + 20 us (mV)",
                 "HIT edges from t0 to t0 + 40 us", "Hits from twenty 1 fC pulses"], rows)
    sheet.table(["Timing", *CORNERS, "Limit"],
                [["Bias start-up (us)",
                  *[f"{channel.figure('bias_startup', c)[0]:.2f}" for c in CORNERS],
                  sheet.limit("bias_startup")],
                 ["Power-on settling, PD high (us)",
                  *[f"{channel.figure('poweron_settling', c)[0]:.0f}" for c in CORNERS],
                  sheet.limit("poweron_settling")]])
    sheet.stamp(CORNERS)


def stability(sheet):
    channel = sheet.channel
    sheet.add("## Stability", "",
              "Each loop is broken with its real loads attached. The charge amplifier margin is "
              "the worse of RST low and RST high, and its open-loop gain is the worst of 1 pA, "
              "160 pA and the reset level.", "")
    figures = [("Charge amplifier phase margin (deg)", "csa_phase_margin"),
               ("First shaper stage phase margin (deg)", "shaper1_phase_margin"),
               ("Second shaper stage phase margin (deg)", "shaper2_phase_margin"),
               ("Charge amplifier open-loop gain at 1 kHz (dB)", "csa_open_loop_gain")]
    sheet.table(["Figure", *CORNERS, "Limit"],
                [[label, *[f"{channel.figure(name, c)[0]:.1f}" for c in CORNERS],
                  sheet.limit(name)] for label, name in figures])
    sheet.stamp(CORNERS)


def model(sheet):
    channel = sheet.channel
    models = {c: read_model(channel.spec_path("model", c, "model.json"), c) for c in CORNERS}
    sheet.add("## Model", "",
              "The Python model carries gain, time constants, noise, baseline, offsets and HIT "
              "width, with its parameters taken from block runs at the same corner. It predicts "
              "the peak for 1 fC, which is compared with a whole-channel transient on the "
              "transistors. The specification holds the agreement at tt.", "")
    sheet.table(["Corner", "Model peak (mV)", "Transistor peak (mV)", "Error (%)", "Limit"],
                [[c, f"{m['predicted_peak_mv']:.2f}", f"{m['transistor_peak_mv']:.2f}",
                  f"{m['computed_error_pct']:+.2f}",
                  sheet.limit("model_agreement") if c == "tt" else ""]
                 for c, m in models.items()])
    names = sorted(set().union(*[m["params"] for m in models.values()]))
    sheet.table(["Parameter", *CORNERS],
                [[f"`{name}`", *[format_value(models[c]["params"][name])
                                 if name in models[c]["params"] else "" for c in CORNERS]]
                 for name in names])

    # overlay both pulses at each corner
    figure, axes = new_figure()
    for corner, color in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        record = models[corner]
        axes.plot(record["t_us"], record["transistor_mv"], color=color,
                  label=f"{corner}, transistors")
        axes.plot(record["t_us"], record["model_mv"], "--", color=color, label=f"{corner}, model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("comparator input above baseline (mV)")
    axes.set_title("1 fC pulse: model against transistors")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    model_tag = f"model (dashed) against {channel.tag} (solid)"
    save(figure, sheet.path("model.png"), channel.caption(CORNERS, model_tag))
    sheet.image("model.png", "Model against transistors", model_tag, channel.label(CORNERS))


def layout(sheet, picture):
    sheet.add("## Layout", "",
              "The drawn core holds the charge amplifier, its feedback copy and the first shaper "
              "stage. The feedback devices and the Cf units are placed common-centroid, with "
              "dummies on every side.", "",
              f"![Drawn core]({os.path.relpath(picture, sheet.markdown_folder)})", "")


def write_sheet(args):
    started = time.monotonic()
    pending = read_pending(args.pending)

    # read the runs and their configurations
    channel = Run(args.channel, args.channel_config)
    core = Run(args.core, args.core_config)
    rows = [(core, row) for row in results_rows(core, read_config(args.core_config), pending)]
    rows += [(channel, row)
             for row in results_rows(channel, read_config(args.channel_config), pending)]
    limits = {row["name"]: row["limit"] for _, row in rows}
    noise = noise_figures(channel)

    # Draw into a fresh folder and swap it in at the end, so that a failed
    # run leaves the last datasheet and its plots together.
    markdown_folder = os.path.dirname(os.path.abspath(args.output))
    figures = os.path.abspath(args.figures)
    drawing = figures + ".new"
    shutil.rmtree(drawing, ignore_errors=True)
    os.makedirs(drawing)
    sheet = Sheet(drawing, markdown_folder, channel, core, limits)
    sheet.prefix = os.path.relpath(figures, markdown_folder)

    try:
        write_sections(sheet, args, rows, noise)
    except BaseException:
        shutil.rmtree(drawing, ignore_errors=True)
        raise

    # swap in the plots and the text
    shutil.rmtree(figures, ignore_errors=True)
    os.rename(drawing, figures)
    with open(args.output, "w") as handle:
        handle.write("\n".join(sheet.lines).rstrip("\n") + "\n")
    say(f"wrote {args.output} in {time.monotonic() - started:.1f} s")


def write_sections(sheet, args, rows, noise):
    sheet.add("# Mitpix channel datasheet", "",
              "This datasheet is generated by `make datasheet` (`tools/datasheet.py`) from the last "
              "sign-off run in `build/signoff/`. Do not edit it by hand, because the next "
              "`make datasheet` overwrites it.", "")
    describe(sheet)
    ports(sheet, args.readme, args.bench_environment)
    say("results table")
    results(sheet, rows)
    say("pulse and noise")
    pulse(sheet, noise)
    noise_charge(sheet)
    gain_and_threshold(sheet, noise)
    test_capacitance(sheet, noise)
    say("trim")
    trim(sheet, args.trim_samples)
    say("baseline, power and wake")
    baseline(sheet)
    power(sheet)
    wake(sheet)
    stability(sheet)
    say("model")
    model(sheet)
    layout(sheet, args.layout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", default="build/signoff/mitpix")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--channel-config", default="signoff/mitpix.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--bench-environment", default="benches/channel_env.inc")
    parser.add_argument("--layout", default="doc/layout.png")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/datasheet")
    parser.add_argument("--trim-samples", type=int, default=200)
    args = parser.parse_args(argv)
    try:
        if not os.path.isfile(args.layout):
            raise DatasheetError(f"{args.layout}: no such file")
        write_sheet(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
