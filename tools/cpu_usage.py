"""CPU time by bench"""
import argparse
import math
import os
import re
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
HEADER = ("pid", "starttime", "step", "label", "comm", "cpu_seconds")
FAULT = re.compile(r"(?:^|/)build/signoff/([^/]+)/faults/([^/]+)")
BENCH = re.compile(r"(?:^|/)build/signoff/([^/]+)/spec/([^/]+)")
PART = re.compile(r"(?:^|/)build/signoff/([^/]+)/([^/]+)")
VANISHED = (FileNotFoundError, ProcessLookupError)


class UsageError(Exception):
    pass


class StatError(UsageError):
    pass


def parse_stat(text):
    # Split after the last ')' because comm may hold spaces and parentheses
    start, end = text.find("("), text.rfind(")")
    fields = text[end + 1:].split()
    if start < 0 or end < start or len(fields) < 20:
        raise StatError(f"unreadable stat line {text[:80]!r}")
    try:
        utime, stime, cutime, cstime, starttime = (int(fields[n - 3]) for n in (14, 15, 16, 17, 22))
    except ValueError:
        raise StatError(f"unreadable stat line {text[:80]!r}") from None
    try:
        parent = int(fields[1])
    except ValueError:
        raise StatError(f"unreadable stat line {text[:80]!r}") from None
    return {"comm": text[start + 1:end], "state": fields[0], "ppid": parent, "utime": utime,
            "stime": stime, "cutime": cutime, "cstime": cstime, "starttime": starttime}


def label_for(path, comm):
    match = FAULT.search(path)
    if match:
        return f"{match[1]} fault {match[2]}"
    match = BENCH.search(path) or PART.search(path)
    if match:
        return f"{match[1]} {match[2]}"
    return f"other: {comm}"


def clean(text):
    # Drop tabs and line breaks that would split a record line
    return re.sub(r"[\t\r\n]", " ", text)


def guarded(folder, read, fallback):
    # Treat a refused read as a vanished process when its folder has gone
    try:
        return read()
    except PermissionError:
        if os.path.isdir(folder):
            if fallback is None:
                raise
            return fallback
        raise FileNotFoundError(folder) from None


def read_bytes(path):
    with open(path, "rb") as handle:
        return handle.read()


def read_stat(path):
    text = read_bytes(path).decode(errors="replace")
    try:
        return parse_stat(text)
    except StatError as error:
        raise StatError(f"{path}: {error}") from None


def read_process(root, pid):
    folder = os.path.join(root, pid)
    try:
        stat = guarded(folder, lambda: read_stat(os.path.join(folder, "stat")), None)
        cwd = guarded(folder, lambda: os.readlink(os.path.join(folder, "cwd")), "")
        environ = guarded(folder, lambda: read_bytes(os.path.join(folder, "environ")), b"")
    except VANISHED:
        return None

    # Pick the sign-off variables out of the environment
    variables = {}
    for entry in environ.decode(errors="replace").split("\0"):
        name, _, value = entry.partition("=")
        if name in ("SIGNOFF_DIR", "CI_STEP"):
            variables[name] = value
    comm = clean(stat["comm"])
    return {"starttime": stat["starttime"], "ppid": stat["ppid"], "step": clean(variables.get("CI_STEP", "-")) or "-",
            "label": clean(label_for(variables.get("SIGNOFF_DIR") or cwd, comm)), "comm": comm,
            "cpu": (stat["utime"] + stat["stime"]) / TICK}


def sample(root, records, skip=None, ancestor=None):
    found = {}
    for name in os.listdir(root):
        if not name.isdigit() or name == skip:
            continue
        process = read_process(root, name)
        if process:
            found[int(name)] = process

    # Keep only the descendants of the watched process, when one is given
    for pid, process in found.items():
        if ancestor is None or descends(pid, ancestor, found):
            records[(pid, process["starttime"])] = process


def descends(pid, ancestor, found):
    seen = set()
    while pid in found and pid not in seen:
        seen.add(pid)
        pid = found[pid]["ppid"]
        if pid == ancestor:
            return True
    return False


def alive(pid):
    try:
        return read_stat(f"/proc/{pid}/stat")["state"] != "Z"
    except VANISHED:
        return False


def write_record(path, records):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\t".join(HEADER) + "\n")
        for (pid, starttime), process in sorted(records.items()):
            fields = (pid, starttime, process["step"], process["label"], process["comm"], process["cpu"])
            handle.write("\t".join(str(field) for field in fields) + "\n")


def record(args):
    stopped = []
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda *_: stopped.append(True))
    print(f"cpu_usage: sampling the descendants of pid {args.until} in {args.proc_root} "
          f"every {args.interval} s until it ends",
          file=sys.stderr)

    # Sample until the watched process ends or a stop signal arrives
    records = {}
    while True:
        sample(args.proc_root, records, str(os.getpid()), args.until)
        if stopped or not alive(args.until):
            break
        time.sleep(args.interval)
    write_record(args.outfile, records)
    print(f"cpu_usage: stopped, {len(records)} processes recorded in {args.outfile}", file=sys.stderr)


def read_record(path):
    try:
        handle = open(path, encoding="utf-8")
    except OSError as error:
        raise UsageError(f"{path}: cannot read record ({error.strerror})") from None
    rows = []
    with handle:
        if tuple(handle.readline().rstrip("\n").split("\t")) != HEADER:
            raise UsageError(f"{path}:1: bad header, expected {' '.join(HEADER)}")
        for number, line in enumerate(handle, 2):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != len(HEADER):
                raise UsageError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            try:
                cpu = float(fields[5])
            except ValueError:
                cpu = math.nan
            if not math.isfinite(cpu) or cpu < 0:
                raise UsageError(f"{path}:{number}: CPU time {fields[5]!r} is not a number")
            rows.append((fields[2], fields[3], cpu))
    return rows


def total_from_pid(pid, root="/proc"):
    path = os.path.join(root, str(pid), "stat")
    try:
        stat = read_stat(path)
    except OSError as error:
        raise UsageError(f"{path}: cannot read ({error.strerror})") from None
    return (stat["utime"] + stat["stime"] + stat["cutime"] + stat["cstime"]) / TICK


def summarize(rows, total):
    sums = {}
    for step, label, cpu in rows:
        sums[(step, label)] = sums.get((step, label), 0.0) + cpu
    recorded = sum(sums.values())
    if recorded > total * 1.01:
        raise UsageError(f"record holds {recorded:.1f} s of CPU, more than the total of {total:.1f} s")
    table = sorted((key + (cpu,) for key, cpu in sums.items()), key=lambda row: (-row[2], row[:2]))
    return table, max(total - recorded, 0.0)


def format_report(table, unattributed, total):
    lines = [("step", "label", "CPU min")]
    lines += [(step, label, f"{cpu / 60:.2f}") for step, label, cpu in table]
    lines += [("", "not attributed", f"{unattributed / 60:.2f}"), ("", "total", f"{total / 60:.2f}")]
    widths = [max(len(line[column]) for line in lines) for column in range(3)]
    return "\n".join(f"{step:<{widths[0]}}  {label:<{widths[1]}}  {minutes:>{widths[2]}}".rstrip()
                     for step, label, minutes in lines)


def report(args):
    print(f"cpu_usage: reading {args.record}", file=sys.stderr)
    rows = read_record(args.record)

    # Take the total from the command line or from a parent's own and reaped CPU
    if args.total_seconds is None:
        total = total_from_pid(args.total_from_pid, args.proc_root)
    else:
        total = args.total_seconds
    table, unattributed = summarize(rows, total)
    print(format_report(table, unattributed, total))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    recorder = commands.add_parser("record", help="sample /proc until a process ends")
    recorder.add_argument("outfile")
    recorder.add_argument("--until", type=int, required=True, metavar="PID")
    recorder.add_argument("--interval", type=float, default=0.1)
    recorder.add_argument("--proc-root", default="/proc")
    reporter = commands.add_parser("report", help="print CPU minutes by step and label")
    reporter.add_argument("record")
    totals = reporter.add_mutually_exclusive_group(required=True)
    totals.add_argument("--total-seconds", type=float, metavar="S")
    totals.add_argument("--total-from-pid", type=int, metavar="PID")
    reporter.add_argument("--proc-root", default="/proc")
    args = parser.parse_args(argv)
    try:
        (record if args.command == "record" else report)(args)
    except UsageError as error:
        sys.exit(f"cpu_usage: {error}")


if __name__ == "__main__":
    main()
