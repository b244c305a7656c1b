"""Tests of the CPU usage recorder and report."""
import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import cpu_usage  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")
SIGNOFF = "/work/main/build/signoff"


def stat_line(pid, comm, utime=0, stime=0, cutime=0, cstime=0, starttime=5000, ppid=900004):
    # Fill unused fields with values unlike any under test, so a shifted index shows
    fields = [str(900000 + number) for number in range(3, 53)]
    fields[0] = "S"
    for number, value in ((4, ppid), (14, utime), (15, stime), (16, cutime), (17, cstime),
                          (22, starttime)):
        fields[number - 3] = str(value)
    return f"{pid} ({comm}) " + " ".join(fields) + "\n"


def make_process(root, pid, comm="ngspice", cwd="/tmp", environ=None, **counts):
    folder = root / str(pid)
    folder.mkdir(exist_ok=True)
    (folder / "stat").write_text(stat_line(pid, comm, **counts))
    if os.path.lexists(folder / "cwd"):
        os.unlink(folder / "cwd")
    os.symlink(cwd, folder / "cwd")
    entries = [f"{name}={value}" for name, value in (environ or {}).items()] + ["PATH=/usr/bin"]
    (folder / "environ").write_bytes("\0".join(entries).encode() + b"\0")
    return folder


def write(path, text):
    path.write_text(text)
    return str(path)


HEADER = "pid\tstarttime\tstep\tlabel\tcomm\tcpu_seconds\n"


# stat parsing

def test_ticks_become_seconds(tmp_path):
    make_process(tmp_path, 41, utime=250, stime=50)
    assert cpu_usage.read_process(str(tmp_path), "41")["cpu"] == 300 / TICK


@pytest.mark.parametrize("utime, stime", [(250, 7), (7, 250)])
def test_utime_and_stime_fields(utime, stime):
    stat = cpu_usage.parse_stat(stat_line(12, "ngspice", utime, stime, cutime=31, cstime=4, starttime=777))
    assert (stat["utime"], stat["stime"], stat["cutime"], stat["cstime"]) == (utime, stime, 31, 4)
    assert stat["starttime"] == 777


def test_comm_with_spaces_and_parenthesis():
    stat = cpu_usage.parse_stat(stat_line(12, "my (odd) sim) x", 30, 20, starttime=99))
    assert stat["comm"] == "my (odd) sim) x"
    assert (stat["utime"], stat["stime"], stat["starttime"]) == (30, 20, 99)


@pytest.mark.parametrize("text", [
    "",
    "12 (ngspice) S 1 2 3\n",
    stat_line(12, "ngspice", utime=250).replace(" 250 ", " 2x0 "),
    stat_line(12, "ngspice").replace(")", ""),
])
def test_garbled_stat_fails(tmp_path, text):
    (tmp_path / "12").mkdir()
    (tmp_path / "12" / "stat").write_text(text)
    with pytest.raises(cpu_usage.StatError, match="12/stat"):
        cpu_usage.sample(str(tmp_path), {})


def test_garbled_stat_stops_recorder(tmp_path, monkeypatch):
    monkeypatch.setattr(cpu_usage.signal, "signal", lambda *_: None)
    (tmp_path / "12").mkdir()
    (tmp_path / "12" / "stat").write_text("12 (ngspice) S 1 2\n")
    with pytest.raises(SystemExit) as stop:
        cpu_usage.main(["record", str(tmp_path / "out.tsv"), "--until", str(os.getpid()),
                        "--proc-root", str(tmp_path)])
    assert stop.value.code != 0 and "unreadable" in str(stop.value.code)
    assert not (tmp_path / "out.tsv").exists()


# labels

@pytest.mark.parametrize("path, label", [
    (f"{SIGNOFF}/core/faults/reset_dummy_on_swm/run", "core fault reset_dummy_on_swm"),
    (f"{SIGNOFF}/core/spec/noise/tt", "core noise"),
    (f"{SIGNOFF}/core/drc", "core drc"),
    (f"{SIGNOFF}/mitpix.sim.count/spec/count/tt_qin_1.0", "mitpix.sim.count count"),
    ("build/signoff/core/cells/core", "core cells"),
    ("/work/main/benches", "other: make"),
])
def test_label_rule(path, label):
    assert cpu_usage.label_for(path, "make") == label


def test_signoff_dir_wins_over_cwd(tmp_path):
    make_process(tmp_path, 50, cwd=f"{SIGNOFF}/core/drc",
                 environ={"SIGNOFF_DIR": f"{SIGNOFF}/core/spec/noise/tt", "CI_STEP": "signoff"})
    make_process(tmp_path, 51, cwd=f"{SIGNOFF}/core/drc", comm="magic")
    records = {}
    cpu_usage.sample(str(tmp_path), records)
    assert sorted(records) == [(50, 5000), (51, 5000)]
    assert records[(50, 5000)]["label"] == "core noise" and records[(50, 5000)]["step"] == "signoff"
    assert records[(51, 5000)]["label"] == "core drc" and records[(51, 5000)]["step"] == "-"


# sampling

def sample_twice(tmp_path, pid, first, second):
    records = {}
    for counts in (first, second):
        make_process(tmp_path, pid, **counts)
        cpu_usage.sample(str(tmp_path), records)
    return records


def test_later_sample_wins(tmp_path):
    records = sample_twice(tmp_path, 60, dict(utime=100, stime=10), dict(utime=400, stime=30))
    assert list(records) == [(60, 5000)]
    assert records[(60, 5000)]["cpu"] == 430 / TICK


def test_reused_pid_gives_two_records(tmp_path):
    records = sample_twice(tmp_path, 70, dict(utime=100, starttime=1000), dict(utime=40, starttime=8000))
    assert {key: record["cpu"] for key, record in records.items()} == {(70, 1000): 100 / TICK, (70, 8000): 40 / TICK}


def test_only_descendants_are_kept(tmp_path):
    make_process(tmp_path, 100, comm="bash", utime=1, ppid=1)
    make_process(tmp_path, 101, comm="signoff", utime=2, ppid=100)
    make_process(tmp_path, 102, comm="ngspice", utime=3, ppid=101)
    make_process(tmp_path, 103, comm="other", utime=4, ppid=1)
    make_process(tmp_path, 104, comm="loop", utime=5, ppid=105)
    make_process(tmp_path, 105, comm="loop", utime=6, ppid=104)
    records = {}
    cpu_usage.sample(str(tmp_path), records, ancestor=100)
    assert sorted(pid for pid, _ in records) == [101, 102]


def test_vanished_process_is_skipped(tmp_path):
    make_process(tmp_path, 80, utime=10)
    (tmp_path / "81").mkdir()
    folder = make_process(tmp_path, 82, utime=10)
    os.unlink(folder / "cwd")
    (tmp_path / "self").mkdir()
    records = {}
    cpu_usage.sample(str(tmp_path), records)
    assert list(records) == [(80, 5000)]


def test_record_subprocess(tmp_path):
    gone = subprocess.Popen(["true"])
    gone.wait()
    make_process(tmp_path, 90, utime=600, stime=150, ppid=gone.pid,
                 environ={"CI_STEP": "check", "SIGNOFF_DIR": f"{SIGNOFF}/core/lvs"})
    make_process(tmp_path, 91, comm="python3 x", utime=30, ppid=90)
    make_process(tmp_path, 92, comm="init", utime=5000, ppid=1)
    assert not os.path.exists(f"/proc/{gone.pid}")
    out = tmp_path / "record.tsv"
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "cpu_usage.py"), "record", str(out),
                          "--until", str(gone.pid), "--proc-root", str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode == 0
    assert len(run.stderr.splitlines()) == 2 and "2 processes" in run.stderr
    assert out.read_text() == (HEADER + f"90\t5000\tcheck\tcore lvs\tngspice\t{750 / TICK}\n"
                               + f"91\t5000\t-\tother: python3 x\tpython3 x\t{30 / TICK}\n")


# report

def test_report_sums_and_order(tmp_path):
    path = write(tmp_path / "record.tsv", HEADER + "1\t9\tsignoff\tcore drc\tmagic\t60\n"
                 + "2\t9\tsignoff\tcore noise\tngspice\t90\n" + "3\t9\tsignoff\tcore drc\tmagic\t45.5\n"
                 + "4\t9\tcheck\tother: python3\tpython3\t30\n")
    table, unattributed = cpu_usage.summarize(cpu_usage.read_record(path), 300)
    assert table == [("signoff", "core drc", 105.5), ("signoff", "core noise", 90.0),
                     ("check", "other: python3", 30.0)]
    assert unattributed == pytest.approx(74.5)


@pytest.mark.parametrize("first, second", [(30, 120), (120, 30)])
def test_report_order_both_ways(first, second):
    table, unattributed = cpu_usage.summarize([("-", "a", first), ("-", "b", second)], 150)
    assert [row[2] for row in table] == [120, 30] and unattributed == 0


def test_report_text(tmp_path, capsys):
    path = write(tmp_path / "record.tsv", HEADER + "1\t9\tsignoff\tcore drc\tmagic\t60\n"
                 + "2\t9\tsignoff\tcore fault short\tngspice\t180\n")
    cpu_usage.main(["report", path, "--total-seconds", "600"])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[-1] for line in lines] == ["min", "3.00", "1.00", "6.00", "10.00"]
    assert "core fault short" in lines[1] and "not attributed" in lines[3] and "total" in lines[4]
    assert len({len(line) for line in lines[:4]}) == 1


def test_report_over_total_fails(tmp_path):
    path = write(tmp_path / "record.tsv", HEADER + "1\t9\t-\tcore drc\tmagic\t102\n")
    assert cpu_usage.summarize(cpu_usage.read_record(path), 101.5)[1] == 0
    with pytest.raises(SystemExit, match="more than the total"):
        cpu_usage.main(["report", path, "--total-seconds", "100"])


def test_total_from_pid(tmp_path):
    make_process(tmp_path, 95, utime=100, stime=20, cutime=3000, cstime=400)
    assert cpu_usage.total_from_pid(95, str(tmp_path)) == 3520 / TICK


@pytest.mark.parametrize("text, where", [
    (None, "record.tsv: cannot read"),
    ("pid\tstart\tstep\tlabel\tcomm\tcpu_seconds\n", "record.tsv:1: bad header"),
    ("", "record.tsv:1: bad header"),
    (HEADER + "1\t9\t-\tcore drc\tmagic\t60\n" + "2\t9\t-\tcore drc\t60\n", "record.tsv:3: 5 fields"),
    (HEADER + "1\t9\t-\tcore drc\tmagic\tsixty\n", "record.tsv:2: CPU time 'sixty'"),
    (HEADER + "1\t9\t-\tcore drc\tmagic\tnan\n", "record.tsv:2: CPU time 'nan'"),
])
def test_malformed_record_fails(tmp_path, text, where):
    path = tmp_path / "record.tsv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=where) as stop:
        cpu_usage.main(["report", str(path), "--total-seconds", "600"])
    assert stop.value.code != 0
