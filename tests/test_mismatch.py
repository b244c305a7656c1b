"""Tests of the mismatch run report."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def place(source, folder, name):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(case(source), os.path.join(folder, name))


def make_runs(root, seeds=(1,), sample="levels_sample.txt"):
    """Lay out the folders of a nominal and a mismatch signoff sim run."""
    nominal = os.path.join(root, "nominal")
    runs = os.path.join(root, "runs")
    place("levels_nominal.txt", mismatch.run_folder(nominal, "offsets", "tt"), "levels.txt")
    for seed in seeds:
        place(sample, mismatch.run_folder(runs, "offsets", f"tt_sample_{seed}"), "levels.txt")
        place("threshold_run.log", mismatch.run_folder(runs, "threshold", f"tt_sample_{seed}"), "run.log")
        place("count_pair_hits.log", mismatch.run_folder(runs, "count_pair", f"tt_sample_{seed}"), "post.log")
    return nominal, runs


# block offsets

def test_offsets_are_sample_less_nominal():
    nominal = mismatch.read_levels(case("levels_nominal.txt"))
    sample = mismatch.read_levels(case("levels_sample.txt"))
    offsets = mismatch.block_offsets(nominal, sample)
    assert offsets["offset_shaper1_mv"] == pytest.approx(0.3 - 0.087, abs=1e-9)
    assert offsets["offset_shaper2_mv"] == pytest.approx(1.5 - 0.0976, abs=1e-9)
    assert offsets["offset_comparator_mv"] == pytest.approx(-0.4 - 0.0295, abs=1e-9)
    assert offsets["offset_total_mv"] == pytest.approx(1.4 - 0.2141, abs=1e-9)


def test_offsets_change_sign_with_the_order():
    nominal = mismatch.read_levels(case("levels_nominal.txt"))
    sample = mismatch.read_levels(case("levels_sample.txt"))
    forward = mismatch.block_offsets(nominal, sample)
    backward = mismatch.block_offsets(sample, nominal)
    for name, value in forward.items():
        assert backward[name] == pytest.approx(-value, abs=1e-12)
    assert forward["offset_comparator_mv"] < 0 < forward["offset_shaper2_mv"]


def test_total_is_the_trip_level_shift():
    nominal = mismatch.read_levels(case("levels_nominal.txt"))
    sample = mismatch.read_levels(case("levels_sample.txt"))
    offsets = mismatch.block_offsets(nominal, sample)
    shift = sample["trip_level_mv"] - nominal["trip_level_mv"]
    assert offsets["offset_total_mv"] == pytest.approx(shift, abs=1e-3)


# levels files that must fail

@pytest.mark.parametrize("name, message", [
    ("levels_garbled.txt", "not a figure"),
    ("levels_missing.txt", "missing comparator_trip_mv"),
    ("levels_not_adding_up.txt", "add up"),
    ("levels_not_number.txt", "not a finite number"),
    ("no_such_levels.txt", "no such file"),
])
def test_bad_levels_fail(name, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_levels(case(name))


def test_levels_given_twice_fail(tmp_path):
    path = tmp_path / "levels.txt"
    text = open(case("levels_sample.txt")).read()
    path.write_text(text + "shaper1_level_mv = 0.1\n")
    with pytest.raises(mismatch.MismatchError, match="given twice"):
        mismatch.read_levels(str(path))


# figures in logs

def test_finds_the_threshold_in_a_log():
    assert mismatch.find_figure(case("threshold_run.log"), "threshold_fc") == pytest.approx(0.487265625)
    assert mismatch.find_figure(case("threshold_run.log"), "threshold_code63_fc") == pytest.approx(0.7175)


def test_log_without_the_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="no line gives"):
        mismatch.find_figure(case("threshold_run.log"), "hits")


def test_log_with_two_values_fails():
    with pytest.raises(mismatch.MismatchError, match="different values"):
        mismatch.find_figure(case("threshold_two_values.log"), "threshold_fc")


# whole report

def test_report_of_one_seed(tmp_path, capsys):
    nominal, runs = make_runs(str(tmp_path), seeds=(3,))
    assert mismatch.main([nominal, runs, "--seed", "3"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "mismatch: seed 3 at tt" in out
    assert "hits_1fc = 20\n" in out
    assert "hits_quarter_fc = 0\n" in out
    assert "threshold_fc = 0.4873\n" in out
    assert "offset_shaper2_mv = 1.402\n" in out
    assert "offset_comparator_mv = -0.4295\n" in out
    assert "offset_total_mv = 1.186\n" in out


def test_spread_does_not_depend_on_the_seed_order(tmp_path, capsys):
    nominal, runs = make_runs(str(tmp_path), seeds=(1,))
    place("levels_nominal.txt", mismatch.run_folder(runs, "offsets", "tt_sample_2"), "levels.txt")
    spreads = []
    for order in (["1", "2"], ["2", "1"]):
        arguments = [nominal, runs, "--offsets-only"]
        for seed in order:
            arguments += ["--seed", seed]
        assert mismatch.main(arguments) == 0
        lines = [line for line in capsys.readouterr().out.splitlines() if "over 2 seeds" in line]
        spreads.append(lines)
    assert spreads[0] == spreads[1]
    assert "offset_shaper2_mv over 2 seeds: mean 0.701, sigma 0.992, from 0.000 to 1.402" in spreads[0][1]


def test_missing_count_run_fails(tmp_path, capsys):
    nominal, runs = make_runs(str(tmp_path), seeds=(1,))
    shutil.rmtree(mismatch.run_folder(runs, "count_pair", "tt_sample_1"))
    assert mismatch.main([nominal, runs, "--seed", "1"]) == 1
    assert "no such file" in capsys.readouterr().out


def test_missing_seed_fails(tmp_path, capsys):
    nominal, runs = make_runs(str(tmp_path), seeds=(1,))
    assert mismatch.main([nominal, runs, "--seed", "2"]) == 1
    assert "no such file" in capsys.readouterr().out
