"""Spacing of the four quadrature outputs, read from their rising crossings."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bauquad import measure

# Ring order, each output a quarter period behind the one before it
ORDER = ("out0", "out90", "out180", "out270")
PAIRS = tuple(zip(ORDER, ORDER[1:] + ORDER[:1]))


class QuadratureError(Exception):
    """The record does not hold the edges that the measurement needs."""


@dataclass
class Spacing:
    period: float  # s, mean of the four outputs' periods
    errors: dict  # (leading, lagging) -> array of deviations from 90 degrees, one a cycle
    worst_pair: tuple

    @property
    def worst_deg(self):
        return float(np.max(np.abs(self.errors[self.worst_pair])))

    def mean_deg(self, pair):
        return float(np.mean(self.errors[pair]))


def read_record(path, names=ORDER):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames. A
    bare name is a node voltage, and a name with parentheses (i(vsource)) is read as written."""
    path = Path(path)
    if not path.exists():
        raise QuadratureError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        expected = ["time"] + [name if "(" in name else f"v({name})" for name in names]
        if [column.lower() for column in header] != expected:
            raise QuadratureError(f"{path}: columns {header}, expected {expected}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise QuadratureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(expected):
        raise QuadratureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise QuadratureError(f"{path} holds NaN or infinity")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names, start=1)}


def rising_edges(time, wave, level, start, stop):
    try:
        edges = measure.crossings(time, wave, level, +1)
    except measure.MeasureError as error:
        raise QuadratureError(str(error)) from None
    return edges[(edges >= start) & (edges <= stop)]


def spacing(time, outputs, level, start, cycles):
    """Deviation from 90 degrees of each adjacent pair's rising crossings over cycles periods
    from the first rising edge of out0 after start, as a share of the mean period."""
    if cycles < 2:
        raise QuadratureError("at least two cycles are needed")
    missing = [name for name in ORDER if name not in outputs]
    if missing:
        raise QuadratureError(f"no waveform for {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or start >= time[-1]:
        raise QuadratureError("the record ends before the window starts")

    # EDGES AND PERIOD
    # The window opens at out0's first rising edge after start. Every output needs cycles + 1
    # edges from there, so that the last cycle's pair from out270 to out0 closes.
    edges = {name: rising_edges(time, outputs[name], level, start, time[-1]) for name in ORDER}
    if edges["out0"].size == 0:
        raise QuadratureError(f"out0 has no rising edge after {start:.4g} s")
    t0 = edges["out0"][0]
    edges = {name: edges[name][edges[name] >= t0] for name in ORDER}
    for name in ORDER:
        if edges[name].size < cycles + 1:
            raise QuadratureError(f"{name} has {edges[name].size} rising edges in the window, "
                                  f"{cycles + 1} needed")
        edges[name] = edges[name][:cycles + 1]
    periods = [(edges[name][cycles] - edges[name][0]) / cycles for name in ORDER]
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.01 * period:
        raise QuadratureError("the outputs do not run at one frequency: periods "
                              + ", ".join(f"{value * 1e12:.1f}" for value in periods) + " ps")

    # A missing or extra edge shows as a step far from one period.
    for name in ORDER:
        steps = np.diff(edges[name])
        if np.any(np.abs(steps - period) > 0.25 * period):
            raise QuadratureError(f"{name} has a step of {steps.max() * 1e12:.1f} ps or "
                                  f"{steps.min() * 1e12:.1f} ps against a period of "
                                  f"{period * 1e12:.1f} ps")

    # LAG OF EACH PAIR
    # The lagging output's edge is the first one after the leading output's, so a pair in the
    # wrong order reads near 270 degrees rather than 90.
    errors = {}
    for leading, lagging in PAIRS:
        first = edges[leading][:cycles]
        follow = np.searchsorted(edges[lagging], first, side="right")
        if np.any(follow >= edges[lagging].size):
            raise QuadratureError(f"{lagging} has no edge after the last one of {leading}")
        lag = edges[lagging][follow] - first
        errors[leading, lagging] = 360.0 * lag / period - 90.0
    worst = max(PAIRS, key=lambda pair: np.max(np.abs(errors[pair])))
    return Spacing(period=period, errors=errors, worst_pair=worst)


def drift(time, wave, start):
    """Slope of wave from start to the record's end, in units a second, from the time averages of
    the window's two halves, so that ripple within either half does not count."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or start >= time[-1]:
        raise QuadratureError("the record ends before the window starts")
    middle = (start + time[-1]) / 2
    try:
        first = measure.mean(time, wave, start, middle)
        second = measure.mean(time, wave, middle, time[-1])
    except measure.MeasureError as error:
        raise QuadratureError(str(error)) from None
    return (second - first) / (middle - start)


def load_current(time, draw, vreg, start, quiescent, capacitance):
    """Mean current into the regulator's load from start to the record's end: the supply's draw
    less the regulator's own current, less the current that charges the capacitance on vreg."""
    try:
        supplied = measure.mean(time, draw, start, time[-1])
    except measure.MeasureError as error:
        raise QuadratureError(str(error)) from None
    return supplied - quiescent - capacitance * drift(time, vreg, start)
