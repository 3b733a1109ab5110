import math

import numpy as np

# Spur resampling, points per output period. With 16 the sidebands of the
# harmonics near the sample rate alias onto the spur bins and move a sharp-edged
# clock's spur by several dB. With 128 it stays within 0.01 dB of the exact
# spectrum of the interpolated record.
POINTS_PER_PERIOD = 128


class MeasureError(Exception):
    """A measurement could not be made from the given waveforms."""


# INPUT CHECKS

def _array(name, values, allow_scalar=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if allow_scalar and array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _scalar(name, value, positive=False):
    if np.ndim(value) != 0:
        raise MeasureError(f"{name} must be a single number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0.0:
        raise MeasureError(f"{name} must be positive")
    return number


def _integer(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}")
    return int(value)


def _time(t):
    t = _array("t", t)
    if t.size < 2:
        raise MeasureError("t needs at least two samples")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("t is not strictly increasing")
    return t


def _waveform(t, v, name="v"):
    t = _time(t)
    v = _array(name, v)
    if v.size != t.size:
        raise MeasureError(f"{name} has {v.size} samples and t has {t.size}")
    return t, v


def _window(t, t_start, t_stop):
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_start >= t_stop:
        raise MeasureError("t_start must come before t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("the window reaches outside the record")
    return t_start, t_stop


def _mean(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, y)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (t_stop - t_start)


def mean(t, v, t_start, t_stop):
    """Time average of v over [t_start, t_stop], trapezoidal."""
    t, v = _waveform(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    return float(_mean(t, v, t_start, t_stop))


# EDGES AND FREQUENCY

def crossings(t, v, level, direction=+1):
    """Linearly interpolated times where v crosses level (+1 rising, -1 falling)."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")

    # A sample exactly at the level counts as above it, so edges alternate.
    above = v >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before = v[index] - level
    after = v[index + 1] - level
    fraction = before / (before - after)
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_start, t_stop):
    """Frequency in Hz from the rising crossings inside [t_start, t_stop]."""
    t, v = _waveform(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)

    edges = crossings(t, v, level, +1)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings in the window, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_deviation_hz(t, v, level, f_mod, t_start, t_stop):
    """Peak deviation and mean of the instantaneous frequency, from a least-squares fit of a sine
    at f_mod plus a straight line (for a slow drift) to the cycle-by-cycle frequency."""
    t, v = _waveform(t, v)
    f_mod = _scalar("f_mod", f_mod, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)
    if (t_stop - t_start) * f_mod < 2.0:
        raise MeasureError("the window holds less than two periods of f_mod")

    edges = crossings(t, v, level, +1)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 20:
        raise MeasureError(f"{edges.size} rising crossings in the window, at least 20 needed")
    periods = np.diff(edges)
    if np.any(periods <= 0.0):
        raise MeasureError("crossings are not in order")
    middle = 0.5 * (edges[1:] + edges[:-1])
    instant = 1.0 / periods

    # Least squares on mean, drift, sine and cosine
    phase = 2 * np.pi * f_mod * middle
    basis = np.column_stack([np.ones_like(middle), middle - middle.mean(), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, instant, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3])), float(coefficients[0])


# PHASE AND LOCK

def phase_error_deg(ref_edges, t, v_diff, period):
    """Ring phase error at each reference edge, degrees, positive when the ring leads."""
    ref_edges = _array("ref_edges", ref_edges)
    if np.any(np.diff(ref_edges) <= 0.0):
        raise MeasureError("ref_edges are not strictly increasing")
    t, v_diff = _waveform(t, v_diff, "v_diff")
    period = _scalar("period", period, positive=True)

    # Without a full period of record on each side the nearest crossing is unknown.
    if ref_edges[0] - period < t[0] or ref_edges[-1] + period > t[-1]:
        raise MeasureError("every reference edge needs one ring period of record on each side")

    rising = crossings(t, v_diff, 0.0, +1)
    if rising.size == 0:
        raise MeasureError("v_diff has no rising crossing")

    # Nearest crossing
    index = np.searchsorted(rising, ref_edges)
    before = rising[np.clip(index - 1, 0, rising.size - 1)]
    after = rising[np.clip(index, 0, rising.size - 1)]
    nearest = np.where(np.abs(ref_edges - before) <= np.abs(after - ref_edges), before, after)

    lead = ref_edges - nearest
    if np.any(np.abs(lead) > period):
        raise MeasureError("a reference edge has no ring crossing within one period")
    return np.mod(360.0 * lead / period + 180.0, 360.0) - 180.0


def wrap_deg(degrees):
    """Angles folded into [-180, 180)."""
    return np.mod(np.asarray(degrees) + 180.0, 360.0) - 180.0


def circular_mean_deg(degrees):
    radians = np.radians(degrees)
    return float(np.degrees(np.arctan2(np.sin(radians).mean(), np.cos(radians).mean())))


def lock_decision(phase_err_deg, freq_hz, target_hz, before_step, lock_point_deg, window=16,
                  max_move_deg=0.25, max_residual_deg=1.0, freq_tol=1e-3, max_offset_deg=5.0):
    """Lock verdict from the phase errors at every reference edge, of which the first before_step
    come before the reference steps, and the mean frequency over the last window. The loop must
    also hold the phase within max_offset_deg of lock_point_deg, where the sub-sampling detector
    balances its pump, because a ring held by another force settles elsewhere."""
    phase = _array("phase_err_deg", phase_err_deg)
    lock_point_deg = _scalar("lock_point_deg", lock_point_deg)
    max_offset_deg = _scalar("max_offset_deg", max_offset_deg, positive=True)
    freq = _array("freq_hz", freq_hz, allow_scalar=True)
    if np.any(freq <= 0.0):
        raise MeasureError("freq_hz must be positive")
    target_hz = _scalar("target_hz", target_hz, positive=True)
    window = _integer("window", window, 2)
    before_step = _integer("before_step", before_step, window)
    max_move_deg = _scalar("max_move_deg", max_move_deg, positive=True)
    max_residual_deg = _scalar("max_residual_deg", max_residual_deg, positive=True)
    freq_tol = _scalar("freq_tol", freq_tol, positive=True)
    if phase.size - before_step < window:
        raise MeasureError(f"{phase.size - before_step} phase errors after the step, "
                           f"at least {window} needed")

    # Errors are taken about the settled phase before the step, so a lock point near 180
    # degrees does not read as moving.
    settled = phase[before_step - window:before_step]
    deviation = wrap_deg(phase - circular_mean_deg(settled))
    recent = deviation[-window:]
    move_deg = float(recent.max() - recent.min())
    residual_deg = float(recent.mean() - deviation[before_step - window:before_step].mean())
    freq_error = float((freq.mean() - target_hz) / target_hz)
    offset_deg = float(wrap_deg(circular_mean_deg(phase[-window:]) - lock_point_deg))
    locked = (move_deg < max_move_deg and abs(residual_deg) <= max_residual_deg
              and abs(freq_error) <= freq_tol and abs(offset_deg) <= max_offset_deg)
    return {"locked": bool(locked), "move_deg": move_deg, "step_residual_deg": residual_deg,
            "freq_error": freq_error, "offset_deg": offset_deg}


def step_response_deg(phase_err_deg, before_step, window=16):
    """Phase error at each edge from the step on, less its mean over the window before it."""
    phase = _array("phase_err_deg", phase_err_deg)
    window = _integer("window", window, 1)
    before_step = _integer("before_step", before_step, window)
    if phase.size <= before_step:
        raise MeasureError("no phase error after the step")
    settled = phase[before_step - window:before_step]
    reference = circular_mean_deg(settled)
    offset = wrap_deg(settled - reference).mean()
    return wrap_deg(phase[before_step:] - reference) - offset


def model_error_pct(transistor, model, step_deg):
    """Largest gap between two step responses sampled at the same edges, as a share of the step."""
    transistor = _array("transistor", transistor)
    model = _array("model", model)
    if transistor.size != model.size:
        raise MeasureError(f"transistor has {transistor.size} edges and model has {model.size}")
    step_deg = _scalar("step_deg", step_deg)
    if step_deg == 0.0:
        raise MeasureError("step_deg must not be zero")
    return float(100.0 * np.max(np.abs(transistor - model)) / abs(step_deg))


# DUTY CYCLE

def duty_pct(t, v, level, t_start, t_stop):
    """Share of time that v spends above level, over the whole periods inside [t_start, t_stop]."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    t_start, t_stop = _window(t, t_start, t_stop)

    rising = crossings(t, v, level, +1)
    falling = crossings(t, v, level, -1)
    rising = rising[(rising >= t_start) & (rising <= t_stop)]
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising crossings in the window, at least 2 needed")
    # Crossings alternate, so exactly one falling edge lies in each period.
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    high = np.sum(falling - rising[:-1])
    return float(100.0 * high / (rising[-1] - rising[0]))


# SPECTRUM

def ref_spur_dbc(t, v, f_ref, f_out, cycles=32, t_stop=None):
    """Larger of the spurs at f_out - f_ref and f_out + f_ref, dB below the carrier."""
    t, v = _waveform(t, v)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    f_out = _scalar("f_out", f_out, positive=True)
    cycles = _integer("cycles", cycles, 1)
    if f_out <= f_ref:
        raise MeasureError("f_out must be above f_ref")

    carrier_exact = f_out * cycles / f_ref
    carrier_bin = round(carrier_exact)
    if abs(carrier_exact - carrier_bin) > 1e-6 * carrier_exact:
        raise MeasureError("f_out does not fall on a bin of a whole number of reference cycles")

    # Record window
    duration = cycles / f_ref
    t_stop = t[-1] if t_stop is None else _scalar("t_stop", t_stop)
    t_start = t_stop - duration
    if t_stop > t[-1] or t_start < t[0] - 1e-9 * duration:
        raise MeasureError(f"the record does not hold {cycles} reference cycles before t_stop")

    # Coherent resampling, no window
    count = POINTS_PER_PERIOD * carrier_bin
    samples = np.interp(t_start + duration * np.arange(count) / count, t, v)
    spectrum = np.abs(np.fft.rfft(samples))

    carrier = spectrum[carrier_bin]
    if carrier == 0.0 or carrier < spectrum[1:].max():
        raise MeasureError("the largest tone is not at f_out")
    spur = max(spectrum[carrier_bin - cycles], spectrum[carrier_bin + cycles])
    if spur == 0.0:
        raise MeasureError("both spur bins are exactly zero")
    return 20.0 * math.log10(spur / carrier)


# POWER

def power_mw(t, currents, volts, t_start, t_stop):
    """Mean power in mW drawn from the supplies over [t_start, t_stop]."""
    t = _time(t)
    t_start, t_stop = _window(t, t_start, t_stop)
    try:
        pairs = list(zip(currents, volts, strict=True))
    except (TypeError, ValueError) as error:
        raise MeasureError("currents and volts must be lists of equal length") from error
    if not pairs:
        raise MeasureError("no supply given")

    # ngspice gives a source's current into its positive terminal, so a supply
    # that delivers power shows a negative current.
    total = 0.0
    for index, (current, volt) in enumerate(pairs):
        _, current = _waveform(t, current, f"currents[{index}]")
        volt = _scalar(f"volts[{index}]", volt, positive=True)
        power = -volt * _mean(t, current, t_start, t_stop)
        if power < 0.0:
            raise MeasureError(f"supply {index} absorbs power, check the sign of its current")
        total += power

    if total <= 0.0:
        raise MeasureError("the supplies deliver no power")
    return 1e3 * total
