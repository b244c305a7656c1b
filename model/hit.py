"""HIT of the comparator for test pulses"""
import csv
import json
import math
import os

from model import dac

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS_PATH = os.path.join(PROJECT, "model", "data", "params_tt.json")
CHANNELS_PATH = os.path.join(PROJECT, "model", "data", "channels_tt.csv")

PARAM_KEYS = ("gain_mv_per_fc", "peaking_time_us", "noise_mv", "hysteresis_mv",
              "delay_rise_us", "delay_fall_us", "dynamic_offset_mv", "test_charge_fc")
LEVEL_CODES = (0, 1, 2, 4, 8, 15, 16, 31, 32)
CHANNEL_COLUMNS = ("sample",) + tuple(f"code{code}" for code in LEVEL_CODES)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def read_params(path=None):
    """Model parameters of one corner, from MODEL_PARAMS or the model's data."""
    path = path or os.environ.get("MODEL_PARAMS") or PARAMS_PATH
    with open(path) as handle:
        raw = json.load(handle)
    missing = [key for key in PARAM_KEYS if key not in raw]
    if missing:
        raise KeyError(f"{path}: missing parameters {missing}")
    params = {key: number(raw[key], f"{path}: {key}") for key in PARAM_KEYS}
    params["corner"] = raw.get("corner", "")
    params["source"] = raw.get("source", "")
    return params


def read_channels(path=None):
    """Threshold levels in mV of each channel, keyed by trim code."""
    path = path or os.environ.get("MODEL_CHANNELS") or CHANNELS_PATH
    channels = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in CHANNEL_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: missing columns {missing}")
        for row in reader:
            where = f"{path} line {reader.line_num}"
            if None in row or any(row[name] is None for name in CHANNEL_COLUMNS):
                raise ValueError(f"{where}: wrong number of fields")
            levels = {code: number(row[f"code{code}"], f"{where} code{code}") for code in LEVEL_CODES}
            channels.append({"sample": row["sample"], "levels": levels})
    if not channels:
        raise ValueError(f"{path}: no channels")
    return channels


def shaped(t_us, amplitude_mv, peaking_us):
    """CR-RC2 pulse at the comparator input, peaking at amplitude_mv."""
    if t_us <= 0:
        return 0.0
    x = t_us / peaking_us
    return amplitude_mv * x**2 * math.exp(2 * (1 - x))


def crossing(fraction, rising):
    """Time in peaking times at which the pulse passes fraction of its peak.

    The pulse rises monotonically up to one peaking time and falls after it,
    so each edge is found by bisection on its own side of the peak.
    """
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} must lie in (0, 1]")

    def height(x):
        return x**2 * math.exp(2 * (1 - x))

    # Bracket the edge
    low, high = (0.0, 1.0) if rising else (1.0, 2.0)
    while not rising and height(high) > fraction:
        low, high = high, 2 * high

    # Bisect to double precision
    for _ in range(200):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if (height(middle) < fraction) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def hit_timing(amplitude_mv, threshold_mv, params):
    """HIT rise time after the charge and HIT width, in us, or None with no hit.

    HIT rises when the pulse passes the threshold and falls when it drops
    below the threshold less the hysteresis, each after its own delay.
    """
    if amplitude_mv <= threshold_mv:
        return None
    release_mv = threshold_mv - params["hysteresis_mv"]
    if release_mv <= 0:
        raise ValueError(f"threshold {threshold_mv} mV lies within the hysteresis of the baseline, so HIT never falls")
    peaking = params["peaking_time_us"]
    rise = peaking * crossing(threshold_mv / amplitude_mv, rising=True) + params["delay_rise_us"]
    fall = peaking * crossing(release_mv / amplitude_mv, rising=False) + params["delay_fall_us"]
    return rise, fall - rise


def test_pulse_amplitude(params, rng):
    """Pulse height of one test charge with its noise draw, in mV."""
    return params["test_charge_fc"] * params["gain_mv_per_fc"] + rng.gauss(0.0, params["noise_mv"])


def test_pulse_hit(code, levels, params, rng):
    """HIT rise time and width of one test pulse at a trim code, or None.

    A pulse needs the dynamic offset above the DC trip level to fire, so the
    offset is taken as part of its threshold for the timing too.
    """
    threshold = dac.level(code, levels) + params["dynamic_offset_mv"]
    return hit_timing(test_pulse_amplitude(params, rng), threshold, params)
