#!/usr/bin/env python3
import argparse
import importlib.util
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"
FLOW_MINUTES = 25
STA_SECONDS = 120
GATES_SECONDS = 600
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT READERS
def read_worst_slacks(text):
    """Setup and hold slack in ns from one OpenSTA session of one corner."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def worst_of(corners):
    """The worst setup and the worst hold slack over {corner: (setup, hold)}."""
    if set(corners) != set(CORNER_LIBS):
        raise FlowError("corners timed: " + ", ".join(sorted(corners)) + "; both slow and fast are needed")
    setup = min(values[0] for values in corners.values())
    hold = min(values[1] for values in corners.values())
    return setup, hold


def read_route_violations(text):
    """Violations left by the last iteration of the detailed router, from its log."""
    if "DRT-0198" not in text:
        raise FlowError("detailed routing did not complete (no DRT-0198 in its log)")
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowError("no violation count (DRT-0199) in the route log")
    return int(found[-1])


def read_core_area(text):
    """Core area in um2 from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from error
    area = metrics.get("finish__design__core__area") if isinstance(metrics, dict) else None
    if not isinstance(area, (int, float)) or isinstance(area, bool) or area <= 0:
        raise FlowError(f"no usable finish__design__core__area in the final metrics: {area!r}")
    return float(area)


# RUNNERS
def run_bounded(command, log, seconds, cwd, env=None):
    """Runs a command in its own process group, which is killed whole if it outlasts its bound."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} did not finish within {seconds} s (log {log})")
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed with exit code {code} (log {log})")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work, flow_home, minutes):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # The flow runs from the bench's folder, so that nothing is written under FLOW_HOME.
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=2", "finish"]
    run_bounded(command, work / "flow.log", minutes * 60, cwd=work)


def time_corner(work, flow_home, corner, results):
    env = dict(os.environ,
               PLL_CTRL_CORNER=corner,
               PLL_CTRL_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
               PLL_CTRL_NETLIST=str(results / "6_final.v"),
               PLL_CTRL_SPEF=str(results / "6_final.spef"),
               PLL_CTRL_SDC=str(FLOW / "constraint.sdc"))
    for name in ("PLL_CTRL_LIB", "PLL_CTRL_NETLIST", "PLL_CTRL_SPEF"):
        read_file(Path(env[name]))
    log = work / f"sta_{corner}.log"
    run_bounded(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, STA_SECONDS,
                cwd=work, env=env)
    return read_worst_slacks(read_file(log))


def run_gates(work, netlist):
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "run.py")
    logic_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic_bench)

    log = work / "gates.log"
    run_bounded([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), "--gates", str(netlist),
                 "--workdir", str(work / "gates")], log, GATES_SECONDS, cwd=ROOT)
    try:
        return logic_bench.read_figures(read_file(log).splitlines())
    except ValueError as error:
        raise FlowError(f"gate-level bench: {error}") from error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--minutes", type=int, default=FLOW_MINUTES, help="bound on the flow's run")
    parser.add_argument("--no-gates", action="store_true", help="leave out the logic bench on the routed netlist")
    args = parser.parse_args()

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at {flow_home}")
        for tool in ("make", "yosys", "openroad", "sta", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        work = Path(args.workdir).resolve()
        work.mkdir(parents=True, exist_ok=True)

        # Flow
        run_flow(work, flow_home, args.minutes)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = read_route_violations(read_file(logs / "5_2_route.log"))
        area = read_core_area(read_file(logs / "6_report.json"))

        # Timing, one corner a session
        corners = {corner: time_corner(work, flow_home, corner, results) for corner in CORNER_LIBS}
        setup, hold = worst_of(corners)

        # Gate-level bench
        gates = None if args.no_gates else run_gates(work, results / "6_final.v")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2 = {area:.1f}")
    if gates is not None:
        print(f"gate_failures = {gates['failures']}")
        print(f"gate_unknown_outputs = {gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
