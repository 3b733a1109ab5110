import argparse
import csv
import ctypes
import os
import resource
import signal
import sys
import time
from pathlib import Path

PROC = Path("/proc")
PERIOD_S = 0.25
TICK_S = 1 / os.sysconf("SC_CLK_TCK")
OTHER = "other"
PR_SET_CHILD_SUBREAPER = 36


class MonitorError(Exception):
    pass


# PROC READING

def parse_stat(line):
    """(ppid, start ticks, CPU ticks) from one /proc/PID/stat line; CPU is utime plus stime."""
    head, bracket, rest = line.rpartition(")")
    fields = rest.split()
    if not bracket or "(" not in head or len(fields) < 20:
        raise MonitorError(f"garbled stat line {line[:80]!r}")
    try:
        ppid, utime, stime, start = (int(fields[index]) for index in (1, 11, 12, 19))
    except ValueError:
        raise MonitorError(f"garbled stat line {line[:80]!r}") from None
    if min(ppid, utime, stime, start) < 0:
        raise MonitorError(f"negative field in stat line {line[:80]!r}")
    return ppid, start, utime + stime


def read_stats(proc):
    stats = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            line = Path(entry.path, "stat").read_text()
        except (FileNotFoundError, ProcessLookupError):
            continue  # ended since the listing
        stats[int(entry.name)] = parse_stat(line)
    return stats


def tree_of(stats, top):
    children = {}
    for pid, (ppid, _start, _cpu) in stats.items():
        children.setdefault(ppid, []).append(pid)
    found, stack = [], list(children.get(top, []))
    while stack:
        pid = stack.pop()
        found.append(pid)
        stack += children.get(pid, [])
    return found


def describe(proc, pid):
    """Command line, working directory and SIGNOFF_DIR, or None where the process is gone."""
    base = proc / str(pid)
    try:
        command = (base / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
        cwd = os.readlink(base / "cwd")
        environ = (base / "environ").read_bytes().split(b"\0")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    run = next((item[12:].decode(errors="replace") for item in environ if item.startswith(b"SIGNOFF_DIR=")), "")
    return command, cwd, run


# GROUPS

def group_of(folder):
    """Run folder under build/signoff: configuration, spec, bench and corner (a fault adds faults and its
    name in front of them)."""
    parts = Path(folder).parts
    for index in range(len(parts) - 1):
        if parts[index:index + 2] == ("build", "signoff"):
            rest = parts[index + 2:]
            depth = 6 if len(rest) > 1 and rest[1] == "faults" else 4
            return "/".join(rest[:depth]) or OTHER
    return OTHER


class Monitor:
    def __init__(self, proc=PROC, top=None):
        self.proc = proc
        self.top = top or os.getpid()
        self.processes = {}

    def sample(self, now):
        stats = read_stats(self.proc)
        for pid in tree_of(stats, self.top):
            ppid, start, cpu = stats[pid]
            record = self.processes.setdefault((pid, start), dict(pid=pid, ppid=ppid, first=now, command="",
                                                                  cwd="", run=""))
            record.update(cpu=cpu * TICK_S, last=now)
            described = describe(self.proc, pid)
            if described:
                record["command"], record["cwd"], record["run"] = described

    def rows(self):
        rows = []
        for record in self.processes.values():
            folder = record["run"] or record["cwd"]
            rows.append(dict(record, folder=folder, group=group_of(folder) if folder else "unknown"))
        return sorted(rows, key=lambda row: row["first"])


# RUN

def run(pid, started, monitor):
    signal.signal(signal.SIGINT, signal.SIG_IGN)  # Ctrl-C reaches the command, and the tables still get written

    status, error = None, None
    while status is None:
        tick = time.monotonic()
        if error is None:
            try:
                monitor.sample(tick - started)
            except (MonitorError, OSError) as caught:
                error = caught
        # Orphans of the tree come to this process as subreaper and are reaped here.
        while True:
            try:
                child, code, _usage = os.wait4(-1, os.WNOHANG)
            except ChildProcessError:
                break
            if child == 0:
                break
            if child == pid:
                status = code
        if status is None:
            time.sleep(max(0.0, PERIOD_S - (time.monotonic() - tick)))
    wall = time.monotonic() - started
    if error:
        raise MonitorError(f"sampling stopped: {error}")
    code = os.waitstatus_to_exitcode(status)
    return (128 - code if code < 0 else code), wall


def report(monitor, output, wall, code):
    rows = monitor.rows()
    output.mkdir(parents=True, exist_ok=True)
    with open(output / "processes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "ppid", "group", "cpu_s", "first_seen_s", "last_seen_s", "cwd", "signoff_dir",
                         "command"])
        for row in rows:
            writer.writerow([row["pid"], row["ppid"], row["group"], f"{row['cpu']:.2f}", f"{row['first']:.2f}",
                             f"{row['last']:.2f}", row["cwd"], row["run"], row["command"]])

    groups = {}
    for row in rows:
        group = groups.setdefault(row["group"], dict(count=0, cpu=0.0, first=row["first"], last=row["last"]))
        group["count"] += 1
        group["cpu"] += row["cpu"]
        group["first"] = min(group["first"], row["first"])
        group["last"] = max(group["last"], row["last"])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    exact = children.ru_utime + children.ru_stime
    sampled = sum(row["cpu"] for row in rows)
    lines = [f"{'group':<48} {'processes':>9} {'cpu_s':>9} {'first_s':>8} {'last_s':>8} {'span_s':>8}"]
    for name, group in sorted(groups.items(), key=lambda item: -item[1]["cpu"]):
        lines.append(f"{name:<48} {group['count']:>9} {group['cpu']:>9.1f} {group['first']:>8.1f} "
                     f"{group['last']:>8.1f} {group['last'] - group['first']:>8.1f}")
    lines += ["",
              f"wall time of the command: {wall:.1f} s, exit code {code}",
              f"CPU time of the tree from its resource usage: {exact:.1f} s ({exact / 60:.2f} core-minutes)",
              f"CPU time summed over the samples: {sampled:.1f} s ({exact - sampled:.1f} s less)",
              f"CPU time of this monitor: {own.ru_utime + own.ru_stime:.1f} s",
              "",
              f"Every process of the tree was read from /proc every {PERIOD_S} s (utime plus stime). A process",
              f"lost at most the CPU time of its last {PERIOD_S} s before it ended, and one that began and",
              "ended between two samples is missing, so the sum of the samples is below the resource usage",
              "by their share. A group is the run folder under build/signoff (SIGNOFF_DIR where it is set,",
              "else the working directory), and its span runs from its first process seen to its last.",
              f"'{OTHER}' holds every process outside build/signoff."]
    text = "\n".join(lines) + "\n"
    (output / "summary.txt").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description="Runs a command and accounts the CPU time of its process "
                                                 "tree by signoff run folder.")
    parser.add_argument("--output", required=True, help="folder for processes.csv and summary.txt")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command and its arguments")
    options = parser.parse_args()
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command given")

    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        print("cpu_monitor: cannot become a subreaper, so orphans of the tree are not seen", file=sys.stderr)
    monitor = Monitor()
    started = time.monotonic()
    try:
        pid = os.posix_spawnp(command[0], command, os.environ)
    except OSError as error:
        print(f"cpu_monitor: cannot start {command[0]}: {error}", file=sys.stderr)
        return 127
    try:
        code, wall = run(pid, started, monitor)
    except MonitorError as error:
        print(f"cpu_monitor: {error}", file=sys.stderr)
        return 1
    print(report(monitor, Path(options.output), wall, code), end="")
    return code


if __name__ == "__main__":
    sys.exit(main())
