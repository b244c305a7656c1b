"""Tests of the noise shares by device group."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_shares  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_devices.txt")

GROUPS = ["--group", "input=*.xcsa.xm1.*",
          "--group", "rs=*.xshaper1.xrs*",
          "--group", "bias=*.xbias.*",
          "--group", "leakage=rshot"]


def table(out):
    rows = {}
    for line in out.splitlines()[2:]:
        label, members, enc, share = line.split()
        rows[label] = (int(members), float(enc), float(share))
    return rows


def run(capsys, path, groups):
    code = noise_shares.main([str(path)] + groups)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_known_shares(capsys):
    code, out, _ = run(capsys, CASE, GROUPS)
    assert code == 0
    assert "6 devices" in out and "ENC 124.8 e-" in out
    rows = table(out)
    # 25 mV/fC, so 1e-4 V rms is 24.97 e-
    assert rows["input"] == (1, pytest.approx(74.9, abs=0.1), pytest.approx(36.0, abs=0.1))
    assert rows["rs"] == (2, pytest.approx(70.6, abs=0.1), pytest.approx(32.0, abs=0.1))
    assert rows["bias"] == (1, pytest.approx(49.9, abs=0.1), pytest.approx(16.0, abs=0.1))
    assert rows["leakage"] == (1, pytest.approx(25.0, abs=0.1), pytest.approx(4.0, abs=0.1))
    assert rows["rest"] == (1, pytest.approx(43.2, abs=0.1), pytest.approx(12.0, abs=0.1))


def test_group_order_does_not_matter(capsys):
    reordered = GROUPS[6:] + GROUPS[4:6] + GROUPS[2:4] + GROUPS[:2]
    _, first, _ = run(capsys, CASE, GROUPS)
    _, second, _ = run(capsys, CASE, reordered)
    assert table(first) == table(second)


def test_patterns_ignore_case(capsys):
    code, out, _ = run(capsys, CASE, ["--group", "input=*.XCSA.XM1.*"])
    assert code == 0
    assert table(out)["input"][0] == 1


def test_parts_of_a_device_are_not_devices():
    values = noise_shares.read_values(CASE)
    devices = noise_shares.device_noise(values)
    assert "rshot" in devices and "rshot_thermal" not in devices
    assert not any(name.endswith(".id") for name in devices)
    assert len(devices) == 6


def edited(tmp_path, old, new):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "noise_devices.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("total, passes", [("5.02e-04", True), ("4.98e-04", True),
                                           ("5.05e-04", False), ("4.95e-04", False)])
def test_devices_must_add_up_to_the_total(tmp_path, capsys, total, passes):
    path = edited(tmp_path, "onoise_total = 5.000000e-04", f"onoise_total = {total}")
    code, _, err = run(capsys, path, GROUPS)
    assert code == (0 if passes else 1)
    if not passes:
        assert "add up" in err


def test_counted_parts_break_the_sum(tmp_path, capsys):
    # renamed, the thermal part of Rshot would count as a device of its own
    path = edited(tmp_path, "onoise_total_rshot_thermal", "onoise_total_rshotthermal")
    code, _, err = run(capsys, path, GROUPS)
    assert code == 1 and "add up" in err


@pytest.mark.parametrize("old, new", [
    ("gain_mv = 2.500000e+01\n", ""),
    ("onoise_total = 5.000000e-04\n", ""),
    ("gain_mv = 2.500000e+01", "gain_mv = twenty"),
    ("gain_mv = 2.500000e+01", "gain_mv = -2.5e+01"),
    ("onoise_total_rshot = 1.000000e-04", "onoise_total_rshot = nan"),
    ("output_rms = 5.000000e-04", "output_rms 5.000000e-04"),
    ("output_rms = 5.000000e-04", "output_rms = 5.000000e-04 V"),
    ("output_rms = 5.000000e-04", "output_rms = 5.000000e-04\noutput_rms = 5.000000e-04"),
])
def test_garbled_file_fails(tmp_path, capsys, old, new):
    code, _, err = run(capsys, edited(tmp_path, old, new), GROUPS)
    assert code == 1 and err.startswith("noise_shares:")


def test_missing_file_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.txt", GROUPS)
    assert code == 1 and "no such file" in err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    code, _, _ = run(capsys, path, GROUPS)
    assert code == 1


@pytest.mark.parametrize("groups, message", [
    (["--group", "load=*.xcsa.xm3.*"], "matches no device"),
    (["--group", "input=*.xcsa.*", "--group", "first=*.xm1.*"], "matches the groups"),
    (["--group", "input=*.xcsa.xm1.*", "--group", "input=rshot"], "given twice"),
    (["--group", "rest=rshot"], "rest"),
    (["--group", "input"], "LABEL=PATTERN"),
])
def test_bad_groups_fail(capsys, groups, message):
    code, _, err = run(capsys, CASE, groups)
    assert code == 1 and message in err
