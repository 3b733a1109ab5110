import numpy as np

from . import measure
from .measure import MeasureError


class TuningError(MeasureError):
    """A tuning table that cannot be judged."""


# INPUT CHECKS

def _table(table):
    """Bands x vctrl points of frequency, rising with band and falling with vctrl."""
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("the tuning table is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise TuningError(f"the tuning table needs two bands of two points or more, not {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0.0):
        raise TuningError("the tuning table holds a missing or non-positive frequency")
    for band, row in enumerate(table):
        if np.any(np.diff(row) >= 0.0):
            raise TuningError(f"band {band} does not tune: {np.round(row / 1e6, 2)} MHz")

    # A band below its neighbour would read as a wide overlap, so refuse it
    for band in range(table.shape[0] - 1):
        if np.any(table[band + 1] <= table[band]):
            raise TuningError(f"band {band + 1} is not above band {band}")
    return table


def _window(window, points):
    try:
        window = np.asarray(window, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("the vctrl window is not numeric") from None
    if window.ndim != 1 or window.size != points:
        raise TuningError(f"the vctrl window needs {points} points, not {window.shape}")
    if not np.all(np.isfinite(window)) or np.any(np.diff(window) <= 0.0):
        raise TuningError("the vctrl window must rise and be finite")
    return window


# FIGURES

def overlap_pct(table):
    """Smallest overlap of each band with the band above, in percent of its own span.
    A gap between bands reads negative."""
    table = _table(table)
    top = table[:-1, 0]
    span = top - table[:-1, -1]
    reach = top - table[1:, -1]
    return float(np.min(100.0 * reach / span))


def lock_band(table, window, target):
    """(band, vctrl) of the band that reaches target nearest the middle of the window, or None
    when no band reaches it. On a tie the lower band is kept."""
    table = _table(table)
    window = _window(window, table.shape[1])
    if np.ndim(target) != 0 or not np.isfinite(target) or target <= 0.0:
        raise TuningError(f"target {target} is not a positive frequency")
    middle = 0.5 * (window[0] + window[-1])

    best = None
    for band, row in enumerate(table):
        if not row[-1] <= target <= row[0]:
            continue
        # Piecewise linear in vctrl, frequency falling
        vctrl = float(np.interp(-target, -row, window))
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (band, vctrl)
    return best


def slope_ratio(table, window):
    """(ratio, band) of the band whose steepest segment is the most times its flattest."""
    table = _table(table)
    window = _window(window, table.shape[1])
    if table.shape[1] < 3:
        raise TuningError("a slope ratio needs three vctrl points or more")
    slopes = -np.diff(table, axis=1) / np.diff(window)
    ratios = slopes.max(axis=1) / slopes.min(axis=1)
    band = int(np.argmax(ratios))
    return float(ratios[band]), band


def search_band(table, window, target):
    """(band, vctrl) that the band search and helper reach: the highest band whose frequency at
    the middle point is at most target, then vctrl for target in that band. None when the
    band holds no vctrl for target inside the window."""
    table = _table(table)
    window = _window(window, table.shape[1])
    middle = _middle(window)
    if np.ndim(target) != 0 or not np.isfinite(target) or target <= 0.0:
        raise TuningError(f"target {target} is not a positive frequency")
    below = np.flatnonzero(table[:, middle] <= target)
    if below.size == 0:
        return None
    band = int(below[-1])
    row = table[band]
    if not row[-1] <= target <= row[0]:
        return None
    return band, float(np.interp(-target, -row, window))


def segment_slope(row, window, vctrl):
    """Slope in Hz/V of the piecewise-linear curve at vctrl; on a point, the segment above it
    in frequency (toward lower vctrl) is taken, except at the low end of the window."""
    row = np.asarray(row, dtype=float)
    window = _window(window, row.size)
    if not window[0] <= vctrl <= window[-1]:
        raise TuningError(f"vctrl {vctrl} is outside the window")
    segment = int(np.clip(np.searchsorted(window, vctrl, side="left") - 1, 0, row.size - 2))
    return float((row[segment + 1] - row[segment]) / (window[segment + 1] - window[segment]))


def drift_headroom(table, window, low, high):
    """Worst headroom (up, down) in percent from any lock point that the band search can choose
    for a target between low and high. Band b is chosen for targets from its own frequency at the
    middle point up to that of band b + 1, so its lock point can sit anywhere in that interval
    that lies between low and high. Up is the rise from the highest such lock point to the band's
    frequency at the low end of the window, down the fall from the lowest to the high end."""
    table = _table(table)
    window = _window(window, table.shape[1])
    middle = _middle(window)
    if not (np.isfinite(low) and np.isfinite(high) and 0.0 < low <= high):
        raise TuningError(f"target range {low} to {high} is not a positive range")
    ups, downs = [], []
    for band in range(table.shape[0]):
        bottom = max(table[band, middle], low)
        if band + 1 < table.shape[0]:
            top = min(table[band + 1, middle], high)
            chosen = bottom < top
        else:
            top = high
            chosen = bottom <= top
        if not chosen:
            continue
        ups.append(100.0 * (table[band, 0] / top - 1.0))
        downs.append(100.0 * (1.0 - table[band, -1] / bottom))
    if not ups:
        raise TuningError(f"no band is chosen for {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    return float(min(ups)), float(min(downs))


def swing(time, first, second, start, stop):
    """(high, low, cross) of first over [start, stop]: the means of its per-cycle maximum and
    minimum between rising crossings of first over second, and its mean level at every crossing
    of the two."""
    time, first = measure._waveform(time, first, "first")
    _, second = measure._waveform(time, second, "second")
    start, stop = measure._window(time, start, stop)
    difference = first - second
    rising = measure.crossings(time, difference, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise TuningError(f"{rising.size} rising crossings in the window, at least 3 needed")
    highs, lows = [], []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (time >= begin) & (time < end)
        highs.append(first[inside].max())
        lows.append(first[inside].min())
    edges = np.concatenate((rising, measure.crossings(time, difference, 0.0, -1)))
    edges = edges[(edges >= rising[0]) & (edges <= rising[-1])]
    cross = np.interp(edges, time, first)
    return float(np.mean(highs)), float(np.mean(lows)), float(np.mean(cross))


def _middle(window):
    """Index of the window point nearest its centre."""
    return int(np.argmin(np.abs(window - 0.5 * (window[0] + window[-1]))))
