import numpy as np
import pytest

from bauquad import loop
from bauquad.measure import MeasureError
from bauquad.spice import SimulationError

PERIOD = 1 / loop.REF_HZ
VDD = 1.2
FIRST = 30e-9


def jittered_grid(start, stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * (stop - start) / step))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def pwl_points(text):
    body = text.split("PWL(", 1)[1].replace(")", " ")
    numbers = [float(word) for line in body.splitlines() for word in line.lstrip("+").split()]
    return np.array(numbers).reshape(-1, 2)


def reference_edges(run):
    points = pwl_points(loop.reference_pwl(run, VDD))
    time, level = points[:, 0], points[:, 1]
    assert np.all(np.diff(time) > 0.0)
    assert set(level) <= {0.0, VDD}
    rising = (level[:-1] == 0.0) & (level[1:] == VDD)
    falling = (level[:-1] == VDD) & (level[1:] == 0.0)
    assert np.diff(time)[rising] == pytest.approx(loop.REF_EDGE, abs=1e-13)
    return time[:-1][rising], time[:-1][falling]


# REFERENCE SOURCE

def test_reference_edges_without_step():
    run = loop.Run(band=16, vctrl=0.55, first_edge=FIRST, stop=FIRST + 9.5 * PERIOD)
    rises, falls = reference_edges(run)
    expected = FIRST + np.arange(10) * PERIOD
    assert rises == pytest.approx(expected, abs=1e-12)
    assert falls == pytest.approx(expected + PERIOD / 2, abs=1e-12)


@pytest.mark.parametrize("step", [25e-12, -25e-12, 3e-9, -3e-9])
@pytest.mark.parametrize("offset, moved", [(-1e-9, 4), (0.0, 4), (1e-12, 5)])
def test_reference_edges_after_step_at_move(step, offset, moved):
    run = loop.Run(band=16, vctrl=0.55, first_edge=FIRST, stop=FIRST + 9.5 * PERIOD,
                   step_at=FIRST + 4 * PERIOD + offset, step=step)
    rises, falls = reference_edges(run)
    count = np.arange(10)
    expected = FIRST + count * PERIOD + np.where(count >= moved, step, 0.0)
    assert rises == pytest.approx(expected, abs=1e-12)
    assert falls == pytest.approx(expected + PERIOD / 2, abs=1e-12)


def test_reference_without_edges_before_stop():
    # As in the settling and search runs
    run = loop.Run(band=16, vctrl=0.55, first_edge=1.0, stop=40e-9)
    assert pwl_points(loop.reference_pwl(run, VDD)).tolist() == [[0.0, 0.0]]


# HELPER PULL

def helper_waves(run, pull):
    # vctrl kicked at the first moved edge, then creeping to its final value
    moved = run.step_at + 1e-9 + run.step
    time = jittered_grid(0.0, run.stop, 40e-12)
    knots = [0.0, moved, moved + 0.5e-9, moved + 3 * PERIOD, run.stop]
    vctrl = np.interp(time, knots, [0.5, 0.5, 0.5 + 0.6 * pull, 0.5 + pull, 0.5 + pull])
    return {"time": time, "v(vctrl)": vctrl}


def helper_run(step):
    return loop.Run(band=16, vctrl=0.55, first_edge=FIRST, stop=FIRST + 12 * PERIOD,
                    step_at=FIRST + 2 * PERIOD - 1e-9, step=step, helper_on=FIRST + 2e-9,
                    dead_zone=False)


@pytest.mark.parametrize("step", [-3e-9, 3e-9])
@pytest.mark.parametrize("pull", [-0.025, 0.04])
def test_helper_pull_known_change(step, pull):
    run = helper_run(step)
    assert loop.helper_pull(helper_waves(run, pull), run) == pytest.approx(pull, abs=1e-9)


def test_helper_pull_ignores_drift_before_the_step():
    run = helper_run(-3e-9)
    waves = helper_waves(run, 0.04)
    early = waves["time"] < run.step_at - 5e-9
    waves["v(vctrl)"][early] += 0.1 * (run.step_at - 5e-9 - waves["time"][early]) / run.step_at
    assert loop.helper_pull(waves, run) == pytest.approx(0.04, abs=1e-9)


def test_helper_pull_averages_over_time():
    # A 10 mV kick for the first tenth of the last period, sampled ten times as densely
    run = helper_run(3e-9)
    waves = helper_waves(run, 0.04)
    kick_end = run.stop - 0.9 * PERIOD
    time = np.concatenate((waves["time"][waves["time"] < run.stop - PERIOD],
                           np.linspace(run.stop - PERIOD, kick_end, 100, endpoint=False),
                           np.linspace(kick_end, run.stop, 90)))
    vctrl = np.interp(time, waves["time"], waves["v(vctrl)"]) + np.where(
        (time >= run.stop - PERIOD) & (time < kick_end), 0.01, 0.0)
    assert loop.helper_pull({"time": time, "v(vctrl)": vctrl}, run) == pytest.approx(0.041, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(-2e-9, 0.0), (0.0, -1.5 * PERIOD)])
def test_helper_pull_rejects_short_record(start, stop):
    # The record starts after the sample before the step, or ends before the last period
    run = helper_run(-3e-9)
    waves = helper_waves(run, 0.04)
    keep = (waves["time"] >= run.step_at + start) & (waves["time"] <= run.stop + stop)
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises((SimulationError, MeasureError)):
        loop.helper_pull(short, run)


# HELD DIFFERENCE

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_difference_interpolates(sign):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    waves = {"time": time,
             "v(xbq.vs_p)": 0.6 + sign * np.array([0.00, 0.02, 0.06, 0.06]),
             "v(xbq.vs_n)": 0.6 - sign * np.array([0.00, 0.01, 0.01, 0.03])}
    assert loop.held_difference(waves, 1.25e-9) == pytest.approx(sign * 0.04, abs=1e-12)
    assert loop.held_difference(waves, 2.5e-9) == pytest.approx(sign * 0.08, abs=1e-12)
    assert loop.held_difference(waves, 3e-9) == pytest.approx(sign * 0.09, abs=1e-12)


@pytest.mark.parametrize("at", [-1e-9, 4e-9, np.nan])
def test_held_difference_rejects_time_outside_record(at):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    waves = {"time": time, "v(xbq.vs_p)": 0.6 + 0.01 * np.arange(4), "v(xbq.vs_n)": np.full(4, 0.6)}
    with pytest.raises((SimulationError, MeasureError)):
        loop.held_difference(waves, at)


# CYCLE SLIPS

@pytest.mark.parametrize("error, slips", [
    ([-20.0, -10.0, -5.0, -1.0, 0.0], 0),
    ([-48.0, 27.0, 139.0, -80.0, -75.0, -52.0], 1),
    ([52.0, -27.0, -139.0, 80.0, 75.0, 52.0], -1),
    ([170.0, -175.0, -170.0, 175.0, 170.0], 0),
])
def test_cycle_slips(error, slips):
    assert loop.cycle_slips(error) == slips


# PUMP BALANCE

def balance_waves(slope=26e-6, intercept=-1.85e-6, edges=24, start_kick=-8e-6, seed=4):
    """Held differences that step at each reference edge and are equalized while ref is low, and a
    filter whose C1 and C2 take each period's charge from the pump during pul. Half of the last
    charge is still on C2 when the next edge comes, and vreg creeps."""
    period = 1 / loop.REF_HZ
    starts = 30e-9 + period * np.arange(edges)
    t = np.arange(0.0, starts[-1] + period, 10e-12)
    corners = np.concatenate([[start, start + 150e-12, start + period / 2,
                               start + period / 2 + 150e-12] for start in starts])
    ref = np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], edges))
    rng = np.random.default_rng(seed)
    held = 0.55 * np.sin(0.7 * np.arange(edges) + 0.3) + rng.normal(0.0, 0.002, edges)
    charge = slope * held + intercept
    charge[0] += start_kick
    vreg = 1.2 + 2e-4 * t / t[-1]
    stored = np.zeros_like(t)
    on_c2 = np.zeros_like(t)
    difference = np.zeros_like(t)
    for start, value, sample in zip(starts, charge, held):
        stored[t >= start + 1.5e-9] += value
        on_c2[t >= start + 1.5e-9] = 0.5 * value / loop.FILTER_SHARE
        inside = (t >= start + 0.2e-9) & (t < start + period / 2)
        difference[inside] = sample
    nzero = vreg - 0.66 + (stored - loop.FILTER_SHARE * on_c2) / (1 + loop.FILTER_SHARE)
    return {"time": t, "v(ref_in)": ref, "v(vreg)": vreg, f"v({loop.INTEGRATOR})": nzero,
            "v(vctrl)": nzero + on_c2, "v(xbq.vs_p)": 0.4 + difference / 2,
            "v(xbq.vs_n)": 0.4 - difference / 2}


@pytest.mark.parametrize("slope, intercept", [(26e-6, -1.85e-6), (26e-6, 1.85e-6), (13e-6, -0.5e-6)])
def test_pump_balance_known_intercept(slope, intercept):
    result = loop.pump_balance(balance_waves(slope, intercept), VDD)
    assert result["balance"] == pytest.approx(-intercept / slope, abs=2e-3)
    assert result["slope"] == pytest.approx(slope, rel=0.02)


def test_pump_balance_needs_the_share_on_c2():
    # Read from nzero alone, half of every charge would be missing when the next edge comes.
    waves = balance_waves()
    waves["v(vctrl)"] = waves[f"v({loop.INTEGRATOR})"].copy()
    try:
        balance = loop.pump_balance(waves, VDD)["balance"]
    except MeasureError:
        return
    assert abs(balance - 1.85 / 26) > 0.01


@pytest.mark.parametrize("case", ["inverted", "unrelated", "few edges"])
def test_pump_balance_rejects_a_pump_that_does_not_follow(case):
    if case == "inverted":
        waves = balance_waves(slope=-26e-6)
    elif case == "unrelated":
        waves = balance_waves()
        rng = np.random.default_rng(7)
        steps = np.repeat(rng.uniform(-20e-6, 20e-6, 26), waves["time"].size // 26 + 1)
        waves[f"v({loop.INTEGRATOR})"] = waves[f"v({loop.INTEGRATOR})"] + np.cumsum(
            steps[:waves["time"].size]) / 1300
    else:
        waves = balance_waves(edges=5)
    with pytest.raises(MeasureError):
        loop.pump_balance(waves, VDD)


# RING DRIFT AT EACH PHASE

KVCO = -1.4e9


def drift_waves(offset_hz=-0.6e6, kick_deg=0.0, excursion=0.0, sweep=150e-12, edges=24, every=2):
    """A ring whose frequency follows vctrl against vreg through KVCO, with a fixed offset at the
    starting vctrl. The samplers' kick moves its phase by kick_deg times the cosine of the phase
    error at each edge, half a reference period later, away from the crossings that are read. vctrl
    makes an excursion during every second period, as a pump would."""
    period = 1 / loop.REF_HZ
    count = np.arange(edges)
    starts = 30e-9 + period * count + sweep * (count // every)
    t = np.arange(0.0, starts[-1] + period, 5e-12)
    corners = np.concatenate([[start, start + 150e-12, start + period / 2, start + period / 2 + 150e-12]
                              for start in starts])
    ref = np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], edges))
    vreg = np.full_like(t, 1.2)
    tuning = np.zeros_like(t)
    for index, start in enumerate(starts):
        if index % 2 == 0:
            tuning[(t >= start + 2e-9) & (t < start + 8e-9)] = excursion
    frequency = 600e6 + offset_hz + KVCO * tuning
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    for start in starts:
        error = 360.0 * np.interp(start + 75e-12, t, phase) % 360.0
        phase[t >= start + period / 2] += kick_deg / 360.0 * np.cos(np.radians(error))
    ring = np.sin(2 * np.pi * phase)
    return {"time": t, "v(ref_in)": ref, "v(xbq.ck0)": ring / 2, "v(xbq.ck180)": -ring / 2,
            "v(vctrl)": vreg - 0.66 + tuning, "v(vreg)": vreg}


@pytest.mark.parametrize("offset_hz, excursion", [(-0.6e6, 0.0), (0.4e6, 0.0), (-0.6e6, 1e-3)])
def test_phase_drift_undoes_a_frequency_offset(offset_hz, excursion):
    # The pump's vctrl excursions inside a pair move the ring, and must not move the answer
    phases, shifts = loop.phase_drift(drift_waves(offset_hz, excursion=excursion), VDD, 600e6, KVCO)
    assert phases.size == 11
    assert shifts == pytest.approx(np.full(11, -offset_hz / KVCO), abs=0.02e-3)


def test_phase_drift_follows_the_kick_at_each_phase():
    # A kick that retards the ring near a phase error of 0 needs a faster ring, a lower vctrl there
    phases, shifts = loop.phase_drift(drift_waves(-0.6e6, kick_deg=-4.0), VDD, 600e6, KVCO)
    per_degree = loop.REF_HZ / (360.0 * KVCO)
    expected = 0.6e6 / KVCO + 4.0 * per_degree * np.cos(np.radians(phases))
    assert shifts == pytest.approx(expected, abs=0.03e-3)


def test_shift_at_wraps_around_the_circle():
    phases = np.array([-170.0, -90.0, 0.0, 90.0, 170.0])
    shifts = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert loop.shift_at(phases, shifts, 180.0) == pytest.approx(5.0 - 4.0 * 10.0 / 20.0)
    assert loop.shift_at(phases[::-1], shifts[::-1], 45.0) == pytest.approx(3.5)


def test_phase_drift_takes_every_pair_of_a_group():
    # A steady run repeats each phase over four edges, so three pairs a group after the first
    waves = drift_waves(0.5e6, sweep=25e-12, edges=12, every=4, excursion=1e-3)
    phases, shifts = loop.phase_drift(waves, VDD, 600e6, KVCO, every=4, pairs=3)
    assert phases.size == 6
    assert shifts == pytest.approx(np.full(6, -0.5e6 / KVCO), abs=0.02e-3)


def test_phase_drift_with_one_pair_a_group_is_short_of_pairs_on_a_steady_run():
    waves = drift_waves(sweep=25e-12, edges=12, every=4)
    with pytest.raises(MeasureError):
        loop.phase_drift(waves, VDD, 600e6, KVCO, every=4)


@pytest.mark.parametrize("pairs, every", [(0, 4), (4, 4)])
def test_phase_drift_rejects_pairs_outside_a_group(pairs, every):
    with pytest.raises(MeasureError):
        loop.phase_drift(drift_waves(), VDD, 600e6, KVCO, every=every, pairs=pairs)


def test_phase_drift_follows_the_kick_on_a_steady_run():
    phases, shifts = loop.phase_drift(drift_waves(-0.6e6, kick_deg=-4.0, sweep=25e-12, edges=12,
                                                  every=4), VDD, 600e6, KVCO, every=4, pairs=3)
    per_degree = loop.REF_HZ / (360.0 * KVCO)
    expected = 0.6e6 / KVCO + 4.0 * per_degree * np.cos(np.radians(phases))
    assert shifts == pytest.approx(expected, abs=0.03e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_shift_near_reads_the_line_at_the_phase(order):
    phases = np.array([-40.0, -38.0, -35.0, -33.0, -30.0])[::order]
    shifts = 1e-3 + 2e-5 * (phases + 36.0)
    assert loop.shift_near(phases, shifts, -36.0) == pytest.approx(1e-3, abs=1e-9)
    assert loop.shift_near(phases, shifts, -26.0) == pytest.approx(1.2e-3, abs=1e-9)


def test_shift_near_wraps_around_the_circle():
    phases = np.array([175.0, 178.0, -179.0, -176.0])
    shifts = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-4
    # From 180 degrees the phases lie at -5, -2, 1 and 4, on a line of 1e-4 / 3 a degree
    assert loop.shift_near(phases, shifts, 180.0) == pytest.approx(1e-4 * (1 + 5 / 3), abs=1e-9)


@pytest.mark.parametrize("case", ["few", "still", "far"])
def test_shift_near_rejects_what_does_not_reach_the_phase(case):
    phases = {"few": [-36.0, -34.0, -32.0], "still": [-35.0, -35.2, -34.9, -35.1],
              "far": [10.0, 12.0, 14.0, 16.0]}[case]
    with pytest.raises(MeasureError):
        loop.shift_near(phases, np.zeros(len(phases)), -35.0)


@pytest.mark.parametrize("case", ["few edges", "flat ring"])
def test_phase_drift_rejects_a_garbled_sweep(case):
    waves = drift_waves(edges=7 if case == "few edges" else 24)
    if case == "flat ring":
        waves["v(xbq.ck0)"] = np.full_like(waves["time"], 0.5)
        waves["v(xbq.ck180)"] = np.full_like(waves["time"], 0.2)
    with pytest.raises(MeasureError):
        loop.phase_drift(waves, VDD, 600e6, KVCO)


# CLOSED-LOOP START

def test_closed_loop_run_starts_the_dummies_at_the_placed_levels():
    state = {"xbq.xsampler.xs0.dummy": 1.1, "xbq.xsampler.xs0.xc2.1": 1.1,
             "xbq.xsampler.xs0.hold": 0.7, "xbq.xsampler.xs180.dummy": 0.3,
             "xbq.xsampler.xs180.xc2.1": 0.3, "xbq.ck0": 0.9}
    placement = dict(first_edge=41e-9, vctrl=0.54, crossing_v=0.45,
                     dummies={"xs0": 0.46, "xs180": 0.44})
    run = loop.closed_loop_run({"band": 31}, placement, 8, state)
    assert run.state["xbq.xsampler.xs0.dummy"] == run.state["xbq.xsampler.xs0.xc2.1"] == 0.46
    assert run.state["xbq.xsampler.xs180.dummy"] == run.state["xbq.xsampler.xs180.xc2.1"] == 0.44
    assert run.state["xbq.xsampler.xs0.hold"] == 0.7
    assert run.state["xbq.vs_p"] == run.state["xbq.vs_n"] == 0.45
    assert state["xbq.xsampler.xs0.dummy"] == 1.1


# LOCK POINT AT A STEADY PHASE

def steady_waves(lock=-33.0, slope=0.024, balance=0.076, first_phase=-38.0, edges=12):
    """A ring at 600 MHz, reference edges that start at first_phase and step 25 ps later every
    fourth edge, and a held difference that rises by slope per degree of phase error."""
    period = 1 / loop.REF_HZ
    count = np.arange(edges)
    starts = 30e-9 + first_phase / 360 / 600e6 - 75e-12 + period * count + 25e-12 * (count // 4)
    t = np.arange(0.0, starts[-1] + period, 5e-12)
    corners = np.concatenate([[start, start + 150e-12, start + period / 2, start + period / 2 + 150e-12]
                              for start in starts])
    ref = np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], edges))
    ring = np.sin(2 * np.pi * 600e6 * t)
    difference = np.zeros_like(t)
    for start in starts:
        error = (360.0 * 600e6 * (start + 75e-12) + 180.0) % 360.0 - 180.0
        inside = (t >= start + 0.2e-9) & (t < start + period / 2)
        difference[inside] = balance + slope * (error - lock)
    return {"time": t, "v(ref_in)": ref, "v(xbq.ck0)": ring / 2, "v(xbq.ck180)": -ring / 2,
            "v(xbq.vs_p)": 0.4 + difference / 2, "v(xbq.vs_n)": 0.4 - difference / 2}


@pytest.mark.parametrize("lock, balance", [(-33.0, 0.076), (-30.0, 0.0), (-38.0, -0.05)])
def test_steady_lock_known_phase(lock, balance):
    waves = steady_waves(lock=lock, balance=balance)
    assert loop.steady_lock(waves, VDD, 600e6, balance) == pytest.approx(lock, abs=0.2)


def test_steady_lock_moves_with_the_balance():
    # A balance 0.048 V higher at 0.024 V a degree needs the ring 2 degrees further ahead
    waves = steady_waves(lock=-33.0, balance=0.076)
    assert loop.steady_lock(waves, VDD, 600e6, 0.124) == pytest.approx(-31.0, abs=0.2)


@pytest.mark.parametrize("case", ["inverted", "still", "few edges"])
def test_steady_lock_rejects_a_garbled_run(case):
    if case == "inverted":
        waves = steady_waves(slope=-0.024)
    elif case == "still":
        # A held difference that ignores the phase
        waves = steady_waves()
        waves["v(xbq.vs_p)"] = np.full_like(waves["time"], 0.43)
        waves["v(xbq.vs_n)"] = np.full_like(waves["time"], 0.4)
    else:
        waves = steady_waves(edges=5)
    with pytest.raises(MeasureError):
        loop.steady_lock(waves, VDD, 600e6, 0.076)


# BAND SEARCH
def linear_ring(monkeypatch, slope=-1.2e9, top=477e6):
    """Band 31 at 0.55 V gives top, every band below 20 MHz less, and vctrl moves it by slope."""
    def frequency(band, vctrl):
        return top - 20e6 * (31 - band) + slope * (vctrl - 0.55)
    monkeypatch.setattr(loop, "simulate", lambda bench, name, run, *args, **kwargs: run)
    monkeypatch.setattr(loop, "free_frequency", lambda run, start, stop: frequency(run.band, run.vctrl))
    return frequency


@pytest.mark.parametrize("top", [477e6, 480e6])
def test_search_band_keeps_a_slope_when_a_probe_lands_on_target(monkeypatch, top):
    # With 477 MHz at 0.55 V, the 0.45 V probe gives exactly 600 MHz and the secant's next step
    # lands on it again.
    frequency = linear_ring(monkeypatch, top=top)
    point = loop.search_band(None, 600e6, 8, {}, log=lambda text: None)
    assert point["band"] == 31
    assert point["kvco"] == pytest.approx(-1.2e9, rel=1e-6)
    assert frequency(31, point["vctrl"]) == pytest.approx(600e6, rel=5e-4)


@pytest.mark.parametrize("kvco", [0.0, 1.2e9, float("nan")])
def test_trim_refuses_a_gain_that_is_not_negative(kvco):
    with pytest.raises(SimulationError):
        loop.trim(dict(frequency=598e6), dict(band=31, vctrl=0.45, kvco=kvco), 600e6, 0.45,
                  log=lambda text: None)


@pytest.mark.parametrize("frequency, trimmed", [(598e6, 0.45 - 2e6 / 1.6e9), (601e6, 0.45 + 1e6 / 1.6e9)])
def test_trim_steps_along_the_gain(frequency, trimmed):
    point = dict(band=31, vctrl=0.45, kvco=-1.6e9)
    assert loop.trim(dict(frequency=frequency), point, 600e6, 0.45, log=lambda text: None) == \
        pytest.approx(trimmed, abs=1e-9)


# PLACEMENT ON THE FRAME RUN

def frame_case(divider_at=31.0e-9):
    """A ring crossing every 1/600 MHz from 18 ns, one divider edge, and ck0 a ramp in time."""
    t = np.arange(0.0, 50e-9, 5e-12)
    waves = {"time": t, **{f"v({node})": t * 1e7 for node in loop.DUMMIES.values()}}
    return dict(waves=waves, ring=18e-9 + np.arange(16) / 600e6, divider=np.array([divider_at]),
                source_delay=75e-12, ref_delay=200e-12)


@pytest.mark.parametrize("divider_at", [31.0e-9, 38.4e-9])
def test_place_takes_the_crossing_nearest_the_divider(divider_at):
    framed = frame_case(divider_at)
    edge, skew, dummies = loop.place(framed, -50.0, 600e6)
    edges = framed["ring"] - 50.0 / 360 / 600e6 - 75e-12
    samples = edges + 275e-12
    best = np.argmin(np.where(framed["ring"] > 20e-9, abs(divider_at - samples), np.inf))
    assert edge == pytest.approx(edges[best], abs=1e-15)
    assert skew == pytest.approx(divider_at - samples[best], abs=1e-15)
    assert abs(skew) < 0.5 / 600e6
    held = edge + 275e-12 - 0.5 / loop.REF_HZ
    assert dummies["xs90"] == pytest.approx(held * 1e7, rel=1e-6)


def test_place_moves_the_edge_with_the_phase():
    framed = frame_case()
    early = loop.place(framed, -50.0, 600e6)[0]
    late = loop.place(framed, -30.0, 600e6)[0]
    assert late - early == pytest.approx(20.0 / 360 / 600e6, abs=1e-15)


def test_place_without_crossings_fails():
    framed = frame_case()
    framed["ring"] = framed["ring"][:1]
    with pytest.raises(SimulationError):
        loop.place(framed, -50.0, 600e6)


@pytest.mark.parametrize("frequency", [597e6, 603e6])
def test_rescale_moves_the_crossings_with_the_period(frequency):
    framed = frame_case()
    framed["frequency"] = 600e6
    moved = loop.rescale(framed, frequency)
    assert np.diff(moved["ring"]) == pytest.approx(np.full(15, 1 / frequency), rel=1e-9)
    assert moved["divider"][0] == pytest.approx(31.0e-9 * 600e6 / frequency, rel=1e-12)
    # ck0 at a moved time is what it was at the unmoved one
    at = moved["waves"]["time"][4000]
    assert np.interp(at, moved["waves"]["time"], moved["waves"]["v(xbq.ck0)"]) == \
        pytest.approx(framed["waves"]["time"][4000] * 1e7, rel=1e-9)
    assert framed["ring"][1] - framed["ring"][0] == pytest.approx(1 / 600e6, rel=1e-9)
