#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("failures", "unknown_outputs")
RUN_SECONDS = 900
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit("logic bench: cell models not found: " + ", ".join(missing))
    return paths


def sources(gates=None):
    """The bench and the model around the RTL, or around a gate-level netlist of pll_ctrl."""
    model = sorted(p for p in (ROOT / "model").glob("*.sv") if not p.name.startswith("tb_"))
    if gates is None:
        design = sorted((ROOT / "rtl").glob("*.sv"))
    else:
        netlist = Path(gates).resolve()
        if not netlist.is_file() or "module pll_ctrl" not in netlist.read_text():
            raise SystemExit(f"logic bench: {gates} is not a netlist of pll_ctrl")
        design = [netlist, *cell_models()]
    if not model or not design:
        raise SystemExit("logic bench: no model or no RTL sources found")
    return [ROOT / "benches" / "logic" / "tb_pll_ctrl.sv", *model, *design]


def read_figures(lines):
    """The bench's last two lines, in order, each 'name = integer'."""
    tail = [line.strip() for line in lines if line.strip() and "$finish called" not in line][-2:]
    figures = {}
    for name, line in zip(FIGURES, tail):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if match:
            figures[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("bench output lacks its last lines: " + ", ".join(missing))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--check", action="store_true", help="exit 1 unless every figure is zero")
    parser.add_argument("--gates", metavar="NETLIST",
                        help="gate-level netlist of pll_ctrl in place of the RTL, on the kit's cell models, zero delay")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} not found")
            return 2
    work = Path(args.workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_pll_ctrl.vvp"
    files = sources(args.gates)

    # Build
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_pll_ctrl", "-o", str(image), *map(str, files)],
                           capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        print(f"logic bench: iverilog failed with exit code {build.returncode}")
        return 2

    # Run
    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        print(f"logic bench: vvp did not finish within {RUN_SECONDS} s")
        return 2
    (work / "run.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        print(f"logic bench: vvp failed with exit code {run.returncode}")
        return 2
    try:
        figures = read_figures(run.stdout.splitlines())
    except ValueError as error:
        print(f"logic bench: {error}")
        return 2

    if args.check and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
