import argparse
import concurrent.futures
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import blocks, loop, loopmodel, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = (10e3, 100e3, 500e3, 1e6, 2e6, 5e6, 10e6)
TRANSIENT_FROM = 500e3         # 200 kHz took over 30 minutes a corner
PERIODS = 2
STEPS_PER_CYCLE = 50
STATIC_WINDOW = 300e-9
RATIO = 8
ENDS = ("low", "high")
WORKERS = 3
LIMIT_PS = 25.0
STRETCH_PS = 12.0
MODEL_SECONDS = 3600
DOC = ROOT / "doc/supply_sweep.md"
PLOT = ROOT / "doc/plots/supply_sweep.png"


class SweepError(RuntimeError):
    pass


# INPUTS FROM THE MODEL BENCH

def _number(value, name):
    if isinstance(value, bool):
        raise SweepError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SweepError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise SweepError(f"{name} is not finite")
    return number


def _load(path):
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise SweepError(f"{path} does not hold an object")
    return data


def read_inputs(folder):
    """The loop's parameters and the 600 MHz point that the model bench wrote into folder."""
    folder = Path(folder)
    params = _load(folder / "model_params.json")
    point = _load(folder / "model_point.json")
    try:
        band = point["band"]
        kvco = {end: _number(point["kvco"][f"n{RATIO}_{end}"]["kvco"], f"kvco n{RATIO}_{end}")
                for end in ENDS}
        settled = point["settled"]
        checked = dict(vctrl=_number(point["vctrl"], "vctrl"),
                       ring_a=_number(point["ring_ma"], "ring_ma") * 1e-3,
                       ring_hz=_number(point["ripple_ring_hz"], "ripple_ring_hz"),
                       model_deviation_hz=_number(point["ripple_deviation_hz"], "ripple_deviation_hz"))
    except (KeyError, TypeError) as missing:
        raise SweepError(f"{folder / 'model_point.json'} lacks {missing}") from None
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31:
        raise SweepError(f"band is not a code from 0 to 31: {band!r}")
    if not isinstance(settled, dict) or "vreg" not in settled:
        raise SweepError("the settled state holds no vreg")
    state = {node: _number(value, f"settled {node}") for node, value in settled.items()}
    if not checked["ring_a"] > 0 or not checked["ring_hz"] > 0:
        raise SweepError("the ring's current and frequency must be positive")
    try:
        loops = {end: loopmodel.Loop(params, RATIO, kvco[end]) for end in ENDS}
    except loopmodel.ModelError as error:
        raise SweepError(f"{folder / 'model_params.json'}: {error}") from None
    vdda = _number(params.get("vdda"), "vdda")
    return dict(checked, band=band, kvco=kvco, state=state, loops=loops, vdda=vdda)


# DEVIATION AND JITTER

def static_deviation(low_hz, high_hz):
    """Peak deviation (positive when the ring speeds up with vdda) from the ring's frequencies at
    vdda minus and plus half the ripple's peak-to-peak."""
    return 0.5 * (high_hz - low_hz)


def sine_amplitude(time_axis, values, frequency, start):
    """Amplitude of a sine at frequency fitted with a mean and a straight line from start on."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = time_axis >= start
    if time_axis.shape != values.shape or (time_axis[-1] - start) * frequency < 1.0:
        raise SweepError("the record holds less than one period of the ripple")
    if np.count_nonzero(keep) < 8 or not np.all(np.isfinite(values[keep])):
        raise SweepError("too few finite samples to fit the ripple")
    phase = 2 * np.pi * frequency * time_axis[keep]
    middle = time_axis[keep] - time_axis[keep].mean()
    basis = np.column_stack([np.ones_like(phase), middle, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values[keep], rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def worst_end(values):
    """The window end with the larger value, and that value."""
    if set(values) != set(ENDS):
        raise SweepError(f"values for {sorted(values)}, not for both window ends")
    end = max(ENDS, key=lambda name: values[name])
    return end, values[end]


def jitter_pp_s(deviation_hz, ripple_hz, ring_hz, loops):
    """Peak-to-peak jitter after the loop's error transfer at each window end, and the worst."""
    each = {end: loopmodel.supply_jitter_pp_s(deviation_hz, ripple_hz, ring_hz,
                                             float(abs(loops[end].error_transfer(ripple_hz))))
            for end in ENDS}
    return each, worst_end(each)


# RUNS

def point_bench(bench, name):
    folder = bench.workdir / name
    if folder.exists():
        shutil.rmtree(folder)
    return spice.Bench(bench.header, bench.netlist, folder, bench.corner, bench.vdd, bench.vdda,
                       bench.temp)


def cycle_step(inputs):
    return 1.0 / (STEPS_PER_CYCLE * inputs["ring_hz"])


def transient_point(bench, inputs, ripple_hz, log):
    runner = point_bench(bench, f"ripple_{ripple_hz:g}")
    deviation, ring_hz = blocks.ripple_deviation(runner, inputs["band"], inputs["vctrl"],
                                                 inputs["state"], log=log, ripple_hz=ripple_hz,
                                                 periods=PERIODS, step=cycle_step(inputs))
    stop = float(f"{blocks.RIPPLE_SETTLE + PERIODS / ripple_hz:.12g}")
    waves = spice.read_waves(runner.workdir / "ripple/waves.txt",
                             blocks.RING_SIGNALS + ["v(vreg)", "v(vctrl)"], stop)
    vreg = sine_amplitude(waves["time"], waves["v(vreg)"], ripple_hz, blocks.RIPPLE_SETTLE)
    return dict(deviation_hz=deviation, ring_hz=ring_hz, vreg_peak_v=vreg)


def static_frequency(bench, inputs, vdda, log):
    """The ring's frequency on the regulator-and-ring deck at a steady vdda. The regulator's
    operating point is found again at that vdda with the ring's mean current as its load."""
    runner = point_bench(bench, f"static_v{vdda:.4f}")
    steady = "Vsupplya vdda 0 {vdda}"
    probe = loop.Run(band=inputs["band"], vctrl=inputs["vctrl"], first_edge=1.0, stop=60e-9)
    body = loop.deck_body(probe, runner)
    if steady not in body:
        raise SweepError("the deck has no vdda source to move")
    includes = loop.top_netlist(runner.workdir, ring_current=inputs["ring_a"])
    supply = runner.operating_point("supply", body.replace(steady, f"Vsupplya vdda 0 {vdda:.6f}"),
                                    includes)
    if "vreg" not in supply:
        raise SweepError("the regulator's operating point holds no vreg")

    # The filter returns to vreg, so vctrl moves with it when the ripple is slow.
    shift = supply["vreg"] - inputs["state"]["vreg"]
    state = dict(inputs["state"])
    state.update({node: value for node, value in supply.items()
                  if node.startswith(("xbq.xldo.", "xbq.xbias.")) or node == "xbq.ib_ldo"})
    state["vreg"] = supply["vreg"]
    stop = blocks.RIPPLE_SETTLE + STATIC_WINDOW
    run = loop.Run(band=inputs["band"], vctrl=inputs["vctrl"] + shift, first_edge=1.0, stop=stop,
                   state=state)
    step = cycle_step(inputs)
    body = loop.deck_body(run, runner).replace(steady, f"Vsupplya vdda 0 {vdda:.6f}")
    body += f"\n.option tmax={step:.3e}"
    waves = runner.tran("ring", body, step, stop, blocks.RING_SIGNALS + ["v(vreg)"],
                        includes=loop.top_netlist(runner.workdir, reduced=True))
    frequency = loop.free_frequency(waves, blocks.RIPPLE_SETTLE, stop)
    vreg = measure.mean(waves["time"], waves["v(vreg)"], blocks.RIPPLE_SETTLE, stop)
    log(f"static: vdda {vdda:.4f} V, regulator at {supply['vreg']:.5f} V, ring "
        f"{frequency / 1e6:.4f} MHz, mean vreg {vreg:.5f} V")
    return dict(frequency_hz=frequency, vreg_op_v=supply["vreg"], vreg_mean_v=vreg)


def static_point(bench, inputs, log):
    half = blocks.RIPPLE_PP / 2
    low, high = (static_frequency(bench, inputs, inputs["vdda"] + sign * half, log)
                 for sign in (-1, 1))
    deviation = static_deviation(low["frequency_hz"], high["frequency_hz"])
    return dict(deviation_hz=abs(deviation), signed_hz=deviation,
                ring_hz=0.5 * (low["frequency_hz"] + high["frequency_hz"]),
                vreg_peak_v=0.5 * abs(high["vreg_op_v"] - low["vreg_op_v"]),
                vreg_v_per_v=(high["vreg_op_v"] - low["vreg_op_v"]) / (2 * half),
                low=low, high=high)


# MODEL BENCH FALLBACK

def extracted_cells(root=ROOT):
    """build/cells_extracted: ip/ with the drawn ring's joined extraction in place of vco_ring."""
    folder = root / "build/cells_extracted"
    joined = root / "build/extracted/vco_ring_joined.spice"
    if not joined.exists():
        raise SweepError(f"{joined} is missing (make extract)")
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted((root / "ip").glob("*.spice")):
        shutil.copy(path, folder / path.name)
    shutil.copy(joined, folder / "vco_ring.spice")
    return folder


def run_model(corner, model_dir, log):
    cells = extracted_cells()
    command = [sys.executable, "benches/model.py", "--corner", corner, "--measure-only",
               "--workdir", str(model_dir), "--cells", str(cells.relative_to(ROOT))]
    log(f"model bench: {' '.join(command)}")
    logfile = Path(model_dir) / f"model_{corner}.log"
    logfile.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(logfile, "w") as handle:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise SweepError(f"the model bench at {corner} ran past {MODEL_SECONDS} s") from None
    if done.returncode != 0:
        raise SweepError(f"the model bench at {corner} exited {done.returncode}, see {logfile}")


# TABLE AND PLOT

def fmt(value, scale, digits):
    return "failed" if value is None else f"{value * scale:.{digits}f}"


def table_rows(results, corners):
    """Markdown rows: ripple frequency, method, then deviation (kHz) and jitter (ps pp) per corner."""
    head = ["Ripple (Hz)", "Method"]
    for corner in corners:
        head += [f"{corner} deviation (kHz)", f"{corner} jitter (ps pp)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for ripple_hz in FREQUENCIES:
        cells = [f"{ripple_hz:g}", "transient" if ripple_hz >= TRANSIENT_FROM else "quasi-static"]
        for corner in corners:
            point = results.get(corner, {}).get(ripple_hz)
            if point is None:
                cells += ["failed", "failed"]
            else:
                cells += [fmt(point["deviation_hz"], 1e-3, 2), fmt(point["jitter_s"], 1e12, 3)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown commit"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def rejection_db(vreg_peak_v):
    return None if vreg_peak_v is None else 20 * math.log10(max(vreg_peak_v, 1e-12) / (blocks.RIPPLE_PP / 2))


def rejection_rows(results, corners):
    """Markdown rows: ripple frequency, then vreg's peak ripple (uV) and the rejection (dB) per corner."""
    head = ["Ripple (Hz)"]
    for corner in corners:
        head += [f"{corner} vreg (uV peak)", f"{corner} rejection (dB)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for ripple_hz in FREQUENCIES:
        cells = [f"{ripple_hz:g}"]
        for corner in corners:
            point = results.get(corner, {}).get(ripple_hz)
            vreg = None if point is None else point["vreg_peak_v"]
            cells += [fmt(vreg, 1e6, 1), fmt(rejection_db(vreg), 1, 1)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def agreement(checks, corners):
    ratios = [check["static_hz"] / check["transient_hz"] for check in
              (checks.get(corner) for corner in corners)
              if check and check["static_hz"] is not None and check["transient_hz"]]
    if len(ratios) != len(corners):
        return "The comparison could not be made at every corner, because a run failed."
    low, high = min(ratios), max(ratios)
    if 0.8 <= low and high <= 1.25:
        return (f"The two agree within {100 * max(1 - low, high - 1):.0f}% at every corner, so the "
                "quasi-static rows stand.")
    return (f"The two do not agree: the quasi-static deviation is {low:.3g} to {high:.3g} times the "
            "transient's. The rejection table shows why. The regulator's rejection at "
            f"{TRANSIENT_FROM / 1e3:g} kHz is already well short of its value at DC, so the ripple "
            "there is not slow against the regulator's loop, and the quasi-static rows can only "
            "stand for frequencies where the rejection is still at its DC value. Nothing below "
            f"{TRANSIENT_FROM / 1e3:g} kHz was run as a transient to show where that is.")


def write_doc(path, results, checks, corners, run):
    lowest = f"{TRANSIENT_FROM / 1e3:g} kHz"
    lines = [
        "# Supply sweep",
        "",
        "Generated by benches/sweep_supply.py (`make sweep-supply`). Edit the script, not this file.",
        "",
        f"We put a sine of {blocks.RIPPLE_PP * 1e3:g} mV peak-to-peak on vdda at each ripple frequency, "
        "with the IP's regulator, bias, filter, ring, buffers and samplers on transistors and the "
        "pumps and dividers left out. The ring is the drawn ring's extraction with its fingers joined, "
        "and every other block is its schematic. Each row gives the ring's peak frequency deviation "
        "at the model bench's 600 MHz point and the peak-to-peak jitter that is left after the "
        f"loop's error transfer |E| at N = {RATIO}. |E| comes from the linear loop (model) on the "
        "parameters that the model bench measured at the same corner, and the jitter is the worse "
        "of the two window ends' Kvco.",
        "",
        "The 5 MHz row is the ripple of the supply_jitter row, which is judged in the model bench. "
        "This sweep holds no limit of its own. Its plot marks the 25 ps limit and the 12 ps stretch "
        "line.",
        "",
        *table_rows(results, corners),
        "",
        "![supply-induced jitter against ripple frequency](plots/supply_sweep.png)",
        "",
        "## Method",
        "",
        f"Rows at {lowest} and above are transients. The sine runs for {PERIODS} periods after a "
        f"{blocks.RIPPLE_SETTLE * 1e9:g} ns settle from the model bench's settled state, at "
        f"{STEPS_PER_CYCLE} time steps a ring cycle (trap), and a sine at the ripple frequency plus "
        "a straight line is fitted to the cycle-by-cycle frequency over the periods.",
        "",
        "Rows below that are quasi-static, because two periods at 100 kHz would take 20 us of a "
        "600 MHz ring. The ring runs on the same deck at a steady vdda "
        f"{blocks.RIPPLE_PP / 2 * 1e3:g} mV below and above its level. The regulator's operating "
        "point is found again at each level with the ring's mean current as its load, and vctrl is "
        "moved with vreg because the filter returns to vreg. The ring's frequency is read over "
        f"{STATIC_WINDOW * 1e9:g} ns after the same settle, and half the difference is the peak "
        "deviation at every quasi-static frequency. Only |E| and the ripple period change between "
        "those rows.",
        "",
        "The regulator's rejection below is vreg's peak ripple over the 10 mV peak on vdda, from a "
        "sine fitted to vreg over the same periods (transient rows) or from the two operating "
        "points (quasi-static rows).",
        "",
        *rejection_rows(results, corners),
        "",
        "## Check of the quasi-static method",
        "",
        f"The quasi-static deviation is compared with the transient at {lowest}, the lowest transient "
        "frequency. Only the peak deviation is compared, as the transient's fit gives no sign.",
        "",
        f"| Corner | Quasi-static (kHz) | Transient at {lowest} (kHz) | Ratio | Ring against vdda, "
        "quasi-static (MHz/V) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        check = checks.get(corner) or {}
        static, transient = check.get("static_hz"), check.get("transient_hz")
        ratio = None if static is None or not transient else static / transient
        lines.append(f"| {corner} | {fmt(static, 1e-3, 2)} | {fmt(transient, 1e-3, 2)} | "
                     f"{fmt(ratio, 1, 3)} | {fmt(check.get('signed_hz_per_v'), 1e-6, 3)} |")
    lines += [
        "",
        agreement(checks, corners),
        "",
        "The model bench's own 5 MHz deviation, run at its 40 ps time step, is beside this sweep's "
        f"at {STEPS_PER_CYCLE} steps a cycle:",
        "",
        "| Corner | Model bench (kHz) | This sweep (kHz) |",
        "|---|---|---|",
    ]
    for corner in corners:
        check = checks.get(corner) or {}
        lines.append(f"| {corner} | {fmt(check.get('model_hz'), 1e-3, 2)} | "
                     f"{fmt(check.get('sweep_5mhz_hz'), 1e-3, 2)} |")
    lines += [
        "",
        "## Run",
        "",
        f"`{run['command']}` at commit {run['commit']}, {run['seconds'] / 60:.1f} minutes wall-clock "
        f"with {WORKERS} ngspice runs at once. The loop parameters and the 600 MHz point come from "
        f"the model bench's measurements in {run['model_dir']}/<corner>. Deviations and rejection "
        "are from the regulator-and-ring deck (extracted ring, the other blocks schematic), and the "
        "jitter passes them through the model's |E|.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def write_plot(path, results, corners):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for corner in corners:
        points = results.get(corner, {})
        jitter = [points[f]["jitter_s"] * 1e12 if points.get(f) else np.nan for f in FREQUENCIES]
        axes.plot(FREQUENCIES, jitter, marker="o", label=corner)
    axes.axhline(LIMIT_PS, color="red", linestyle="--", label=f"limit {LIMIT_PS:g} ps")
    axes.axhline(STRETCH_PS, color="orange", linestyle=":", label=f"stretch {STRETCH_PS:g} ps")
    axes.axvspan(FREQUENCIES[0] / 1.5, TRANSIENT_FROM / 1.3, color="0.92", zorder=0)
    axes.text(FREQUENCIES[0], 0.95, "quasi-static", fontsize=8, va="top",
              transform=axes.get_xaxis_transform())
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("ripple frequency on vdda (Hz), 20 mV peak-to-peak")
    axes.set_ylabel("supply-induced jitter (ps pp)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# CORNERS

def corner_tasks(corner, options, log):
    """Inputs of one corner and the runs that it needs, each a callable returning a result."""
    folder = Path(options.model_dir) / corner
    if not ((folder / "model_params.json").exists() and (folder / "model_point.json").exists()):
        run_model(corner, options.model_dir, log)
    inputs = read_inputs(folder)
    bench = spice.Bench.hand(corner, Path(options.workdir) / corner, cells_from=extracted_cells())
    tasks = {"static": lambda: static_point(bench, inputs, log)}
    for ripple_hz in FREQUENCIES:
        if ripple_hz >= TRANSIENT_FROM:
            tasks[ripple_hz] = (lambda ripple_hz=ripple_hz:
                                transient_point(bench, inputs, ripple_hz, log))
    return inputs, tasks


def sweep(corners, options):
    logs = {corner: (lambda text, corner=corner: print(f"# {corner}: {text}", flush=True))
            for corner in corners}
    inputs, tasks, failed = {}, [], {}
    for corner in corners:
        try:
            inputs[corner], named = corner_tasks(corner, options, logs[corner])
        except (SweepError, spice.SimulationError) as error:
            print(f"# {corner}: no inputs: {error}", file=sys.stderr)
            failed[corner] = str(error)
            continue
        tasks += [(corner, name, call) for name, call in named.items()]

    # The quasi-static runs go first, then the transients longest first.
    tasks.sort(key=lambda task: -math.inf if task[1] == "static" else -PERIODS / task[1])
    outcome = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(call): (corner, name) for corner, name, call in tasks}
        for future in concurrent.futures.as_completed(futures):
            corner, name = futures[future]
            try:
                outcome[corner, name] = future.result()
            except (SweepError, spice.SimulationError, measure.MeasureError,
                    loopmodel.ModelError) as error:
                print(f"# {corner}: {name} failed: {error}", file=sys.stderr)
                outcome[corner, name] = None

    results, checks = {}, {}
    for corner in corners:
        if corner not in inputs:
            continue
        given = inputs[corner]
        results[corner] = {}
        static = outcome.get((corner, "static"))
        for ripple_hz in FREQUENCIES:
            measured = outcome.get((corner, ripple_hz if ripple_hz >= TRANSIENT_FROM else "static"))
            if measured is None:
                results[corner][ripple_hz] = None
                continue
            each, (end, worst) = jitter_pp_s(measured["deviation_hz"], ripple_hz,
                                             measured["ring_hz"], given["loops"])
            results[corner][ripple_hz] = dict(deviation_hz=measured["deviation_hz"],
                                              ring_hz=measured["ring_hz"], jitter_s=worst,
                                              worst_end=end, jitter_each_s=each,
                                              vreg_peak_v=measured["vreg_peak_v"])
        lowest = outcome.get((corner, TRANSIENT_FROM))
        at_five = outcome.get((corner, blocks.RIPPLE_HZ))
        checks[corner] = dict(
            static_hz=static["deviation_hz"] if static else None,
            transient_hz=lowest["deviation_hz"] if lowest else None,
            signed_hz_per_v=static["signed_hz"] / (blocks.RIPPLE_PP / 2) if static else None,
            vreg_v_per_v=static["vreg_v_per_v"] if static else None,
            model_hz=given["model_deviation_hz"],
            sweep_5mhz_hz=at_five["deviation_hz"] if at_five else None)
        record = dict(results={f"{f:g}": value for f, value in results[corner].items()},
                      check=checks[corner], static=static)
        (Path(options.workdir) / corner / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")
    return results, checks, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--model-dir", default="build/model")
    parser.add_argument("--workdir", default="build/sweep")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--plot", default=str(PLOT))
    options = parser.parse_args()
    corners = [corner.strip() for corner in options.corner.split(",") if corner.strip()]
    if not corners:
        parser.error("no corner given")
    started = time.time()

    results, checks, failed = sweep(corners, options)
    for corner in corners:
        for ripple_hz in FREQUENCIES:
            point = results.get(corner, {}).get(ripple_hz)
            if point is None:
                print(f"{corner}_jitter_pp_ps_{ripple_hz:g} = failed")
                continue
            print(f"{corner}_deviation_khz_{ripple_hz:g} = {point['deviation_hz'] / 1e3:.3f}")
            print(f"{corner}_jitter_pp_ps_{ripple_hz:g} = {point['jitter_s'] * 1e12:.4f}")

    seconds = time.time() - started
    command = "python3 benches/sweep_supply.py " + " ".join(sys.argv[1:])
    run = dict(command=command.strip(), commit=commit(), seconds=seconds,
               model_dir=options.model_dir)
    Path(options.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(options.plot).parent.mkdir(parents=True, exist_ok=True)
    write_doc(options.doc, results, checks, corners, run)
    write_plot(options.plot, results, corners)
    print(f"sweep_s = {seconds:.0f}")

    bad = [f"{corner} {ripple_hz:g}" for corner in corners for ripple_hz in FREQUENCIES
           if results.get(corner, {}).get(ripple_hz) is None]
    if bad:
        print(f"# failed points: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
