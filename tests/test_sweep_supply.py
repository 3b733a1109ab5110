import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sweep_supply.py"
spec = importlib.util.spec_from_file_location("sweep_supply", SCRIPT)
sweep_supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_supply)
SweepError = sweep_supply.SweepError

PARAMS = {"corner": "tt", "vdda": 1.5, "kpd_v_per_rad": 1.214, "gm_s": 2.467e-6,
          "filter": {"r_ohm": 3050.0, "c1_f": 161.3e-12, "c2_f": 5.98e-12},
          "loop_delay_s": 0.5 / 75e6}
POINT = {"band": 31, "vctrl": 0.533, "ring_ma": 1.999,
         "kvco": {"n8_low": {"kvco": -925.4e6}, "n8_high": {"kvco": -1526.1e6},
                  "n6_low": {"kvco": -638.3e6}},
         "ripple_deviation_hz": 39.0e3, "ripple_ring_hz": 601.95e6,
         "settled": {"vreg": 1.1962, "xbq.ck0": 0.12}}


class FixedLoop:
    def __init__(self, error):
        self.error = error

    def error_transfer(self, f_hz):
        return complex(0.0, self.error)


def write_inputs(folder, params=PARAMS, point=POINT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.json").write_text(json.dumps(params))
    (folder / "model_point.json").write_text(json.dumps(point))
    return folder


# QUASI-STATIC DEVIATION

def test_static_deviation_known_answer():
    assert sweep_supply.static_deviation(600.0e6 - 50e3, 600.0e6 + 50e3) == pytest.approx(50e3, rel=1e-9)


def test_static_deviation_sign_follows_vdda():
    assert sweep_supply.static_deviation(600.1e6, 600.0e6) == pytest.approx(-50e3, rel=1e-9)


def test_static_deviation_is_half_the_difference():
    low, high = 599.98e6, 600.02e6
    assert sweep_supply.static_deviation(low, high) == pytest.approx(20e3, rel=1e-9)
    assert sweep_supply.static_deviation(low, high) != pytest.approx(40e3, rel=0.1)


# RIPPLE ON VREG

def test_sine_amplitude_known_answer():
    time_axis = np.linspace(0.0, 2.15e-6, 4001)
    values = 1.2 + 3e-4 * np.sin(2 * np.pi * 1e6 * time_axis + 0.7) + 50.0 * time_axis
    amplitude = sweep_supply.sine_amplitude(time_axis, values, 1e6, 150e-9)
    assert amplitude == pytest.approx(3e-4, rel=1e-3)


def test_sine_amplitude_needs_a_period():
    time_axis = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(SweepError, match="period"):
        sweep_supply.sine_amplitude(time_axis, np.sin(2 * np.pi * 5e5 * time_axis), 5e5, 150e-9)


def test_sine_amplitude_rejects_nan():
    time_axis = np.linspace(0.0, 2e-6, 1001)
    values = np.sin(2 * np.pi * 2e6 * time_axis)
    values[500] = np.nan
    with pytest.raises(SweepError):
        sweep_supply.sine_amplitude(time_axis, values, 2e6, 0.0)


def test_rejection_db_known_answer():
    assert sweep_supply.rejection_db(1e-4) == pytest.approx(-40.0)
    assert sweep_supply.rejection_db(None) is None


# WORST WINDOW END

def test_worst_end_in_both_orders():
    assert sweep_supply.worst_end({"low": 3.0, "high": 5.0}) == ("high", 5.0)
    assert sweep_supply.worst_end({"low": 5.0, "high": 3.0}) == ("low", 5.0)


def test_worst_end_needs_both_ends():
    with pytest.raises(SweepError):
        sweep_supply.worst_end({"low": 3.0})


def test_jitter_known_answer():
    # 2 x 40 kHz / (2 pi x 5 MHz x 600 MHz) = 4.244 ps at |E| = 1
    loops = {"low": FixedLoop(1.0), "high": FixedLoop(1.0)}
    each, (end, worst) = sweep_supply.jitter_pp_s(40e3, 5e6, 600e6, loops)
    assert worst == pytest.approx(4.2441e-12, rel=1e-4)
    assert each["low"] == each["high"]


def test_jitter_takes_the_worse_error_in_both_orders():
    first = sweep_supply.jitter_pp_s(40e3, 5e6, 600e6, {"low": FixedLoop(0.5), "high": FixedLoop(2.0)})
    second = sweep_supply.jitter_pp_s(40e3, 5e6, 600e6, {"low": FixedLoop(2.0), "high": FixedLoop(0.5)})
    assert first[1] == ("high", pytest.approx(8.4883e-12, rel=1e-4))
    assert second[1] == ("low", pytest.approx(8.4883e-12, rel=1e-4))


def test_jitter_falls_with_ripple_frequency():
    loops = {"low": FixedLoop(1.0), "high": FixedLoop(1.0)}
    slow = sweep_supply.jitter_pp_s(40e3, 1e6, 600e6, loops)[1][1]
    fast = sweep_supply.jitter_pp_s(40e3, 2e6, 600e6, loops)[1][1]
    assert slow == pytest.approx(2 * fast, rel=1e-9)


# INPUTS

def test_inputs_are_read(tmp_path):
    inputs = sweep_supply.read_inputs(write_inputs(tmp_path))
    assert inputs["band"] == 31
    assert inputs["ring_a"] == pytest.approx(1.999e-3)
    assert inputs["kvco"] == {"low": -925.4e6, "high": -1526.1e6}
    assert inputs["state"]["vreg"] == pytest.approx(1.1962)
    assert set(inputs["loops"]) == {"low", "high"}


def test_missing_point_file_fails(tmp_path):
    folder = write_inputs(tmp_path)
    (folder / "model_point.json").unlink()
    with pytest.raises(SweepError, match="missing"):
        sweep_supply.read_inputs(folder)


def test_missing_params_file_fails(tmp_path):
    folder = write_inputs(tmp_path)
    (folder / "model_params.json").unlink()
    with pytest.raises(SweepError, match="missing"):
        sweep_supply.read_inputs(folder)


def test_garbled_json_fails(tmp_path):
    folder = write_inputs(tmp_path)
    text = (folder / "model_point.json").read_text()
    (folder / "model_point.json").write_text(text[:len(text) // 2])
    with pytest.raises(SweepError, match="not JSON"):
        sweep_supply.read_inputs(folder)


def test_missing_window_end_fails(tmp_path):
    point = json.loads(json.dumps(POINT))
    del point["kvco"]["n8_high"]
    with pytest.raises(SweepError, match="n8_high"):
        sweep_supply.read_inputs(write_inputs(tmp_path, point=point))


@pytest.mark.parametrize("key, value", [("vctrl", "0.5x"), ("ring_ma", None), ("band", 40),
                                        ("band", 16.5), ("ripple_ring_hz", -6e8)])
def test_garbled_point_values_fail(tmp_path, key, value):
    point = dict(POINT, **{key: value})
    with pytest.raises(SweepError):
        sweep_supply.read_inputs(write_inputs(tmp_path, point=point))


def test_settled_state_without_vreg_fails(tmp_path):
    point = dict(POINT, settled={"xbq.ck0": 0.12})
    with pytest.raises(SweepError, match="vreg"):
        sweep_supply.read_inputs(write_inputs(tmp_path, point=point))


def test_params_without_filter_fail(tmp_path):
    params = {key: value for key, value in PARAMS.items() if key != "filter"}
    with pytest.raises(SweepError, match="filter"):
        sweep_supply.read_inputs(write_inputs(tmp_path, params=params))


# TABLE AND DOCUMENT

def small_case():
    results = {"tt": {}}
    for ripple_hz in sweep_supply.FREQUENCIES:
        results["tt"][ripple_hz] = dict(deviation_hz=40e3, ring_hz=600e6, jitter_s=4.2441e-12,
                                        worst_end="high", vreg_peak_v=100e-6)
    results["tt"][2e6] = None
    return results


def test_table_rows_small_case():
    lines = sweep_supply.table_rows(small_case(), ["tt", "ss"])
    assert lines[0] == ("| Ripple (Hz) | Method | tt deviation (kHz) | tt jitter (ps pp) | "
                        "ss deviation (kHz) | ss jitter (ps pp) |")
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in lines[2:]}
    assert rows["10000"] == ["quasi-static", "40.00", "4.244", "failed", "failed"]
    assert rows["5e+06"] == ["transient", "40.00", "4.244", "failed", "failed"]
    assert rows["2e+06"][:3] == ["transient", "failed", "failed"]
    assert len(rows) == len(sweep_supply.FREQUENCIES)


def test_failed_point_is_never_zero():
    lines = sweep_supply.table_rows({"tt": {1e6: None}}, ["tt"])
    row = next(line for line in lines if line.startswith("| 1e+06"))
    assert "failed" in row and "0.00" not in row


def test_doc_says_generated_and_names_the_run(tmp_path):
    checks = {"tt": dict(static_hz=41e3, transient_hz=40e3, signed_hz_per_v=-4.1e6,
                         vreg_v_per_v=0.02, model_hz=39e3, sweep_5mhz_hz=39.5e3)}
    run = dict(command="python3 benches/sweep_supply.py --corner tt", commit="abc1234",
               seconds=600.0, model_dir="build/model")
    path = tmp_path / "sweep.md"
    sweep_supply.write_doc(path, small_case(), checks, ["tt"], run)
    text = path.read_text()
    assert "Generated by benches/sweep_supply.py" in text
    assert "supply_jitter" in text
    assert "abc1234" in text and "--corner tt" in text
    assert "| tt | 41.00 | 40.00 | 1.025 | -4.100 |" in text
    assert "agree within 2%" in text
    assert "| tt | 39.00 | 39.50 |" in text


def test_agreement_in_both_directions():
    close = {"tt": dict(static_hz=41e3, transient_hz=40e3)}
    low = {"tt": dict(static_hz=4e3, transient_hz=40e3)}
    high = {"tt": dict(static_hz=80e3, transient_hz=40e3)}
    assert "agree within" in sweep_supply.agreement(close, ["tt"])
    assert "0.1 to 0.1 times" in sweep_supply.agreement(low, ["tt"])
    assert "2 to 2 times" in sweep_supply.agreement(high, ["tt"])


def test_agreement_with_a_failed_run():
    checks = {"tt": dict(static_hz=None, transient_hz=40e3)}
    assert "could not be made" in sweep_supply.agreement(checks, ["tt"])


def test_plot_is_small(tmp_path):
    path = tmp_path / "sweep.png"
    sweep_supply.write_plot(path, small_case(), ["tt"])
    assert 0 < path.stat().st_size < 150e3
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
