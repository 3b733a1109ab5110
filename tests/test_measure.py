import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad.measure import (  # noqa: E402
    MeasureError,
    circular_mean_deg,
    crossings,
    frequency,
    duty_pct,
    lock_decision,
    model_error_pct,
    phase_error_deg,
    power_mw,
    ref_spur_dbc,
    step_response_deg,
)

F_REF = 75e6
F_OUT = 600e6
PERIOD = 1.0 / F_OUT


# SIGNALS

def jittered_grid(duration, step, seed=1):
    # Uneven steps, as a transient simulator writes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * duration / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= duration]


def uniform_grid(duration, step):
    return np.arange(0.0, duration, step)


def clock(phase):
    # Square wave with edges of about 3% of a period
    return 0.6 + 0.6 * np.tanh(np.sin(phase) / 0.1)


def bessel(order, x):
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + order)) * (x / 2) ** (2 * k + order)
               for k in range(30))


def pm_spur_dbc(beta):
    return 20.0 * math.log10(bessel(1, beta) / bessel(0, beta))


# CROSSINGS

def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 3.0, 0.0])
    assert crossings(t, v, 2.0, +1) == pytest.approx([1.5])
    assert crossings(t, v, 2.0, -1) == pytest.approx([2 + 1 / 3])


def test_crossings_of_sine_at_offset_level():
    t = uniform_grid(10 * PERIOD, PERIOD / 500)
    v = np.sin(2 * np.pi * F_OUT * t)
    rising = crossings(t, v, 0.3, +1)
    falling = crossings(t, v, 0.3, -1)
    cycles = np.arange(10)
    assert rising == pytest.approx((math.asin(0.3) / (2 * np.pi) + cycles) * PERIOD, abs=1e-4 * PERIOD)
    assert falling == pytest.approx((0.5 - math.asin(0.3) / (2 * np.pi) + cycles) * PERIOD, abs=1e-4 * PERIOD)


def test_crossings_count_a_sample_on_the_level_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert crossings(t, v, 0.0, +1) == pytest.approx([1.0])
    assert crossings(t, v, 0.0, -1) == pytest.approx([3.0])


def test_crossings_none_is_empty():
    t = np.arange(4.0)
    assert crossings(t, np.ones(4), 2.0).size == 0


@pytest.mark.parametrize("t, v, direction", [
    ([], [], 1),
    ([0.0], [1.0], 1),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 1),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 1),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 1),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0),
    ([[0.0, 1.0]], [[0.0, 1.0]], 1),
])
def test_crossings_reject_bad_input(t, v, direction):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, direction)


# FREQUENCY

@pytest.mark.parametrize("f_ring", [450e6, 600e6])
def test_frequency_of_sine(f_ring):
    t = jittered_grid(40 / f_ring, 1 / (50 * f_ring))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f_ring * t)
    assert frequency(t, v, 0.6, 0.0, t[-1]) == pytest.approx(f_ring, rel=1e-5)


def test_frequency_of_square_wave():
    t = uniform_grid(20 * PERIOD, PERIOD / 40)
    v = np.where((t * F_OUT) % 1.0 < 0.5, 1.2, 0.0)
    assert frequency(t, v, 0.6, 0.0, t[-1]) == pytest.approx(F_OUT, rel=1e-9)


def test_frequency_uses_only_the_window():
    # 500 MHz for 20 ns, then 600 MHz
    t = uniform_grid(60e-9, PERIOD / 100)
    f = np.where(t < 20e-9, 500e6, 600e6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    v = np.sin(phase)
    assert frequency(t, v, 0.0, 21e-9, 59e-9) == pytest.approx(600e6, rel=1e-4)
    assert frequency(t, v, 0.0, 0.0, 19e-9) == pytest.approx(500e6, rel=1e-4)


@pytest.mark.parametrize("t_start, t_stop", [
    (0.0, 1.5 * PERIOD),
    (5 * PERIOD, 5 * PERIOD),
    (6 * PERIOD, 2 * PERIOD),
    (-PERIOD, 5 * PERIOD),
    (0.0, 30 * PERIOD),
    (0.0, np.nan),
])
def test_frequency_rejects_bad_window(t_start, t_stop):
    t = uniform_grid(20 * PERIOD, PERIOD / 50)
    v = np.sin(2 * np.pi * F_OUT * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, t_start, t_stop)


def test_frequency_rejects_garbled_wave():
    t = uniform_grid(20 * PERIOD, PERIOD / 50)
    v = np.sin(2 * np.pi * F_OUT * t)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, 0.0, t[-1])
    with pytest.raises(MeasureError):
        frequency(t, v[:-1], 0.0, 0.0, t[-1])
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.0, 0.0, t[-1])


# PHASE ERROR

def ring_diff(t, first_crossing, ring_period):
    # Linear edges, so interpolated crossings are exact
    return np.clip(np.sin(2 * np.pi * (t - first_crossing) / ring_period) / 0.2, -1.0, 1.0)


def reference_edges(count):
    return (np.arange(count) + 1) / F_REF


@pytest.mark.parametrize("delay, expected", [(-0.1, 36.0), (0.1, -36.0), (0.45, -162.0), (-0.3, 108.0)])
def test_phase_error_sign_and_size(delay, expected):
    # Ring crossings at the reference edges shifted by delay periods
    t = jittered_grid(12 / F_REF, PERIOD / 100)
    v_diff = ring_diff(t, delay * PERIOD, PERIOD)
    error = phase_error_deg(reference_edges(10), t, v_diff, PERIOD)
    assert error.shape == (10,)
    assert error == pytest.approx(np.full(10, expected), abs=0.05)


def test_phase_error_wraps_to_half_open_range():
    # A slow ring puts the nearest crossing 0.528 nominal periods after the edge
    edge = 5 / F_REF
    ring_period = 1.1 * PERIOD
    t = jittered_grid(6 / F_REF, PERIOD / 100)
    v_diff = ring_diff(t, edge + 0.528 * PERIOD, ring_period)
    error = phase_error_deg([edge], t, v_diff, PERIOD)
    assert error == pytest.approx([360.0 * (1 - 0.528)], abs=0.05)
    assert -180.0 <= error[0] < 180.0


def test_phase_error_half_period_reads_minus_180():
    # Exact binary times, crossings half a period either side of the edge
    t = np.arange(0.0, 20.0, 0.25)
    v_diff = np.tile([0.0, -1.0, 0.0, 1.0], 20)
    assert crossings(t, v_diff, 0.0)[:2] == pytest.approx([0.5, 1.5])
    assert phase_error_deg([10.0], t, v_diff, 1.0)[0] == -180.0


def test_phase_error_follows_a_phase_step():
    t = jittered_grid(12 / F_REF, PERIOD / 100)
    edges = reference_edges(10)
    shift = np.where(t < 5.5 / F_REF, 0.0, 0.05 * PERIOD)
    v_diff = ring_diff(t - shift, 0.0, PERIOD)
    error = phase_error_deg(edges, t, v_diff, PERIOD)
    assert error[:5] == pytest.approx(np.zeros(5), abs=0.05)
    assert error[5:] == pytest.approx(np.full(5, -18.0), abs=0.05)


def test_phase_error_rejects_edge_without_crossing():
    # The ring stops after the fourth reference cycle
    t = jittered_grid(12 / F_REF, PERIOD / 100)
    v_diff = ring_diff(t, 0.0, PERIOD)
    v_diff[t > 4.2 / F_REF] = 1.0
    with pytest.raises(MeasureError):
        phase_error_deg(reference_edges(10), t, v_diff, PERIOD)


@pytest.mark.parametrize("edges, period", [
    ([], PERIOD),
    ([2 / F_REF, 1 / F_REF], PERIOD),
    ([1 / F_REF, 1 / F_REF], PERIOD),
    ([1 / F_REF, np.nan], PERIOD),
    ([12 / F_REF - 0.5 * PERIOD], PERIOD),
    ([0.5 * PERIOD], PERIOD),
    ([1 / F_REF], 0.0),
    ([1 / F_REF], -PERIOD),
])
def test_phase_error_rejects_bad_input(edges, period):
    t = jittered_grid(12 / F_REF, PERIOD / 100)
    v_diff = ring_diff(t, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        phase_error_deg(edges, t, v_diff, period)


def test_phase_error_rejects_garbled_wave():
    t = jittered_grid(12 / F_REF, PERIOD / 100)
    v_diff = ring_diff(t, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        phase_error_deg(reference_edges(10), t, v_diff[:-3], PERIOD)
    with pytest.raises(MeasureError):
        phase_error_deg(reference_edges(10), t[::-1], v_diff, PERIOD)
    v_diff[50] = np.nan
    with pytest.raises(MeasureError):
        phase_error_deg(reference_edges(10), t, v_diff, PERIOD)


# LOCK DECISION

BEFORE, AFTER = 90, 97  # reference edges before and after the 25 ps step
STEP_DEG = 5.4


def loop_errors(lock=12.0, start=-20.0, tau=12.0):
    """A loop that pulls in from start and corrects the step."""
    k = np.arange(BEFORE + AFTER)
    error = lock + start * np.exp(-k / 6.0)
    stepped = k >= BEFORE
    error[stepped] += STEP_DEG * np.exp(-(k[stepped] - BEFORE) / tau)
    return error


def free_errors(ppm, start=8.0):
    """A free ring off 600 MHz by ppm, which keeps the step."""
    k = np.arange(BEFORE + AFTER)
    drift = 360.0 * F_OUT * ppm * 1e-6 / F_REF
    error = start + drift * k + STEP_DEG * (k >= BEFORE)
    return np.mod(error + 180.0, 360.0) - 180.0


def held_at(error, window=16):
    """Circular mean of the last window, so that a test of another bound holds the lock point."""
    return circular_mean_deg(error[-window:])


def test_lock_when_step_corrected():
    result = lock_decision(loop_errors(), 600.3e6, F_OUT, BEFORE, 12.0)
    assert result["locked"] is True
    assert abs(result["step_residual_deg"]) < 0.01
    assert result["move_deg"] < 0.01
    assert result["freq_error"] == pytest.approx(5e-4)


def test_free_ring_keeps_the_step():
    # Passes the former test (under 1 degree over 16 edges, 0.1%), fails on the step
    error = free_errors(2.0)
    assert np.ptp(error[-16:]) < 1.0
    result = lock_decision(error, F_OUT * (1 + 2e-6), F_OUT, BEFORE, held_at(error))
    assert result["locked"] is False
    assert result["move_deg"] < 0.25
    assert result["step_residual_deg"] == pytest.approx(STEP_DEG + 97 * 0.00576, abs=0.01)


def test_free_ring_drifting_back_over_the_step():
    # Slow enough by 19 ppm to undo the step by the end, so only the move catches it
    ppm = -STEP_DEG / AFTER * F_REF / (360.0 * F_OUT) * 1e6
    error = free_errors(ppm)
    result = lock_decision(error, F_OUT * (1 + ppm * 1e-6), F_OUT, BEFORE, held_at(error))
    assert result["locked"] is False
    assert abs(result["step_residual_deg"]) < 1.0
    assert result["move_deg"] == pytest.approx(15 * STEP_DEG / AFTER, rel=1e-3)


@pytest.mark.parametrize("ppm", [-300.0, -40.0, -3.0, 3.0, 40.0, 300.0])
def test_free_ring_fails_at_any_error(ppm):
    error = free_errors(ppm)
    result = lock_decision(error, F_OUT * (1 + ppm * 1e-6), F_OUT, BEFORE, held_at(error))
    assert result["locked"] is False


@pytest.mark.parametrize("residual, locked", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_lock_step_residual_bound(residual, locked):
    error = loop_errors()
    error[-16:] += residual
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, 12.0)
    assert result["step_residual_deg"] == pytest.approx(residual, abs=0.01)
    assert result["locked"] is locked


@pytest.mark.parametrize("phase, locked", [
    (np.linspace(-0.1, 0.1, 16), True),
    (np.linspace(0.15, -0.15, 16), False),
    ([0.3] + [0.0] * 15, False),
    ([0.0] * 15 + [-0.3], False),
])
def test_lock_move_bound(phase, locked):
    error = loop_errors(lock=0.0)
    error[-16:] = phase
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, 0.0)
    assert result["move_deg"] == pytest.approx(np.ptp(phase), abs=1e-3)
    assert result["locked"] is locked


def test_lock_point_near_half_period():
    # Errors either side of -180/+180 are one settled phase, not a move
    error = np.mod(loop_errors(lock=179.9) + 180.0, 360.0) - 180.0
    error[-16:] = np.where(np.arange(16) % 2, 179.95, -179.95)
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, 179.9)
    assert result["locked"] is True
    assert result["move_deg"] == pytest.approx(0.1, abs=1e-6)


def test_lock_cycle_slip_then_still_moving():
    # Slips a cycle early on, then keeps a slow tail of 0.88 degrees over the last 16 edges
    error = loop_errors(lock=-52.0)
    error[3:6] = [139.0, -80.0, -75.0]
    error[-16:] += np.linspace(0.0, 0.88, 16)
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, -52.0)
    assert result["locked"] is False
    assert result["move_deg"] == pytest.approx(0.88, abs=0.01)


@pytest.mark.parametrize("freq, error, locked", [
    (600.9e6, 1.5e-3, False),
    (599.1e6, -1.5e-3, False),
    (600.5e6, 8.333e-4, True),
    (599.5e6, -8.333e-4, True),
    ([598e6, 602e6], 0.0, True),
])
def test_lock_frequency_tolerance(freq, error, locked):
    result = lock_decision(loop_errors(), freq, F_OUT, BEFORE, 12.0)
    assert result["freq_error"] == pytest.approx(error, abs=1e-6)
    assert result["locked"] is locked


def test_lock_limits_are_parameters():
    error = free_errors(2.0)
    assert lock_decision(error, F_OUT, F_OUT, BEFORE, held_at(error),
                         max_residual_deg=6.5)["locked"] is True
    assert lock_decision(error, F_OUT, F_OUT, BEFORE, held_at(error), max_move_deg=0.05,
                         max_residual_deg=6.5)["locked"] is False


@pytest.mark.parametrize("lock_point, offset, locked", [
    (16.9, -4.9, True),
    (7.1, 4.9, True),
    (17.1, -5.1, False),
    (6.9, 5.1, False),
])
def test_lock_offset_bound(lock_point, offset, locked):
    result = lock_decision(loop_errors(), F_OUT, F_OUT, BEFORE, lock_point)
    assert result["offset_deg"] == pytest.approx(offset, abs=0.01)
    assert result["locked"] is locked


def test_lock_offset_across_half_period():
    # Settled at 179.9 degrees against a lock point at -177 is 3.1 degrees, not 356.9
    error = np.mod(loop_errors(lock=179.9) + 180.0, 360.0) - 180.0
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, -177.0)
    assert result["offset_deg"] == pytest.approx(-3.1, abs=0.01)
    assert result["locked"] is True


def test_ring_held_away_from_the_lock_point():
    # The samplers' kick with the pump off: the step is corrected and the phase is still, but
    # 17 degrees from where the detector balances its pump
    error = loop_errors(lock=-49.1)
    result = lock_decision(error, F_OUT, F_OUT, BEFORE, -32.2)
    assert abs(result["step_residual_deg"]) < 0.01 and result["move_deg"] < 0.01
    assert result["offset_deg"] == pytest.approx(-16.9, abs=0.01)
    assert result["locked"] is False


@pytest.mark.parametrize("case", [
    "short", "empty", "nan", "nan freq", "no freq", "zero freq", "zero target", "window 1",
    "float window", "before too early", "after too short", "float before", "no lock point",
    "nan lock point", "two lock points",
])
def test_lock_rejects_bad_input(case):
    phase, freq, target, before, window = loop_errors(), F_OUT, F_OUT, BEFORE, 16
    lock_point = 12.0
    if case == "short":
        phase = phase[:BEFORE + 15]
    elif case == "empty":
        phase = []
    elif case == "nan":
        phase[-3] = np.nan
    elif case == "nan freq":
        freq = np.nan
    elif case == "no freq":
        freq = []
    elif case == "zero freq":
        freq = 0.0
    elif case == "zero target":
        target = 0.0
    elif case == "window 1":
        window = 1
    elif case == "float window":
        window = 16.0
    elif case == "before too early":
        before = 15
    elif case == "after too short":
        before = phase.size - 15
    elif case == "float before":
        before = float(BEFORE)
    elif case == "no lock point":
        lock_point = None
    elif case == "nan lock point":
        lock_point = np.nan
    elif case == "two lock points":
        lock_point = [12.0, 13.0]
    with pytest.raises(MeasureError):
        lock_decision(phase, freq, target, before, lock_point, window=window)


# STEP RESPONSE AND MODEL AGREEMENT

def test_step_response_known_decay():
    response = step_response_deg(loop_errors(lock=30.0), BEFORE)
    assert response.size == AFTER
    assert response[0] == pytest.approx(STEP_DEG, abs=1e-3)
    assert response[12] == pytest.approx(STEP_DEG / math.e, abs=1e-3)
    assert response[-1] == pytest.approx(STEP_DEG * math.exp(-96 / 12.0), abs=1e-4)


def test_step_response_across_half_period():
    error = np.mod(loop_errors(lock=177.0) + 180.0, 360.0) - 180.0
    response = step_response_deg(error, BEFORE)
    assert response[0] == pytest.approx(STEP_DEG, abs=1e-3)


@pytest.mark.parametrize("before", [15, BEFORE + AFTER])
def test_step_response_rejects_short_record(before):
    with pytest.raises(MeasureError):
        step_response_deg(loop_errors(), before)


@pytest.mark.parametrize("first, second, expected", [(1.08, -0.5, 20.0), (-0.5, 1.08, 20.0),
                                                     (-1.62, 0.54, 30.0), (0.54, -1.62, 30.0)])
def test_model_error_largest_gap(first, second, expected):
    transistor = STEP_DEG * np.exp(-np.arange(40) / 8.0)
    model = transistor.copy()
    model[3] += first
    model[20] += second
    assert model_error_pct(transistor, model, STEP_DEG) == pytest.approx(expected)
    assert model_error_pct(model, transistor, -STEP_DEG) == pytest.approx(expected)


@pytest.mark.parametrize("case", ["lengths", "empty", "nan", "zero step", "nan step"])
def test_model_error_rejects_bad_input(case):
    transistor = STEP_DEG * np.exp(-np.arange(40) / 8.0)
    model, step = transistor.copy(), STEP_DEG
    if case == "lengths":
        model = model[:-1]
    elif case == "empty":
        transistor, model = [], []
    elif case == "nan":
        model[5] = np.nan
    elif case == "zero step":
        step = 0.0
    elif case == "nan step":
        step = np.nan
    with pytest.raises(MeasureError):
        model_error_pct(transistor, model, step)


# REFERENCE SPUR

def pm_record(t, f_out, beta):
    return 2 * np.pi * f_out * t + beta * np.sin(2 * np.pi * F_REF * t)


@pytest.mark.parametrize("beta", [0.02, 0.05, 0.1])
def test_spur_of_phase_modulated_sine(beta):
    t = jittered_grid(40 / F_REF, PERIOD / 50)
    v = 0.6 + 0.5 * np.sin(pm_record(t, F_OUT, beta))
    assert ref_spur_dbc(t, v, F_REF, F_OUT) == pytest.approx(pm_spur_dbc(beta), abs=0.01)


@pytest.mark.parametrize("f_out", [450e6, 525e6, 600e6])
def test_spur_of_phase_modulated_clock(f_out):
    t = jittered_grid(40 / F_REF, 1 / (100 * f_out))
    v = clock(pm_record(t, f_out, 0.05))
    assert ref_spur_dbc(t, v, F_REF, f_out) == pytest.approx(pm_spur_dbc(0.05), abs=0.05)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_spur_picks_larger_side(lower, upper):
    t = jittered_grid(34 / F_REF, PERIOD / 100)
    v = (np.sin(2 * np.pi * F_OUT * t)
         + lower * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
         + upper * np.sin(2 * np.pi * (F_OUT + F_REF) * t))
    assert ref_spur_dbc(t, v, F_REF, F_OUT) == pytest.approx(20 * math.log10(0.03), abs=0.01)


@pytest.mark.parametrize("beta", [0.03, -0.03])
def test_spur_picks_larger_side_of_am_and_pm(beta):
    # The AM sidebands add to one PM sideband and cancel the other
    depth = 0.06
    t = jittered_grid(34 / F_REF, PERIOD / 50)
    v = (1 + depth * np.cos(2 * np.pi * F_REF * t)) * np.cos(pm_record(t, F_OUT, beta))
    larger = bessel(1, abs(beta)) + depth / 2 * (bessel(0, beta) + bessel(2, beta))
    assert ref_spur_dbc(t, v, F_REF, F_OUT) == pytest.approx(20 * math.log10(larger / bessel(0, beta)), abs=0.01)


def test_spur_reads_the_cycles_before_t_stop():
    # beta 0.1 for 40 reference cycles, then 0.03
    t = jittered_grid(80 / F_REF, PERIOD / 50)
    beta = np.where(t < 40 / F_REF, 0.1, 0.03)
    v = np.sin(pm_record(t, F_OUT, beta))
    assert ref_spur_dbc(t, v, F_REF, F_OUT) == pytest.approx(pm_spur_dbc(0.03), abs=0.01)
    assert ref_spur_dbc(t, v, F_REF, F_OUT, t_stop=40 / F_REF) == pytest.approx(pm_spur_dbc(0.1), abs=0.01)
    assert ref_spur_dbc(t, v, F_REF, F_OUT, cycles=16, t_stop=40 / F_REF) == pytest.approx(
        pm_spur_dbc(0.1), abs=0.01)


@pytest.mark.parametrize("duration, f_out, kwargs", [
    (30 / F_REF, F_OUT, {}),
    (40 / F_REF, F_OUT, {"t_stop": 20 / F_REF}),
    (40 / F_REF, F_OUT, {"t_stop": 41 / F_REF}),
    (40 / F_REF, 601e6, {}),
    (40 / F_REF, 50e6, {}),
    (40 / F_REF, F_OUT, {"cycles": 0}),
    (40 / F_REF, F_OUT, {"cycles": 32.0}),
])
def test_spur_rejects_bad_record(duration, f_out, kwargs):
    t = jittered_grid(duration, PERIOD / 50)
    v = np.sin(pm_record(t, F_OUT, 0.05))
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, v, F_REF, f_out, **kwargs)


def test_spur_rejects_missing_carrier():
    t = jittered_grid(40 / F_REF, PERIOD / 50)
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, np.sin(2 * np.pi * 590e6 * t), F_REF, F_OUT)
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, np.full_like(t, 0.6), F_REF, F_OUT)


def test_spur_rejects_garbled_wave():
    t = jittered_grid(40 / F_REF, PERIOD / 50)
    v = np.sin(pm_record(t, F_OUT, 0.05))
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, v[1:], F_REF, F_OUT)
    with pytest.raises(MeasureError):
        ref_spur_dbc(t[::-1], v, F_REF, F_OUT)
    v[-10] = np.nan
    with pytest.raises(MeasureError):
        ref_spur_dbc(t, v, F_REF, F_OUT)


# POWER

def test_power_of_one_supply():
    t = uniform_grid(100e-9, 0.1e-9)
    assert power_mw(t, [np.full_like(t, -2e-3)], [1.2], 10e-9, 90e-9) == pytest.approx(2.4, rel=1e-9)


def test_power_sums_supplies():
    # vdda carries a ripple of whole cycles, which averages out
    t = uniform_grid(100e-9, 0.05e-9)
    vdda = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * F_OUT * t))
    vdd = np.full_like(t, -3e-3)
    window = (10 * PERIOD, 50 * PERIOD)
    assert power_mw(t, [vdda, vdd], [1.5, 1.2], *window) == pytest.approx(5.1, rel=1e-4)
    assert power_mw(t, [vdd, vdda], [1.2, 1.5], *window) == pytest.approx(5.1, rel=1e-4)


def test_power_integrates_between_samples():
    # A ramp on a coarse grid, with window ends between samples
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = -1e-3 * t / 1e-9
    assert power_mw(t, [current], [1.0], 0.5e-9, 3.25e-9) == pytest.approx(1.875, rel=1e-9)


def test_power_rejects_returned_power():
    t = uniform_grid(100e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [np.full_like(t, 2e-3)], [1.2], 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [np.full_like(t, -5e-3), np.full_like(t, 1e-3)], [1.5, 1.2], 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [np.zeros_like(t)], [1.2], 10e-9, 90e-9)


@pytest.mark.parametrize("case", [
    "no supply", "fewer volts", "short current", "nan current", "nan volt", "zero volt", "array volt",
    "window outside", "window reversed", "time reversed",
])
def test_power_rejects_bad_input(case):
    t = uniform_grid(100e-9, 0.1e-9)
    current = np.full_like(t, -2e-3)
    currents, volts, window = [current, current], [1.5, 1.2], (10e-9, 90e-9)
    if case == "no supply":
        currents, volts = [], []
    elif case == "fewer volts":
        volts = [1.5]
    elif case == "short current":
        currents = [current, current[:-1]]
    elif case == "nan current":
        currents = [current, np.where(t > 50e-9, np.nan, current)]
    elif case == "nan volt":
        volts = [1.5, np.nan]
    elif case == "zero volt":
        volts = [1.5, 0.0]
    elif case == "array volt":
        volts = [1.5, np.full_like(t, 1.2)]
    elif case == "window outside":
        window = (10e-9, 120e-9)
    elif case == "window reversed":
        window = (90e-9, 10e-9)
    elif case == "time reversed":
        t = t[::-1]
    with pytest.raises(MeasureError):
        power_mw(t, currents, volts, *window)


# DUTY CYCLE

def pulse_train(duty, t, delay=0.0):
    phase = np.mod((t - delay) * F_OUT, 1.0)
    return np.where(phase < duty, 1.2, 0.0)


@pytest.mark.parametrize("duty", [0.234, 0.5, 0.7])
def test_duty_of_pulse_train(duty):
    t = uniform_grid(60e-9, 1e-12)
    assert duty_pct(t, pulse_train(duty, t, 0.3e-9), 0.6, 5e-9, 55e-9) == pytest.approx(100 * duty, abs=0.1)


def test_duty_of_complement():
    # A swapped edge reads the complement
    t = uniform_grid(60e-9, 1e-12)
    v = 1.2 - pulse_train(0.3, t)
    assert duty_pct(t, v, 0.6, 5e-9, 55e-9) == pytest.approx(70.0, abs=0.1)


def test_duty_depends_on_level():
    # A sine with an offset spends more time above a level below its middle
    t = jittered_grid(60e-9, 5e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * F_OUT * t)
    expected = 50.0 + 100.0 * math.asin(0.25 / 0.5) / math.pi
    assert duty_pct(t, v, 0.35, 5e-9, 55e-9) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("case", ["flat", "one edge", "nan", "outside", "reversed", "short"])
def test_duty_rejects_bad_input(case):
    t = uniform_grid(60e-9, 1e-12)
    v = pulse_train(0.5, t)
    window = (5e-9, 55e-9)
    if case == "flat":
        v = np.zeros_like(t)
    elif case == "one edge":
        window = (5e-9, 6.5e-9)
    elif case == "nan":
        v[1000] = np.nan
    elif case == "outside":
        window = (5e-9, 70e-9)
    elif case == "reversed":
        t = t[::-1]
    elif case == "short":
        v = v[:-1]
    with pytest.raises(MeasureError):
        duty_pct(t, v, 0.6, *window)
