import numpy as np
import pytest

from bauquad.measure import MeasureError
from bauquad.tuning import (TuningError, drift_headroom, lock_band, overlap_pct, search_band,
                             segment_slope, slope_ratio, swing)

WINDOW = (0.30, 0.55, 0.80)
MHZ = 1e6


def ladder(tops, span=100.0, middle=50.0):
    """Bands of MHz at the three window points, each with its own top."""
    return np.array([[top, top - middle, top - span] for top in tops]) * MHZ


# OVERLAP

def test_overlap_of_even_ladder():
    # Bands 100 MHz wide, 60 MHz apart, so each reaches 40 MHz into the next
    assert overlap_pct(ladder([400, 460, 520, 580])) == pytest.approx(40.0, abs=1e-9)


def test_overlap_share_of_the_lower_band():
    # 20 MHz of overlap on a lower band 80 MHz wide, not on the upper band of 160 MHz
    table = np.array([[500, 460, 420], [640, 560, 480]]) * MHZ
    assert overlap_pct(table) == pytest.approx(25.0, abs=1e-9)


@pytest.mark.parametrize("tops", [[400, 480, 540, 600], [400, 460, 520, 600]])
def test_overlap_picks_the_worst_pair(tops):
    # One pair 80 MHz apart overlaps 20 %, the others 40 %
    assert overlap_pct(ladder(tops)) == pytest.approx(20.0, abs=1e-9)


def test_overlap_gap_reads_negative():
    assert overlap_pct(ladder([400, 530])) == pytest.approx(-30.0, abs=1e-9)


def test_tuning_error_is_a_measure_error():
    assert issubclass(TuningError, MeasureError)


BAD_TABLES = [
    pytest.param(np.array([[500, 450, 400], [550, 550, 550]]) * MHZ, id="flat band"),
    pytest.param(np.array([[500, 450, 400], [500, 550, 600]]) * MHZ, id="rising band"),
    pytest.param(np.array([[500, 450, 400], [560, 570, 460]]) * MHZ, id="middle point above"),
    pytest.param(ladder([460, 400, 520]), id="bands swapped"),
    pytest.param(ladder([400, 400]), id="bands equal"),
    pytest.param(np.where(np.arange(9).reshape(3, 3) == 4, np.nan, ladder([400, 460, 520])), id="NaN"),
    pytest.param(np.where(np.arange(9).reshape(3, 3) == 8, 0.0, ladder([400, 460, 520])), id="zero"),
    pytest.param(ladder([400]), id="one band"),
    pytest.param(ladder([400, 460])[:, :1], id="one point"),
    pytest.param(ladder([400, 460]).ravel(), id="flat list"),
    pytest.param(ladder([400, 460])[np.newaxis], id="three axes"),
    pytest.param([[500e6, 400e6], [600e6]], id="ragged"),
    pytest.param([["500", "x"], ["600", "500"]], id="text"),
    pytest.param(np.empty((0, 3)), id="empty"),
]


@pytest.mark.parametrize("table", BAD_TABLES)
def test_overlap_rejects_bad_table(table):
    with pytest.raises(TuningError):
        overlap_pct(table)


# LOCK BAND

@pytest.mark.parametrize("target, vctrl", [
    (600e6, 0.55),
    (620e6, 0.45),
    (580e6, 0.65),
    (640e6, 0.35),
])
def test_lock_vctrl_inside_one_band(target, vctrl):
    table = ladder([500, 650, 800])
    assert lock_band(table, WINDOW, target) == (1, pytest.approx(vctrl, abs=1e-12))


def test_lock_vctrl_follows_each_segment():
    # 60 MHz on the first segment, 140 MHz on the second
    table = np.array([[500, 440, 300], [700, 640, 500]]) * MHZ
    assert lock_band(table, WINDOW, 600e6)[1] == pytest.approx(0.55 + 40 / 140 * 0.25, abs=1e-12)
    assert lock_band(table, WINDOW, 670e6)[1] == pytest.approx(0.30 + 30 / 60 * 0.25, abs=1e-12)


@pytest.mark.parametrize("tops, band", [
    ([620, 690, 800], 0),    # 0.40 V in band 0, 0.75 V in band 1
    ([610, 660, 800], 1),    # 0.35 V in band 0, 0.60 V in band 1
    ([500, 645, 690], 1),    # 0.525 V in band 1, 0.75 V in band 2
    ([500, 640, 655], 2),    # 0.50 V in band 1, 0.575 V in band 2
])
def test_lock_picks_band_nearest_the_middle(tops, band):
    assert lock_band(ladder(tops), WINDOW, 600e6)[0] == band


def test_lock_middle_is_centre_of_the_window():
    # Four points, so the middle sits between the second and third
    window = (0.30, 0.40, 0.60, 0.80)
    table = np.array([[700, 600, 560, 500], [740, 660, 600, 560]]) * MHZ
    assert lock_band(table, window, 600e6) == (1, pytest.approx(0.60, abs=1e-12))


def test_lock_tie_keeps_the_lower_band():
    # 0.425 V in band 0 and 0.675 V in band 1
    assert lock_band(ladder([625, 675]), WINDOW, 600e6)[0] == 0


def test_lock_window_ends_count_as_inside():
    table = ladder([600, 800])
    assert lock_band(table, WINDOW, 600e6) == (0, pytest.approx(0.30, abs=1e-12))
    assert lock_band(table, WINDOW, 700e6) == (1, pytest.approx(0.80, abs=1e-12))


@pytest.mark.parametrize("target", [250e6, 1e9, 560e6])
def test_lock_none_when_no_band_holds_target(target):
    # 560 MHz falls in the gap between the two bands
    assert lock_band(ladder([550, 700]), WINDOW, target) is None


@pytest.mark.parametrize("table", BAD_TABLES)
def test_lock_rejects_bad_table(table):
    with pytest.raises(TuningError):
        lock_band(table, WINDOW, 600e6)


@pytest.mark.parametrize("window, target", [
    ((0.30, 0.80), 600e6),
    ((0.30, 0.55, 0.80, 1.05), 600e6),
    ((0.80, 0.55, 0.30), 600e6),
    ((0.30, 0.30, 0.80), 600e6),
    ((0.30, np.nan, 0.80), 600e6),
    ((0.30, 0.55, 0.80), np.nan),
    ((0.30, 0.55, 0.80), 0.0),
    ((0.30, 0.55, 0.80), -600e6),
    ((0.30, 0.55, 0.80), [600e6]),
])
def test_lock_rejects_bad_window_or_target(window, target):
    with pytest.raises(TuningError):
        lock_band(ladder([550, 650]), window, target)


# SLOPE RATIO

FIVE = (0.30, 0.425, 0.55, 0.675, 0.80)


def curve(top, slopes):
    """MHz at the five window points from the top and the MHz/V of each segment."""
    return top - np.concatenate(([0.0], np.cumsum(np.asarray(slopes, dtype=float) * 0.125)))


def test_slope_ratio_of_a_straight_band():
    table = np.array([curve(500, [200] * 4), curve(600, [240] * 4)]) * MHZ
    ratio, band = slope_ratio(table, FIVE)
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_slope_ratio_steep_over_flat():
    # 400 MHz/V at the top of the window against 100 at the bottom
    table = np.array([curve(600, [400, 300, 200, 100]), curve(700, [200] * 4)]) * MHZ
    assert slope_ratio(table, FIVE) == (pytest.approx(4.0, abs=1e-9), 0)


@pytest.mark.parametrize("order", [0, 1])
def test_slope_ratio_picks_the_worst_band(order):
    bands = [curve(500, [150, 150, 100, 100]), curve(600, [300, 200, 200, 100])]
    if order:
        bands = [curve(500, [300, 200, 200, 100]), curve(600, [150, 150, 100, 100])]
    ratio, band = slope_ratio(np.array(bands) * MHZ, FIVE)
    assert (ratio, band) == (pytest.approx(3.0, abs=1e-9), 1 - order)


def test_slope_ratio_needs_three_points():
    with pytest.raises(TuningError):
        slope_ratio(ladder([500, 600])[:, ::2], (0.30, 0.80))


@pytest.mark.parametrize("table", BAD_TABLES)
def test_slope_ratio_rejects_bad_table(table):
    with pytest.raises(TuningError):
        slope_ratio(table, WINDOW)


# BAND SEARCH

def test_search_keeps_highest_band_at_or_below_target():
    # Middles 450, 550 and 650 MHz: 600 MHz takes band 1, above its middle
    table = ladder([500, 600, 700])
    band, vctrl = search_band(table, WINDOW, 600e6)
    assert band == 1
    assert vctrl == pytest.approx(0.30, abs=1e-12)


def test_search_vctrl_below_the_middle():
    table = np.array([[500, 440, 300], [700, 580, 500]]) * MHZ
    assert search_band(table, WINDOW, 640e6) == (1, pytest.approx(0.30 + 60 / 120 * 0.25, abs=1e-12))


def test_search_middle_counts_as_at_or_below():
    assert search_band(ladder([500, 600]), WINDOW, 550e6) == (1, pytest.approx(0.55, abs=1e-12))


def test_search_none_below_every_band():
    assert search_band(ladder([500, 600]), WINDOW, 440e6) is None


def test_search_none_beyond_the_chosen_window():
    # Band 1 is chosen for 700 MHz but tops out at 600
    assert search_band(ladder([500, 600]), WINDOW, 700e6) is None


@pytest.mark.parametrize("target", [np.nan, 0.0, -600e6, [600e6]])
def test_search_rejects_bad_target(target):
    with pytest.raises(TuningError):
        search_band(ladder([500, 600]), WINDOW, target)


# SEGMENT SLOPE

def test_segment_slope_inside_and_on_points():
    row = curve(600, [400, 300, 200, 100]) * MHZ
    assert segment_slope(row, FIVE, 0.50) == pytest.approx(-300e6, rel=1e-12)
    assert segment_slope(row, FIVE, 0.55) == pytest.approx(-300e6, rel=1e-12)
    assert segment_slope(row, FIVE, 0.30) == pytest.approx(-400e6, rel=1e-12)
    assert segment_slope(row, FIVE, 0.80) == pytest.approx(-100e6, rel=1e-12)


@pytest.mark.parametrize("vctrl", [0.29, 0.81])
def test_segment_slope_outside_the_window(vctrl):
    with pytest.raises(TuningError):
        segment_slope(curve(600, [100] * 4) * MHZ, FIVE, vctrl)


# DRIFT HEADROOM

def test_headroom_from_the_worst_lock_points():
    # Band 0 is chosen from 500 to 520 MHz, band 1 from 520 to 600 MHz
    table = np.array([[600, 500, 400], [620, 520, 420]]) * MHZ
    up, down = drift_headroom(table, WINDOW, 450e6, 600e6)
    assert up == pytest.approx(100 * (620 / 600 - 1), abs=1e-9)
    assert down == pytest.approx(100 * (1 - 420 / 520), abs=1e-9)


@pytest.mark.parametrize("rows, expected", [
    # Worst up in band 0, worst down in band 1
    ([[700, 520, 300], [800, 560, 480]], (100 * (700 / 560 - 1), 100 * (1 - 480 / 560))),
    # Worst up in band 1, worst down in band 1
    ([[800, 520, 300], [820, 560, 480]], (100 * (820 / 600 - 1), 100 * (1 - 480 / 560))),
    # Worst down in band 0
    ([[640, 520, 480], [900, 560, 490]], (100 * (640 / 560 - 1), 100 * (1 - 480 / 520))),
])
def test_headroom_picks_the_worst_band(rows, expected):
    up, down = drift_headroom(np.array(rows) * MHZ, WINDOW, 450e6, 600e6)
    assert (up, down) == (pytest.approx(expected[0], abs=1e-9), pytest.approx(expected[1], abs=1e-9))


def test_headroom_skips_bands_outside_the_targets():
    # Band 0 is chosen below 450 MHz only and band 2 above 600 MHz only
    table = np.array([[320, 300, 280], [700, 450, 290], [1000, 900, 800]]) * MHZ
    up, down = drift_headroom(table, WINDOW, 450e6, 600e6)
    assert up == pytest.approx(100 * (700 / 600 - 1), abs=1e-9)
    assert down == pytest.approx(100 * (1 - 290 / 450), abs=1e-9)


def test_headroom_negative_when_a_chosen_band_cannot_reach():
    # Band 0 is chosen for 450 to 500 MHz but tops out at 320
    table = np.array([[320, 300, 280], [800, 500, 290]]) * MHZ
    up, _ = drift_headroom(table, WINDOW, 450e6, 600e6)
    assert up == pytest.approx(100 * (320 / 500 - 1), abs=1e-9)


def test_headroom_rejects_a_range_below_every_band():
    with pytest.raises(TuningError):
        drift_headroom(ladder([400, 460]), WINDOW, 100e6, 200e6)


@pytest.mark.parametrize("low, high", [(600e6, 450e6), (np.nan, 600e6), (0.0, 600e6)])
def test_headroom_rejects_bad_range(low, high):
    with pytest.raises(TuningError):
        drift_headroom(ladder([500, 600]), WINDOW, low, high)


# SWING

PERIOD = 2e-9


def wave(offset, amplitude, sign=1.0, cycles=6, points=4000):
    time = np.linspace(0.0, cycles * PERIOD, points)
    return time, offset + sign * amplitude * np.sin(2 * np.pi * time / PERIOD)


def test_swing_of_complementary_sines():
    time, first = wave(0.5, 0.4)
    _, second = wave(0.5, 0.4, -1.0)
    high, low, cross = swing(time, first, second, 0.0, time[-1])
    assert (high, low, cross) == (pytest.approx(0.9, abs=1e-3), pytest.approx(0.1, abs=1e-3),
                                  pytest.approx(0.5, abs=1e-6))


def test_swing_crossing_is_not_the_middle_of_first():
    # first sits 0.2 V above second, so they meet where sin = -0.25, at 0.5 V
    time, first = wave(0.6, 0.4)
    _, second = wave(0.4, 0.4, -1.0)
    high, low, cross = swing(time, first, second, 0.0, time[-1])
    assert high == pytest.approx(1.0, abs=1e-3)
    assert low == pytest.approx(0.2, abs=1e-3)
    assert cross == pytest.approx(0.5, abs=1e-4)


def test_swing_levels_of_the_first_signal_only():
    time, first = wave(0.5, 0.4)
    _, second = wave(0.5, 0.2, -1.0)
    high, low, _ = swing(time, second, first, 0.0, time[-1])
    assert (high, low) == (pytest.approx(0.7, abs=1e-3), pytest.approx(0.3, abs=1e-3))


def test_swing_needs_cycles():
    time, first = wave(0.5, 0.4, cycles=1)
    _, second = wave(0.5, 0.4, -1.0, cycles=1)
    with pytest.raises(MeasureError):
        swing(time, first, second, 0.0, time[-1])


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "window"])
def test_swing_rejects_garbled_input(garble):
    time, first = wave(0.5, 0.4)
    _, second = wave(0.5, 0.4, -1.0)
    start, stop = 0.0, time[-1]
    if garble == "nan":
        first = first.copy()
        first[10] = np.nan
    elif garble == "short":
        second = second[:-1]
    elif garble == "flat":
        first = np.full_like(first, 0.5)
        second = np.full_like(second, 0.4)
    else:
        stop = 2 * time[-1]
    with pytest.raises(MeasureError):
        swing(time, first, second, start, stop)
