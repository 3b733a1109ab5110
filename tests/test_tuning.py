import numpy as np
import pytest

from bauquad.measure import MeasureError
from bauquad.tuning import TuningError, lock_band, overlap_pct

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
