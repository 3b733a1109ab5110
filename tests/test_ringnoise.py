import math

import numpy as np
import pytest

from bauquad import ringnoise
from bauquad.ringnoise import NoiseError

PERIOD = 1.6e-9
CHARGE = 1e-15


def known_isf(phase):
    return 3e11 * np.sin(2 * np.pi * phase) + 0.4e11


def synthetic_runs(isf=known_isf, count=8):
    """Crossings of ck0 - ck180 every half period, and the kicked run's after each kick's shift."""
    first = 5e-9
    kicks = ringnoise.kick_schedule(first, PERIOD, count=count, charge=CHARGE)
    stop = kicks[-1][0] + 6 * PERIOD
    reference = first + 0.5 * PERIOD * np.arange(int((stop - first) / (0.5 * PERIOD)))
    kicked = reference.copy()
    truth = []
    for at, charge in kicks:
        phase = ((at - first) / PERIOD) % 1.0
        shift = isf(phase) * charge
        truth.append((phase, isf(phase)))
        kicked[reference > at + 0.5 * PERIOD] -= shift / (2 * np.pi) * PERIOD
    rises = kicked[::2]
    return reference, kicked, rises, kicks, np.array(truth)


# IMPULSE SENSITIVITY FROM CROSSINGS

def test_isf_from_known_shifts():
    reference, kicked, rises, kicks, truth = synthetic_runs()
    phases, isf = ringnoise.isf_from_crossings(reference, kicked, rises, kicks, PERIOD)
    assert len(isf) == len(kicks)
    assert np.allclose((phases - truth[:, 0] + 0.5) % 1.0 - 0.5, 0, atol=1e-3)
    assert np.allclose(isf, truth[:, 1], rtol=1e-3, atol=1e6)


@pytest.mark.parametrize("wrong", [2.0, -1.0])
def test_isf_catches_a_factor_or_a_sign(wrong):
    reference, kicked, rises, kicks, truth = synthetic_runs(lambda phase: wrong * known_isf(phase))
    _, isf = ringnoise.isf_from_crossings(reference, kicked, rises, kicks, PERIOD)
    assert not np.allclose(isf, truth[:, 1] / wrong, rtol=0.1)
    assert np.allclose(isf, truth[:, 1], rtol=1e-3, atol=1e6)


def test_isf_with_an_extra_crossing_at_the_end():
    reference, kicked, rises, kicks, truth = synthetic_runs()
    longer = np.append(kicked, kicked[-1] + 0.5 * PERIOD)
    _, isf = ringnoise.isf_from_crossings(reference, longer, rises, kicks, PERIOD)
    assert np.allclose(isf, truth[:, 1], rtol=1e-3, atol=1e6)


def test_isf_sign_is_an_advance():
    # Charge that makes every later crossing earlier is a positive h.
    reference, kicked, rises, kicks, _ = synthetic_runs(lambda phase: 1e11 + 0 * phase)
    _, isf = ringnoise.isf_from_crossings(reference, kicked, rises, kicks, PERIOD)
    assert np.all(isf > 0)
    assert np.all(kicked[-4:] < reference[-4:])


def test_kick_run_with_too_few_crossings_fails():
    reference, kicked, rises, kicks, _ = synthetic_runs()
    cut = kicked[kicked < kicks[3][0]]
    with pytest.raises(NoiseError):
        ringnoise.isf_from_crossings(reference, cut, rises, kicks, PERIOD)
    with pytest.raises(NoiseError):
        ringnoise.isf_from_crossings(reference[:2], kicked[:2], rises, kicks, PERIOD)


def test_too_large_kick_fails():
    reference, kicked, rises, kicks, _ = synthetic_runs(lambda phase: 5e14 + 0 * phase)
    with pytest.raises(NoiseError):
        ringnoise.isf_from_crossings(reference, kicked, rises, kicks, PERIOD)


def test_kick_schedule_covers_the_cycle_and_the_linearity_pair():
    kicks = ringnoise.kick_schedule(0.0, 1.0, count=4, spacing=5, start=6, charge=1.0, scale=2.0)
    times = np.array([at for at, _ in kicks])
    assert np.allclose(times[:4] % 1.0, [0.0, 0.25, 0.5, 0.75])
    assert np.allclose(times[4:] % 1.0, 0.0)
    assert [charge for _, charge in kicks[4:]] == [1.0, 2.0]


def test_kick_schedule_leaves_a_whole_spacing_before_the_pair():
    # The last phase's shift is read over the cycles before the pair's first kick.
    kicks = ringnoise.kick_schedule(0.0, 1.0, count=4, spacing=3, start=6, charge=1.0, scale=2.0)
    gaps = np.diff([at for at, _ in kicks])
    assert np.allclose(gaps, [3.25, 3.25, 3.25, 3.25, 3.0])


def test_periodic_resample_wraps():
    grid, values = ringnoise.periodic_resample([0.75, 0.25], [1.0, 3.0], 4)
    assert np.allclose(grid, [0, 0.25, 0.5, 0.75])
    assert np.allclose(values, [2.0, 3.0, 2.0, 1.0])


# CYCLOSTATIONARY SUMS

def test_thermal_sum_on_known_isf_and_noise():
    freq = np.array([1e5, 1e6])
    phase = np.arange(64) / 64
    isf = np.cos(2 * np.pi * phase)
    white = np.vstack([1 + np.cos(2 * np.pi * phase), np.full(64, 3.0)])
    flicker = np.zeros((2, 64, 2))
    thermal, flick = ringnoise.ring_phase_psd(freq, isf, white, flicker)
    # <cos^2 (1 + cos)> = 1/2 and <3 cos^2> = 3/2, four stages
    assert np.allclose(thermal, 4 * 2.0 / (2 * np.pi * freq) ** 2)
    assert np.all(flick == 0)


def test_flicker_sum_takes_the_isf_mean():
    freq = np.array([1e3, 1e4])
    phase = np.arange(64) / 64
    level = np.array([4.0, 0.25])
    flicker = np.broadcast_to(level, (1, 64, 2))
    _, offset = ringnoise.ring_phase_psd(freq, 1 + np.cos(2 * np.pi * phase), np.zeros((1, 64)),
                                         flicker)
    assert np.allclose(offset, 4 * level / (2 * np.pi * freq) ** 2)
    _, balanced = ringnoise.ring_phase_psd(freq, np.cos(2 * np.pi * phase), np.zeros((1, 64)),
                                           flicker)
    assert np.allclose(balanced, 0, atol=1e-20 * offset.max())


def test_sums_refuse_mismatched_points():
    with pytest.raises(NoiseError):
        ringnoise.ring_phase_psd([1e6], np.ones(8), np.ones((1, 16)), np.ones((1, 16, 1)))


def test_split_flicker_recovers_white_and_one_over_f():
    freq = ringnoise.frequency_grid()
    white, flicker = ringnoise.split_flicker(freq, 2e-23 + 4e-18 / freq)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert np.allclose(flicker, 4e-18 / freq, rtol=1e-4)


# UNITS

def test_units():
    assert ringnoise.resistor_psd(1e3, 300.0) == pytest.approx(1.6568e-17, rel=1e-3)
    assert ringnoise.sampled_white(1e-6, 75e6) == pytest.approx(2e-6 / 75e6)
    assert ringnoise.kelvin(125) == pytest.approx(398.15)


def test_held_variance_of_equal_capacitors():
    kt = ringnoise.BOLTZMANN * 300.0
    assert ringnoise.held_variance(30e-15, 30e-15, 300.0) == pytest.approx(2 * kt / 30e-15)


def test_reference_timing():
    # 50 ohm over 1/(2 edge), divided by the slew squared, sampled at 75 MHz
    variance = 4 * ringnoise.BOLTZMANN * 300.0 * 50 / 300e-12 / (1.2 / 150e-12) ** 2
    assert ringnoise.reference_timing(300.0, 1.2, edge=150e-12) == pytest.approx(2 * variance / 75e6)


# NGSPICE OUTPUT

def write(path, text):
    path.write_text(text)
    return path


def test_read_spectrum_squares_the_density(tmp_path):
    path = write(tmp_path / "n.txt", " frequency       noise1.onoise_spectrum\n"
                                     " 1.0e3  2.0e-10\n 1.0e4  1.0e-10\n")
    freq, psd = ringnoise.read_spectrum(path)
    assert np.allclose(freq, [1e3, 1e4])
    assert np.allclose(psd, [4e-20, 1e-20])


@pytest.mark.parametrize("text", [
    " frequency\n 1.0e3\n 1.0e4\n",
    " time  v(out)\n 1.0e3  2.0e-10\n 1.0e4  1.0e-10\n",
    " frequency  noise1.onoise_spectrum\n 1.0e3  nan\n 1.0e4  1.0e-10\n",
    " frequency  noise1.onoise_spectrum\n 1.0e3  2.0e-10 x\n",
    " frequency  noise1.onoise_spectrum\n",
    "",
])
def test_read_spectrum_refuses_garbled_output(tmp_path, text):
    with pytest.raises(NoiseError):
        ringnoise.read_spectrum(write(tmp_path / "n.txt", text))


def test_read_spectrum_refuses_a_missing_file_or_grid(tmp_path):
    with pytest.raises(NoiseError):
        ringnoise.read_spectrum(tmp_path / "absent.txt")
    path = write(tmp_path / "n.txt", " frequency  noise1.onoise_spectrum\n 1.0e3  1e-10\n 1.0e4  1e-10\n")
    with pytest.raises(NoiseError):
        ringnoise.read_spectrum(path, ringnoise.frequency_grid())


# RING DEVICES

NETLIST = """.subckt vco_ring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270
Xstage0 ck0 ck90 ck180 vreg vss vtune vco_ring_stage
Xstage90 ck90 ck180 ck270 vreg vss vtune vco_ring_stage
X5 vreg vtune ck0 vreg sg13_lv_pmos w=1u l=0.5u
X6 vtune vtune vreg vreg sg13_lv_pmos w=1u l=0.5u
.ends vco_ring
.subckt vco_ring_stage out main opposite vreg vss vtune
XMmain out main vss vss sg13_lv_nmos w=8u
+ l=0.5u
Cw out vss 1f
.ends vco_ring_stage
"""


def test_kicked_devices_flatten_and_take_either_end():
    devices = ringnoise.kicked_devices(NETLIST)
    assert [device["name"] for device in devices] == ["xbq.xring.xstage0.xmmain", "xbq.xring.x5"]
    assert devices[0]["nodes"] == ["xbq.ck0", "xbq.ck90", "0", "0"]
    assert devices[0]["params"] == "w=8u l=0.5u"
    assert devices[1]["probe"] == "s"
    assert devices[1]["nodes"][1] == "xbq.xring.vtune"


def test_kicked_devices_refuse_a_ring_without_them():
    with pytest.raises(NoiseError):
        ringnoise.kicked_devices(NETLIST.replace("ck0", "ckx"))
    with pytest.raises(NoiseError):
        ringnoise.kicked_devices(".subckt other a b\n.ends other\n")


def test_device_deck_reads_each_analysis_once():
    devices = [dict(model="sg13_lv_nmos", params="w=1u l=0.5u", probe="d"),
               dict(model="sg13_lv_pmos", params="w=2u l=0.5u", probe="s")]
    points = [[(0.1, 0.2, 0.0, 0.0), (0.3, 0.4, 1.2, 1.2)],
              [(0.5, 0.6, 0.0, 0.0), (0.7, 0.8, 1.2, 1.2)]]
    body, control, files = ringnoise.device_deck(devices, points)
    assert "H1 o1 0 Vs1 1" in body and "H0 o0 0 Vd0 1" in body
    reads = [line.split()[-1] for line in control if line.startswith("wrdata")]
    assert reads == ["noise1.onoise_spectrum", "noise3.onoise_spectrum", "noise5.onoise_spectrum",
                     "noise7.onoise_spectrum"]
    assert files[1, 0] == "n1_0.txt"
    assert "alter Vg1 dc = 0.800000" in control


def test_stage_mismatch_moves_by_a_quarter():
    phase = np.arange(32) / 32
    first = np.sin(2 * np.pi * phase) + 0.3 * np.cos(4 * np.pi * phase)
    later = np.sin(2 * np.pi * (phase - 0.25)) + 0.3 * np.cos(4 * np.pi * (phase - 0.25))
    assert ringnoise.stage_mismatch(first, later) == pytest.approx(0.0, abs=1e-12)
    early = np.sin(2 * np.pi * (phase + 0.25)) + 0.3 * np.cos(4 * np.pi * (phase + 0.25))
    assert ringnoise.stage_mismatch(first, early) > 1.0
    assert ringnoise.stage_mismatch(first, 2 * later) > 0.9
    with pytest.raises(NoiseError):
        ringnoise.stage_mismatch(first, later[:30])


def test_source_refuses_a_short_span_or_a_zero():
    freq = ringnoise.frequency_grid()
    made = ringnoise.source("filter resistor", "resistor", freq, 1e-17, "4kTR")
    assert len(made["psd"]) == freq.size and made["psd"][0] == 1e-17
    with pytest.raises(NoiseError):
        ringnoise.source("ring thermal", "ring", freq[5:], np.ones(freq.size - 5), "short")
    with pytest.raises(NoiseError):
        ringnoise.source("ring flicker", "ring", freq, np.where(freq > 1e7, 0.0, 1.0), "zero")
