"""Tests of the per-corner results table."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 150

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
"""

CONFIG = """
include = "{limits}"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "logic"
command = "true"

[[bench]]
name = "trim"
command = "true"
cell = ["core"]

[[spec]]
name = "dac_steps"
figure = "trim.dac_min_step_lsb"
min = 0.5
"""


def write_config(tmp_path, drawn=True):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    text = CONFIG.format(limits=limits)
    if not drawn:
        text = text.replace('layout = "build/layout/core.gds"\n', "")
    config = tmp_path / "config.toml"
    config.write_text(text)
    return str(config)


def write_values(tmp_path, lines):
    source = tmp_path / "values.csv"
    source.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(source)


def test_views_follow_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "abc1234")
    source = write_values(tmp_path, ["enc,tt,116.09,e-,schematic", "enc,ff_hot,158.55,e-,schematic",
                                     "logic_bench,tt,0,,schematic", "dac_steps,tt,0.98,,schematic"])
    target = tmp_path / "results.md"
    assert results_table.main(["x", source, str(target), write_config(tmp_path)]) == 0
    text = target.read_text()
    assert "| enc | tt | 116.1 | e- | extracted |" in text
    assert "| enc | ff_hot | 158.6 | e- | extracted |" in text
    assert "| logic_bench | tt | 0 |  | logic |" in text
    assert "| dac_steps | tt | 0.98 |  | model and extracted |" in text
    assert "at commit abc1234" in text


def test_undrawn_configuration_says_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "abc1234")
    source = write_values(tmp_path, ["enc,tt,116.09,e-,schematic", "dac_steps,tt,0.98,,schematic"])
    target = tmp_path / "results.md"
    assert results_table.main(["x", source, str(target), write_config(tmp_path, drawn=False)]) == 0
    text = target.read_text()
    assert "| enc | tt | 116.1 | e- | schematic |" in text
    assert "| dac_steps | tt | 0.98 |  | model and schematic |" in text


def test_row_outside_the_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "abc1234")
    source = write_values(tmp_path, ["gain,tt,1,dB,schematic"])
    assert results_table.main(["x", source, str(tmp_path / "out.md"), write_config(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert results_table.main(["x", str(tmp_path / "none.csv"), str(tmp_path / "out.md"),
                               write_config(tmp_path)]) == 1


def test_missing_configuration_fails(tmp_path):
    source = write_values(tmp_path, ["enc,tt,116.09,e-,schematic"])
    assert results_table.main(["x", source, str(tmp_path / "out.md"), str(tmp_path / "none.toml")]) == 1


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "values.csv"
    source.write_text("row,where,value\nenc,tt,not-a-number\n")
    assert results_table.main(["x", str(source), str(tmp_path / "out.md"), write_config(tmp_path)]) == 1


def test_value_that_is_not_a_number_fails(tmp_path):
    source = write_values(tmp_path, ["enc,tt,abc,e-,schematic"])
    assert results_table.main(["x", source, str(tmp_path / "out.md"), write_config(tmp_path)]) == 1
