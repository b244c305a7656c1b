"""Tests of the HIT model"""
import json
import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import hit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def params(**changes):
    values = {"gain_mv_per_fc": 27.0, "peaking_time_us": 1.0, "noise_mv": 0.0, "hysteresis_mv": 2.4,
              "delay_rise_us": 0.05, "delay_fall_us": 0.02, "dynamic_offset_mv": 0.0, "test_charge_fc": 0.5}
    values.update(changes)
    return values


def flat_levels(code32_mv, lsb_mv=0.25):
    """Single-bit levels of an ideal DAC."""
    return {code: code32_mv + (code - 32) * lsb_mv for code in (0, 1, 2, 4, 8, 15, 16, 31, 32)}


# pulse shape

def test_pulse_peaks_at_the_amplitude_at_the_peaking_time():
    assert hit.shaped(1.06, 13.5, 1.06) == pytest.approx(13.5, rel=1e-12)
    assert hit.shaped(1.0, 13.5, 1.06) < 13.5
    assert hit.shaped(1.1, 13.5, 1.06) < 13.5


def test_pulse_at_two_peaking_times_and_before_the_charge():
    assert hit.shaped(2.0, 10.0, 1.0) == pytest.approx(10.0 * 4 * math.exp(-2), rel=1e-12)
    assert hit.shaped(0.0, 10.0, 1.0) == 0.0
    assert hit.shaped(-0.5, 10.0, 1.0) == 0.0


def test_crossings_of_both_edges():
    assert hit.crossing(0.25 * math.e, rising=True) == pytest.approx(0.5, abs=1e-12)
    assert hit.crossing(4 * math.exp(-2), rising=False) == pytest.approx(2.0, abs=1e-12)
    assert hit.crossing(9 * math.exp(-4), rising=False) == pytest.approx(3.0, abs=1e-12)
    assert hit.crossing(1.0, rising=True) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("fraction", [0.0, -0.1, 1.2])
def test_crossing_outside_the_pulse_raises(fraction):
    with pytest.raises(ValueError):
        hit.crossing(fraction, rising=True)


# HIT timing

def test_rise_and_width_from_the_closed_form():
    # Threshold at the rising edge's half peaking time, release at two peaking times
    amplitude = 20.0
    threshold = amplitude * 0.25 * math.e
    release = amplitude * 4 * math.exp(-2)
    model = params(peaking_time_us=1.06, hysteresis_mv=threshold - release)
    rise, width = hit.hit_timing(amplitude, threshold, model)
    assert rise == pytest.approx(0.5 * 1.06 + 0.05, abs=1e-9)
    assert width == pytest.approx((2.0 - 0.5) * 1.06 + 0.02 - 0.05, abs=1e-9)


def test_hysteresis_lengthens_the_hit():
    narrow = hit.hit_timing(14.0, 13.5, params(hysteresis_mv=1.0))
    wide = hit.hit_timing(14.0, 13.5, params(hysteresis_mv=3.0))
    assert narrow[0] == pytest.approx(wide[0], abs=1e-12)
    assert wide[1] > narrow[1]


def test_edges_lie_on_the_pulse_after_their_delays():
    model = params(peaking_time_us=1.06, delay_rise_us=0.07, delay_fall_us=0.01)
    rise, width = hit.hit_timing(15.0, 13.5, model)
    assert hit.shaped(rise - 0.07, 15.0, 1.06) == pytest.approx(13.5, abs=1e-9)
    assert hit.shaped(rise + width - 0.01, 15.0, 1.06) == pytest.approx(13.5 - 2.4, abs=1e-9)
    assert rise - 0.07 < 1.06 < rise + width - 0.01


@pytest.mark.parametrize("amplitude", [13.5, 13.4, 0.0, -5.0])
def test_no_hit_at_or_below_threshold(amplitude):
    assert hit.hit_timing(amplitude, 13.5, params()) is None


def test_threshold_within_the_hysteresis_raises():
    with pytest.raises(ValueError):
        hit.hit_timing(13.5, 2.0, params(hysteresis_mv=2.4))


# test pulses at a trim code

def test_dynamic_offset_raises_the_threshold():
    levels = flat_levels(13.3)
    rng = random.Random(1)
    assert hit.test_pulse_hit(32, levels, params(dynamic_offset_mv=0.0), rng) is not None
    assert hit.test_pulse_hit(32, levels, params(dynamic_offset_mv=0.4), rng) is None


def test_higher_code_raises_the_threshold():
    levels = flat_levels(13.5, lsb_mv=0.25)
    rng = random.Random(1)
    assert hit.test_pulse_hit(31, levels, params(), rng) is not None
    assert hit.test_pulse_hit(33, levels, params(), rng) is None


def test_hit_fraction_follows_the_noise():
    rng = random.Random(7)
    model = params(noise_mv=0.3)
    levels = flat_levels(13.5 - 0.3)
    draws = 4000
    hits = sum(hit.test_pulse_hit(32, levels, model, rng) is not None for _ in range(draws))
    assert hits / draws == pytest.approx(0.841, abs=0.02)


def test_test_charge_sets_the_amplitude():
    rng = random.Random(1)
    assert hit.test_pulse_amplitude(params(test_charge_fc=0.5), rng) == pytest.approx(13.5, abs=1e-12)
    assert hit.test_pulse_amplitude(params(test_charge_fc=1.0), rng) == pytest.approx(27.0, abs=1e-12)


# parameters and channels files

def test_params_are_read(monkeypatch):
    monkeypatch.setenv("MODEL_PARAMS", case("params_tt.json"))
    model = hit.read_params()
    assert model["gain_mv_per_fc"] == 27.0
    assert model["hysteresis_mv"] == 2.4
    assert model["corner"] == "tt"


def test_params_missing_key_raises():
    with pytest.raises(KeyError, match="hysteresis_mv"):
        hit.read_params(case("params_missing_key.json"))


def test_params_not_a_number_raises():
    with pytest.raises(ValueError, match="noise_mv"):
        hit.read_params(case("params_not_number.json"))


def test_params_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        hit.read_params(str(tmp_path / "params_tt.json"))


def test_params_garbled_file_raises(tmp_path):
    path = tmp_path / "params_tt.json"
    path.write_text(json.dumps(params())[:-10])
    with pytest.raises(ValueError):
        hit.read_params(str(path))


def test_channels_are_read(monkeypatch):
    monkeypatch.setenv("MODEL_CHANNELS", case("channels_tt.csv"))
    channels = hit.read_channels()
    assert len(channels) == 30
    assert channels[0]["sample"] == "1"
    assert channels[0]["levels"][32] == pytest.approx(14.3786)
    assert channels[1]["levels"][0] == pytest.approx(8.2342)


@pytest.mark.parametrize("name", ["channels_missing_column.csv", "channels_not_number.csv",
                                  "channels_short_row.csv"])
def test_garbled_channels_raise(name):
    with pytest.raises(ValueError):
        hit.read_channels(case(name))


def test_empty_channels_raise(tmp_path):
    path = tmp_path / "channels_tt.csv"
    path.write_text(",".join(hit.CHANNEL_COLUMNS) + "\n")
    with pytest.raises(ValueError):
        hit.read_channels(str(path))
