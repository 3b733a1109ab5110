import json
import math
import re

import numpy as np

from .loopmodel import ModelError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ABIDI_FACTOR = 7.33      # minimum phase noise of a ring, L >= 7.33 kT/P (f0/df)^2
SPAN_HZ = (1e3, 100e6)   # every source must cover this
BAND_HZ = (10e3, 37.5e6)
PLOT_HZ = (10e3, 100e6)
PLOT_POINTS_PER_DECADE = 100
EDGE = 1e-9              # relative slack at the ends of a source's frequencies
FIRST_DENSITY = 100      # points per decade
LAST_DENSITY = 25600
SETTLED = 0.002          # largest change of a variance when the density doubles

PATHS = ("ring", "vctrl", "vreg", "pump", "detector", "resistor", "reference")
GENERATOR = "python/bauquad/jitter.py (write_json)"


class JitterError(ModelError):
    """A noise source or budget that the jitter budget cannot use."""


# SOURCES

def _array(label, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{label} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise JitterError(f"{label} must be a list of at least two numbers")
    return array


def _check(source):
    if not isinstance(source, dict):
        raise JitterError(f"a source must be a dict, not {type(source).__name__}")
    try:
        name, path = source["name"], source["path"]
        freq, psd = source["freq_hz"], source["psd"]
    except KeyError as missing:
        raise JitterError(f"source {source.get('name', '?')!r} lacks {missing}") from None
    if not isinstance(name, str) or not name.strip():
        raise JitterError(f"a source name must be a non-empty string, not {name!r}")
    if path not in PATHS:
        raise JitterError(f"{name}: unknown path {path!r}")

    freq = _array(f"{name}: freq_hz", freq)
    psd = _array(f"{name}: psd", psd)
    if freq.size != psd.size:
        raise JitterError(f"{name}: {freq.size} frequencies but {psd.size} densities")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise JitterError(f"{name}: freq_hz must be positive, finite and increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise JitterError(f"{name}: psd must be positive and finite")
    if freq[0] > SPAN_HZ[0] * (1 + EDGE) or freq[-1] < SPAN_HZ[1] * (1 - EDGE):
        raise JitterError(f"{name}: freq_hz spans {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                          f"not {SPAN_HZ[0]:.0e} to {SPAN_HZ[1]:.0e} Hz")

    gain = source.get("gain_hz_per_v")
    if path == "vreg":
        if gain is None:
            raise JitterError(f"{name}: a vreg source needs gain_hz_per_v")
        try:
            gain = abs(float(gain))
        except (TypeError, ValueError):
            raise JitterError(f"{name}: gain_hz_per_v is not a number: {gain!r}") from None
        if not math.isfinite(gain) or gain == 0:
            raise JitterError(f"{name}: gain_hz_per_v must be finite and non-zero")
    elif gain is not None:
        raise JitterError(f"{name}: gain_hz_per_v belongs to vreg sources only, not {path}")
    note = source.get("note", "")
    if not isinstance(note, str):
        raise JitterError(f"{name}: note must be a string")
    return name, path, freq, psd, gain


def density(source, freq_hz):
    """The source's own psd at freq_hz, interpolated log-log between its points."""
    name, _, freq, psd, _ = _check(source)
    try:
        query = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    except (TypeError, ValueError):
        raise JitterError(f"{name}: the frequencies asked are not numbers") from None
    if not np.all(np.isfinite(query)) or np.any(query < freq[0] * (1 - EDGE)) \
            or np.any(query > freq[-1] * (1 + EDGE)):
        raise JitterError(f"{name}: asked outside its {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    query = np.clip(query, freq[0], freq[-1])
    return np.exp(np.interp(np.log(query), np.log(freq), np.log(psd)))


def output_psd(source, loop, freq_hz):
    """Output phase density (rad^2/Hz, single-sided) of one source through its path."""
    _, path, _, _, gain = _check(source)
    frequency = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    own = density(source, frequency)
    s = 2j * np.pi * frequency
    error = np.abs(loop.error_transfer(frequency)) ** 2
    closed = np.abs(loop.closed_loop(frequency)) ** 2
    tuning = (loop.kvco / frequency) ** 2 * error   # per V^2/Hz at vctrl

    if path == "ring":
        shaped = error * own
    elif path == "vctrl":
        shaped = tuning * own
    elif path == "vreg":
        shaped = (gain / frequency) ** 2 * error * own
    elif path == "pump":
        shaped = np.abs(loop.impedance(s)) ** 2 * tuning * own
    elif path == "detector":
        shaped = closed * own / loop.kpd ** 2
    elif path == "resistor":
        divider = loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.tau)
        shaped = np.abs(divider) ** 2 * tuning * own
    else:
        shaped = (2 * np.pi * loop.ring_hz) ** 2 * closed * own
    return shaped


def free_running_psd(sources, freq_hz):
    """Sum of the ring sources' own densities: the free-running ring's phase noise."""
    ring = [source for source in sources if _check(source)[1] == "ring"]
    if not ring:
        raise JitterError("no ring source for the free-running density")
    return sum(density(source, freq_hz) for source in ring)


# INTEGRATION

def integrate(freq_hz, psd):
    """Integral of psd over freq_hz, taking the density as a power law between neighbouring
    points, so a flat or 1/f^n density integrates exactly on any grid."""
    freq = _array("freq_hz", freq_hz)
    values = _array("psd", psd)
    if freq.size != values.size:
        raise JitterError("integrate: frequency and density lengths differ")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise JitterError("integrate: frequencies must be positive, finite and increasing")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise JitterError("integrate: densities must be positive and finite")
    step = np.diff(np.log(freq))
    weighted = np.log(values * freq)
    rise = np.diff(weighted)
    # (exp(rise) - 1) / rise, with its limit of 1 where S f is flat
    growth = np.ones_like(rise)
    moving = np.abs(rise) > 1e-12
    growth[moving] = np.expm1(rise[moving]) / rise[moving]
    return float(np.sum(np.exp(weighted[:-1]) * step * growth))


def grid(low_hz, high_hz, per_decade):
    count = max(2, int(math.ceil(per_decade * math.log10(high_hz / low_hz))) + 1)
    return np.logspace(math.log10(low_hz), math.log10(high_hz), count)


def label(name):
    text = re.sub(r"[^a-z0-9]+", "_", name.strip().lower()).strip("_")
    if not text:
        raise JitterError(f"source name {name!r} has no letters or digits")
    return text


def _band(low_hz, high_hz):
    try:
        low, high = float(low_hz), float(high_hz)
    except (TypeError, ValueError):
        raise JitterError(f"band {low_hz!r} to {high_hz!r} is not numeric") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise JitterError(f"band {low_hz!r} to {high_hz!r} Hz is not a positive interval")
    return low, high


def budget(sources, loop, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
    """Every source shaped by its path and integrated over the band; the total is the root sum of
    squares, because the sources are uncorrelated. The grid doubles its density until no
    source's variance moves by more than SETTLED."""
    low, high = _band(low_hz, high_hz)
    if not isinstance(sources, (list, tuple)) or not sources:
        raise JitterError("the budget needs a non-empty list of sources")
    seen = {}
    for source in sources:
        name = _check(source)[0]
        key = label(name)
        if key in seen:
            raise JitterError(f"sources {seen[key]!r} and {name!r} share a name")
        if not source.get("note"):
            raise JitterError(f"{name}: a budget source needs a note on its run")
        seen[key] = name

    # Converge the grid
    per_decade = FIRST_DENSITY
    frequency = grid(low, high, per_decade)
    shaped = [output_psd(source, loop, frequency) for source in sources]
    variances = np.array([integrate(frequency, psd) for psd in shaped])
    while True:
        if per_decade >= LAST_DENSITY:
            raise JitterError(f"the integral still moves at {per_decade} points a decade")
        finer = grid(low, high, 2 * per_decade)
        finer_shaped = [output_psd(source, loop, finer) for source in sources]
        finer_variances = np.array([integrate(finer, psd) for psd in finer_shaped])
        moved = np.abs(finer_variances - variances) / finer_variances
        per_decade, frequency, shaped, variances = 2 * per_decade, finer, finer_shaped, finer_variances
        if np.all(moved < SETTLED):
            break

    # Parts and total
    radians = 2 * np.pi * loop.ring_hz
    parts = [{"name": source["name"], "path": source["path"], "note": source["note"],
              "rms_s": math.sqrt(variance) / radians}
             for source, variance in zip(sources, variances)]
    total_psd = np.sum(shaped, axis=0)
    view = grid(*PLOT_HZ, PLOT_POINTS_PER_DECADE)
    view_psd = {source["name"]: output_psd(source, loop, view) for source in sources}
    return {
        "total_s": math.sqrt(float(np.sum(variances))) / radians,
        "sources": parts,
        "freq_hz": frequency,
        "output_psd": {source["name"]: psd for source, psd in zip(sources, shaped)},
        "total_psd": total_psd,
        "ring_hz": loop.ring_hz,
        "band": (low, high),
        "plot": {"freq_hz": view, "output_psd": view_psd,
                 "total_psd": np.sum(list(view_psd.values()), axis=0)},
    }


def worst(budgets):
    """The budget with the largest total jitter; the first one on a tie."""
    budgets = list(budgets)
    if not budgets:
        raise JitterError("worst() needs at least one budget")
    totals = [float(entry["total_s"]) for entry in budgets]
    if not all(math.isfinite(total) and total > 0 for total in totals):
        raise JitterError(f"budget totals must be positive and finite: {totals}")
    return budgets[int(np.argmax(totals))]


def figures(result):
    """(name, value in ps) pairs, the total first, for the model bench's "name = value" lines."""
    rows = [("jitter_rms_ps", result["total_s"] * 1e12)]
    rows += [(f"jitter_{label(part['name'])}_ps", part["rms_s"] * 1e12) for part in result["sources"]]
    return rows


# FIGURES OF MERIT

def phase_noise_dbc(phase_psd_rad2_hz):
    """L(f) in dBc/Hz. In the single-sided convention L(f) = S_phi(f) / 2."""
    values = np.asarray(phase_psd_rad2_hz, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise JitterError("a phase density must be positive and finite")
    return 10 * np.log10(values / 2)


def fom_db(phase_psd_rad2_hz, offset_hz, carrier_hz, power_w):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), with L(df) = S_phi(df) / 2 (single
    sided), so a better oscillator has a larger FoM."""
    for name, value in (("offset_hz", offset_hz), ("carrier_hz", carrier_hz), ("power_w", power_w)):
        array = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise JitterError(f"{name} must be positive and finite, not {value!r}")
    level = phase_noise_dbc(phase_psd_rad2_hz)
    result = -level + 20 * np.log10(np.asarray(carrier_hz, dtype=float) / offset_hz) \
        - 10 * np.log10(np.asarray(power_w, dtype=float) / 1e-3)
    return float(result) if np.ndim(result) == 0 else result


def thermal_limit_fom_db(temp_c):
    """Largest FoM of a ring oscillator, from L >= 7.33 kT/P (f0/df)^2 in Abidi, "Phase Noise and
    Jitter in CMOS Ring Oscillators", section on the minimum phase noise."""
    try:
        kelvin = float(temp_c) + KELVIN
    except (TypeError, ValueError):
        raise JitterError(f"temperature is not a number: {temp_c!r}") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise JitterError(f"temperature {temp_c!r} C is below absolute zero or not finite")
    return -10 * math.log10(ABIDI_FACTOR * BOLTZMANN * kelvin / 1e-3)


# PLOT INPUT

def _curve(label_text, values, length):
    array = _array(label_text, values)
    if array.size != length:
        raise JitterError(f"{label_text}: {array.size} values for {length} frequencies")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise JitterError(f"{label_text}: values must be positive and finite")
    return array


def write_json(result, path, extra=None):
    """The plot's input: output densities on the plot grid (10 kHz to 100 MHz), each source's
    rms jitter over the band, and from extra the corner and the free-running ring's density
    (free_running, rad^2/Hz on the same grid)."""
    extra = dict(extra or {})
    corner = extra.pop("corner", None)
    if not isinstance(corner, str) or not corner.strip():
        raise JitterError("write_json needs the corner in extra")
    view = result["plot"]
    frequency = np.asarray(view["freq_hz"], dtype=float)
    document = {
        "generator": GENERATOR,
        "corner": corner,
        "ring_hz": float(result["ring_hz"]),
        "band_hz": [float(value) for value in result["band"]],
        "total_s": float(result["total_s"]),
        "freq_hz": frequency.tolist(),
        "total_psd": _curve("total_psd", view["total_psd"], frequency.size).tolist(),
        "sources": [{"name": part["name"], "path": part["path"], "note": part.get("note", ""),
                     "rms_s": float(part["rms_s"]),
                     "psd": _curve(part["name"], view["output_psd"][part["name"]],
                                   frequency.size).tolist()}
                    for part in result["sources"]],
    }
    free = extra.pop("free_running", None)
    if free is not None:
        document["free_running_psd"] = _curve("free_running", free, frequency.size).tolist()
    if extra:
        raise JitterError(f"unknown extra keys: {sorted(extra)}")
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)
        handle.write("\n")


def read_json(path):
    """Reads and checks a file of write_json; arrays come back as numpy arrays."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise JitterError(f"{path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise JitterError(f"{path} does not hold an object")
    try:
        frequency = _array("freq_hz", document["freq_hz"])
        if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise JitterError(f"{path}: freq_hz must be positive and increasing")
        result = {
            "generator": document["generator"],
            "corner": document["corner"],
            "ring_hz": float(document["ring_hz"]),
            "band_hz": [float(value) for value in document["band_hz"]],
            "total_s": float(document["total_s"]),
            "freq_hz": frequency,
            "total_psd": _curve("total_psd", document["total_psd"], frequency.size),
            "sources": [],
        }
        for part in document["sources"]:
            result["sources"].append({
                "name": str(part["name"]), "path": str(part["path"]), "note": str(part["note"]),
                "rms_s": float(part["rms_s"]),
                "psd": _curve(str(part["name"]), part["psd"], frequency.size)})
    except (KeyError, TypeError, ValueError) as error:
        raise JitterError(f"{path}: garbled or missing field ({error!r})") from None
    if not isinstance(result["corner"], str) or not result["corner"].strip():
        raise JitterError(f"{path}: no corner")
    if not result["sources"]:
        raise JitterError(f"{path}: no sources")
    for key in ("ring_hz", "total_s"):
        if not math.isfinite(result[key]) or result[key] <= 0:
            raise JitterError(f"{path}: {key} must be positive and finite")
    if "free_running_psd" in document:
        result["free_running_psd"] = _curve("free_running_psd", document["free_running_psd"],
                                            frequency.size)
    return result
