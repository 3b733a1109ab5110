import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

FINISH = "benches/logic/tb_pll_ctrl.sv:97: $finish called at 475799333333 (1fs)"
GOOD = ["CASE registers", "CASE registers: pass", "CASES 17 run, 1 failed",
        "failures = 3", "unknown_outputs = 12", FINISH]


def test_figures_known_answer():
    assert logic_run.read_figures(GOOD) == {"failures": 3, "unknown_outputs": 12}


def test_figures_without_finish_line():
    assert logic_run.read_figures(GOOD[:-1]) == {"failures": 3, "unknown_outputs": 12}


def test_missing_last_line_fails():
    with pytest.raises(ValueError, match="unknown_outputs"):
        logic_run.read_figures(GOOD[:-2] + [FINISH])


def test_swapped_lines_fail():
    with pytest.raises(ValueError):
        logic_run.read_figures(GOOD[:3] + ["unknown_outputs = 12", "failures = 3", FINISH])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="failures"):
        logic_run.read_figures(GOOD[:3] + ["failures = x", "unknown_outputs = 12"])


def test_figures_not_last_fail():
    with pytest.raises(ValueError):
        logic_run.read_figures(GOOD[:-1] + ["CASE late"])


def test_empty_output_fails():
    with pytest.raises(ValueError):
        logic_run.read_figures([])
