import math

import numpy as np
import pytest

from bauquad import loopmodel, measure
from bauquad.loopmodel import ModelError

# The plan's loop budget
PLAN = {"kpd_v_per_rad": 1.2, "gm_s": 10e-6,
        "filter": {"r_ohm": 12e3, "c1_f": 40e-12, "c2_f": 1.5e-12}}
KVCO = -100e6
RATIO = 8


# HAND CALCULATION
# G(jw) = a (1 + jw/wz) exp(-jw Td) / ((jw)^2 (1 + jw/wp)), written out in magnitude and phase

def hand_terms(gain=1.0, ratio=RATIO, kvco=KVCO):
    r, c1, c2 = 12e3, 40e-12, 1.5e-12
    a = gain * 1.2 * 10e-6 / ratio * 2 * math.pi * abs(kvco) / (c1 + c2)
    return a, 1 / (r * c1), (c1 + c2) / (r * c1 * c2), 0.5 / 75e6


def hand_gain(w, terms):
    a, wz, wp, delay = terms
    magnitude = a * math.sqrt(1 + (w / wz) ** 2) / (w ** 2 * math.sqrt(1 + (w / wp) ** 2))
    phase = -math.pi + math.atan(w / wz) - math.atan(w / wp) - w * delay
    return magnitude, phase


def hand_closed(w, terms):
    magnitude, phase = hand_gain(w, terms)
    return magnitude / math.sqrt(1 + 2 * magnitude * math.cos(phase) + magnitude ** 2)


def bisect(function, low, high):
    # function(low) > 0 > function(high)
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return low


def hand_figures(gain=1.0, ratio=RATIO, kvco=KVCO):
    terms = hand_terms(gain, ratio, kvco)
    crossover = bisect(lambda w: hand_gain(w, terms)[0] - 1, 1e5, 1e9)
    margin = 180 + math.degrees(hand_gain(crossover, terms)[1])
    # Start above the peaking near the zero
    bandwidth = bisect(lambda w: hand_closed(w, terms) - 1 / math.sqrt(2), crossover, 1e9)
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


# PLAN BUDGET

def test_plan_budget_against_hand_calculation():
    crossover, margin, bandwidth = hand_figures()
    assert loopmodel.crossover_mhz(PLAN, RATIO, KVCO) == pytest.approx(crossover / 1e6, rel=1e-4)
    assert loopmodel.phase_margin_deg(PLAN, RATIO, KVCO) == pytest.approx(margin, abs=0.01)
    assert loopmodel.bandwidth_mhz(PLAN, RATIO, KVCO) == pytest.approx(bandwidth / 1e6, rel=1e-4)


def test_plan_budget_figures():
    # The plan's 1.7 MHz, 64 degrees and 2.7 MHz hold; the 4.0 MHz of the first review does not
    assert loopmodel.crossover_mhz(PLAN, RATIO, KVCO) == pytest.approx(1.74, abs=0.01)
    assert loopmodel.phase_margin_deg(PLAN, RATIO, KVCO) == pytest.approx(64.3, abs=0.1)
    assert loopmodel.bandwidth_mhz(PLAN, RATIO, KVCO) == pytest.approx(2.71, abs=0.01)


def test_margin_below_zero_is_not_wrapped():
    # A gain 15 times the plan's puts the crossover where the delay alone takes 60 degrees
    crossover, margin, _ = hand_figures(gain=15.0)
    assert margin < 0
    params = dict(PLAN, gm_s=PLAN["gm_s"] * 15.0)
    assert loopmodel.phase_margin_deg(params, RATIO, KVCO) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("gain, low, high", [(0.6, 1.55, 1.65), (1.7, 4.9, 5.05)])
def test_plan_gain_spread(gain, low, high):
    # Allowed loop gain spread 0.6 to 1.7: bandwidth 1.6 to 5.0 MHz, margin at least 59 degrees
    params = dict(PLAN, gm_s=PLAN["gm_s"] * gain)
    bandwidth = loopmodel.bandwidth_mhz(params, RATIO, KVCO)
    assert low < bandwidth < high
    assert bandwidth == pytest.approx(hand_figures(gain)[2] / 1e6, rel=1e-4)
    assert loopmodel.phase_margin_deg(params, RATIO, KVCO) > 59


def test_doubled_gain_is_seen():
    params = dict(PLAN, kpd_v_per_rad=2.4)
    assert loopmodel.bandwidth_mhz(params, RATIO, KVCO) == pytest.approx(hand_figures(2.0)[2] / 1e6, rel=1e-4)
    assert loopmodel.bandwidth_mhz(params, RATIO, KVCO) > 1.5 * loopmodel.bandwidth_mhz(PLAN, RATIO, KVCO)


def test_duty_follows_ratio():
    # Kvco in proportion to the ratio keeps the loop gain; the ratio alone lowers it
    same = loopmodel.bandwidth_mhz(PLAN, 6, KVCO * 6 / 8)
    assert same == pytest.approx(loopmodel.bandwidth_mhz(PLAN, RATIO, KVCO), rel=1e-6)
    assert loopmodel.bandwidth_mhz(PLAN, 6, KVCO) == pytest.approx(hand_figures(ratio=6)[2] / 1e6, rel=1e-4)
    assert loopmodel.bandwidth_mhz(PLAN, 6, KVCO) > same


def test_kvco_sign_does_not_matter():
    assert loopmodel.bandwidth_mhz(PLAN, RATIO, 100e6) == loopmodel.bandwidth_mhz(PLAN, RATIO, -100e6)


def test_error_transfer_at_5_mhz():
    w = 2 * math.pi * 5e6
    magnitude, phase = hand_gain(w, hand_terms())
    hand = 1 / math.sqrt(1 + 2 * magnitude * math.cos(phase) + magnitude ** 2)
    assert loopmodel.error_gain(PLAN, RATIO, KVCO, 5e6) == pytest.approx(hand, rel=1e-9)
    assert 1.1 < hand < 1.36


def test_closed_and_error_transfers_add_to_one():
    model = loopmodel.Loop(PLAN, RATIO, KVCO)
    f = np.logspace(4, 8, 9)
    assert np.allclose(model.closed_loop(f) + model.error_transfer(f), 1.0)
    assert abs(model.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-4)


# SAMPLED STEP RESPONSE

def test_first_edge_carries_the_whole_step():
    response = loopmodel.step_response(PLAN, RATIO, KVCO, 4, 25e-12)
    assert response[0] == pytest.approx(360 * 600e6 * 25e-12, rel=1e-12)


def test_second_edge_by_hand():
    # Charge q of one pulse lands on C2 and shares into C1 through R. Over the rest of the
    # period (after a quarter period of wait and the pulse, taken at its middle) the ring's
    # phase moves by K (q h + q (C1/C2) tau (1 - exp(-h/tau))) / Ct.
    r, c1, c2 = 12e3, 40e-12, 1.5e-12
    ring = 600e6
    error = math.radians(360 * ring * 25e-12)
    charge = 10e-6 * 1.2 * error / ring
    tau = r * c1 * c2 / (c1 + c2)
    rest = 1 / 75e6 - 0.75 / ring
    area = (charge * rest + charge * c1 / c2 * tau * (1 - math.exp(-rest / tau))) / (c1 + c2)
    second = math.degrees(error - 2 * math.pi * 100e6 * area)
    response = loopmodel.step_response(PLAN, RATIO, KVCO, 2, 25e-12)
    assert response[1] == pytest.approx(second, abs=0.01)
    assert response[1] < response[0]


def test_step_settles_and_is_linear():
    late = loopmodel.step_response(PLAN, RATIO, KVCO, 400, 25e-12)
    early = loopmodel.step_response(PLAN, RATIO, KVCO, 400, -12.5e-12)
    assert abs(late[-1]) < 0.01 * late[0]
    assert np.allclose(early, -0.5 * late)
    # A type-2 loop overshoots a phase step
    assert late.min() < -0.05 * late[0]


def test_step_sign_matches_phase_error():
    # A free ring and a reference that steps 25 ps later, read by measure.phase_error_deg
    ring, step = 600e6, 25e-12
    t = np.arange(0, 200e-9, 5e-12)
    v_diff = np.sin(2 * np.pi * ring * t)
    edges = 20e-9 + 3e-11 + np.arange(8) / 75e6
    before = measure.phase_error_deg(edges, t, v_diff, 1 / ring)
    after = measure.phase_error_deg(edges + step, t, v_diff, 1 / ring)
    change = after - before
    response = loopmodel.step_response(PLAN, RATIO, KVCO, 1, step)
    assert change == pytest.approx(np.full(8, response[0]), abs=1e-3)


def test_slower_loop_corrects_less_in_one_edge():
    slow = dict(PLAN, gm_s=5e-6)
    fast = loopmodel.step_response(PLAN, RATIO, KVCO, 2, 25e-12)
    half = loopmodel.step_response(slow, RATIO, KVCO, 2, 25e-12)
    assert fast[0] - fast[1] == pytest.approx(2 * (half[0] - half[1]), rel=1e-9)


# SUPPLY-INDUCED JITTER

def test_plan_supply_chain():
    # 236 kHz of peak deviation at 5 MHz on a 600 MHz ring is 25 ps peak-to-peak
    assert loopmodel.supply_jitter_pp_s(236e3, 5e6, 600e6, 1.0) == pytest.approx(25.04e-12, rel=1e-3)
    assert loopmodel.supply_jitter_pp_s(236e3, 5e6, 600e6, 1.36) == pytest.approx(1.36 * 25.04e-12, rel=1e-3)


# GARBLED INPUT

@pytest.mark.parametrize("params", [
    pytest.param({key: value for key, value in PLAN.items() if key != "gm_s"}, id="no gm"),
    pytest.param(dict(PLAN, filter={"r_ohm": 12e3, "c1_f": 40e-12}), id="no c2"),
    pytest.param(dict(PLAN, kpd_v_per_rad=-1.2), id="negative kpd"),
    pytest.param(dict(PLAN, gm_s="10u"), id="text gm"),
    pytest.param(dict(PLAN, filter={"r_ohm": float("nan"), "c1_f": 40e-12, "c2_f": 1.5e-12}), id="nan r"),
    pytest.param(None, id="none"),
])
def test_garbled_parameters(params):
    with pytest.raises(ModelError):
        loopmodel.bandwidth_mhz(params, RATIO, KVCO)


@pytest.mark.parametrize("ratio, kvco", [(0, KVCO), (8.0, KVCO), (True, KVCO), (RATIO, 0.0), (RATIO, "fast")])
def test_garbled_loop(ratio, kvco):
    with pytest.raises(ModelError):
        loopmodel.phase_margin_deg(PLAN, ratio, kvco)


@pytest.mark.parametrize("edges, step", [(0, 25e-12), (2.5, 25e-12), (4, float("inf")), (4, None)])
def test_garbled_step(edges, step):
    with pytest.raises(ModelError):
        loopmodel.step_response(PLAN, RATIO, KVCO, edges, step)
