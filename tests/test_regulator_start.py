from pathlib import Path

import pytest

from bauquad import regulator, spice

CASE = Path(__file__).resolve().parent / "cases" / "regulator_sweep_raw.txt"


class SweepBench:
    """Stands in for spice.Bench: run() returns a folder holding a copy of raw."""

    def __init__(self, folder, raw):
        self.folder = folder
        self.raw = raw
        self.controls = []

    def run(self, name, body, control, includes, timeout):
        self.controls.append(control)
        rundir = self.folder / name
        rundir.mkdir()
        if self.raw is not None:
            (rundir / "sweep.raw").write_text(self.raw)
        return rundir


def line_from(tmp_path, raw=None, top=2e-3, step=1e-3):
    bench = SweepBench(tmp_path, CASE.read_text() if raw is None else raw)
    return regulator.load_line(bench, "load", top=top, step=step), bench


# LOAD LINE

def test_sweep_keeps_the_nets_of_the_top_and_the_ldo(tmp_path):
    line, bench = line_from(tmp_path)
    assert sorted(line.states) == ["vreg", "xldo.pg"]
    assert bench.controls[0][0] == "dc Iring 0 0.002 0.001"


@pytest.mark.parametrize("current, vreg, gate", [
    (0.0, 1.2, 0.9),
    (0.5e-3, 1.199, 0.85),
    (1.5e-3, 1.1975, 0.78),
    (2e-3, 1.197, 0.76),
])
def test_state_between_the_swept_points(tmp_path, current, vreg, gate):
    line, _ = line_from(tmp_path)
    assert line.level(current) == pytest.approx(vreg, abs=1e-12)
    assert line.state(current)["xldo.pg"] == pytest.approx(gate, abs=1e-12)


@pytest.mark.parametrize("current", [-1e-4, 2.1e-3])
def test_state_outside_the_sweep_fails(tmp_path, current):
    line, _ = line_from(tmp_path)
    with pytest.raises(regulator.RegulatorError):
        line.state(current)


def test_start_holds_every_net_at_its_point(tmp_path):
    line, _ = line_from(tmp_path)
    assert line.start(1e-3).splitlines() == [".ic v(vreg)=1.198000", ".ic v(xldo.pg)=0.800000"]


# BROKEN SWEEPS

def garble(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("raw", [
    pytest.param(garble("\t1.197000000000000e+00\n\t7.6", "\t7.6"), id="value missing"),
    pytest.param(garble("8.000000000000000e-01", "nan-ish"), id="not a number"),
    pytest.param(garble("\t2\tv(xldo.pg)\tvoltage", "\tv(xldo.pg)"), id="variable line"),
    pytest.param(garble("No. Points: 3", "Points: 3"), id="no point count"),
    pytest.param(garble("v(vreg)", "v(vring)"), id="no vreg"),
    pytest.param(garble("1.197000000000000e+00\n\t7.6", "0.990000000000000e+00\n\t7.6"),
                 id="regulator off"),
    pytest.param("", id="empty"),
])
def test_broken_sweep_fails(tmp_path, raw):
    with pytest.raises(regulator.RegulatorError):
        line_from(tmp_path, raw)


def test_sweep_short_of_its_top_fails(tmp_path):
    with pytest.raises(regulator.RegulatorError):
        line_from(tmp_path, top=3e-3)


def test_missing_sweep_fails(tmp_path):
    bench = SweepBench(tmp_path, None)
    with pytest.raises(regulator.RegulatorError):
        regulator.load_line(bench, "load", top=2e-3, step=1e-3)


def test_simulation_error_is_a_regulator_error(tmp_path):
    class Stopped:
        def run(self, *args):
            raise spice.SimulationError("ngspice exit 1")

    with pytest.raises(regulator.RegulatorError):
        regulator.load_line(Stopped(), "load")
