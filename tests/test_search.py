"""Tests of the binary trim search"""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.search import trim_search  # noqa: E402

PULSES = 32


def step_transfer(first_mv, lsb_mv, amplitude_mv):
    """Every pulse hits below the amplitude and none above it."""
    def count_hits(code):
        return PULSES if first_mv + lsb_mv * code < amplitude_mv else 0
    return count_hits


def noisy_transfer(first_mv, lsb_mv, amplitude_mv, noise_mv):
    """Expected hits of a Gaussian noise draw on the amplitude."""
    def count_hits(code):
        margin = (amplitude_mv - first_mv - lsb_mv * code) / noise_mv
        return round(PULSES * 0.5 * (1 + math.erf(margin / math.sqrt(2))))
    return count_hits


# known answers

@pytest.mark.parametrize("target", [0, 1, 17, 31, 32, 33, 46, 62, 63])
def test_search_lands_on_the_highest_code_below_the_amplitude(target):
    first, lsb = 5.0, 0.27
    amplitude = first + lsb * (target + 0.5)
    code, steps = trim_search(step_transfer(first, lsb, amplitude))
    assert code == target
    assert len(steps) == 6
    assert steps[0][0] == 32


def test_search_with_noise_lands_where_half_the_pulses_hit():
    first, lsb = 5.0, 0.27
    for target in (3, 29, 40, 60):
        amplitude = first + lsb * (target + 0.5)
        code, _ = trim_search(noisy_transfer(first, lsb, amplitude, 0.3))
        assert code == target


def test_search_steps_of_one_target():
    code, steps = trim_search(step_transfer(0.0, 1.0, 37.5))
    assert code == 37
    assert steps == [
        (32, 32, True),
        (48, 0, False),
        (40, 0, False),
        (36, 32, True),
        (38, 0, False),
        (37, 32, True),
    ]


def test_other_widths_and_pulse_counts():
    hits = {code: (10 if code <= 9 else 0) for code in range(16)}
    code, steps = trim_search(hits.__getitem__, bits=4, pulses=10)
    assert code == 9
    assert [trial for trial, _, _ in steps] == [8, 12, 10, 9]


# decision rule

def test_exactly_half_the_pulses_clears_the_bit():
    code, steps = trim_search(lambda code: PULSES // 2)
    assert code == 0
    assert not any(kept for _, _, kept in steps)


def test_one_more_than_half_keeps_the_bit():
    code, steps = trim_search(lambda code: PULSES // 2 + 1)
    assert code == 63
    assert all(kept for _, _, kept in steps)


def test_quarter_of_the_pulses_clears_the_bit():
    code, _ = trim_search(lambda code: PULSES // 4 + 1)
    assert code == 0


# garbled counts

@pytest.mark.parametrize("hits", [-1, PULSES + 1, 16.5, None, "16", True])
def test_count_out_of_range_or_not_an_integer_raises(hits):
    with pytest.raises(ValueError):
        trim_search(lambda code: hits)
