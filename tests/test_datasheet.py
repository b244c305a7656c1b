"""Tests of the datasheet generator."""
import json
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
SPEC = os.path.join(CASES, "runs", "mitpix", "spec")


# conversions and spreads

def test_electrons_of_a_charge():
    assert datasheet.electrons(1.0) == pytest.approx(6241.5)
    assert datasheet.electrons(0.5) == pytest.approx(3120.75)


def test_rms_spread_of_a_known_set():
    assert datasheet.rms_spread([3000, 3200, 2800, 3000]) == pytest.approx(141.421, abs=1e-3)
    assert datasheet.rms_spread([1, 1, 1, 1]) == 0


def test_rms_spread_ignores_the_mean():
    assert datasheet.rms_spread([10, 20]) == pytest.approx(datasheet.rms_spread([110, 120]))


def test_rms_spread_needs_two_values():
    with pytest.raises(DatasheetError):
        datasheet.rms_spread([5.0])


def test_si_prefixes():
    assert datasheet.si_value("60p") == pytest.approx(60e-12)
    assert datasheet.si_value("3p") == pytest.approx(3e-12)
    assert datasheet.si_value("1.5n") == pytest.approx(1.5e-9)
    with pytest.raises(DatasheetError):
        datasheet.si_value("60q")


# limits and the worst value

def test_limits_in_signoff_words():
    assert datasheet.parse_limit("at most 150") == (None, 150)
    assert datasheet.parse_limit("at least 60") == (60, None)
    assert datasheet.parse_limit("at least 0.9, at most 1.1") == (0.9, 1.1)


def test_garbled_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_limit("below 150")


def test_worst_under_a_maximum_in_both_orders():
    assert datasheet.worst([66.0, 77.1], None, 150) == 77.1
    assert datasheet.worst([77.1, 66.0], None, 150) == 77.1


def test_worst_over_a_minimum_in_both_orders():
    assert datasheet.worst([73.4, 63.7], 60, None) == 63.7
    assert datasheet.worst([63.7, 73.4], 60, None) == 63.7


def test_worst_inside_a_window_is_nearest_an_edge():
    assert datasheet.worst([1.0, 1.08, 0.93], 0.9, 1.1) == 1.08
    assert datasheet.worst([0.93, 1.08, 1.0], 0.9, 1.1) == 1.08
    assert datasheet.worst([20, 19], 20, 20) == 19
    assert datasheet.worst([19, 20], 20, 20) == 19


def test_where_fields():
    assert datasheet.parse_where("tt") == ("tt", "", None)
    assert datasheet.parse_where("ff_hot ileak=60p") == ("ff_hot", "ileak=60p", None)
    assert datasheet.parse_where("tt qin=1.0 sample 12") == ("tt", "qin=1.0", 12)
    with pytest.raises(DatasheetError):
        datasheet.parse_where("tt sample")


# run files

def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cinj_ff = 2.5206150000e+01\npeak = 9.24e-01 at= 3e-06\ngain_mv = 2.3938e+01\n")
    assert datasheet.one_figure(str(log), "cinj_ff") == pytest.approx(25.20615)
    assert datasheet.one_figure(str(log), "gain_mv") == pytest.approx(23.938)
    with pytest.raises(DatasheetError):
        datasheet.one_figure(str(log), "enc_e")


def test_run_log_with_two_values_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_mv = 2.39e+01\ngain_mv = 2.41e+01\n")
    with pytest.raises(DatasheetError):
        datasheet.one_figure(str(log), "gain_mv")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.one_figure(str(tmp_path / "run.log"), "gain_mv")


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwake_baseline,tt ileak=60p,0.5031,mV,schematic\n")
    (record,) = datasheet.read_values(str(path))
    assert (record["row"], record["corner"], record["point"]) == ("wake_baseline", "tt", "ileak=60p")
    assert record["value"] == pytest.approx(0.5031)


@pytest.mark.parametrize("text", ["row,where,value\nenc,tt,66\n",
                                  "row,where,value,unit,netlist\nenc,tt,abc,e-,schematic\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(path))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Unit | Status |\n|---|---|---|---|\n| enc | at most 150 | e- |\n")
    with pytest.raises(DatasheetError):
        datasheet.read_table(str(path))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", ')
    with pytest.raises(DatasheetError):
        datasheet.read_json(str(path))


def test_report_without_inputs_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.check_sources({"verdict": "PASS"}, "HEAD", str(tmp_path))


def test_source_that_differs_from_the_commit_fails():
    report = {"inputs": {"README.md": "0" * 64}}
    with pytest.raises(DatasheetError, match="differs from commit"):
        datasheet.check_sources(report, "HEAD", "run")


# waveforms

def write_pulse(path, height, baseline=0.9):
    """Triangle of `height` volts peaking at 3 us on a flat baseline."""
    with open(path, "w") as handle:
        for k in range(801):
            t = k * 10e-9
            v = baseline + max(0.0, height * (1 - abs(t - 3e-6) / 1e-6))
            handle.write(f" {t:.9e}  {v:.9e}\n")


def test_pulse_peak_above_its_baseline(tmp_path):
    path = tmp_path / "pulse.data"
    write_pulse(path, 0.024)
    baseline, peak_mv, (t_us, v_mv) = datasheet.read_pulse(str(path))
    assert baseline == pytest.approx(0.9)
    assert peak_mv == pytest.approx(24.0)
    assert t_us[0] == pytest.approx(-2.0)
    assert max(v_mv) == pytest.approx(24.0)


def test_pulse_of_half_the_height(tmp_path):
    path = tmp_path / "pulse.data"
    write_pulse(path, 0.012, baseline=0.5)
    assert datasheet.read_pulse(str(path))[1] == pytest.approx(12.0)


def test_garbled_pulse_fails(tmp_path):
    path = tmp_path / "pulse.data"
    path.write_text(" 0.0 0.9\n 1e-6 nine\n")
    with pytest.raises(DatasheetError):
        datasheet.read_pulse(str(path))


def write_wake(path, pd_fall=100e-6, rst_fall=105e-6, hits=(141e-6, 151e-6)):
    with open(path, "w") as handle:
        handle.write(" time pd rst sh2 hit\n")
        for k in range(2451):
            t = 90e-6 + k * 0.1e-6
            pd = 1.8 if t < pd_fall else 0.0
            rst = 1.8 if t < rst_fall else 0.0
            hit = 1.8 if any(h <= t < h + 1e-6 for h in hits) else 0.0
            handle.write(f" {t:.9e} {pd} {rst} 0.9 {hit}\n")


def test_wake_edges(tmp_path):
    path = tmp_path / "wake.data"
    write_wake(path)
    wake = datasheet.wake_timing(str(path), 1.8)
    assert wake["pd_fall"] == pytest.approx(100e-6, abs=0.1e-6)
    assert wake["rst_fall"] - wake["pd_fall"] == pytest.approx(5e-6, abs=0.2e-6)
    assert wake["first_hit"] == pytest.approx(141e-6, abs=0.1e-6)
    assert (wake["quiet_edges"], wake["pulse_edges"]) == (0, 2)


def test_wake_with_swapped_edges(tmp_path):
    path = tmp_path / "wake.data"
    write_wake(path, pd_fall=105e-6, rst_fall=100e-6, hits=(120e-6,))
    wake = datasheet.wake_timing(str(path), 1.8)
    assert wake["rst_fall"] - wake["pd_fall"] == pytest.approx(-5e-6, abs=0.2e-6)
    assert (wake["quiet_edges"], wake["pulse_edges"]) == (1, 0)


def test_wake_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "wake.data"
    path.write_text(" time pd hit\n 9e-05 1.8 0\n 9.01e-05 1.8 0\n")
    with pytest.raises(DatasheetError):
        datasheet.wake_timing(str(path), 1.8)


def test_baseline_points(tmp_path):
    path = tmp_path / "baseline.data"
    path.write_text("1p 0.900129\n3p 0.900215\n60p 0.902685\n")
    points = datasheet.read_baseline(str(path))
    assert points[0] == (pytest.approx(1e-12), pytest.approx(0.900129))
    assert (points[-1][1] - points[0][1]) * 1000 == pytest.approx(2.556, abs=1e-3)


@pytest.mark.parametrize("text", ["1p 0.9\n", "1p 0.9\n60p\n", "1p 0.9\n60x 0.91\n",
                                  "60p 0.91\n1p 0.9\n"])
def test_garbled_baseline_fails(tmp_path, text):
    path = tmp_path / "baseline.data"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_baseline(str(path))


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_baseline(str(tmp_path / "baseline.data"))


# trim

def test_dispersion_of_the_hand_written_samples():
    nominal, draws = datasheet.read_trim_runs(os.path.join(SPEC, "trim"), 4)
    spread = datasheet.dispersion(draws)
    assert spread["before_rms"] == pytest.approx(141.421, abs=1e-3)
    assert spread["after_rms"] == pytest.approx(70.711, abs=1e-3)
    assert spread["before_mean"] == pytest.approx(3000)
    assert spread["at_limit"] == 2


def test_dac_steps_of_the_transfer():
    nominal, _ = datasheet.read_trim_runs(os.path.join(SPEC, "trim"), 4)
    lsb, steps = datasheet.dac_steps(nominal["levels_mv"])
    assert lsb == pytest.approx(0.25)
    assert steps["bit 0"] == pytest.approx(1.0)
    assert steps["bit 3"] == pytest.approx(1.0)
    assert steps["15 to 16"] == pytest.approx(1.4)
    assert steps["31 to 32"] == pytest.approx(1.0)


def test_falling_dac_gives_negative_steps():
    levels = {c: 12.0 - 0.25 * c for c in (0, 1, 2, 4, 8, 15, 16, 31, 32)}
    lsb, steps = datasheet.dac_steps(levels)
    assert lsb == pytest.approx(-0.25)
    assert steps["bit 0"] == pytest.approx(1.0)


def test_missing_trim_sample_fails(tmp_path):
    shutil.copytree(os.path.join(SPEC, "trim"), tmp_path / "trim")
    shutil.rmtree(tmp_path / "trim" / "tt_sample_3")
    with pytest.raises(DatasheetError, match="expected samples 1 to 4"):
        datasheet.read_trim_runs(str(tmp_path / "trim"), 4)


def test_too_few_trim_samples_fail():
    with pytest.raises(DatasheetError):
        datasheet.read_trim_runs(os.path.join(SPEC, "trim"), 200)


def test_missing_trim_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="has not run"):
        datasheet.read_trim_runs(str(tmp_path / "trim"), 4)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("threshold_after_e"),
    lambda data: data["levels_mv"].pop("31"),
    lambda data: data.update(threshold_before_e="3000"),
    lambda data: data.update(final_code=64),
    lambda data: data.update(threshold_after_e=float("nan")),
])
def test_garbled_trim_file_fails(tmp_path, change):
    with open(os.path.join(SPEC, "trim", "tt", "trim.json")) as handle:
        data = json.load(handle)
    change(data)
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError):
        datasheet.read_trim(str(path))


def test_trim_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text("seed = 1\n")
    with pytest.raises(DatasheetError):
        datasheet.read_trim(str(path))


# model

def test_model_error_of_the_hand_written_case():
    model = datasheet.read_model(os.path.join(SPEC, "model", "tt", "model.json"), "tt")
    assert model["computed_error_pct"] == pytest.approx(2.339, abs=1e-3)


def test_model_error_sign():
    assert datasheet.peak_error_pct(24.5, 23.94) == pytest.approx(2.339, abs=1e-3)
    assert datasheet.peak_error_pct(23.94, 24.5) == pytest.approx(-2.286, abs=1e-3)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pulse"),
    lambda data: data.update(corner="ff_hot"),
    lambda data: data.update(peak_error_pct=4.678),
    lambda data: data["pulse"]["model_mv"].pop(),
    lambda data: data["params"].update(tau_us=None),
])
def test_garbled_model_file_fails(tmp_path, change):
    with open(os.path.join(SPEC, "model", "tt", "model.json")) as handle:
        data = json.load(handle)
    change(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError):
        datasheet.read_model(str(path), "tt")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_model(str(tmp_path / "model.json"), "tt")


# whole tool

def test_missing_run_fails_with_a_message(tmp_path, capsys):
    code = datasheet.main(["--channel", str(tmp_path / "mitpix"), "--core", str(tmp_path / "core"),
                           "--output", str(tmp_path / "datasheet.md"),
                           "--figures", str(tmp_path / "figures")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_ports_come_from_the_readme(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# X\n\n## Ports\n\n| Port | Kind | Function |\n|---|---|---|\n"
                      "| IN | analog in | pixel bump |\n\n## Wake\n")
    rows = datasheet.port_table(str(readme))
    assert rows[-1] == "| IN | analog in | pixel bump |"
    readme.write_text("# X\n\n## Wake\n")
    with pytest.raises(DatasheetError):
        datasheet.port_table(str(readme))


def test_netlist_tag(tmp_path):
    (tmp_path / "netlists").mkdir()
    netlist = tmp_path / "netlists" / "core.spice"
    netlist.write_text("* core, extracted by Magic\n.subckt core\n")
    assert datasheet.netlist_tag(str(tmp_path)) == "extracted"
    netlist.write_text("** sch_path: design/core.sch\n")
    assert datasheet.netlist_tag(str(tmp_path)) == "schematic"
    netlist.unlink()
    with pytest.raises(DatasheetError):
        datasheet.netlist_tag(str(tmp_path))


# whole datasheet from the hand-written runs

def sheet_args(tmp_path, runs=None):
    runs = runs or os.path.join(CASES, "runs")
    return ["--channel", os.path.join(runs, "mitpix"), "--core", os.path.join(runs, "core"),
            "--channel-config", os.path.join(CASES, "mitpix.toml"),
            "--core-config", os.path.join(CASES, "core.toml"),
            "--pending", os.path.join(CASES, "pending"), "--trim-samples", "4",
            "--output", str(tmp_path / "doc" / "datasheet.md"),
            "--figures", str(tmp_path / "doc" / "datasheet")]


@pytest.fixture(scope="module")
def written_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheet")
    (folder / "doc").mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("COMMIT", "HEAD")
        assert datasheet.main(sheet_args(folder)) == 0
    return folder


@pytest.fixture
def written(written_folder):
    return (written_folder / "doc" / "datasheet.md").read_text()


def test_sheet_says_how_it_is_made(written):
    head = written.splitlines()[:3]
    assert any("`make datasheet`" in line and "`tools/datasheet.py`" in line for line in head)
    assert any("Do not edit it by hand" in line for line in head)


def test_sheet_gain_and_threshold(written):
    assert "| tt | 24.00 | 1.000 | 0.500 | 3121 | 12.00 |" in written
    assert "| ss_cold | 22.00 | 1.200 | not measured |" in written
    assert "0.200 fC (1248 e-) at code 0 to 0.800 fC (4993 e-) at code 63" in written


def test_sheet_test_capacitance(written):
    assert "| tt | 25.00 | 40.0 |" in written
    assert "| ss_cold | 30.00 | 33.3 |" in written


def test_sheet_results_pick_the_worst(written):
    row = next(line for line in written.splitlines()
               if line.startswith("| baseline 20 us after PD falls"))
    assert "| 0.5 (worst of 2) | 0.43 (worst of 2) | 1.2 (worst of 2) |" in row
    row = next(line for line in written.splitlines()
               if line.startswith("| twenty 1 fC pulses in every mismatch sample"))
    assert "| 19 (worst of 3) |" in row and "missed" in row
    row = next(line for line in written.splitlines()
               if line.startswith("| charge amplifier open-loop gain"))
    assert "missed, listed as open" in row


def test_sheet_tags_every_figure(written):
    images = [line for line in written.splitlines() if line.startswith("![")]
    assert len(images) == 7
    captions = [line for line in written.splitlines() if line.startswith("*") and "Tag:" in line]
    assert len(captions) == 6
    assert all("Run: `" in line and "commit HEAD" in line for line in captions)
    assert "Tag: model" in written and "Tag: extracted" in written


def test_sheet_trim_model_wake_and_baseline(written):
    assert "| After trim | 3000 | 70.7 |" in written
    assert "| Before trim, code 32 | 3000 | 141.4 |" in written
    assert "one LSB is 0.250 mV at tt (65 e-)" in written
    assert "| 15 to 16 | 1.400 |" in written
    assert "| tt | 24.50 | 23.94 | +2.34 | at most 5 % |" in written
    assert "RST falls 5.00 us after PD" in written
    assert "first HIT rises 40.5 us after PD" in written
    assert "| tt | 0.9000 | 2.50 |" in written
    assert "transient fallback" in written


def test_sheet_plots_are_small(written_folder):
    folder = written_folder / "doc" / "datasheet"
    names = sorted(path.name for path in folder.iterdir())
    assert names == ["baseline.png", "dac_transfer.png", "dispersion.png", "model.png",
                     "pulse.png", "wake.png"]
    for name in names:
        data = (folder / name).read_bytes()
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (800, 500)
        assert len(data) < 150_000


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(os.path.join(CASES, "runs"), runs)
    return runs


@pytest.mark.parametrize("missing", ["mitpix/spec/noise/ss_cold/pulse.data",
                                     "mitpix/spec/baseline/ff_hot/baseline.data",
                                     "mitpix/spec/wake/tt_ileak_60p/wake.data",
                                     "mitpix/spec/model/ff_hot/model.json",
                                     "mitpix/spec/trim/tt/trim.json",
                                     "mitpix/spec/threshold/tt/run.log",
                                     "core/report.json", "mitpix/spec/values.csv"])
def test_sheet_with_a_missing_file_fails(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    (runs / missing).unlink()
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1
    assert os.path.basename(missing) in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()
    assert not (tmp_path / "doc" / "datasheet.new").exists()


def test_sheet_with_a_wrong_pulse_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    log = runs / "mitpix" / "spec" / "noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain_mv = 2.4000000000e+01", "gain_mv = 1.2000000000e+01"))
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1
    assert "pulse.data" in capsys.readouterr().err


def test_sheet_with_a_garbled_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    (runs / "mitpix" / "report.json").write_text('{"verdict": ')
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1


def test_sheet_of_a_changed_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    path = runs / "core" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {key: "1" * 64 for key in report["inputs"]}
    path.write_text(json.dumps(report))
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1
    assert "differs from commit" in capsys.readouterr().err


def test_sheet_with_a_row_the_configuration_lacks_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    values = runs / "core" / "spec" / "values.csv"
    values.write_text(values.read_text() + "peaking_time,tt,1.0,us,layout\n")
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1
    assert "peaking_time" in capsys.readouterr().err


def test_sheet_with_an_unequal_test_capacitance_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("COMMIT", "HEAD")
    runs = copy_runs(tmp_path)
    log = runs / "mitpix" / "spec" / "threshold" / "tt" / "run.log"
    log.write_text(log.read_text().replace("cinj_ff = 2.5000000000e+01", "cinj_ff = 2.9600000000e+01"))
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 1
    assert "test capacitance" in capsys.readouterr().err


def test_sheet_names_the_commit_recorded_by_make_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("COMMIT", raising=False)
    runs = copy_runs(tmp_path)
    (runs / "mitpix.commit").write_text("HEAD\n")
    (runs / "core.commit").write_text("HEAD~0\n")
    assert datasheet.main(sheet_args(tmp_path, str(runs))) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "core.toml` | PASS | HEAD~0 |" in text
    assert "mitpix.toml` | FAIL | HEAD |" in text


def test_where_of_a_statistic_row():
    assert datasheet.parse_where("tt, sigma of 200 samples") == ("tt", "", None)
    assert datasheet.parse_where("tt qin=1.0 sample 3") == ("tt", "qin=1.0", 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("tt, median of 200 samples")
