import numpy as np
import pytest

from bauquad import quadrature

PERIOD = 1 / 600e6
STEP = 1e-12
CYCLES = 16


def outputs(skews=None, order=quadrature.ORDER, drop=None, stop=24 * PERIOD):
    """Four 0 to 1.2 V trapezoids 90 degrees apart, each delayed by its skew in degrees."""
    skews = skews or {}
    time = np.arange(0.0, stop, STEP)
    waves = {}
    for index, name in enumerate(order):
        delay = (index / 4 + skews.get(name, 0.0) / 360) * PERIOD
        phase = np.mod(time - delay, PERIOD) / PERIOD
        # 30 ps edges, high for the first half of each period
        edge = 30e-12 / PERIOD
        wave = np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1), 0.0, 1.0)
        wave[phase > 0.5 + edge] = 0.0
        waves[name] = 1.2 * wave
    if drop is not None:
        name, cycle = drop
        inside = (time >= (cycle - 0.1) * PERIOD) & (time < (cycle + 0.6) * PERIOD)
        waves[name][inside] = 0.0
    return time, waves


def measured(time, waves):
    return quadrature.spacing(time, waves, 0.6, 2 * PERIOD, CYCLES)


def test_ideal_phases_read_ninety_degrees():
    result = measured(*outputs())
    assert result.period == pytest.approx(PERIOD, rel=1e-6)
    assert result.worst_deg < 0.01


def test_a_late_phase_gives_its_skew_with_sign():
    result = measured(*outputs({"out90": 2.0}))
    assert result.worst_deg == pytest.approx(2.0, abs=0.01)
    assert result.mean_deg(("out0", "out90")) == pytest.approx(2.0, abs=0.01)
    assert result.mean_deg(("out90", "out180")) == pytest.approx(-2.0, abs=0.01)
    assert result.mean_deg(("out180", "out270")) == pytest.approx(0.0, abs=0.01)
    assert result.worst_pair in {("out0", "out90"), ("out90", "out180")}


def test_an_early_phase_reads_negative_on_its_leading_pair():
    result = measured(*outputs({"out270": -1.5}))
    assert result.mean_deg(("out180", "out270")) == pytest.approx(-1.5, abs=0.01)
    assert result.mean_deg(("out270", "out0")) == pytest.approx(1.5, abs=0.01)
    assert result.worst_deg == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_unequal_errors_give_the_larger_in_both_orders(first, second):
    # out90 late by first on pair 0-90 (and back on 90-180); out270 late by second on 180-270,
    # which is paid back on 270-0.
    time, waves = outputs({"out90": first, "out270": second})
    result = measured(time, waves)
    assert result.worst_deg == pytest.approx(max(first, second), abs=0.01)


def test_the_worst_cycle_is_kept_not_the_mean():
    time, waves = outputs()
    late = outputs({"out180": 4.0})[1]["out180"]
    inside = (time >= 10.2 * PERIOD) & (time < 10.9 * PERIOD)
    waves["out180"][inside] = late[inside]
    result = measured(time, waves)
    assert result.worst_deg == pytest.approx(4.0, abs=0.02)
    assert abs(result.mean_deg(("out90", "out180"))) < 0.5


def test_one_bad_cycle_outweighs_a_larger_steady_error():
    # out90 is 1 degree late in every cycle, and out270 is 3 degrees late in one cycle only.
    time, waves = outputs({"out90": 1.0})
    late = outputs({"out90": 1.0, "out270": 3.0})[1]["out270"]
    inside = (time >= 10.5 * PERIOD) & (time < 11.2 * PERIOD)
    waves["out270"][inside] = late[inside]
    result = measured(time, waves)
    assert result.worst_deg == pytest.approx(3.0, abs=0.02)
    assert result.worst_pair in {("out180", "out270"), ("out270", "out0")}


def test_swapped_phases_fail_or_read_far_off():
    # ck90 leading ck0 instead of lagging: the adjacent pairs read 180 degrees out.
    order = ("out0", "out270", "out180", "out90")
    time, waves = outputs(order=order)
    try:
        result = measured(time, waves)
    except quadrature.QuadratureError:
        return
    assert result.worst_deg > 90


def test_falling_edges_are_not_read():
    # An inverted output has its rising edge half a period away.
    time, waves = outputs()
    waves["out180"] = 1.2 - waves["out180"]
    try:
        result = measured(time, waves)
    except quadrature.QuadratureError:
        return
    assert result.worst_deg > 90


def test_a_missing_edge_fails():
    time, waves = outputs(drop=("out180", 8.5))
    with pytest.raises(quadrature.QuadratureError):
        measured(time, waves)


def test_a_short_record_fails():
    time, waves = outputs(stop=10 * PERIOD)
    with pytest.raises(quadrature.QuadratureError):
        measured(time, waves)


def test_a_missing_output_fails():
    time, waves = outputs()
    del waves["out270"]
    with pytest.raises(quadrature.QuadratureError):
        measured(time, waves)


def write(path, time, waves, names=quadrature.ORDER):
    rows = np.column_stack([time] + [waves[name] for name in names])
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="")


def test_a_written_record_reads_back(tmp_path):
    time, waves = outputs({"out0": 1.0})
    write(tmp_path / "waves.txt", time[::5], {name: wave[::5] for name, wave in waves.items()})
    read_time, read_waves = quadrature.read_record(tmp_path / "waves.txt")
    assert measured(read_time, read_waves).worst_deg == pytest.approx(1.0, abs=0.02)


def test_a_garbled_record_fails(tmp_path):
    time, waves = outputs()
    path = tmp_path / "waves.txt"
    write(path, time[::5], {name: wave[::5] for name, wave in waves.items()})
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(quadrature.QuadratureError):
        quadrature.read_record(path)


def test_wrong_columns_fail(tmp_path):
    time, waves = outputs()
    path = tmp_path / "waves.txt"
    write(path, time[::5], {name: wave[::5] for name, wave in waves.items()},
          names=("out0", "out90", "out270", "out180"))
    with pytest.raises(quadrature.QuadratureError):
        quadrature.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(quadrature.QuadratureError):
        quadrature.read_record(tmp_path / "waves.txt")


# SUPPLY DRIFT AND LOAD CURRENT

def ramp(slope, ripple=0.0, stop=90e-9):
    time = np.linspace(0.0, stop, 9001)
    wave = 1.2 + slope * time + ripple * np.sin(2 * np.pi * 600e6 * time)
    return time, wave


@pytest.mark.parametrize("slope", [2e4, -5e4])
def test_drift_reads_the_slope_with_its_sign_through_ripple(slope):
    time, wave = ramp(slope, ripple=1e-3)
    assert quadrature.drift(time, wave, 30e-9) == pytest.approx(slope, rel=0.05)


def test_drift_of_a_flat_wave_is_zero():
    time, wave = ramp(0.0, ripple=1e-3)
    assert abs(quadrature.drift(time, wave, 30e-9)) < 1e3


def test_drift_fails_past_the_record():
    time, wave = ramp(1e4)
    with pytest.raises(quadrature.QuadratureError):
        quadrature.drift(time, wave, 100e-9)


def test_load_current_takes_off_the_quiescent_and_the_charging_current():
    # 2.2 mA drawn, 0.2 mA of it the regulator's own; vreg rises 1 mV in 50 ns on 1 nF, so 20 uA
    # of the rest charges the capacitor and 1.98 mA reaches the load.
    time, vreg = ramp(2e4)
    draw = np.full_like(time, 2.2e-3)
    current = quadrature.load_current(time, draw, vreg, 40e-9, 0.2e-3, 1e-9)
    assert current == pytest.approx(1.98e-3, rel=1e-4)
    falling = quadrature.load_current(time, draw, ramp(-2e4)[1], 40e-9, 0.2e-3, 1e-9)
    assert falling == pytest.approx(2.02e-3, rel=1e-4)


def test_load_current_fails_on_a_short_draw():
    time, vreg = ramp(0.0)
    with pytest.raises((quadrature.QuadratureError, Exception)):
        quadrature.load_current(time, np.full(10, 2e-3), vreg, 40e-9, 0.2e-3, 1e-9)
