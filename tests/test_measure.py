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
    times, (values,) = measure.read_wrdata(case("hit_pulses_and_runt.data"), 1)
    assert measure.rising_edges(times, values, 0.9, 0, 7e-6) == 3


def test_runt_needs_the_right_level():
    times, (values,) = measure.read_wrdata(case("hit_pulses_and_runt.data"), 1)
    # the runt at 4 us peaks at 0.7 V
    assert measure.rising_edges(times, values, 0.9, 0, 7e-6) == 3
    assert measure.rising_edges(times, values, 0.45, 0, 7e-6) == 4
    assert measure.rising_edges(times, values, 1.8, 0, 7e-6) == 0


def test_window_splits_edges():
    times, (values,) = measure.read_wrdata(case("hit_pulses_and_runt.data"), 1)
    assert measure.rising_edges(times, values, 0.9, 0, 4e-6) == 2
    assert measure.rising_edges(times, values, 0.9, 4e-6, 7e-6) == 1


def test_falling_edges_are_not_counted():
    times, (values,) = measure.read_wrdata(case("hit_pulses_and_runt.data"), 1)
    inverted = [1.8 - v for v in values]
    # the inverted trace falls at 1.05 us and first rises at 2.05 us
    assert measure.rising_edges(times, values, 0.9, 0, 1.5e-6) == 1
    assert measure.rising_edges(times, inverted, 0.9, 0, 1.5e-6) == 0
    assert measure.rising_edges(times, inverted, 0.9, 0, 2.5e-6) == 1


def test_command_prints_labelled_counts(capsys):
    code = measure.main(["edges", case("hit_pulses_and_runt.data"), "--level", "0.9",
                         "--window", "0", "4e-6", "--label", "false_hits",
                         "--window", "4e-6", "7e-6", "--label", "wake_hits"])
    assert code == 0
    out = capsys.readouterr().out
    assert "false_hits = 2" in out and "wake_hits = 1" in out


def test_half_supply_level_counts_past_the_runt(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = measure.main(["edges", case("hit_pulses_and_runt.data"), "--level", "half-supply",
                         "--window", "0", "7e-6", "--label", "hits"])
    assert code == 0
    assert "hits = 3" in capsys.readouterr().out


def test_window_past_the_last_sample_fails(capsys):
    code = measure.main(["edges", case("hit_pulses_and_runt.data"), "--level", "0.9",
                         "--window", "0", "1", "--label", "hits"])
    assert code == 1
    assert "after the last sample" in capsys.readouterr().err


def test_cut_off_trace_fails(tmp_path, capsys):
    # the same pulses, stopped at 4.5 us
    times, (values,) = measure.read_wrdata(case("hit_pulses_and_runt.data"), 1)
    kept = [(t, v) for t, v in zip(times, values) if t <= 4.5e-6]
    path = tmp_path / "cut.data"
    write_trace(path, [t for t, _ in kept], [v for _, v in kept])
    code = measure.main(["edges", str(path), "--level", "0.9",
                         "--window", "0", "4e-6", "--label", "false_hits",
                         "--window", "4e-6", "7e-6", "--label", "wake_hits"])
    assert code == 1
    assert "hits" not in capsys.readouterr().out


def test_empty_window_fails():
    code = measure.main(["edges", case("hit_pulses_and_runt.data"), "--level", "0.9",
                         "--window", "4e-6", "2e-6", "--label", "hits"])
    assert code == 1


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
                         "--window", "0", "1e-6", "--label", "hits"])
    assert code == 1
    assert "measure:" in capsys.readouterr().err


def test_unequal_labels_and_windows_fail():
    code = measure.main(["edges", case("hit_pulses_and_runt.data"), "--level", "0.9",
                         "--window", "0", "1e-6", "--window", "1e-6", "2e-6", "--label", "hits"])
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


def test_crossing_of_a_supply_ramp():
    times = [k * 1e-7 for k in range(401)]
    fast = [1.8 * min(t / 10e-6, 1.0) for t in times]
    slow = [1.8 * min(t / 20e-6, 1.0) for t in times]
    assert measure.crossing_time(times, fast, 0.95 * 1.8) == pytest.approx(9.5e-6, rel=1e-3)
    assert measure.crossing_time(times, slow, 0.95 * 1.8) == pytest.approx(19e-6, rel=1e-3)
    assert measure.crossing_time(times, fast, 0.5 * 1.8) == pytest.approx(5e-6, rel=1e-3)


def test_falling_or_flat_supply_has_no_crossing():
    times = [k * 1e-7 for k in range(201)]
    falling = [1.8 * (1 - t / 20e-6) for t in times]
    flat = [0.5] * len(times)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(times, falling, 1.71)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(times, flat, 1.71)


def startup_trace(path, ramp_settle, pd_settle, dead=False):
    """Supply ramp to 1.8 V over 10 us and PD falling at 30 us; a bias current
    that reaches 5 % of 5 uA `ramp_settle` after the supply crosses 95 % and
    `pd_settle` after PD falls, and a 0.1 uA always-on line."""
    times = [k * 1e-8 for k in range(4001)]
    supply, current, always_on = [], [], []
    for t in times:
        supply.append(1.8 * min(t / 10e-6, 1.0))
        always_on.append(0.1e-6 * min(t / 10e-6, 1.0))
        if dead:
            current.append(1e-12)
        elif t < 9.5e-6:
            current.append(0.0)
        elif t < 20e-6:
            current.append(5e-6 * (1 - math.exp(-(t - 9.5e-6) * math.log(20) / ramp_settle)))
        elif t < 30e-6:
            current.append(0.0)
        else:
            current.append(5e-6 * (1 - math.exp(-(t - 30e-6) * math.log(20) / pd_settle)))
    with open(path, "w") as handle:
        for t, a, b, c in zip(times, current, always_on, supply):
            handle.write(f" {t:.9e}  {a:.9e}  {t:.9e}  {b:.9e}  {t:.9e}  {c:.9e}\n")


STARTUP = ["--name", "start_us", "--columns", "3", "--supply", "3", "--least", "1e-6", "1e-8",
           "--ramp", "19.9e-6", "18e-6", "19.9e-6", "--event", "30e-6", "40e-6", "38e-6", "40e-6"]


@pytest.mark.parametrize("ramp_settle, pd_settle, expected",
                         [(1e-6, 3e-6, 3.0), (3e-6, 1e-6, 3.0), (2e-6, 0.5e-6, 2.0)])
def test_startup_clock_starts_at_the_supply_crossing(tmp_path, capsys, ramp_settle, pd_settle,
                                                     expected):
    path = tmp_path / "startup.data"
    startup_trace(path, ramp_settle, pd_settle)
    code = measure.main(["settle", str(path)] + STARTUP)
    assert code == 0
    out = capsys.readouterr().out.splitlines()
    assert any("supply crosses 1.71 V at 9.5 us" in line for line in out)
    assert float(out[-1].split("=")[1]) == pytest.approx(expected, rel=0.03)


def test_dead_bias_line_fails_the_startup(tmp_path, capsys):
    path = tmp_path / "startup.data"
    startup_trace(path, 1e-6, 1e-6, dead=True)
    code = measure.main(["settle", str(path)] + STARTUP)
    assert code == 0
    out = capsys.readouterr().out.splitlines()
    assert float(out[-1].split("=")[1]) == pytest.approx(10.4, rel=0.01)


@pytest.mark.parametrize("change", [
    ["--supply", "4"],
    ["--least", "1e-6", "1e-8", "1e-8"],
    ["--ramp", "50e-6", "18e-6", "20e-6"],
    ["--event", "30e-6", "45e-6", "38e-6", "40e-6"],
])
def test_bad_startup_options_fail(tmp_path, change):
    path = tmp_path / "startup.data"
    startup_trace(path, 1e-6, 1e-6)
    options = list(STARTUP)
    flag = change[0]
    where = options.index(flag)
    width = {"--supply": 1, "--least": 2, "--ramp": 3, "--event": 4}[flag]
    options[where:where + 1 + width] = change
    assert measure.main(["settle", str(path)] + options) == 1


def test_ramp_needs_a_supply(tmp_path):
    path = tmp_path / "startup.data"
    startup_trace(path, 1e-6, 1e-6)
    code = measure.main(["settle", str(path), "--name", "start_us", "--columns", "3",
                         "--least", "1e-6", "--ramp", "19.9e-6", "18e-6", "19.9e-6"])
    assert code == 1
