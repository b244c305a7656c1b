"""Tests of the per-corner results table."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402


def test_writes_one_line_per_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "abc1234")
    source = tmp_path / "values.csv"
    source.write_text("row,where,value,unit,netlist\n"
                      "enc,tt,116.09,e-,schematic\n"
                      "enc,ff_hot,158.55,e-,schematic\n")
    target = tmp_path / "results.md"
    assert results_table.main(["x", str(source), str(target)]) == 0
    text = target.read_text()
    assert "| enc | tt | 116.1 | e- | schematic |" in text
    assert "| enc | ff_hot | 158.6 | e- | schematic |" in text
    assert "at commit abc1234" in text


def test_missing_file_fails(tmp_path):
    assert results_table.main(["x", str(tmp_path / "none.csv"), str(tmp_path / "out.md")]) == 1


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "values.csv"
    source.write_text("row,where,value\nenc,tt,not-a-number\n")
    assert results_table.main(["x", str(source), str(tmp_path / "out.md")]) == 1


def test_value_that_is_not_a_number_fails(tmp_path):
    source = tmp_path / "values.csv"
    source.write_text("row,where,value,unit,netlist\nenc,tt,abc,e-,schematic\n")
    assert results_table.main(["x", str(source), str(tmp_path / "out.md")]) == 1
