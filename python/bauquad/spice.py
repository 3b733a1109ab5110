"""Runs ngspice transients for the command benches and reads their waveforms."""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models"
LIMITS = ROOT / "signoff/bauquad.limits.toml"


class SimulationError(RuntimeError):
    pass


def corner_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


class Bench:
    """One corner's models and cells, and a folder to run in."""

    def __init__(self, header, netlist, workdir, corner, vdd, vdda, temp):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.corner = corner
        self.vdd = float(vdd)
        self.vdda = float(vdda)
        self.temp = float(temp)
        self.workdir.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_env(cls):
        try:
            env = {key: os.environ["SIGNOFF_" + key] for key in
                   ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VDDA", "TEMP")}
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None
        return cls(env["HEADER"], env["NETLIST"], env["DIR"], env["CORNER"],
                   env["VDD"], env["VDDA"], env["TEMP"])

    @classmethod
    def hand(cls, corner, workdir, cells_from=None):
        """The same set-up outside signoff: the corner's models and every file of ip/."""
        table = corner_table()
        if corner not in table:
            raise SimulationError(f"unknown corner {corner}")
        spec = table[corner]
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        process = spec["process"]
        lines = [f"* {corner}"]
        for library, section in (("cornerMOSlv.lib", f"mos_{process}"),
                                 ("cornerMOShv.lib", f"mos_{process}"),
                                 ("cornerRES.lib", "res_" + spec.get("res", "typ")),
                                 ("cornerCAP.lib", "cap_" + spec.get("cap", "typ")),
                                 ("cornerHBT.lib", "hbt_" + spec.get("hbt", "typ")),
                                 ("cornerDIO.lib", f"dio_{process}")):
            lines.append(f".lib {MODELS / library} {section}")
        lines.append(f".temp {spec['temp']}")
        lines.append(f".param vdd={spec['vdd']}")
        for name, value in spec.get("params", {}).items():
            lines.append(f".param {name}={value}")
        header = workdir / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        cells = workdir / "cells.spice"
        sources = sorted(Path(cells_from or ROOT / "ip").glob("*.spice"))
        cells.write_text("".join(path.read_text() + "\n" for path in sources
                                 if path.name != "bauquad.spice"))
        return cls(header, cells, workdir, corner, spec["vdd"],
                   spec.get("params", {}).get("vdda", 1.5), spec["temp"])

    def tran(self, name, body, step, stop, signals, start=0.0, includes=(), timeout=3600,
             snapshot=False):
        """Runs one transient and returns {"time": ..., signal: ...} as numpy arrays. With
        snapshot, "state" holds every node voltage at the last time point."""
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                   f"tran {step:.6g} {stop:.12g} {start:.12g}",
                   "wrdata waves.txt " + " ".join(signals)]
        if snapshot:
            control += ["set filetype=ascii", "write snapshot.raw"]
        rundir = self.run(name, ".option method=trap\n" + body, control, includes, timeout)
        waves = read_waves(rundir / "waves.txt", signals, stop)
        if snapshot:
            waves["state"] = read_state(rundir / "snapshot.raw")
        return waves

    def operating_point(self, name, body, includes=(), timeout=600):
        """Node voltages of one operating point."""
        rundir = self.run(name, body, ["op", "set filetype=ascii", "write op.raw"], includes,
                          timeout)
        return read_state(rundir / "op.raw")

    def run(self, name, body, control, includes, timeout):
        """Writes and runs one deck in its own folder, one ngspice thread."""
        rundir = self.workdir / name
        if rundir.exists():
            shutil.rmtree(rundir)
        rundir.mkdir(parents=True)
        shutil.copy(SPICEINIT, rundir / ".spiceinit")
        lines = [f"* {name} at {self.corner}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {Path(path).resolve()}" for path in includes]
        lines += [f".include {STDCELLS}", body, ".control", "set num_threads=1", *control, "quit",
                  ".endc", ".end"]
        (rundir / "deck.sp").write_text("\n".join(lines) + "\n")
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env,
                                 capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
        (rundir / "ngspice.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise SimulationError(f"{name}: ngspice exit {run.returncode}, see {rundir}/ngspice.log")
        for line in (run.stdout + run.stderr).splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "timestep too small" in lowered:
                raise SimulationError(f"{name}: {line.strip()}")
        return rundir


def read_state(path):
    """Node voltages at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None
    if values - 1 - start != count:
        raise SimulationError(f"{path} lists {values - 1 - start} variables, not {count}")
    names, kinds = [], []
    for index, line in enumerate(lines[start:start + count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise SimulationError(f"{path}: variable line '{line.strip()}' is garbled")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
        kinds.append(fields[2])
    numbers = [line.split()[-1] for line in lines[values:] if line.strip()]
    if len(numbers) != count * points:
        raise SimulationError(f"{path} holds {len(numbers)} values, not {points} points of {count}")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    return {name: value for name, kind, value in zip(names, kinds, last) if kind == "voltage"}


def read_waves(path, signals, stop):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    expected = ["time"] + [signal.lower() for signal in signals]
    if [name.lower() for name in names] != expected or data.shape[1] != len(names):
        raise SimulationError(f"{path}: columns {names} do not match {signals}")
    if data.shape[0] < 2 or data[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: the run stopped early")
    waves = {"time": data[:, 0]}
    for index, signal in enumerate(signals, start=1):
        waves[signal] = data[:, index]
    return waves
