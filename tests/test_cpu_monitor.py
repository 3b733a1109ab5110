import csv
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_monitor.py"

specification = importlib.util.spec_from_file_location("cpu_monitor", TOOL)
cpu_monitor = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cpu_monitor)

# Burns CPU_S of CPU time in FOLDER, then idles past the next sample so that none of it is lost.
BURN = """
import os, sys, time
os.chdir(sys.argv[1])
start = time.process_time()
while time.process_time() - start < float(sys.argv[2]):
    pass
time.sleep(0.6)
"""
PARENT = """
import subprocess, sys
children = [subprocess.Popen([sys.executable, "-c", sys.argv[1], folder, cpu])
            for folder, cpu in zip(sys.argv[2::2], sys.argv[3::2])]
sys.exit(max(child.wait() for child in children))
"""


def monitor(tmp_path, *command):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    output = tmp_path / "out"
    result = subprocess.run([sys.executable, str(TOOL), "--output", str(output), "--", *command],
                            capture_output=True, text=True, timeout=60, env=environment)
    return result, output


def cpu_by_group(output):
    with open(output / "processes.csv", newline="") as handle:
        groups = {}
        for row in csv.DictReader(handle):
            groups[row["group"]] = groups.get(row["group"], 0.0) + float(row["cpu_s"])
    return groups


def run_folder(tmp_path, bench):
    folder = tmp_path / "build/signoff/cfg/spec" / bench / "tt"
    folder.mkdir(parents=True)
    return folder


# KNOWN CPU TIME

def test_known_cpu_time_lands_in_its_folder(tmp_path):
    folder = run_folder(tmp_path, "burn")
    result, output = monitor(tmp_path, sys.executable, "-c", BURN, str(folder), "1.0")
    assert result.returncode == 0, result.stderr
    assert cpu_by_group(output)["cfg/spec/burn/tt"] == pytest.approx(1.0, rel=0.2)
    summary = (output / "summary.txt").read_text()
    assert "cfg/spec/burn/tt" in summary and "resource usage" in summary and "0.25 s" in summary


@pytest.mark.parametrize("first", ["short", "long"])
def test_two_children_in_two_folders(tmp_path, first):
    short, long = run_folder(tmp_path, "short"), run_folder(tmp_path, "long")
    pairs = [str(short), "0.5", str(long), "1.0"]
    if first == "long":
        pairs = pairs[2:] + pairs[:2]
    result, output = monitor(tmp_path, sys.executable, "-c", PARENT, BURN, *pairs)
    assert result.returncode == 0, result.stderr
    groups = cpu_by_group(output)
    assert groups["cfg/spec/short/tt"] == pytest.approx(0.5, rel=0.2)
    assert groups["cfg/spec/long/tt"] == pytest.approx(1.0, rel=0.2)


def test_exit_code_is_the_commands(tmp_path):
    result, output = monitor(tmp_path, "bash", "-c", "exit 3")
    assert result.returncode == 3
    assert (output / "summary.txt").exists()


def test_missing_command_fails(tmp_path):
    result, output = monitor(tmp_path, str(tmp_path / "nonesuch"))
    assert result.returncode != 0
    assert "nonesuch" in result.stderr
    assert not output.exists()


# GROUPS

@pytest.mark.parametrize("folder, group", [
    ("/x/build/signoff/bauquad/spec/lock/tt", "bauquad/spec/lock/tt"),
    ("/x/build/signoff/bauquad/spec/model/ss/coldstart", "bauquad/spec/model/ss"),
    ("/x/build/signoff/bauquad/faults/fault_circuit_model/spec/model/ss/a", "bauquad/faults/fault_circuit_model/spec/model/ss"),
    ("/x/build/signoff/vco_ring", "vco_ring"),
    ("/x/build/extracted", "other"),
    ("/x", "other"),
])
def test_group_of(folder, group):
    assert cpu_monitor.group_of(folder) == group


# PROC LINES

def fake_process(proc, pid, stat, cwd, environ=b""):
    base = proc / str(pid)
    base.mkdir(parents=True)
    (base / "stat").write_text(stat)
    (base / "cmdline").write_bytes(b"ngspice\0-b\0deck.sp\0")
    (base / "environ").write_bytes(environ)
    os.symlink(cwd, base / "cwd")


def stat_line(pid, ppid, utime, stime):
    fields = ["S", ppid] + [0] * 9 + [utime, stime] + [0] * 6 + [4321] + [0] * 30
    return f"{pid} (ngspice (1)) " + " ".join(str(field) for field in fields) + "\n"


def test_stat_line_gives_utime_plus_stime(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 50, stat_line(50, 40, 300, 100), "/x/build/signoff/bauquad/spec/vco/ff",
                 b"HOME=/x\0SIGNOFF_DIR=/x/build/signoff/bauquad/spec/vco/tt\0")
    fake_process(proc, 60, stat_line(60, 1, 900, 900), "/x")
    sampler = cpu_monitor.Monitor(proc=proc, top=40)
    sampler.sample(0.0)
    rows = sampler.rows()
    assert len(rows) == 1
    assert rows[0]["cpu"] == pytest.approx(400 * cpu_monitor.TICK_S, rel=1e-12)
    assert rows[0]["group"] == "bauquad/spec/vco/tt"
    assert rows[0]["command"] == "ngspice -b deck.sp"


@pytest.mark.parametrize("line", [
    "", "garbage", "50 (ngspice) S 40", stat_line(50, 40, 300, 100).replace(" 300 ", " x "),
    stat_line(50, 40, 300, 100).replace(" 300 ", " -300 "), stat_line(50, 40, 300, 100).replace(")", "]"),
])
def test_garbled_stat_line_fails(tmp_path, line):
    with pytest.raises(cpu_monitor.MonitorError):
        cpu_monitor.parse_stat(line)
    proc = tmp_path / "proc"
    fake_process(proc, 50, line, "/x")
    with pytest.raises(cpu_monitor.MonitorError):
        cpu_monitor.Monitor(proc=proc, top=40).sample(0.0)
