import argparse
import csv
import decimal
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bauquad.toml"
LAST_RUN = "build/signoff/bauquad"
RECORD = "doc/results"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# The model bench writes its budget into its own run folder, spec/model/ss/ beside values.csv.
NOISE_BUDGET = Path("model/ss/noise_budget.json")
NOISE_CORNER = "ss"
NOISE_FIGURE = "model.jitter_rms_ps"
NOISE_PLOT = "phase_noise_ss.png"
PLOTTER = ROOT / "benches/plot_phase_noise.py"

# The flow times the routed logic on its own slow and fast Liberty and prints the worse, which
# signoff files under tt.
LIBERTY_FIGURES = {"flow.setup_slack_ns", "flow.hold_slack_ns"}
LIBERTY_COLUMN = "Slow and fast Liberty"

# SOURCE OF EACH BENCH
# signoff's netlist column reads "schematic" for every bench that holds the extracted ring beside
# schematic blocks, so the source is taken from this table instead.
RING = "extracted ring"
BENCH_SOURCE = {
    "vco": RING,
    "quad": RING,
    "lock": RING,
    "qbuf": RING,
    "sspd": RING,
    "sscp": RING,
    "ldo_start": RING,     # regulator benches, ring as load
    "ldo_psrr": RING,
    "vreg_line": RING,
    "vreg_peak": RING,
    "ldo_band_step": RING,
    "model": "model",
    "pulser": "schematic",  # ck90 comes from a pulse source through 1 kohm, not from the ring
    "lpf": "schematic",
    "pfd_dz": "schematic",
    "divider": "schematic",
    "bias": "schematic",
    "sscp_settings": "schematic",
    "logic": "RTL around the model",
    "flow": "routed logic",
}
FIGURE_SOURCE = {
    "lock.model_error_pct": "model and extracted ring",
}

# PLOTS
PLOTS = [
    ("tuning_tt.png", "Tuning curves",
     "Frequency of every band against vctrl at tt, from the vco bench on the schematic ring "
     "(benches/plot_tuning.py on the bench's tuning.csv, as committed at 83db340)."),
    ("lock_tt.png", "Lock transient",
     "Phase error of the closed loop on transistors at tt, from one `signoff sim signoff/bauquad.toml lock "
     "--corner tt` on the schematic of the repaired blocks at commit 326b542 (benches/plot_lock.py on the "
     "run's phase_error.csv). The extracted-ring runs of the results table are described in doc/lock.md."),
    (NOISE_PLOT, "Phase noise by source", None),  # drawn from the run's budget
    ("supply_sweep.png", "Supply sweep",
     "Supply-induced jitter against ripple frequency at every corner, from benches/sweep_supply.py "
     "(`make sweep-supply`). Its run is named with the table below."),
    ("vco_ring_layout.png", "Layout of the ring",
     "The drawn vco_ring, 47.4 by 54.6 um, drawn by `make layout-plot` from build/gds/vco_ring.gds."),
]
SUPPLY_SWEEP = "doc/supply_sweep.md"


class InputError(Exception):
    pass


def fail(path, message):
    raise InputError(f"{path}: {message}")


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        fail(path, "missing")
    except (OSError, UnicodeDecodeError) as error:
        fail(path, f"cannot be read ({error})")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not valid TOML ({error})")


def number_text(value):
    if value == int(value) and abs(value) < 1e15:
        return str(int(value))
    return f"{value:g}"


def value_text(raw):
    if re.fullmatch(r"-?\d+\.0+", raw):
        return raw.split(".")[0]
    return raw


# LIMITS

def load_limits(root):
    config_path = root / CONFIG
    config = read_toml(config_path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, rows = [], []
    for origin, path in [("specification", root / name) for name in includes] + [("project", config_path)]:
        table = config if path == config_path else read_toml(path)
        corners += [dict(corner, file=path) for corner in table.get("corner", [])]
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                fail(path, f"a [[spec]] lacks its name or figure: {spec}")
            rows.append(dict(spec, origin=origin, file=path))
    if not rows:
        fail(config_path, "holds no [[spec]] row, directly or through its includes")

    names = [row["name"] for row in rows]
    for name in names:
        if names.count(name) > 1:
            fail(config_path, f"row {name} is given twice")

    if not corners:
        fail(config_path, "holds no [[corner]], directly or through its includes")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                fail(corner["file"], f"corner {corner.get('name', '?')} has no {key}")
        if "vdda" not in corner.get("params", {}):
            fail(corner["file"], f"corner {corner['name']} has no vdda in its params")
    return corners, rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {number_text(low)}"
        return f"{number_text(low)} to {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    if high is not None:
        return f"at most {number_text(high)}"
    return "no limit"


def source_of(row):
    figure = row["figure"]
    if figure in FIGURE_SOURCE:
        return FIGURE_SOURCE[figure]
    bench = figure.split(".")[0]
    if bench not in BENCH_SOURCE:
        fail("tools/datasheet.py", f"no source is listed for bench {bench} (row {row['name']})")
    return BENCH_SOURCE[bench]


# VALUES AND REPORT

def load_values(path, rows, corners):
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        fail(path, "first line is not the header row,where,value,unit,netlist")

    by_name = {row["name"]: row for row in rows}
    corner_names = {corner["name"] for corner in corners}
    values = {name: [] for name in by_name}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            fail(path, f"line {number} has {len(fields)} fields, not 5")
        name, where, raw, unit, _netlist = (field.strip() for field in fields)
        if name not in by_name:
            fail(path, f"line {number}: no limit has the row {name}")
        try:
            value = float(raw)
        except ValueError:
            fail(path, f"line {number}: value {raw!r} of {name} is not a number")
        if not math.isfinite(value):
            fail(path, f"line {number}: value {raw!r} of {name} is not finite")
        match = re.fullmatch(r"(\S+)(?: sample (\d+))?", where)
        if not match or match.group(1) not in corner_names:
            fail(path, f"line {number}: {where!r} is neither a corner nor a corner's sample")
        if unit != by_name[name].get("unit", ""):
            fail(path, f"line {number}: unit {unit!r} of {name} is not the limit's "
                       f"{by_name[name].get('unit', '')!r}")
        sample = int(match.group(2)) if match.group(2) else None
        values[name].append((match.group(1), sample, value, value_text(raw), raw))
    return values


def stretch_verdicts(notes):
    verdicts = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), ([^:]+):", note)
        if match:
            verdicts[match.group(1)] = match.group(2).strip()
    return verdicts


def verdict_word(path, name, text):
    # A stretch row with no limit (logic_area) is only measured.
    for word in ("met", "missed", "not measured", "measured"):
        if text == word or text.startswith(word + " "):
            return word
    fail(path, f"the verdict {text!r} of {name} is not met, missed, measured or not measured")


def load_report(path, rows, values, config_name):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(path, f"not valid JSON ({error})")
    try:
        name = report["name"]
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = spec["items"]
        notes = spec.get("notes", [])
    except (KeyError, TypeError):
        fail(path, "lacks name, verdict or checks.spec.items")
    if name != config_name:
        fail(path, f"is the report of {name}, not of {config_name}")
    if not isinstance(items, list) or not items:
        fail(path, "checks.spec.items is empty")

    by_name = {row["name"]: row for row in rows}
    results = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            fail(path, f"a spec item lacks its name or status: {item}")
        row_name = item["name"]
        if row_name not in by_name:
            fail(path, f"no limit has the row {row_name}")
        if item["status"] == "pass":
            results[row_name] = "met"
        elif item["status"] == "fail":
            results[row_name] = "missed" if values[row_name] else "not measured"
        else:
            fail(path, f"row {row_name} has the status {item['status']!r}, not pass or fail")

    for row_name, text in stretch_verdicts(notes).items():
        if row_name not in by_name:
            fail(path, f"no limit has the stretch row {row_name}")
        results[row_name] = verdict_word(path, row_name, text)
    return verdict, results, report.get("not_run", [])


# CELLS

def margin(value, row):
    low, high = row.get("min"), row.get("max")
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def pick_worst(entries, row):
    if row.get("min") is None and row.get("max") is None:
        return max(entries, key=lambda entry: entry[2])
    return min(entries, key=lambda entry: margin(entry[2], row))


def corner_cell(entries, row):
    parts = []
    nominal = [entry for entry in entries if entry[1] is None]
    samples = [entry for entry in entries if entry[1] is not None]
    if nominal:
        worst = pick_worst(nominal, row)
        parts.append(worst[3] if len(nominal) == 1 else f"{worst[3]} (worst of {len(nominal)})")
    if samples:
        worst = pick_worst(samples, row)
        parts.append(f"{worst[3]} (worst of {len(samples)} samples, sample {worst[1]})")
    return ", ".join(parts)


# NOISE BUDGET

def rounding(raw):
    exponent = decimal.Decimal(raw).as_tuple().exponent
    return 0.5 * 10.0 ** exponent


def load_budget(path, rows, values):
    try:
        document = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(path, f"not valid JSON ({error})")
    if not isinstance(document, dict):
        fail(path, "does not hold a noise budget")
    corner, total_s = document.get("corner"), document.get("total_s")
    if corner != NOISE_CORNER:
        fail(path, f"is a budget at {corner!r}, not at {NOISE_CORNER}")
    if isinstance(total_s, bool) or not isinstance(total_s, (int, float)) or not math.isfinite(total_s) \
            or total_s <= 0:
        fail(path, f"total_s {total_s!r} is not a positive number")

    total = total_s * 1e12
    printed = [(row["name"], entry[4]) for row in rows if row["figure"] == NOISE_FIGURE
               for entry in values[row["name"]] if entry[0] == NOISE_CORNER and entry[1] is None]
    if not printed:
        fail(path, f"the run gives no {NOISE_FIGURE} at {NOISE_CORNER} to check its total against")
    for name, raw in printed:
        if abs(total - float(raw)) > rounding(raw) * (1 + 1e-9):
            fail(path, f"total {total:.6g} ps is not the run's {name} = {raw} ps at {NOISE_CORNER} "
                       f"within its rounding ({rounding(raw):g} ps)")

    specification = importlib.util.spec_from_file_location("plot_phase_noise", PLOTTER)
    plotter = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(plotter)
    try:
        data = plotter.jitter.read_json(path)
    except plotter.jitter.JitterError as error:
        raise InputError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
    return plotter, data, total, [name for name, _raw in printed], printed[0][1]


def shown_path(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# DOCUMENTS

def body_of(path):
    text = read_text(path)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        fail(path, "does not begin with a title line")
    body, fenced = [], False
    for line in lines[1:]:
        if line.startswith("```"):
            fenced = not fenced
        if line.startswith("Generated by ") and not fenced:
            continue
        body.append("#" + line if line.startswith("#") and not fenced else line)
    rule = re.compile(r"\|(\s*:?-+:?\s*\|)+")
    if not any(head.startswith("|") and rule.fullmatch(below.strip()) and first.startswith("|")
               for head, below, first in zip(body, body[1:], body[2:])):
        fail(path, "holds no table with a header, a rule and a row")
    return "\n".join(body).strip()


def readme_parts(path):
    text = read_text(path)
    paragraphs = re.split(r"\n\s*\n", text)
    if len(paragraphs) < 2 or not paragraphs[0].startswith("# "):
        fail(path, "does not begin with a title and an opening paragraph")
    opening = " ".join(line.strip() for line in paragraphs[1].splitlines())
    diagram = re.search(r"^```[^\n]*\n(.*?)^```", text, re.M | re.S)
    if not diagram:
        fail(path, "holds no code block with the block diagram")
    return opening, diagram.group(1).rstrip("\n")


def load_pending(path):
    groups = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
            words, bracket, rest = heading.partition("(")
            if re.search(r"[A-Z]", words) and words == words.upper():
                groups.append(((words.strip().capitalize() + " " + bracket + rest).strip(), []))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match:
            fail(path, f"line {number} has a key and no reason")
        if not groups:
            groups.append(("Other", []))
        groups[-1][1].append((match.group(1), match.group(2).strip()))
    return groups


def check_plot(path):
    try:
        with open(path, "rb") as handle:
            head = handle.read(8)
    except FileNotFoundError:
        return False
    if head != PNG_SIGNATURE:
        fail(path, "is not a PNG image")
    return True


# INPUTS

def choose_tables(root, options):
    if (options.values is None) != (options.report is None):
        raise InputError("give --values and --report together, from one run")
    if options.values:
        label = options.run or f"the tables {options.values} and {options.report}"
        return Path(options.values), Path(options.report), label, budget_of(options, Path(options.values))

    last = root / LAST_RUN
    if (last / "report.json").exists():
        stamp = datetime.fromtimestamp((last / "report.json").stat().st_mtime, timezone.utc)
        label = options.run or (f"the last `signoff run {CONFIG}` in this work tree ({LAST_RUN}, "
                                f"report.json of {stamp:%Y-%m-%d %H:%M} UTC)")
        return last / "spec" / "values.csv", last / "report.json", label, \
            budget_of(options, last / "spec" / "values.csv")

    if last.exists():
        print(f"datasheet: no report.json in {LAST_RUN}, so the record in {RECORD} is used", file=sys.stderr)
    record = root / RECORD
    label = options.run
    if label is None:
        readme = record / "README.md"
        match = re.search(r"^Run: (.+)$", read_text(readme), re.M)
        if not match:
            fail(readme, "has no line beginning 'Run: ' that names the run")
        label = match.group(1).strip()
    return record / "values.csv", record / "report.json", label, budget_of(options, record / "values.csv")


def budget_of(options, values):
    return Path(options.noise_budget) if options.noise_budget else values.parent / NOISE_BUDGET


# DATASHEET

def results_table(rows, corners, values, results):
    corner_names = [corner["name"] for corner in corners]
    columns = corner_names[:]
    if any(row["figure"] in LIBERTY_FIGURES for row in rows):
        columns.append(LIBERTY_COLUMN)
    lines = ["| Row | Description | Limit | Unit | " + " | ".join(columns) + " | Result | Source |",
             "|---" * (len(columns) + 6) + "|"]
    for row in rows:
        name = f"`{row['name']}`"
        result = results[row["name"]]
        if row.get("stretch"):
            name += " (stretch)"
            result += " (stretch)"
        entries = values[row["name"]]
        liberty = row["figure"] in LIBERTY_FIGURES
        cells = []
        for corner in corner_names:
            here = [entry for entry in entries if entry[0] == corner]
            cells.append(corner_cell(here, row) if here and not liberty else "")
        if LIBERTY_COLUMN in columns:
            cells.append(corner_cell(entries, row) if entries and liberty else "")
        lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {result} | {source_of(row)} |")
    return "\n".join(lines)


def build(root, options):
    values_path, report_path, label, budget_path = choose_tables(root, options)
    output = Path(options.output).resolve()

    corners, rows = load_limits(root)
    values = load_values(values_path, rows, corners)
    verdict, results, not_run = load_report(report_path, rows, values, Path(CONFIG).stem)
    absent = [row["name"] for row in rows if row["name"] not in results]
    for name in absent:
        results[name] = "not in this run"
    for row in rows:
        source_of(row)

    opening, diagram = readme_parts(root / "README.md")
    interfaces = body_of(root / "doc/interfaces.md")
    registers = body_of(root / "doc/registers.md")
    pending = load_pending(root / "signoff/pending")

    missing = []
    plots = []
    drawing = None
    for name, title, caption in PLOTS:
        path = root / "doc/plots" / name
        if caption is None and not budget_path.exists():
            missing.append(f"the noise budget {shown_path(budget_path, root)}")
        elif caption is None:
            # Phase noise, drawn from the run's own budget into plots/ beside the datasheet
            plotter, data, total, names, raw = load_budget(budget_path, rows, values)
            path = output.parent / "plots" / name
            drawing = (plotter, data, path, label)
            caption = (f"Phase noise at {NOISE_CORNER} by source, from the model bench's noise budget in "
                       f"{label} ({shown_path(budget_path, root)}), drawn by tools/datasheet.py with "
                       f"benches/plot_phase_noise.py. Its total, {total:.3f} ps rms, is the run's "
                       f"{names[0]} ({raw} ps). It is an estimate from simulated sensitivities, not a "
                       "measured spectrum.")
            plots.append((os.path.relpath(path, output.parent), title, caption))
        elif check_plot(path):
            plots.append((os.path.relpath(path, output.parent), title, caption))
        else:
            missing.append(f"doc/plots/{name}")
    sweep_path = root / SUPPLY_SWEEP
    sweep = body_of(sweep_path) if sweep_path.exists() else None
    if sweep is None:
        missing.append(SUPPLY_SWEEP)
    if missing and not options.allow_missing_plots:
        raise InputError(f"{', '.join(missing)}: missing (--allow-missing-plots leaves them out)")
    liberty = [row["name"] for row in rows if row["figure"] in LIBERTY_FIGURES]

    out = [f"Generated by tools/datasheet.py from {label}. Do not edit it by hand.", ""]
    out += ["# Bauquad datasheet", ""]
    if missing:
        out += [f"This copy was made with --allow-missing-plots and lacks {', '.join(missing)}.", ""]
    out += [opening, "", "```", diagram, "```", ""]

    out += ["## Pins and levels", "", interfaces, ""]
    out += ["## Registers", "", registers, ""]

    out += ["## Operating conditions", "",
            "| Corner | Process | vdd (V) | vdda (V) | Temperature (C) | Resistors, capacitors, HBT |",
            "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(str(corner[key]) for key in ("res", "cap", "hbt") if key in corner) or "typical"
        out.append(f"| {corner['name']} | {corner['process']} | {number_text(corner['vdd'])} | "
                   f"{number_text(corner['params']['vdda'])} | {number_text(corner['temp'])} | {passives} |")
    out.append("")

    out += ["## Results", "",
            f"Every figure below comes from {label}. signoff's verdict on that run was SIGNOFF {verdict}. "
            "The limit and the result of each row are signoff's. A cell gives the figure at that corner, "
            "and where a bench prints several values at one corner (bands, phases, ratios or mismatch "
            "samples) it gives the one nearest to or furthest beyond the limit, with their count. A row "
            "missed at any corner reads missed. Stretch rows are printed and gate nothing.", "",
            "The source column says what was simulated. \"Extracted ring\" is the drawn ring's "
            "capacitance-only extraction with every other block on its schematic, and the regulator's "
            "benches hold it as their load. signoff's own tables call those rows \"schematic\", because "
            "the other blocks in them are. \"Schematic\" is the hand-written netlists with estimated wire "
            "loads, and \"model\" the linear loop and the real-number model on parameters that the model "
            "bench measures on the same netlists.", ""]
    jitter = [row["name"] for row in rows if row["figure"].endswith("jitter_rms_ps")]
    if jitter:
        out += [f"Random jitter ({', '.join(jitter)}) is an estimate integrated from simulated noise "
                "sensitivities, not a measurement.", ""]
    if liberty:
        out += [f"The flow times the routed logic on its own slow and fast Liberty corners and prints the "
                f"worse, so {' and '.join(liberty)} stand in the column \"{LIBERTY_COLUMN}\" and not under a "
                "process corner.", ""]
    if absent:
        out += [f"The rows {', '.join(absent)} were added to the limits after this run and read "
                "\"not in this run\".", ""]
    if not_run:
        out += [f"signoff did not run {', '.join(str(item) for item in not_run)} in this run.", ""]
    specification = [row for row in rows if row["origin"] == "specification"]
    project = [row for row in rows if row["origin"] == "project"]
    out += ["### Specification", "", results_table(specification, corners, values, results), ""]
    if project:
        out += ["### Block rows of the project", "", results_table(project, corners, values, results), ""]

    out += ["### Source of each bench", "", "| Bench | Source |", "|---|---|"]
    for bench in sorted({row["figure"].split(".")[0] for row in rows}):
        out.append(f"| {bench} | {BENCH_SOURCE[bench]} |")
    out.append("")
    for row in rows:
        if row["figure"] in FIGURE_SOURCE:
            out += [f"{row['name']} compares two of them, so its source reads "
                    f"\"{FIGURE_SOURCE[row['figure']]}\".", ""]

    out += ["## Plots", ""]
    for link, title, caption in plots:
        out += [f"![{title}]({link})", "", f"{title}. {caption}", ""]
    if missing:
        out += [f"Missing from this copy: {', '.join(missing)}.", ""]

    out += ["## Supply sweep", ""]
    out += [sweep if sweep is not None else f"{SUPPLY_SWEEP} is missing from this copy.", ""]

    out += ["## Not met or not built", "",
            "Every row of signoff/pending, with its reason. Keys NAME:CHECK:ITEM are signoff's rows, and "
            "keys without a colon are the project's own.", ""]
    if not any(entries for _title, entries in pending):
        out += ["The pending list is empty.", ""]
    for title, entries in pending:
        if not entries:
            continue
        out += [f"### {title}", ""]
        out += [f"- `{key}`: {reason}" for key, reason in entries]
        out.append("")
    return "\n".join(out).rstrip("\n") + "\n", drawing


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet from signoff's tables of one run, "
                                                 f"and plots/{NOISE_PLOT} beside it from the run's noise budget.")
    parser.add_argument("--values", help="signoff's values.csv")
    parser.add_argument("--report", help="signoff's report.json of the same run")
    parser.add_argument("--run", help="name of the run, for the first line and the results")
    parser.add_argument("--noise-budget", help="the same run's noise_budget.json from the model bench at ss "
                                               f"(default: {NOISE_BUDGET} beside values.csv)")
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--allow-missing-plots", action="store_true")
    options = parser.parse_args()

    try:
        text, drawing = build(Path(options.root).resolve(), options)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    if drawing:
        plotter, data, png, label = drawing
        png.parent.mkdir(parents=True, exist_ok=True)
        partial_png = png.with_name(png.name + ".part")
        try:
            plotter.draw(data, partial_png, label)
        except plotter.jitter.JitterError as error:
            partial_png.unlink(missing_ok=True)
            print(f"datasheet: {png}: {error}", file=sys.stderr)
            return 1
        partial_png.replace(png)
        print(f"datasheet: drew {png}")
    partial = output.with_name(output.name + ".part")
    partial.write_text(text, encoding="utf-8")
    partial.replace(output)
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
