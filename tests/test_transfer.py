"""Tests of the trim bench measurements and the channel model."""
import os
import random
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import transfer  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import channel, dac  # noqa: E402

SUPPLY = 1.8


def ramp_trace(trip_mv, top_mv=6.0, bottom_mv=-6.0, start=1e-6, stop=7e-6, points=601):
    """VTHR falls linearly from top to bottom over [start, stop]; HIT rises at the trip."""
    times, hit, vthr, reference = [], [], [], []
    for k in range(points):
        t = start + (stop - start) * k / (points - 1)
        offset = top_mv + (bottom_mv - top_mv) * (t - start) / (stop - start)
        times.append(t)
        vthr.append(0.9 + 1e-3 * offset)
        reference.append(0.9)
        hit.append(SUPPLY if offset < trip_mv else 0.0)
    window = [(32, start, stop, top_mv, bottom_mv)]
    return times, hit, vthr, reference, window


def test_trip_of_a_known_ramp():
    times, hit, vthr, reference, window = ramp_trace(1.25)
    offsets = transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)
    assert offsets[32] == pytest.approx(1.25, abs=0.03)


def test_trip_sign_follows_vthr_minus_reference():
    times, hit, vthr, reference, window = ramp_trace(-2.0)
    offsets = transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)
    assert offsets[32] == pytest.approx(-2.0, abs=0.03)


def test_hit_high_at_the_top_of_a_window_fails():
    times, hit, vthr, reference, window = ramp_trace(1.0)
    hit[0] = SUPPLY
    with pytest.raises(MeasureError, match="high at the top"):
        transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)


def test_no_trip_in_the_window_fails():
    times, hit, vthr, reference, window = ramp_trace(-9.0)
    with pytest.raises(MeasureError, match="never rose"):
        transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)


def test_trip_at_the_window_edge_fails():
    times, hit, vthr, reference, window = ramp_trace(-5.9)
    with pytest.raises(MeasureError, match="edge of its window"):
        transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)


def test_window_past_the_trace_fails():
    times, hit, vthr, reference, window = ramp_trace(1.0)
    window = [(32, 1e-6, 9e-6, 6.0, -6.0)]
    with pytest.raises(MeasureError):
        transfer.trip_offsets(times, hit, vthr, reference, window, SUPPLY)


def test_charge_of_a_current_ramp():
    # 1 uA for 100 ns is 100 fC; a factor of 2 shows
    times = [k * 1e-9 for k in range(151)]
    current = [1e-6 if 10e-9 <= t <= 110e-9 else 0.0 for t in times]
    assert transfer.injected_charge(times, current, 150e-9) == pytest.approx(100e-15, rel=0.02)


def test_pulse_height_above_baseline():
    times = [k * 1e-8 for k in range(400)]
    values = [0.9 + (0.02 if 2e-6 <= t <= 2.5e-6 else 0.0) for t in times]
    height, baseline = transfer.pulse_height(times, values, (1e-6, 1.9e-6), (1.9e-6, 3.9e-6))
    assert height == pytest.approx(0.02)
    assert baseline == pytest.approx(0.9)


LEVELS = {0: 5.0, 1: 5.3, 2: 5.6, 4: 6.2, 8: 7.4, 15: 9.5, 16: 9.8, 31: 14.3, 32: 14.6}


def test_levels_subtract_baseline_and_trip_offset():
    levels = channel.threshold_levels(14.4, 2.6, {32: 0.5, 0: 9.0})
    assert levels == {32: pytest.approx(11.3), 0: pytest.approx(2.8)}


def test_superposition_of_single_bits():
    assert dac.level(0, LEVELS) == 5.0
    assert dac.level(3, LEVELS) == pytest.approx(5.9)
    assert dac.level(63, LEVELS) == pytest.approx(5.0 + 0.3 + 0.6 + 1.2 + 2.4 + 4.8 + 9.6)
    assert dac.carry_errors(LEVELS)[31] == pytest.approx(14.3 - 14.3)


def test_missing_code_fails():
    levels = dict(LEVELS)
    del levels[4]
    with pytest.raises(ValueError, match="lacks"):
        dac.level(5, levels)


def test_threshold_in_charge():
    assert channel.threshold_fc(12.0, 24.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        channel.threshold_fc(12.0, 0.0)


def test_hit_probability_at_and_around_threshold():
    assert channel.hit_probability(0.5, 12.0, 24.0, 0.3) == pytest.approx(0.5)
    assert channel.hit_probability(0.5, 11.4, 24.0, 0.3) == pytest.approx(0.977, abs=0.001)
    assert channel.hit_probability(0.5, 12.6, 24.0, 0.3) == pytest.approx(0.023, abs=0.001)


def test_wrong_sign_msb_gives_a_negative_step():
    assert channel.min_step_lsb(LEVELS) == pytest.approx(1.0)
    wrong = dict(LEVELS)
    for code in (32,):
        wrong[code] = LEVELS[0] - (LEVELS[32] - LEVELS[0])
    assert channel.min_step_lsb(wrong) < 0


def test_search_lands_on_the_code_of_the_test_charge():
    # levels rise 0.3 mV a code from 5 mV; 0.5 fC at 24 mV/fC is 12 mV
    levels = {code: 5.0 + 0.3 * code for code in dac.MEASURED_CODES}
    from model import search
    count = channel.pulse_counter(levels, 0.5, 24.0, 0.05, 32, random.Random(1))
    final, _ = search.trim_search(count, bits=6, pulses=32)
    assert abs(dac.level(final, levels) - 12.0) <= 0.3


def test_crossings_in_both_directions():
    times = [k * 1e-7 for k in range(101)]
    values = [1.8 if 2e-6 <= t <= 6e-6 else 0.0 for t in times]
    rise = transfer.measure_crossing(times, values, 0.9, 0, 10e-6, rising=True)
    fall = transfer.measure_crossing(times, values, 0.9, 0, 10e-6, rising=False)
    assert 1.9e-6 < rise <= 2e-6 and 6e-6 <= fall < 6.1e-6
    with pytest.raises(MeasureError):
        transfer.measure_crossing(times, values, 0.9, 7e-6, 10e-6, rising=True)


def test_shaped_pulse_peaks_at_the_peaking_time():
    import fit_model
    pairs = fit_model.shaped_pulse(1.0, 1.0).split(", ")
    points = [(float(pairs[k]), float(pairs[k + 1])) for k in range(0, len(pairs), 2)]
    peak = max(points, key=lambda p: p[1])
    assert peak[1] == pytest.approx(1.0)
    assert peak[0] == pytest.approx(2e-6, abs=0.06e-6)


def test_complex_data_reader(tmp_path):
    import fit_model
    good = tmp_path / "ac.data"
    good.write_text("".join(f" {f:e} {1.0:e} {-0.5:e}\n" for f in (1e3, 1e4, 1e5, 1e6)))
    freqs, values = fit_model.read_complex(good)
    assert values[2] == complex(1.0, -0.5) and freqs[3] == 1e6
    bad = tmp_path / "bad.data"
    bad.write_text(" 1e3 1.0\n 1e4 1.0\n")
    with pytest.raises(MeasureError):
        fit_model.read_complex(bad)
