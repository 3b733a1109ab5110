import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "quad.py"
spec = importlib.util.spec_from_file_location("quad_bench", SCRIPT)
quad = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quad)

TARGET = 600e6


def ring(band):
    """A ring whose frequency at vctrl 0.55 V rises by 10 MHz a code from 300 MHz at band 0."""
    return 300e6 + 10e6 * band


def walk(start, table=ring, limit=quad.SEARCH_TRIALS):
    """The bench's walk on a table of band frequencies; the band it keeps and the trials made."""
    below, above = -1, 32
    tried = {}
    band = start
    for _ in range(limit):
        frequency = table(band)
        tried[band] = (frequency, None, None)
        if frequency <= TARGET:
            below = band
        else:
            above = band
        if above == below + 1:
            return below, len(tried)
        band = quad.next_band(tried, band, below, above, TARGET)
    raise AssertionError(f"no bracket from band {start}: tried {sorted(tried)}")


@pytest.mark.parametrize("start", [0, 5, 29, 30, 31])
def test_the_walk_keeps_the_highest_band_under_the_target(start):
    assert walk(start)[0] == 30


def test_a_right_guess_takes_two_trials():
    assert walk(30) == (30, 2)


def test_a_top_band_under_the_target_takes_one_trial():
    assert walk(31, table=lambda band: 500e6 + 3e6 * band) == (31, 1)


def test_a_band_on_the_target_is_kept():
    assert walk(12, table=lambda band: 480e6 + 10e6 * band)[0] == 12


def test_the_walk_steps_down_when_the_guess_runs_fast():
    band, trials = walk(31, table=lambda band: 420e6 + 9e6 * band)
    assert band == 20
    assert trials <= 4


def test_a_slope_far_from_the_first_guess_still_brackets():
    # 30 MHz a code, so the first jump from the guess overshoots.
    assert walk(0, table=lambda band: 100e6 + 30e6 * band)[0] == 16


def test_next_band_stays_inside_the_bracket():
    tried = {10: (590e6, None, None), 14: (640e6, None, None)}
    assert quad.next_band(tried, 14, 10, 14, TARGET) in (11, 12, 13)
    assert quad.next_band(tried, 10, 10, 14, TARGET) in (11, 12, 13)


def test_a_falling_slope_falls_back_to_the_first_guess():
    tried = {10: (590e6, None, None), 11: (580e6, None, None)}
    assert quad.next_band(tried, 11, 11, 32, TARGET) >= 12


class Finished:
    """A sample that returns a fixed spacing without simulating."""
    runs = 0

    def __init__(self, *args):
        pass

    def spacing(self, target):
        errors = {pair: np.array([0.5, -1.25]) for pair in quad.quadrature.PAIRS}
        result = quad.quadrature.Spacing(period=1 / target, errors=errors,
                                         worst_pair=quad.quadrature.PAIRS[0])
        return 31, 0.54, 1.2, target, 2.0, result


class Failed(Finished):
    def spacing(self, target):
        raise quad.Failure("main run did not settle")


def run_main(monkeypatch, sample):
    monkeypatch.setattr(sys, "argv", ["quad.py"])
    monkeypatch.setattr(quad.spice.Bench, "from_env", classmethod(lambda cls: object()))
    monkeypatch.setattr(quad, "Sample", sample)
    return quad.main()


def test_the_bench_prints_its_cpu_time(monkeypatch, capsys):
    assert run_main(monkeypatch, Finished) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if " = " in line)
    assert float(lines["phase_error_deg"]) == pytest.approx(1.25)
    assert float(lines["bench_cpu_s"]) > 0


def test_a_failed_sample_prints_no_figures(monkeypatch, capsys):
    assert run_main(monkeypatch, Failed) == 1
    assert " = " not in capsys.readouterr().out
