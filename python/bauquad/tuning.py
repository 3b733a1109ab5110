import numpy as np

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
