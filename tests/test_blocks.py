import math

import numpy as np
import pytest

from bauquad import blocks, loop, measure
from bauquad.blocks import BlockError
from bauquad.spice import ROOT, SimulationError

VDD = 1.2

# A grid that tunes 10% over the window in every band, bands 10% apart at mid window
GRID = np.array([[f * 1.06, f, f * 0.96] for f in (300e6, 450e6, 600e6, 750e6, 900e6)])


# PRINTED FIGURES

def test_printed_figures_are_read():
    text = "Circuit: lpf\npreset_ratio = 4.618e-01\n  r_kohm = 12.04\nc2_pf = 1.45\nnote = x\n"
    assert blocks.printed_figures(text, ["r_kohm", "preset_ratio"]) == {"r_kohm": 12.04,
                                                                       "preset_ratio": 0.4618}


@pytest.mark.parametrize("text", ["r_kohm = 12\n", "", "r_kohm = 12\nc2_pf = abc\n",
                                  "r_kohm = 12\nc2_pf = nan\n"],
                         ids=["one missing", "empty", "garbled", "not finite"])
def test_printed_figures_missing_or_garbled(text):
    with pytest.raises(BlockError):
        blocks.printed_figures(text, ["r_kohm", "c2_pf"])


def test_deck_parts_set_a_parameter():
    circuit, control = blocks.deck_parts(ROOT / "benches/sscp.sp", {"vctrl0": 0.5})
    assert ".param vctrl0=0.5" in circuit.splitlines()
    assert "sg13g2_stdcell" not in circuit
    assert "set num_threads=1" not in control


def test_deck_parts_unknown_parameter():
    with pytest.raises(BlockError):
        blocks.deck_parts(ROOT / "benches/lpf.sp", {"vcm": 0.2})
    with pytest.raises(BlockError):
        blocks.deck_parts(ROOT / "benches/sscp.sp", {"vcm": 0.2})


def test_deck_parts_replace_a_control_line():
    _, control = blocks.deck_parts(ROOT / "benches/sscp.sp",
                                   replace={"foreach target 600e6 450e6": "foreach target 600e6"})
    assert "foreach target 600e6" in [line.strip() for line in control]
    assert not any("450e6" in line and "foreach" in line for line in control)


def test_deck_parts_replace_a_missing_line():
    with pytest.raises(BlockError):
        blocks.deck_parts(ROOT / "benches/sscp.sp", replace={"foreach target 525e6": "x"})


# TUNING POINTS

def test_band_rows_between_grid_bands():
    rows = blocks.band_rows(GRID)
    assert rows.shape == (32, 3)
    assert rows[8] == pytest.approx(GRID[1])
    assert rows[4] == pytest.approx(0.5 * (GRID[0] + GRID[1]))
    assert rows[28] == pytest.approx(GRID[3] + (GRID[4] - GRID[3]) * 4 / 7)


@pytest.mark.parametrize("end", [0.30, 0.80])
def test_tuning_point_near_each_end(end):
    band, vctrl = blocks.tuning_point(GRID, 600e6, end)
    row = blocks.band_rows(GRID)[band]
    assert np.interp(-600e6, -row, blocks.WINDOW) == pytest.approx(vctrl)
    others = [float(np.interp(-600e6, -row, blocks.WINDOW)) for row in blocks.band_rows(GRID)
              if row[-1] <= 600e6 <= row[0]]
    assert abs(vctrl - end) == pytest.approx(min(abs(value - end) for value in others))
    assert (vctrl < 0.55) == (end < 0.55)


def test_tuning_point_unreachable():
    with pytest.raises(BlockError):
        blocks.tuning_point(GRID, 1.5e9, 0.55)


# DETECTOR GAIN FROM A SWEEP

def sweep_waves(held_of, ring=600e6, step_deg=12.0, start_deg=-70.0, edges=30):
    """A free ring (ck0 - ck180 a sine) and a reference whose edges move step_deg of ring phase
    each; the held difference is held_of(phase error in degrees)."""
    period = (8 + step_deg / 360) / ring
    t = np.arange(0, 20e-9 + (edges + 1) * period, 4e-12)
    ring_phase = 2 * np.pi * ring * t
    first = 15e-9 + start_deg / 360 / ring
    times = first + period * np.arange(edges)
    ref = np.zeros_like(t)
    held = np.zeros_like(t)
    for index, edge in enumerate(times):
        ref += np.clip((t - edge) / 150e-12 + 0.5, 0, 1) - np.clip((t - edge - period / 2) / 150e-12 + 0.5, 0, 1)
        error = (start_deg + step_deg * index + 180) % 360 - 180
        held = np.where(t >= edge + 0.5e-9, held_of(error), held)
    return {"time": t, "v(ref_in)": VDD * ref,
            "v(xbq.ck0)": 0.45 + 0.45 * np.sin(ring_phase), "v(xbq.ck180)": 0.45 - 0.45 * np.sin(ring_phase),
            "v(xbq.vs_p)": 0.2 + held / 2, "v(xbq.vs_n)": 0.2 - held / 2}


def linear(kpd, lock):
    return lambda error: kpd * math.radians(float(np.clip((error - lock + 180) % 360 - 180, -60, 60)))


@pytest.mark.parametrize("kpd, lock", [(1.2, 20.0), (0.6, -35.0), (2.4, 75.0)])
def test_detector_gain_known(kpd, lock):
    result = blocks.detector_gain(sweep_waves(linear(kpd, lock)), 600e6, VDD, span=25.0)
    assert result["kpd"] == pytest.approx(kpd, rel=0.01)
    assert result["lock_deg"] == pytest.approx(lock, abs=0.5)
    assert result["common_v"] == pytest.approx(0.2, abs=1e-6)
    assert result["step_deg"] == pytest.approx(12.0, abs=0.01)


def test_detector_gain_fine_sweep():
    waves = sweep_waves(linear(1.5, 4.0), step_deg=3.0, start_deg=-20.0, edges=14)
    result = blocks.detector_gain(waves, 600e6, VDD, skip=2)
    assert result["kpd"] == pytest.approx(1.5, rel=0.01)
    assert result["lock_deg"] == pytest.approx(4.0, abs=0.2)


def test_detector_gain_skips_the_first_edges():
    # The first held value is left from the sampler's start and makes a false rising zero
    def held(error):
        return -0.9 if error < -68 else 0.2 if error < -50 else linear(1.2, 20.0)(error)
    waves = sweep_waves(held)
    assert blocks.detector_gain(waves, 600e6, VDD, span=25.0)["lock_deg"] < -50
    result = blocks.detector_gain(waves, 600e6, VDD, span=25.0, skip=2)
    assert result["lock_deg"] == pytest.approx(20.0, abs=0.5)
    assert result["kpd"] == pytest.approx(1.2, rel=0.01)


def test_detector_gain_of_a_sine():
    # Within 9 degrees each side a sine is within 1% of its slope at zero
    waves = sweep_waves(lambda error: 0.5 * math.sin(math.radians(error - 10)), step_deg=3.0,
                        start_deg=-20.0, edges=14)
    result = blocks.detector_gain(waves, 600e6, VDD)
    assert result["kpd"] == pytest.approx(0.5, rel=0.01)
    assert result["lock_deg"] == pytest.approx(10.0, abs=0.2)


def test_detector_gain_without_a_zero():
    with pytest.raises(SimulationError):
        blocks.detector_gain(sweep_waves(lambda error: 0.6 + 0.4 * math.sin(math.radians(error))),
                             600e6, VDD)


@pytest.mark.parametrize("below, above", [(1.6, 0.8), (0.8, 1.6)])
def test_detector_gain_steep_on_one_side(below, above):
    # Edges placed evenly about the zero give the mean of the two slopes
    def held(error):
        offset = (error - 12.5 + 180) % 360 - 180
        return math.radians(offset) * (below if offset < 0 else above)
    waves = sweep_waves(held, step_deg=3.0, start_deg=-10.0, edges=14)
    result = blocks.detector_gain(waves, 600e6, VDD)
    assert result["kpd"] == pytest.approx(1.2, rel=0.01)
    # The zero is interpolated between the edges at 11 and 14 degrees, across the kink
    assert result["lock_deg"] == pytest.approx(11.0 + 3.0 * below / (below + above), abs=0.05)
    assert result["edges"] == 6


@pytest.mark.parametrize("lock", [-10.0, 41.0])
def test_coarse_lock_between_two_edges(lock):
    waves = sweep_waves(linear(1.2, lock), step_deg=22.0, start_deg=-70.0, edges=18)
    result = blocks.coarse_lock(waves, 600e6, VDD, skip=2)
    assert result["lock_deg"] == pytest.approx(lock, abs=0.5)
    assert result["step_deg"] == pytest.approx(22.0, abs=0.01)


def test_coarse_lock_finds_the_rising_zero_not_the_falling():
    waves = sweep_waves(lambda error: 0.5 * math.sin(math.radians(error + 30)), step_deg=22.0,
                        start_deg=-170.0, edges=18)
    assert blocks.coarse_lock(waves, 600e6, VDD)["lock_deg"] == pytest.approx(-30.0, abs=3.0)


def test_coarse_lock_without_a_zero():
    with pytest.raises(BlockError):
        blocks.coarse_lock(sweep_waves(lambda error: 0.3), 600e6, VDD)


def test_sweep_points_without_edges():
    waves = sweep_waves(linear(1.2, 20.0))
    waves["v(ref_in)"] = np.zeros_like(waves["time"])
    with pytest.raises(BlockError):
        blocks.sweep_points(waves, 600e6, VDD)


def test_detector_gain_too_few_edges():
    with pytest.raises(BlockError):
        blocks.detector_gain(sweep_waves(linear(1.2, 20.0), step_deg=30.0), 600e6, VDD, span=25.0)


# FREQUENCY DEVIATION

def fm_ring(deviation, f_mod=5e6, ring=600e6, stop=700e-9, drift=0.0):
    t = np.arange(0, stop, 10e-12)
    phase = 2 * np.pi * (ring * t + drift * t ** 2 / 2) - deviation / f_mod * np.cos(2 * np.pi * f_mod * t)
    return t, np.sin(phase)


@pytest.mark.parametrize("deviation", [236e3, 472e3, 1e6])
def test_deviation_known(deviation):
    t, v = fm_ring(deviation)
    peak, mean = measure.frequency_deviation_hz(t, v, 0.0, 5e6, 150e-9, 550e-9)
    assert peak == pytest.approx(deviation, rel=0.02)
    assert mean == pytest.approx(600e6, rel=1e-5)


def test_deviation_ignores_a_drift():
    t, v = fm_ring(236e3, drift=2e13)
    peak, _ = measure.frequency_deviation_hz(t, v, 0.0, 5e6, 150e-9, 550e-9)
    assert peak == pytest.approx(236e3, rel=0.03)


def test_deviation_of_a_steady_ring():
    t, v = fm_ring(0.0)
    peak, _ = measure.frequency_deviation_hz(t, v, 0.0, 5e6, 150e-9, 550e-9)
    assert peak < 2e3


@pytest.mark.parametrize("start, stop", [(150e-9, 450e-9), (150e-9, 800e-9)],
                         ids=["under two periods", "outside the record"])
def test_deviation_bad_window(start, stop):
    t, v = fm_ring(236e3)
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation_hz(t, v, 0.0, 5e6, start, stop)


def test_deviation_no_ring():
    t = np.arange(0, 700e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation_hz(t, np.full_like(t, 0.3), 0.0, 5e6, 150e-9, 550e-9)


# DECKS

def test_sampler_top_keeps_the_pump_as_a_load():
    text = blocks.sampler_top(0.5)
    assert "Xload vdd vss vs_p vs_n pul ib_ss en_ss vpump sscp" in text
    assert "Vpump vpump vss DC 0.5000" in text
    assert "\nXpump " not in text
    reduced = loop.reduce_top(text, hold=1.2)
    assert "Xload " in reduced and "Vhold vreg vss DC 1.200000" in reduced


def test_ring_top_leaves_out_the_bias(tmp_path):
    includes = blocks.ring_top(tmp_path, 1.2)
    text = includes[-1].read_text()
    assert "\nXbias " not in text and "\nXldo " not in text
    assert "Vhold vreg vss DC 1.200000" in text
    assert "\nXring vreg_ring vss vctrl " in text and "\nXpulser " in text and "\nXsampler " in text
    assert "Rkeep_en_bias en_bias vss 1g" in text


def test_ring_top_fails_on_a_missing_bias(tmp_path, monkeypatch):
    plain = (ROOT / "ip/bauquad.spice").read_text()
    original = blocks.Path.read_text
    monkeypatch.setattr(blocks.Path, "read_text", lambda path, *args, **kwargs:
                        plain.replace("Xbias ", "Xother ") if path.name == "bauquad.spice"
                        else original(path, *args, **kwargs))
    with pytest.raises(BlockError):
        blocks.ring_top(tmp_path, 1.2)


def test_without_bias_keeps_the_ring_and_the_regulator():
    state = {"xbq.xbias.n1": 0.4, "xbq.ib_ss": 0.6, "xbq.vref": 0.9, "xbq.ck0": 1.1,
             "xbq.xldo.pg": 0.3, "vreg": 1.2}
    assert blocks.without_bias(state) == {"xbq.ck0": 1.1, "xbq.xldo.pg": 0.3, "vreg": 1.2}


def test_sscp_changes_are_all_in_the_deck():
    circuit, control = blocks.deck_parts(ROOT / "benches/sscp.sp", replace=blocks.SSCP_CHANGES)
    assert ".option reltol=1e-4" in circuit.splitlines()
    assert ".option reltol=1e-3" not in circuit.splitlines()
    assert "foreach target 600e6" in [line.strip() for line in control]


def test_deck_parts_replace_a_circuit_line():
    circuit, _ = blocks.deck_parts(ROOT / "benches/sscp.sp",
                                   replace={".option method=trap": ".option method=gear"})
    assert ".option method=gear" in circuit.splitlines()
    assert ".option method=trap" not in circuit.splitlines()


def test_temperature_check(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    blocks.check_temperature(log, -40.0)
    with pytest.raises(BlockError):
        blocks.check_temperature(log, 125.0)
    log.write_text("no analysis\n")
    with pytest.raises(BlockError):
        blocks.check_temperature(log, -40.0)


def test_header_without_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    bench = blocks.Bench(header, header, tmp_path, "tt", 1.2, 1.5, 27)
    text = blocks.at_temperature(bench).header.read_text()
    assert ".temp" not in text
    assert ".lib models.lib mos_tt" in text and ".param vdd=1.2" in text


# TRANSCONDUCTOR AND LOOP GAIN

SSCP_LOG = "gm_us = 3.5283\nlinear_v = 0.375\ncm_v = 0.41978\ngm_pulse_us = 7.0191\npul_ratio = 1.1311\n"


def fake_deck(monkeypatch, text):
    def run(bench, name, body, control, includes, timeout):
        assert "foreach target 600e6" in [line.strip() for line in control]
        rundir = bench.workdir / name
        rundir.mkdir(parents=True, exist_ok=True)
        (rundir / "ngspice.log").write_text(text)
        return rundir
    monkeypatch.setattr(blocks.Bench, "run", run)


def fake_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return blocks.Bench(header, header, tmp_path, "tt", 1.2, 1.5, 27)


def test_transconductor_gm_is_the_charge_per_ring_period(monkeypatch, tmp_path):
    fake_deck(monkeypatch, SSCP_LOG)
    result = blocks.transconductor(fake_bench(tmp_path))
    assert result["gm_s"] == pytest.approx(7.0191e-6 * 1.1311)
    assert result["gm_dc_s"] == pytest.approx(3.5283e-6)
    assert result["common_v"] == pytest.approx(0.41978)


@pytest.mark.parametrize("text", [SSCP_LOG.replace("pul_ratio = 1.1311\n", ""),
                                  SSCP_LOG.replace("pul_ratio = 1.1311", "pul_ratio = 0.1"),
                                  SSCP_LOG.replace("gm_pulse_us = 7.0191", "gm_pulse_us = -7.0")],
                         ids=["no pul ratio", "pul ratio garbled", "negative charge"])
def test_transconductor_bad_figures(monkeypatch, tmp_path, text):
    fake_deck(monkeypatch, text)
    with pytest.raises(BlockError):
        blocks.transconductor(fake_bench(tmp_path))


# SAMPLER SWEEPS

@pytest.mark.parametrize("late, drift", [(15.0, 5.0), (-10.0, 8.0)])
def test_fine_sweep_lands_on_the_zero(monkeypatch, late, drift):
    # Every edge lands late and moves drift more than asked, as the sampler's kicks make it
    asked = []

    def sweep_run(bench, name, band, vctrl, vreg, ratio, ring_hz, crossing, start_deg, step_deg, edges):
        asked.append(start_deg)
        return sweep_waves(linear(1.2, 20.0), step_deg=step_deg + drift, start_deg=start_deg + late,
                           edges=edges)

    monkeypatch.setattr(blocks, "sampler_run", lambda *args: sweep_waves(linear(1.2, 20.0), edges=2))
    monkeypatch.setattr(blocks, "sweep_run", sweep_run)
    bench = type("FakeBench", (), {"vdd": VDD})()
    result = blocks.sampler_sweep(bench, 31, 0.5, 1.2, log=lambda text: None)
    first = asked[1] + late + blocks.LEAD_EDGES * blocks.FINE_DEG
    assert first == pytest.approx(20.0 + blocks.FINE_START_DEG, abs=0.5)
    assert result["kpd"] == pytest.approx(1.2, rel=0.01)
    assert result["lock_deg"] == pytest.approx(20.0, abs=0.2)
    assert result["step_deg"] == pytest.approx(blocks.FINE_DEG, abs=0.01)


# RING GRID

def test_ring_grid_reruns_a_slow_point_over_the_long_window(monkeypatch):
    calls = []

    def fake(bench, name, band, vctrl, vreg, temp=None, stop=blocks.RING_STOP, state=None):
        calls.append((name, stop))
        if band == 0 and vctrl == 0.80 and stop == blocks.RING_STOP:
            raise measure.MeasureError("2 rising crossings in the window, at least 3 needed")
        return 1e6 * (100 + 10 * band) * (1.5 - vctrl)

    monkeypatch.setattr(blocks, "ring_frequency", fake)
    table = blocks.ring_grid(None, 1.2, log=lambda text: None)
    assert table[0, 2] == pytest.approx(1e6 * 100 * 0.7)
    assert ("grid_b0_v0.80_slow", blocks.SLOW_STOP) in calls
    assert sum(1 for _, stop in calls if stop == blocks.SLOW_STOP) == 1


def test_ring_grid_fails_when_the_long_window_fails_too(monkeypatch):
    def fake(bench, name, band, vctrl, vreg, temp=None, stop=blocks.RING_STOP, state=None):
        if band == 0 and vctrl == 0.80:
            raise measure.MeasureError("0 rising crossings in the window, at least 3 needed")
        return 500e6

    monkeypatch.setattr(blocks, "ring_frequency", fake)
    with pytest.raises(measure.MeasureError):
        blocks.ring_grid(None, 1.2, log=lambda text: None)
