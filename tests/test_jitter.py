import functools
import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bauquad import jitter, loopmodel
from bauquad.jitter import JitterError
from bauquad.loopmodel import ModelError

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "benches" / "plot_phase_noise.py"

# pytest.approx passes anything within 1e-12 by default, which is every jitter in seconds
approx = functools.partial(pytest.approx, abs=0)

PLAN = {"kpd_v_per_rad": 1.2, "gm_s": 10e-6,
        "filter": {"r_ohm": 12e3, "c1_f": 40e-12, "c2_f": 1.5e-12}}
QUIET = dict(PLAN, gm_s=1e-20)    # |G| below 1e-10 from 10 kHz up, so E = 1 and H = 0
KVCO = -100e6
RATIO = 8
RING_HZ = 600e6
DECADES = np.logspace(3, 8, 6)    # one point a decade, enough for a power law
LOW, HIGH = 10e3, 37.5e6


def source(name, path, psd, freq=DECADES, **more):
    freq = np.asarray(freq, dtype=float)
    values = psd(freq) if callable(psd) else np.full(freq.size, float(psd))
    return dict(name=name, path=path, freq_hz=freq.tolist(), psd=list(values), note="test", **more)


def plan_loop(kvco=KVCO):
    return loopmodel.Loop(PLAN, RATIO, kvco)


# HAND TRANSFERS
# G = Kpd gm / N Z(s) 2 pi |Kvco| / s exp(-s Td), with Z = (1 + s R C1) / (s (C1 + C2) (1 + s tau))

def hand_impedance(f):
    r, c1, c2 = 12e3, 40e-12, 1.5e-12
    s = 2j * math.pi * f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def hand_gain(f, kvco=KVCO):
    s = 2j * math.pi * f
    return 1.2 * 10e-6 / RATIO * hand_impedance(f) * 2 * math.pi * abs(kvco) / s * np.exp(-s * 0.5 / 75e6)


def hand_error(f):
    return abs(1 / (1 + hand_gain(f))) ** 2


def hand_closed(f):
    gain = hand_gain(f)
    return abs(gain / (1 + gain)) ** 2


# INTEGRATION

def test_flat_ring_integrates_to_density_times_band():
    level = 1e-13
    result = jitter.budget([source("ring thermal", "ring", level)], loopmodel.Loop(QUIET, RATIO, KVCO))
    expected = math.sqrt(level * (HIGH - LOW)) / (2 * math.pi * RING_HZ)
    assert result["total_s"] == approx(expected, rel=1e-6)
    assert result["sources"][0]["rms_s"] == approx(expected, rel=1e-6)
    assert result["band"] == (LOW, HIGH)
    assert result["ring_hz"] == RING_HZ
    assert result["freq_hz"][0] == approx(LOW) and result["freq_hz"][-1] == approx(HIGH)


def test_integrator_on_flat_and_inverse_square():
    freq = jitter.grid(LOW, HIGH, 100)
    assert jitter.integrate(freq, np.full(freq.size, 3.0)) == approx(3.0 * (HIGH - LOW), rel=1e-9)
    scale = 2e-3
    assert jitter.integrate(freq, scale / freq ** 2) == approx(scale * (1 / LOW - 1 / HIGH), rel=1e-9)

    # A single pole is no power law, so this one rests on the grid's density
    corner = 1e6
    pole = 1 / (1 + (freq / corner) ** 2)
    expected = corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert jitter.integrate(freq, pole) == approx(expected, rel=1e-4)


def test_inverse_square_ring_through_budget():
    # Sparse points on purpose: only a log-log interpolation keeps a/f^2 exact between decades
    scale = 2e-3
    result = jitter.budget([source("ring thermal", "ring", lambda f: scale / f ** 2)],
                           loopmodel.Loop(QUIET, RATIO, KVCO))
    expected = math.sqrt(scale * (1 / LOW - 1 / HIGH)) / (2 * math.pi * RING_HZ)
    assert result["total_s"] == approx(expected, rel=1e-4)


def test_grid_density_settled():
    loop = plan_loop()
    sources = [source("ring flicker", "ring", lambda f: 1e-2 / f ** 3 + 1e-16),
               source("tuning converter", "vctrl", lambda f: 1e-15 * (1 + 1e5 / f)),
               source("samplers", "detector", 1e-16),
               source("filter resistor", "resistor", 2e-16)]
    result = jitter.budget(sources, loop)
    doubled = jitter.grid(LOW, HIGH, 2 * (result["freq_hz"].size - 1) / math.log10(HIGH / LOW))
    for entry, part in zip(sources, result["sources"]):
        variance = jitter.integrate(doubled, jitter.output_psd(entry, loop, doubled))
        assert math.sqrt(variance) / (2 * math.pi * RING_HZ) == approx(part["rms_s"], rel=0.01)


# TRANSFERS

def test_ring_and_detector_inside_and_outside_the_bandwidth():
    loop = plan_loop()
    ring = source("ring thermal", "ring", 1e-12)
    detector = source("samplers", "detector", 1e-12)

    # Far inside: the ring is suppressed, the detector passes as phase 1 / Kpd
    inside = 10e3
    ring_in = jitter.output_psd(ring, loop, inside)[0]
    detector_in = jitter.output_psd(detector, loop, inside)[0]
    assert ring_in == approx(1e-12 * hand_error(inside), rel=1e-9)
    assert ring_in < 1e-12 * 1e-6
    assert detector_in == approx(1e-12 / 1.2 ** 2, rel=1e-3)

    # Far outside: the reverse
    outside = 100e6
    ring_out = jitter.output_psd(ring, loop, outside)[0]
    detector_out = jitter.output_psd(detector, loop, outside)[0]
    assert ring_out == approx(1e-12, rel=0.01)
    assert detector_out == approx(1e-12 / 1.2 ** 2 * hand_closed(outside), rel=1e-9)
    assert detector_out < 1e-12 / 1.2 ** 2 * 1e-3


def test_tuning_input_against_hand_transfer():
    loop = plan_loop()
    freq = np.array([10e3, 300e3, 2.7e6, 30e6, 100e6])
    shaped = jitter.output_psd(source("tuning converter", "vctrl", 1e-16), loop, freq)
    expected = (100e6 / freq) ** 2 * np.array([hand_error(f) for f in freq]) * 1e-16
    np.testing.assert_allclose(shaped, expected, rtol=1e-9)


def test_regulator_is_the_tuning_input_at_its_own_gain():
    loop = plan_loop()
    freq = np.logspace(4, 8, 41)
    tuning = jitter.output_psd(source("tuning converter", "vctrl", 4e-16), loop, freq)
    same = jitter.output_psd(source("regulator", "vreg", 4e-16, gain_hz_per_v=KVCO), loop, freq)
    np.testing.assert_allclose(same, tuning, rtol=1e-12)
    steeper = jitter.output_psd(source("regulator", "vreg", 4e-16, gain_hz_per_v=724.8e6), loop, freq)
    np.testing.assert_allclose(steeper, tuning * 7.248 ** 2, rtol=1e-12)


def test_filter_resistor_is_the_tuning_input_through_the_divider():
    loop = plan_loop()
    freq = np.logspace(4, 8, 41)
    tuning = jitter.output_psd(source("tuning converter", "vctrl", 1e-16), loop, freq)
    resistor = jitter.output_psd(source("filter resistor", "resistor", 1e-16), loop, freq)
    c1, c2 = 40e-12, 1.5e-12
    divider = c1 / (c1 + c2) / (1 + 2j * np.pi * freq * 12e3 * c1 * c2 / (c1 + c2))
    np.testing.assert_allclose(resistor, tuning * np.abs(divider) ** 2, rtol=1e-12)
    assert resistor[-1] < tuning[-1] / 10


def test_pump_is_the_tuning_input_through_the_filter():
    loop = plan_loop()
    freq = np.logspace(4, 8, 41)
    tuning = jitter.output_psd(source("tuning converter", "vctrl", 1e-16), loop, freq)
    pump = jitter.output_psd(source("transconductor", "pump", 1e-16), loop, freq)
    np.testing.assert_allclose(pump, tuning * np.abs(hand_impedance(freq)) ** 2, rtol=1e-9)

    # Far inside, the pump's noise reads back as phase through Kpd gm / N
    assert pump[0] == approx(1e-16 / (1.2 * 10e-6 / RATIO) ** 2, rel=1e-3)


def test_reference_is_the_detector_scaled_to_ring_phase():
    loop = plan_loop()
    freq = np.logspace(4, 8, 41)
    timing = 1e-30
    reference = jitter.output_psd(source("reference", "reference", timing), loop, freq)
    equal = jitter.output_psd(source("samplers", "detector", timing * (1.2 * 2 * math.pi * RING_HZ) ** 2),
                              loop, freq)
    np.testing.assert_allclose(reference, equal, rtol=1e-12)
    assert reference[0] == approx(timing * (2 * math.pi * RING_HZ) ** 2, rel=1e-3)


def test_parts_add_as_root_sum_of_squares():
    sources = [source("ring thermal", "ring", lambda f: 1e-1 / f ** 2),
               source("regulator", "vreg", 1e-16, gain_hz_per_v=724.8e6),
               source("transconductor", "pump", 1e-22),
               source("reference", "reference", 1e-31)]
    result = jitter.budget(sources, plan_loop())
    parts = [part["rms_s"] for part in result["sources"]]
    assert [part["name"] for part in result["sources"]] == [entry["name"] for entry in sources]
    assert result["total_s"] == approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-12)
    assert min(parts) > 0.01 * max(parts)
    np.testing.assert_allclose(result["total_psd"], sum(result["output_psd"].values()), rtol=1e-12)


# PICKING AND PRINTING

def test_worst_in_both_orders():
    sources = [source("tuning converter", "vctrl", 1e-15)]
    flat = jitter.budget(sources, plan_loop(-100e6))
    steep = jitter.budget(sources, plan_loop(-300e6))
    assert steep["total_s"] != flat["total_s"]
    larger = max(flat, steep, key=lambda entry: entry["total_s"])
    assert jitter.worst([flat, steep]) is larger
    assert jitter.worst([steep, flat]) is larger
    assert jitter.worst([{"total_s": 2e-12}, {"total_s": 1e-12}])["total_s"] == 2e-12
    assert jitter.worst([{"total_s": 1e-12}, {"total_s": 2e-12}])["total_s"] == 2e-12
    with pytest.raises(ModelError):
        jitter.worst([])


def test_figures_in_picoseconds():
    result = jitter.budget([source("ring thermal", "ring", 1e-13), source("Filter Resistor", "resistor", 1e-16)],
                           plan_loop())
    rows = jitter.figures(result)
    assert [name for name, _ in rows] == ["jitter_rms_ps", "jitter_ring_thermal_ps", "jitter_filter_resistor_ps"]
    assert rows[0][1] == approx(result["total_s"] * 1e12)
    assert rows[2][1] == approx(result["sources"][1]["rms_s"] * 1e12)


# FIGURE OF MERIT

def test_figure_of_merit():
    # L(1 MHz) = -100 dBc/Hz at 600 MHz and 1 mW is 155.56 dB, and 2 mW costs 3 dB
    psd = 2 * 1e-10
    assert jitter.fom_db(psd, 1e6, 600e6, 1e-3) == approx(100 + 20 * math.log10(600), abs=1e-9)
    assert jitter.fom_db(psd, 1e6, 600e6, 2e-3) == approx(155.563 - 3.0103, abs=1e-3)
    assert jitter.thermal_limit_fom_db(26.85) == approx(165.18, abs=0.01)
    assert jitter.thermal_limit_fom_db(125) == approx(165.18 - 10 * math.log10(398.15 / 300), abs=0.01)

    # A ring exactly at the thermal limit
    power, kelvin = 2e-3, 300.0
    limit = 2 * 7.33 * 1.380649e-23 * kelvin / power * (600e6 / 1e6) ** 2
    assert jitter.fom_db(limit, 1e6, 600e6, power) == approx(jitter.thermal_limit_fom_db(kelvin - 273.15), rel=1e-12)
    for bad in [dict(phase_psd_rad2_hz=0.0), dict(offset_hz=-1.0), dict(power_w=float("nan"))]:
        arguments = dict(phase_psd_rad2_hz=psd, offset_hz=1e6, carrier_hz=600e6, power_w=1e-3)
        arguments.update(bad)
        with pytest.raises(ModelError):
            jitter.fom_db(**arguments)
    with pytest.raises(ModelError):
        jitter.thermal_limit_fom_db(-300)


# ERRORS

def bad_sources():
    good = source("ring thermal", "ring", 1e-13)
    yield "unknown path", dict(good, path="buffer")
    yield "zero density", dict(good, psd=[1e-13, 0.0] + good["psd"][2:])
    yield "negative density", dict(good, psd=[-1e-13] + good["psd"][1:])
    yield "nan density", dict(good, psd=[float("nan")] + good["psd"][1:])
    yield "infinite density", dict(good, psd=[float("inf")] + good["psd"][1:])
    yield "lengths differ", dict(good, psd=good["psd"][:-1])
    yield "not increasing", dict(good, freq_hz=good["freq_hz"][::-1])
    yield "short span", dict(good, freq_hz=[2e3] + good["freq_hz"][1:])
    yield "text density", dict(good, psd=["a"] * 6)
    yield "no psd", {key: value for key, value in good.items() if key != "psd"}
    yield "vreg without gain", dict(good, path="vreg")
    yield "vreg with zero gain", dict(good, path="vreg", gain_hz_per_v=0.0)
    yield "gain off vreg", dict(good, path="vctrl", gain_hz_per_v=1e8)


@pytest.mark.parametrize("case, bad", list(bad_sources()), ids=[case for case, _ in bad_sources()])
def test_bad_source_raises(case, bad):
    with pytest.raises(ModelError):
        jitter.output_psd(bad, plan_loop(), [1e5, 1e6])
    with pytest.raises(ModelError):
        jitter.budget([bad], plan_loop())


def test_frequency_outside_the_source_raises():
    good = source("ring thermal", "ring", 1e-13)
    assert jitter.output_psd(good, plan_loop(), [1e3, 100e6]).size == 2
    for outside in [500.0, 101e6, float("nan")]:
        with pytest.raises(ModelError):
            jitter.output_psd(good, plan_loop(), [1e5, outside])
    with pytest.raises(ModelError):
        jitter.budget([good], plan_loop(), LOW, 200e6)


def test_bad_budget_raises():
    good = source("ring thermal", "ring", 1e-13)
    for sources in [[good, dict(good, path="vctrl")], [good, dict(good, name="Ring  Thermal")], [],
                    [dict(good, note="")]]:
        with pytest.raises(ModelError):
            jitter.budget(sources, plan_loop())
    for low, high in [(1e6, 1e5), (0.0, 1e6), (LOW, float("inf"))]:
        with pytest.raises(ModelError):
            jitter.budget([good], plan_loop(), low, high)


# PLOT INPUT AND PLOT

def write_budget(path):
    sources = [source("ring thermal", "ring", lambda f: 1e-1 / f ** 2),
               source("regulator", "vreg", 1e-16, gain_hz_per_v=724.8e6)]
    result = jitter.budget(sources, plan_loop())
    free = jitter.free_running_psd(sources, result["plot"]["freq_hz"])
    jitter.write_json(result, path, {"corner": "ss", "free_running": free})
    return result, free


def test_json_round_trip(tmp_path):
    path = tmp_path / "jitter_ss.json"
    result, free = write_budget(path)
    data = jitter.read_json(path)
    assert data["corner"] == "ss"
    assert data["total_s"] == approx(result["total_s"], rel=1e-12)
    assert data["freq_hz"][0] == approx(10e3) and data["freq_hz"][-1] == approx(100e6)
    np.testing.assert_allclose(data["free_running_psd"], free, rtol=1e-12)
    np.testing.assert_allclose(data["free_running_psd"], 1e-1 / data["freq_hz"] ** 2, rtol=1e-9)
    assert [part["name"] for part in data["sources"]] == ["ring thermal", "regulator"]
    np.testing.assert_allclose(data["total_psd"], sum(part["psd"] for part in data["sources"]), rtol=1e-12)
    with pytest.raises(ModelError):
        jitter.write_json(result, tmp_path / "other.json", {})


def test_bad_json_raises(tmp_path):
    path = tmp_path / "jitter.json"
    write_budget(path)
    text = path.read_text()
    with pytest.raises(ModelError):
        jitter.read_json(tmp_path / "missing.json")
    for garbled in [text[: len(text) // 2], "[]", text.replace('"total_psd"', '"total"'),
                    text.replace('"corner": "ss"', '"corner": ""')]:
        path.write_text(garbled)
        with pytest.raises(ModelError):
            jitter.read_json(path)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_plot(source_path, png):
    return subprocess.run([sys.executable, str(PLOT), str(source_path), str(png)],
                          capture_output=True, text=True, timeout=120)


def test_plot(tmp_path):
    path = tmp_path / "jitter.json"
    write_budget(path)
    png = tmp_path / "phase_noise.png"
    done = run_plot(path, png)
    assert done.returncode == 0, done.stderr
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < 150e3


def test_plot_fails_on_bad_input(tmp_path):
    png = tmp_path / "phase_noise.png"
    done = run_plot(tmp_path / "missing.json", png)
    assert done.returncode != 0 and not png.exists()
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"freq_hz": [1, 2], "total_psd": ')
    done = run_plot(garbled, png)
    assert done.returncode != 0 and not png.exists()
