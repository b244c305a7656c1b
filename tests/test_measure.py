"""Tests of the bench waveform measurements."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def write_trace(path, times, values):
    with open(path, "w") as handle:
        for t, v in zip(times, values):
            handle.write(f" {t:.9e}  {v:.9e}\n")


def test_counts_three_rising_edges():
    times, (values,) = measure.read_wrdata(case("hit_three_pulses.data"), 1)
    assert measure.rising_edges(times, values, 0.9, 0, 1) == 3


def test_window_splits_edges():
    times, (values,) = measure.read_wrdata(case("hit_three_pulses.data"), 1)
    assert measure.rising_edges(times, values, 0.9, 0, 4e-6) == 2
    assert measure.rising_edges(times, values, 0.9, 4e-6, 1) == 1


def test_falling_edges_are_not_counted():
    times, (values,) = measure.read_wrdata(case("hit_three_pulses.data"), 1)
    inverted = [1.8 - v for v in values]
    # the inverted trace falls at 1.05 us and first rises at 2.05 us
    assert measure.rising_edges(times, values, 0.9, 0, 1.5e-6) == 1
    assert measure.rising_edges(times, inverted, 0.9, 0, 1.5e-6) == 0
    assert measure.rising_edges(times, inverted, 0.9, 0, 2.5e-6) == 1


def test_command_prints_labelled_counts(capsys):
    code = measure.main(["edges", case("hit_three_pulses.data"), "--level", "0.9",
                         "--window", "0", "4e-6", "--label", "false_hits",
                         "--window", "4e-6", "1", "--label", "wake_hits"])
    assert code == 0
    out = capsys.readouterr().out
    assert "false_hits = 2" in out and "wake_hits = 1" in out


def test_half_supply_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.parse_level("half-supply") == pytest.approx(0.9)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError):
        measure.parse_level("half-supply")


def test_settle_time_of_exponential():
    tau = 1e-6
    times = [k * 1e-8 for k in range(2001)]
    rising = [5e-6 * (1 - math.exp(-t / tau)) for t in times]
    falling = [5e-6 * (1 + math.exp(-t / tau)) for t in times]
    expected = tau * math.log(20)
    for values in (rising, falling):
        delay = measure.settle_time(times, values, 0, 20e-6, 5e-6, 0.05, 1e-6)
        assert delay == pytest.approx(expected, rel=0.02)


def test_dead_bias_counts_as_unsettled():
    times = [k * 1e-7 for k in range(101)]
    values = [1e-11] * len(times)
    assert measure.settle_time(times, values, 0, 10e-6, 1e-11, 0.05, 1e-6) == pytest.approx(10e-6)


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_settle_command_reports_the_worse_event(tmp_path, capsys, order):
    times = [k * 1e-8 for k in range(4001)]
    values = []
    for t in times:
        if t < 20e-6:
            tau = order[0] / math.log(20)
            values.append(5e-6 * (1 - math.exp(-t / tau)))
        else:
            tau = order[1] / math.log(20)
            values.append(5e-6 * (1 - math.exp(-(t - 20e-6) / tau)))
    path = tmp_path / "trace.data"
    write_trace(path, times, values)
    code = measure.main(["settle", str(path), "--name", "start_us", "--least", "1e-6",
                         "--event", "0", "19e-6", "17e-6", "19e-6",
                         "--event", "20e-6", "40e-6", "38e-6", "40e-6"])
    assert code == 0
    out = capsys.readouterr().out.splitlines()[-1]
    assert out.startswith("start_us = ")
    assert float(out.split("=")[1]) == pytest.approx(3.0, rel=0.03)


@pytest.mark.parametrize("name", ["hit_garbled.data", "hit_not_number.data", "no_such_file.data"])
def test_bad_input_fails(name, capsys):
    code = measure.main(["edges", case(name), "--level", "0.9",
                         "--window", "0", "1", "--label", "hits"])
    assert code == 1
    assert "measure:" in capsys.readouterr().err


def test_unequal_labels_and_windows_fail():
    code = measure.main(["edges", case("hit_three_pulses.data"), "--level", "0.9",
                         "--window", "0", "1", "--window", "1", "2", "--label", "hits"])
    assert code == 1


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_command_reports_the_worse_vector(tmp_path, capsys, slow_first):
    times = [k * 1e-7 for k in range(1001)]
    fast = [1.0 - math.exp(-t / (1e-6 / math.log(20))) for t in times]
    slow = [1.0 - math.exp(-t / (4e-6 / math.log(20))) for t in times]
    first, second = (slow, fast) if slow_first else (fast, slow)
    path = tmp_path / "two.data"
    with open(path, "w") as handle:
        for t, a, b in zip(times, first, second):
            handle.write(f" {t:.9e}  {a:.9e}  {t:.9e}  {b:.9e}\n")
    code = measure.main(["settle", str(path), "--name", "poweron_us", "--least", "0.1",
                         "--columns", "2", "--event", "0", "100e-6", "90e-6", "100e-6"])
    assert code == 0
    out = capsys.readouterr().out.splitlines()[-1]
    assert float(out.split("=")[1]) == pytest.approx(4.0, rel=0.03)


def test_settle_command_refuses_a_missing_column(tmp_path):
    path = tmp_path / "one.data"
    write_trace(path, [0, 1e-6, 2e-6], [0, 1, 1])
    code = measure.main(["settle", str(path), "--name", "x", "--least", "0.1",
                         "--columns", "2", "--event", "0", "2e-6", "1e-6", "2e-6"])
    assert code == 1
