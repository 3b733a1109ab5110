import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "vco.py"
spec = importlib.util.spec_from_file_location("vco_bench", SCRIPT)
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)


# PREDICTION

def test_prediction_follows_the_two_bands_below():
    table = np.full((4, 3), np.nan)
    table[0] = [300, 200, 100]
    table[1] = [330, 220, 110]
    assert vco.predict(table, 2, 0, 1.0) == pytest.approx(363.0)
    assert vco.predict(table, 2, 2, 1.0) == pytest.approx(121.0)


def test_band_1_is_one_band_step_above_band_0():
    table = np.full((2, 3), np.nan)
    table[0] = [300, 200, 100]
    assert vco.predict(table, 1, 1, 1.0) == pytest.approx(vco.BAND_STEP * 200)


def test_band_0_follows_its_own_columns():
    table = np.full((2, 3), np.nan)
    table[0, :2] = [300, 240]
    assert vco.predict(table, 0, 2, 1.0) == pytest.approx(192.0)
    assert vco.predict(table, 0, 1, 1.0) == pytest.approx(vco.BAND_0_SLOPE * 300.0)
    assert vco.predict(table, 0, 0, 7.0) == 7.0


def test_prediction_over_a_failed_point_falls_back():
    table = np.full((3, 3), np.nan)
    table[1] = [330, 220, 110]
    assert vco.predict(table, 2, 1, 5.0) == 5.0


# POINTS THAT DO NOT STAND

def point(expected=500e6, load=1e-3):
    return vco.Point("p", 16, 0.55, expected, 0.5, load=load)


def result(frequency, current=1e-3):
    return (frequency, current, (1.0, 0.1, 0.4), 1.2, 0.5)


@pytest.mark.parametrize("frequency", [500e6, 520e6, 480e6])
def test_run_near_its_expected_rate_stands(frequency):
    assert vco.mismatch(point(), result(frequency)) is None


@pytest.mark.parametrize("frequency", [530e6, 470e6])
def test_run_far_from_its_expected_rate_does_not_stand(frequency):
    # Above: fewer than STEPS steps a cycle; below: fewer than CYCLES cycles
    assert vco.mismatch(point(), result(frequency)) is not None


@pytest.mark.parametrize("current", [0.85e-3, 1.15e-3])
def test_load_away_from_the_start_does_not_stand(current):
    assert vco.mismatch(point(), result(500e6, current)) is not None


def test_load_does_not_count_on_a_source():
    source = vco.Point("p", 16, 0.55, 500e6, 0.5, level=1.2)
    assert vco.mismatch(source, result(500e6, 5e-3)) is None


def test_window_holds_steps_and_cycles():
    step, stop = vco.window(point(400e6))
    assert 1 / (400e6 * step) == pytest.approx(vco.STEPS * vco.MARGIN)
    assert (stop - vco.SETTLE) * 400e6 == pytest.approx(vco.CYCLES * vco.MARGIN)


# PARAMETERS

class Line:
    states = {"vreg": None, "xldo.pg": None}

    def state(self, current):
        return {"vreg": 1.2 - current, "xldo.pg": 0.8}


def test_band_code_goes_to_its_bits():
    values = vco.parameters(vco.Point("p", 0b10110, 0.4, 5e8, 0.5, level=1.2), None, [])
    assert [values[f"bit{bit}"] for bit in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert values["vtune_set"] == 0.4
    assert values["vreg_set"] == 1.2


def test_referenced_vctrl_is_set_against_vreg():
    values = vco.parameters(vco.Point("p", 3, 0.55, 5e8, 0.5, level=1.22, reference=1.2), None, [])
    assert values["vtune_set"] == pytest.approx(-0.65)


def test_regulator_start_takes_the_state_at_the_load():
    values = vco.parameters(point(load=2e-3), Line(), ["vreg", "xldo.pg"])
    assert values["start0"] == pytest.approx(1.198)
    assert values["start1"] == pytest.approx(0.8)
    assert "vreg_set" not in values
    assert (values["ck_high"], values["ck_low"], values["ck_mid"]) == pytest.approx((0.6, 0.4, 0.5))


# SESSIONS

class WaveBench:
    """Writes a square ring of each run's frequency into its waves file, with the run's
    current and vreg, and skips the runs listed in missing."""

    def __init__(self, folder, rings, missing=()):
        self.folder = folder
        self.rings = list(rings)
        self.missing = missing
        self.sessions = 0

    def run(self, name, body, control, includes, timeout):
        rundir = self.folder / f"{name}_{self.sessions}"
        rundir.mkdir()
        self.sessions += 1
        index = 0
        for command in control:
            if command.startswith("tran"):
                _, step, stop, _ = command.split()
                frequency, current = self.rings.pop(0)
                if index not in self.missing:
                    write_ring(rundir / f"waves{index}.txt", float(step), float(stop), frequency,
                               current)
                index += 1
        return rundir


def write_ring(path, step, stop, frequency, current):
    time = np.arange(0.0, stop + step / 2, step / 4)
    phase = np.mod(time * frequency, 1.0)
    first = np.where(phase < 0.5, 1.0, 0.1) + 0.02 * np.sin(2 * np.pi * phase)
    second = np.where(phase < 0.5, 0.1, 1.0)
    rows = np.column_stack([time, first, second, np.full_like(time, current),
                            np.full_like(time, 1.19)])
    np.savetxt(path, rows, header="time v(ck0) v(ck180) i(vsense) v(vreg)", comments="")


def test_session_reads_every_run(tmp_path):
    bench = WaveBench(tmp_path, [(400e6, 1e-3), (300e6, 0.8e-3)])
    points = [point(400e6, 1e-3), point(300e6, 0.8e-3)]
    first, second = vco.session(bench, "b5", points, Line())
    assert first[0] == pytest.approx(400e6, rel=1e-3)
    assert second[0] == pytest.approx(300e6, rel=1e-3)
    assert second[1] == pytest.approx(0.8e-3)
    assert first[3] == pytest.approx(1.19)
    assert first[2][0] > 0.9 and first[2][1] < 0.2


def test_session_run_without_waves_fails_alone(tmp_path):
    bench = WaveBench(tmp_path, [(400e6, 1e-3), (300e6, 0.8e-3)], missing=(0,))
    first, second = vco.session(bench, "b5", [point(400e6), point(300e6, 0.8e-3)], Line())
    assert isinstance(first, vco.Failure)
    assert second[0] == pytest.approx(300e6, rel=1e-3)


def test_point_that_drew_off_is_run_again_from_its_own_load(tmp_path):
    bench = WaveBench(tmp_path, [(400e6, 1.5e-3), (400e6, 1.5e-3)])
    points = [point(400e6, 1e-3)]
    (frequency, current, *_), = vco.run(bench, "b5", points, Line())
    assert bench.sessions == 2
    assert points[0].load == pytest.approx(1.5e-3)
    assert current == pytest.approx(1.5e-3)


def test_point_that_still_drew_off_fails(tmp_path):
    bench = WaveBench(tmp_path, [(400e6, 1.5e-3), (400e6, 2e-3)])
    (outcome,) = vco.run(bench, "b5", [point(400e6, 1e-3)], Line())
    assert isinstance(outcome, vco.Failure)


def test_faster_ring_is_run_again_at_its_own_rate(tmp_path):
    bench = WaveBench(tmp_path, [(600e6, 1e-3), (600e6, 1e-3)])
    points = [point(400e6, 1e-3)]
    (frequency, *_), = vco.run(bench, "b5", points, Line())
    assert bench.sessions == 2
    assert frequency == pytest.approx(600e6, rel=1e-3)


def test_ring_too_slow_to_measure_is_run_again_for_longer(tmp_path):
    # Expected 400 MHz, the ring runs 150 MHz: the first window holds too few cycles
    bench = WaveBench(tmp_path, [(150e6, 1e-3), (150e6, 1e-3)])
    points = [point(400e6, 1e-3)]
    (outcome,) = vco.run(bench, "b5", points, Line())
    assert bench.sessions == 2
    assert isinstance(outcome, vco.Failure)
    # Half the expected rate is still too fast for it, so the second run fails as well


def test_ring_above_half_its_rate_is_measured_on_its_second_run(tmp_path):
    bench = WaveBench(tmp_path, [(320e6, 1e-3), (320e6, 1e-3)])
    points = [point(600e6, 1e-3)]
    (outcome,) = vco.run(bench, "b5", points, Line())
    assert bench.sessions == 2
    assert outcome[0] == pytest.approx(320e6, rel=1e-3)


def test_slowest_sets_the_length():
    slow = vco.Point("p", 0, 0.3, 400e6, 0.4, load=1e-3, slowest=200e6)
    step, stop = vco.window(slow)
    assert (stop - vco.SETTLE) * 200e6 == pytest.approx(vco.CYCLES)
    assert 1 / (400e6 * step) == pytest.approx(vco.STEPS * vco.MARGIN)
