#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"

RATIOS = (6, 7, 8)
PHASES = range(8)
REF_HZ = 75e6
BOUND_CYCLES = 3000
HOLD_CYCLES = 256
REF_STOP_CYCLES = 40
RUN_TIMEOUT_S = 600

TEMP_RANGE_C = (-40.0, 125.0)
VDDA_RANGE_V = (1.425, 1.575)
S4_DRIFT_NS = 0.15      # ref-to-div drift from tt to ss on the pulser, qbuf and divider benches
S4_OFFSET = 0.49        # lock point this share of a ring period from the helper's rest
DIV_DELAY_S = 487e-12   # counter_model default, ring edge to div edge

# Scalar keys of the parameter file and the model parameter each one sets
SCALARS = {
    "ring_temp_per_c": "ring_temp_per_c",
    "ring_vreg_hz_per_v": "ring_vreg_hz_per_v",
    "kpd_v_per_rad": "kpd_v_per_rad",
    "gm_s": "gm_s",
    "sscp_linear_v": "sscp_linear_v",
    "preset_ratio": "preset_ratio",
    "helper_a": "helper_a",
    "pfd_reset_s": "pfd_reset_s",
    "loop_delay_s": None,
    "vdd": None,
    "vdda": "vdda_nom",
    "temp_c": "temp_nom",
}
FILTER = {"r_ohm": "r_ohm", "c1_f": "c1_f", "c2_f": "c2_f"}
LDO = {
    "vreg_v": "vreg_v",
    "settle_s": "ldo_settle_s",
    "band_step_mv": "band_step_mv",
    "recover_s": "ldo_recover_s",
    "vreg_temp_v_per_c": "vreg_temp_v_per_c",
    "vreg_vdda_v_per_v": "vreg_vdda_v_per_v",
}
POSITIVE = {"kpd_v_per_rad", "gm_s", "sscp_linear_v", "preset_ratio", "helper_a", "pfd_reset_s", "loop_delay_s",
            "vdd", "vdda", "r_ohm", "c1_f", "c2_f", "vreg_v", "settle_s", "recover_s"}

RESULT_RE = re.compile(r"^RESULT (.*)$", re.M)
KIND_RE = re.compile(r"^ASSERTIONS (\w+) = (\d+)$", re.M)


class ParamsError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# PARAMETER FILE

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} is not a finite number: {value!r}")
    if name.split(".")[-1] in POSITIVE and value <= 0:
        raise ParamsError(f"{name} must be positive: {value!r}")
    return float(value)


def _section(data, name):
    if name not in data:
        raise ParamsError(f"missing key {name}")
    if not isinstance(data[name], dict):
        raise ParamsError(f"{name} is not an object")
    return data[name]


def _ascending(values, name):
    if not isinstance(values, list) or len(values) < 2:
        raise ParamsError(f"{name} needs at least two values")
    numbers = [_number(v, f"{name}[{k}]") for k, v in enumerate(values)]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ParamsError(f"{name} is not strictly ascending")
    return numbers


def load_params(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ParamsError(f"{path} does not hold an object")

    params = {}
    if not isinstance(data.get("corner"), str):
        raise ParamsError("missing key corner (a string)")
    params["corner"] = data["corner"]

    for key in SCALARS:
        if key not in data:
            raise ParamsError(f"missing key {key}")
        params[key] = _number(data[key], key)

    for section, keys in (("filter", FILTER), ("ldo", LDO)):
        block = _section(data, section)
        for key in keys:
            if key not in block:
                raise ParamsError(f"missing key {section}.{key}")
            params[f"{section}.{key}"] = _number(block[key], f"{section}.{key}")

    if "dead_zone_s" not in data:
        raise ParamsError("missing key dead_zone_s")
    window = data["dead_zone_s"]
    if not isinstance(window, list) or len(window) != 2:
        raise ParamsError("dead_zone_s needs two values, ref leading and div leading")
    params["dead_zone_s"] = [_number(w, "dead_zone_s") for w in window]
    if min(params["dead_zone_s"]) <= 0:
        raise ParamsError("dead_zone_s must be positive")

    ring = _section(data, "ring")
    for key in ("bands", "vctrl_v", "freq_hz"):
        if key not in ring:
            raise ParamsError(f"missing key ring.{key}")
    bands = _ascending(ring["bands"], "ring.bands")
    if any(b != int(b) or not 0 <= b <= 31 for b in bands):
        raise ParamsError("ring.bands must be band codes 0 to 31")
    vctrl = _ascending(ring["vctrl_v"], "ring.vctrl_v")
    grid = ring["freq_hz"]
    if not isinstance(grid, list) or len(grid) != len(bands):
        raise ParamsError("ring.freq_hz needs one row for each band")
    rows = []
    for k, row in enumerate(grid):
        if not isinstance(row, list) or len(row) != len(vctrl):
            raise ParamsError(f"ring.freq_hz[{k}] needs one value for each vctrl")
        rows.append([_number(f, f"ring.freq_hz[{k}]") for f in row])
        if min(rows[-1]) <= 0:
            raise ParamsError(f"ring.freq_hz[{k}] must be positive")
    params["ring"] = {"bands": bands, "vctrl_v": vctrl, "freq_hz": rows}
    return params


def model_overrides(params):
    overrides = {model: params[key] for key, model in SCALARS.items() if model}
    overrides.update({model: params[f"filter.{key}"] for key, model in FILTER.items()})
    overrides.update({model: params[f"ldo.{key}"] for key, model in LDO.items()})
    overrides["ring_vreg_nom"] = params["ldo.vreg_v"]
    overrides["dead_zone_up_s"], overrides["dead_zone_dn_s"] = params["dead_zone_s"]
    return overrides


def include_text(params):
    ring = params["ring"]

    def pattern(values):
        return "'{" + ", ".join(f"{v:.9g}" for v in values) + "}"

    flat = [f for row in ring["freq_hz"] for f in row]
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in sorted(model_overrides(params).items()))
    return "\n".join([
        f"// Generated by model/coldstart.py from the {params['corner']} parameter file.",
        f"`define BQ_RING_BANDS {pattern(ring['bands'])}",
        f"`define BQ_RING_VCTRL {pattern(ring['vctrl_v'])}",
        f"`define BQ_RING_FREQ {pattern(flat)}",
        f"`define BQ_PARAMS {overrides}",
        "",
    ])


# SIMULATION

def compile_bench(params, workdir, rtl_dir):
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    rtl = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(p.name == "pll_ctrl.sv" for p in rtl):
        raise SimulationError(f"no pll_ctrl.sv in {rtl_dir}")
    include = workdir / "bauquad_params.svh"
    include.write_text(include_text(params))
    sources = [include] + sorted(MODEL_DIR.glob("*.sv")) + rtl
    binary = workdir / "coldstart.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_coldstart", "-o", str(binary)] + [str(p) for p in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (workdir / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def parse_result(text):
    found = RESULT_RE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"expected one RESULT line, found {len(found)}")
    result = {}
    for field in found[0].split():
        name, _, value = field.partition("=")
        if not value:
            raise SimulationError(f"unparsed field {field!r}")
        result[name] = float(value)
    for name in ("locked", "lock_time_us", "holds", "assertions", "checks", "vctrl_min_v", "vctrl_max_v",
                 "skew_min_ns", "skew_max_ns", "count_errors", "fire_pulses", "lock_drops", "fault_seen",
                 "fault_temp_c", "fault_vdda_v", "fault_skew_ns", "stop_move_mv", "lost_ref_seen", "relocked",
                 "relock_us"):
        if name not in result:
            raise SimulationError(f"RESULT line lacks {name}")
    result["kinds"] = {k: int(n) for k, n in KIND_RE.findall(text)}
    return result


def run(binary, workdir, label, **plusargs):
    command = ["vvp", "-n", str(binary)] + [f"+{k}={v}" for k, v in plusargs.items()]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{label} timed out") from error
    (workdir / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{label}: vvp exited with {done.returncode}")
    return parse_result(done.stdout)


def cold_start(params, binary, workdir):
    corner = dict(temp_start=params["temp_c"], temp_end=params["temp_c"], vdda_start=params["vdda"],
                  vdda_end=params["vdda"], bound_cycles=BOUND_CYCLES, hold_cycles=HOLD_CYCLES)
    results = {}
    for ratio in RATIOS:
        for phase in PHASES:
            results[ratio, phase] = run(binary, workdir, f"cold_n{ratio}_p{phase}", ratio=ratio, phase=phase,
                                        **corner)
    for ratio in RATIOS:
        results[ratio, "ref_stop"] = run(binary, workdir, f"ref_stop_n{ratio}", ratio=ratio, phase=0,
                                         ref_stop_cycles=REF_STOP_CYCLES, **corner)
    return results


def drift_cases(params, drift_us):
    temp_nom, vdda_nom = params["temp_c"], params["vdda"]
    period_450_ns = 1e9 / (6 * REF_HZ)
    late_ns = S4_OFFSET * period_450_ns - DIV_DELAY_S * 1e9
    early_ns = (1.0 - S4_OFFSET) * period_450_ns - DIV_DELAY_S * 1e9
    low_t, high_t = TEMP_RANGE_C
    low_v, high_v = VDDA_RANGE_V
    return {
        "temp_cold_to_hot": dict(temp_start=low_t, temp_end=high_t, vdda_start=vdda_nom, vdda_end=vdda_nom),
        "temp_hot_to_cold": dict(temp_start=high_t, temp_end=low_t, vdda_start=vdda_nom, vdda_end=vdda_nom),
        "vdda_low_to_high": dict(temp_start=temp_nom, temp_end=temp_nom, vdda_start=low_v, vdda_end=high_v),
        "vdda_high_to_low": dict(temp_start=temp_nom, temp_end=temp_nom, vdda_start=high_v, vdda_end=low_v),
        "s4_450_div_late": dict(ratio=6, temp_start=temp_nom, temp_end=temp_nom, vdda_start=vdda_nom,
                                vdda_end=vdda_nom, skew_start_ns=late_ns, skew_end_ns=late_ns + S4_DRIFT_NS),
        "s4_450_div_early": dict(ratio=6, temp_start=temp_nom, temp_end=temp_nom, vdda_start=vdda_nom,
                                 vdda_end=vdda_nom, skew_start_ns=early_ns, skew_end_ns=early_ns - S4_DRIFT_NS),
    }


def drift_runs(params, binary, workdir, drift_us):
    results = {}
    for name, case in drift_cases(params, drift_us).items():
        plusargs = dict(ratio=8, phase=0, drift=1, bound_cycles=BOUND_CYCLES, hold_cycles=HOLD_CYCLES,
                        drift_us=drift_us)
        plusargs.update(case)
        results[name] = run(binary, workdir, f"drift_{name}", **plusargs)
    return results


# REPORT

def report_cold(results):
    lines = []
    worst = {}
    for ratio in RATIOS:
        worst[ratio] = max(results[ratio, p]["lock_time_us"] for p in PHASES)
        lines.append(f"lock_time_us_n{ratio} = {worst[ratio]:.3f}")
    lines.append(f"lock_time_us = {max(worst.values()):.3f}")
    failed = [key for key, r in results.items() if r["locked"] != 1]
    stops = [results[key] for key in results if key[1] == "ref_stop"]
    if stops:
        lines.append(f"ref_stop_vctrl_move_mv = {max(abs(r['stop_move_mv']) for r in stops):.3f}")
        lines.append(f"ref_stop_lost_ref = {int(all(r['lost_ref_seen'] == 1 for r in stops))}")
        lines.append(f"ref_stop_relocks = {int(all(r['relocked'] == 1 for r in stops))}")
        lines.append(f"ref_stop_relock_us = {max(r['relock_us'] for r in stops):.3f}")
    lines.append(f"cold_start_failures = {len(failed)}")
    for ratio, phase in failed:
        lines.append(f"# no lock within {BOUND_CYCLES} reference cycles: N = {ratio}, phase {phase}")
    kinds = {}
    for r in results.values():
        for name, count in r["kinds"].items():
            kinds[name] = kinds.get(name, 0) + count
    for name in sorted(kinds):
        lines.append(f"model_assertions_{name} = {kinds[name]}")
    lines.append(f"model_assertion_checks = {sum(int(r['checks']) for r in results.values())}")
    lines.append(f"model_assertions = {sum(int(r['assertions']) for r in results.values())}")
    return lines


def report_drift(results):
    lines = []
    for name, r in results.items():
        excursion = r["vctrl_max_v"] - r["vctrl_min_v"] if r["locked"] == 1 else float("nan")
        lines.append(f"drift_holds_{name} = {int(r['holds'])}")
        lines.append(f"vctrl_excursion_v_{name} = {excursion:.4f}")
        if r["fault_seen"] == 1:
            lines.append(f"# {name}: first fault at {r['fault_temp_c']:.1f} C, vdda {r['fault_vdda_v']:.4f} V, "
                         f"added div delay {r['fault_skew_ns']:.3f} ns")
        lines.append(f"# {name}: locked {int(r['locked'])}, vctrl {r['vctrl_min_v']:.4f} to {r['vctrl_max_v']:.4f} V, "
                     f"count errors {int(r['count_errors'])}, fire {int(r['fire_pulses'])}, "
                     f"lock drops {int(r['lock_drops'])}, div after ref {r['skew_min_ns']:.3f} to {r['skew_max_ns']:.3f} ns, "
                     f"assertions {int(r['assertions'])}")
    lines.append(f"drift_holds = {int(all(r['holds'] == 1 for r in results.values()))}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold start and drift of pll_ctrl around the loop model")
    parser.add_argument("--params", required=True, help="parameter file from the model bench")
    parser.add_argument("--workdir", required=True, help="folder for the include, the build and the logs")
    parser.add_argument("--drift", action="store_true", help="run the drift cases after the cold start")
    parser.add_argument("--drift-us", type=float, default=300.0, help="time for one crossing of a range")
    parser.add_argument("--rtl", default=str(RTL_DIR), help="folder holding pll_ctrl.sv")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
    except ParamsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    workdir = Path(args.workdir)
    try:
        binary = compile_bench(params, workdir, args.rtl)
        for line in report_cold(cold_start(params, binary, workdir)):
            print(line, flush=True)
        if args.drift:
            for line in report_drift(drift_runs(params, binary, workdir, args.drift_us)):
                print(line, flush=True)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
