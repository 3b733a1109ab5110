"""Tuning range, linearity, swing, drift headroom and gains of the regulated ring; run by signoff
as the vco bench, or by hand."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import measure, regulator, spice, tuning  # noqa: E402

BANDS = 32
WINDOW = (0.30, 0.425, 0.55, 0.675, 0.80)
MIDDLE = 2
TARGETS = (450e6, 525e6, 600e6)
SWING_TARGETS = (450e6, 600e6)
VREG_RANGE = (1.164, 1.236)
VREG_GUESS = 1.2
VREG_STEP = 0.02
SETTLE = 7e-9
CYCLES = 3
STEPS = 50  # time steps a cycle
FIRST_GUESS = (300e6, 0.8e-3, 0.4)  # band 0 at 0.30 V: frequency, load and mid-level
BAND_STEP = 1.08  # band 1 over band 0
BAND_0_SLOPE = 0.85  # band 0 at 0.425 V over 0.30 V
MARGIN = 1.05  # on a predicted frequency
# Against 1e-4 at tt the sweep's figures moved by at most 0.18 MHz (fmin), 0.59 MHz (fmax),
# 0.002 (slope ratio) and 0.1 points (drift), so the sweep runs at 1e-3.
SWEEP_RELTOL = 1e-3
LOAD_TOLERANCE = 0.1e-3
PHASES = ("ck0", "ck90", "ck180", "ck270")
RERUNS = []

# The ring's next stages as the top netlist wires them: the four qbufs with a serializer input on
# each out, the sampler on all four phases with its reference held low, and the top's wire
# estimates. qbuf_dummy stands in for the prescaler on aux0 and the pulser on aux90, which sit
# behind the buffers' second stage.
LOADS = """* LOADS
Xbuf0 ck0 out0 aux0 vdd vss qbuf
Xbuf90 ck90 out90 aux90 vdd vss qbuf
Xbuf180 ck180 out180 aux180 vdd vss qbuf
Xbuf270 ck270 out270 aux270 vdd vss qbuf
Xaux0 aux0 vdd vss qbuf_dummy
Xaux90 aux90 vdd vss qbuf_dummy
Xaux180 aux180 vdd vss qbuf_dummy
Xaux270 aux270 vdd vss qbuf_dummy
Vref ref 0 0
Vrefb refb 0 {vdd}
Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd
Cvs_p vs_p vss 10f ; transconductor input and wire
Cvs_n vs_n vss 10f ; transconductor input and wire"""
SERIALIZER = """Xser{phase} sclk{phase} out{phase} vdd vss sg13g2_inv_1
Csclk{phase} sclk{phase} vss 3f ; wire
Cwout{phase} out{phase} vss 20f ; wire
Cw{phase} ck{phase} vss 10f ; wire
Cwaux{phase} aux{phase} vss 5f ; wire"""

# ip/qbuf.spice brings qbuf_dummy. The qbuf in it is a redefinition that ngspice ignores, so the
# netlist's own qbuf is simulated.
DUMMY = (Path(__file__).resolve().parents[1] / "ip/qbuf.spice",)


class Failure(Exception):
    pass


class Unmeasured(Failure):
    """A run that ended without enough cycles to measure."""


class Point:
    """One transient of the ring: band, vctrl, the frequency and mid-level to start from, and
    either a regulator start (its load current) or a source level."""

    def __init__(self, name, band, vctrl, expected, middle, load=None, level=None, reference=None,
                 slowest=None):
        self.name = name
        self.band = band
        self.vctrl = vctrl
        self.expected = expected
        self.slowest = slowest
        self.middle = middle
        self.load = load
        self.level = level
        self.reference = reference


def deck(regulated, referenced, nodes):
    """The ring on the regulator or on a source (vreg_set), with every value that changes from
    run to run a parameter; vctrl follows vreg when referenced."""
    # The sampler's open transfer nodes and the buffers' coupled inputs have no DC path, and at tt the
    # operating point took 40 minutes of stepping without a 10 Gohm shunt on every node.
    lines = [".option method=trap", ".option rshunt=1e10", "* SUPPLIES", "Vsupply vdd 0 {vdd}",
             "Vground vss 0 0"]
    if regulated:
        lines.append(regulator.supply())
        lines += [f".ic v({node})={{start{index}}}" for index, node in enumerate(nodes)]
    else:
        lines.append("Vregulated vreg 0 {vreg_set}")

    lines += ["* CONTROL",
              f"Vtune vtune {'vreg' if referenced else 0} {{vtune_set}}",
              "Rtune vtune vctrl 10k",
              "Vpreset preset 0 0",
              "Xlpf vctrl vreg vss preset lpf"]
    for bit in range(4, -1, -1):
        lines.append(f"Vband{bit} band{bit} 0 {{bit{bit} * vdd}}")

    # The ring's current is sensed in its ground return, so nothing stands between it and vreg
    lines += ["* RING",
              "Vsense vss_ring vss 0",
              "Xring vreg vss_ring vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring",
              LOADS]
    lines += [SERIALIZER.format(phase=phase[2:]) for phase in PHASES]

    # The phases start 0.2 V apart about the ring's mean rather than at the rails, so the buffers'
    # coupling capacitors start near their running charge.
    lines.append(".ic v(ck0)={ck_high} v(ck180)={ck_low} v(ck90)={ck_mid} v(ck270)={ck_mid}")
    return "\n".join(lines)


def parameters(point, line, nodes):
    values = {f"bit{bit}": (point.band >> bit) & 1 for bit in range(5)}
    if point.reference is not None:
        values["vtune_set"] = point.vctrl - point.reference
    else:
        values["vtune_set"] = point.vctrl
    if point.load is not None:
        try:
            state = line.state(point.load)
        except regulator.RegulatorError as error:
            raise Failure(f"{point.name}: {error}") from None
        values.update({f"start{index}": state[node] for index, node in enumerate(nodes)})
    else:
        values["vreg_set"] = point.level
    values.update(ck_high=point.middle + 0.1, ck_low=point.middle - 0.1, ck_mid=point.middle)
    return values


def window(point):
    """Time step and stop for STEPS steps a cycle and CYCLES cycles after SETTLE, from
    MARGIN about the expected frequency or down to the slowest one given."""
    slowest = point.slowest or point.expected / MARGIN
    return 1.0 / (STEPS * MARGIN * point.expected), SETTLE + CYCLES / slowest


def session(bench, name, points, line=None, reltol=None):
    """Runs points of one kind in one ngspice run, with alterparam and reset between them, and
    returns for each (frequency, current, (high, low, cross), mean vreg, mean ck0) or the
    Failure that it met."""
    regulated = points[0].load is not None
    referenced = points[0].reference is not None
    nodes = sorted(line.states) if regulated else []
    signals = ["v(ck0)", "v(ck180)", "i(vsense)", "v(vreg)"]
    try:
        values = [parameters(point, line, nodes) for point in points]
    except Failure as error:
        return [error] * len(points)
    body = [f".param {key}={value:.6g}" for key, value in values[0].items()]
    if reltol is not None:
        body.append(f".option reltol={reltol:g}")
    body.append(deck(regulated, referenced, nodes))

    # A run that stops writes no waves, so destroy leaves no earlier run's waves to read
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15"]
    for index, (point, value) in enumerate(zip(points, values)):
        if index > 0:
            control += [f"alterparam {key}={number:.6g}" for key, number in value.items()]
            control.append("reset")
        step, stop = window(point)
        control += ["destroy all", f"tran {step:.6g} {stop:.12g} 0",
                    f"wrdata waves{index}.txt " + " ".join(signals)]
    try:
        rundir = bench.run(name, "\n".join(body), control, DUMMY, 3600)
    except spice.SimulationError as error:
        return [Failure(str(error))] * len(points)

    results = []
    for index, point in enumerate(points):
        step, stop = window(point)
        try:
            waves = spice.read_waves(rundir / f"waves{index}.txt", signals, stop)
            time = waves["time"]
            first, second = waves["v(ck0)"], waves["v(ck180)"]
            frequency = measure.frequency(time, first - second, 0.0, SETTLE, time[-1])
            levels = tuning.swing(time, first, second, SETTLE, time[-1])
            current = measure.mean(time, waves["i(vsense)"], SETTLE, time[-1])
            level = measure.mean(time, waves["v(vreg)"], SETTLE, time[-1])
            middle = measure.mean(time, first, SETTLE, time[-1])
        except spice.SimulationError as error:
            results.append(Failure(f"{point.name}: {error}"))
            continue
        except measure.MeasureError as error:
            results.append(Unmeasured(f"{point.name}: {error}"))
            continue
        results.append((frequency, current, levels, level, middle))
    return results


def mismatch(point, result):
    """Why result does not stand for point: too few steps a cycle or cycles, or a ring that drew
    more than LOAD_TOLERANCE away from the regulator's start. None when it stands."""
    frequency, current = result[0], result[1]
    step, stop = window(point)
    if frequency * step > 1.0 / STEPS or frequency * (stop - SETTLE) < CYCLES:
        return f"{frequency / 1e6:.2f} MHz against {point.expected / 1e6:.2f} MHz expected"
    if point.load is not None and abs(current - point.load) > LOAD_TOLERANCE:
        return f"{current * 1e3:.3f} mA drawn from a start at {point.load * 1e3:.3f} mA"
    return None


def run(bench, name, points, line=None, reltol=None):
    """session(), then every point whose result does not stand run again alone from what it
    showed. A point that still does not stand is a Failure."""
    results = session(bench, name, points, line, reltol)
    for index, (point, result) in enumerate(zip(points, results)):
        if isinstance(result, Unmeasured):
            point.slowest = point.expected / 2
        elif isinstance(result, Failure) or mismatch(point, result) is None:
            continue
        else:
            point.expected = result[0]
            point.slowest = None
            point.middle = result[4]
            if point.load is not None:
                point.load = result[1]
        RERUNS.append(point.name)
        result = session(bench, point.name, [point], line, reltol)[0]
        if not isinstance(result, Failure):
            reason = mismatch(point, result)
            if reason is not None:
                result = Failure(f"{point.name}: {reason} on its second run")
        results[index] = result
    return results


def load_line(bench):
    try:
        return regulator.load_line(bench, "regulator_load")
    except regulator.RegulatorError as error:
        raise Failure(str(error)) from None


def predict(table, band, column, first):
    """A start for table[band, column]: the trend of the two bands below, or for band 0 the
    trend of its own columns before, or first."""
    if band > 1:
        value = table[band - 1, column] ** 2 / table[band - 2, column]
    elif band == 1:
        value = BAND_STEP * table[0, column]
    elif column > 1:
        value = table[0, column - 1] ** 2 / table[0, column - 2]
    elif column == 1:
        value = BAND_0_SLOPE * table[0, 0]
    else:
        value = first
    return float(value) if np.isfinite(value) and value > 0 else first


def single_points(bench, requests, level):
    """Frequency, current and swing of single points on a source at level, for hand runs."""
    points = []
    for request in requests:
        try:
            band, vctrl = request.split(":")
            band, vctrl = int(band), float(vctrl)
        except ValueError:
            print(f"# failed: point '{request}' is not BAND:VCTRL", file=sys.stderr)
            return 1
        points.append(Point(f"point_b{band}_v{vctrl:.3f}", band, vctrl, 500e6, 0.42 * level,
                            level=level))
    for point in points:
        result = run(bench, point.name, [point])[0]
        if isinstance(result, Failure):
            print(f"# failed: {result}", file=sys.stderr)
            return 1
        frequency, current, (high, low, cross) = result[:3]
        print(f"band {point.band} vctrl {point.vctrl:.3f} V vreg {level:.3f} V: "
              f"{frequency / 1e6:.2f} MHz, {current * 1e3:.3f} mA, high {high:.3f} low {low:.3f} "
              f"cross {cross:.3f} V")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/vco")
    parser.add_argument("--point", action="append", metavar="BAND:VCTRL",
                        help="with --corner, run only these points on a source at --vreg")
    parser.add_argument("--vreg", type=float, default=VREG_GUESS)
    parser.add_argument("--temp", type=float, help="with --corner, this temperature instead")
    parser.add_argument("--cells", help="with --corner, the cells of this folder instead of ip/")
    options = parser.parse_args()
    if options.corner:
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner,
                                 options.cells)
        if options.temp is not None:
            header = bench.header.read_text().splitlines()
            header = [f".temp {options.temp:g}" if line.startswith(".temp") else line
                      for line in header]
            bench.header.write_text("\n".join(header) + "\n")
    else:
        bench = spice.Bench.from_env()
    if options.point:
        if not options.corner:
            print("# failed: --point needs --corner", file=sys.stderr)
            return 1
        return single_points(bench, options.point, options.vreg)

    # REGULATOR LOAD LINE
    try:
        line = load_line(bench)
    except Failure as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1

    # TUNING SWEEP
    # Every band in one ngspice run, each point started from the frequency, load and mid-level
    # that the bands below predict. Band 0 runs point by point, each predicted from the one before.
    table = np.full((BANDS, len(WINDOW)), np.nan)
    currents = np.full_like(table, np.nan)
    vregs = np.full_like(table, np.nan)
    middles = np.full_like(table, np.nan)
    rows = []
    failed = []
    for band in range(BANDS):
        batches = [[column] for column in range(len(WINDOW))] if band == 0 else [range(len(WINDOW))]
        for columns in batches:
            points = [Point(f"b{band}_v{WINDOW[column]:.3f}", band, WINDOW[column],
                            predict(table, band, column, FIRST_GUESS[0]),
                            predict(middles, band, column, FIRST_GUESS[2]),
                            load=predict(currents, band, column, FIRST_GUESS[1]))
                      for column in columns]
            if band == 0:
                # Nothing below band 0 to predict from, so its runs are long enough for a ring
                # at half the frequency expected
                for point in points:
                    point.slowest = point.expected / 2
            name = points[0].name if len(points) == 1 else f"b{band}"
            for column, point, result in zip(columns, points, run(bench, name, points, line,
                                                                  SWEEP_RELTOL)):
                if isinstance(result, Failure):
                    failed.append(str(result))
                    continue
                frequency, current, _, vreg, middle = result
                table[band, column] = frequency
                currents[band, column] = current
                vregs[band, column] = vreg
                middles[band, column] = middle
                rows.append((band, point.vctrl, frequency))

    # FIGURES FROM THE TABLE
    figures = []
    comments = []
    if np.isfinite(vregs).any():
        comments.append(f"vreg {np.nanmin(vregs):.4f} to {np.nanmax(vregs):.4f} V over the sweep")
    points = {}
    if np.isnan(table).any():
        failed.append("the tuning table is incomplete")
    else:
        try:
            figures.append(("fmin_mhz", table[0, -1] / 1e6, "{:.2f}"))
            figures.append(("fmax_mhz", table[-1, 0] / 1e6, "{:.2f}"))
            figures.append(("overlap_pct", tuning.overlap_pct(table), "{:.1f}"))
            ratio, worst = tuning.slope_ratio(table, WINDOW)
            figures.append(("tuning_slope_ratio", ratio, "{:.3f}"))
            comments.append(f"worst slope ratio in band {worst}")
            up, down = tuning.drift_headroom(table, WINDOW, TARGETS[0], TARGETS[-1])
            figures.append(("drift_up_pct", up, "{:.1f}"))
            figures.append(("drift_down_pct", down, "{:.1f}"))
            for target in TARGETS:
                point = tuning.search_band(table, WINDOW, target)
                if point is None:
                    failed.append(f"the band search finds no lock point for {target / 1e6:.0f} MHz")
                    continue
                points[target] = point
        except tuning.TuningError as error:
            failed.append(str(error))

    # GAINS AT THE LOCK POINTS
    # Kvco is the slope of the 125 mV segment that holds the lock point.
    for target, (band, vctrl) in points.items():
        mhz = round(target / 1e6)
        row = table[band]
        kvco = tuning.segment_slope(row, WINDOW, vctrl)
        figures.append((f"kvco_{mhz}_mhz_per_v", kvco / 1e6, "{:.1f}"))
        figures.append((f"kvco_{mhz}_top_mhz_per_v",
                        tuning.segment_slope(row, WINDOW, WINDOW[0]) / 1e6, "{:.1f}"))
        figures.append((f"kvco_{mhz}_bottom_mhz_per_v",
                        tuning.segment_slope(row, WINDOW, WINDOW[-1]) / 1e6, "{:.1f}"))
        comments.append(f"{mhz} MHz: band {band}, vctrl {vctrl:.3f} V")
    if TARGETS[-1] in points:
        band, vctrl = points[TARGETS[-1]]
        current = np.interp(vctrl, WINDOW, currents[band])
        figures.append(("kvco_mhz_per_v", tuning.segment_slope(table[band], WINDOW, vctrl) / 1e6,
                        "{:.1f}"))
        figures.append(("ring_ma", current * 1e3, "{:.3f}"))

        # Supply gain, on sources because vreg is forced; vctrl is held against vreg as the filter
        # holds it
        try:
            level = line.level(current)
        except regulator.RegulatorError as error:
            failed.append(str(error))
        else:
            expected = np.interp(vctrl, WINDOW, table[band])
            middle = np.interp(vctrl, WINDOW, middles[band])
            steps = [Point(name, band, vctrl, expected, middle, level=level + sign * VREG_STEP,
                           reference=level)
                     for name, sign in (("kvreg_low", -1), ("kvreg_high", 1))]
            down, up = run(bench, "kvreg", steps)
            for result in (down, up):
                if isinstance(result, Failure):
                    failed.append(str(result))
            if not isinstance(down, Failure) and not isinstance(up, Failure):
                figures.append(("kvreg_mhz_per_v", (up[0] - down[0]) / (2 * VREG_STEP) / 1e6,
                                "{:.1f}"))

    # SWING AT MID-WINDOW
    # The sweep's own points at the lock bands, run again on the regulator at the solver's full
    # accuracy, because the crossing level moves by up to 1.3 mV at reltol 1e-3.
    swing_bands = sorted({points[target][0] for target in SWING_TARGETS if target in points})
    swing_points = [Point(f"swing_b{band}", band, WINDOW[MIDDLE], table[band, MIDDLE],
                          middles[band, MIDDLE], load=currents[band, MIDDLE])
                    for band in swing_bands]
    swings = dict(zip(swing_bands, run(bench, "swing", swing_points, line))) if swing_points else {}
    for target in SWING_TARGETS:
        if target not in points:
            continue
        mhz = round(target / 1e6)
        band = points[target][0]
        result = swings[band]
        if isinstance(result, Failure):
            failed.append(str(result))
            continue
        (high, low, cross), vreg = result[2], result[3]
        comments.append(f"swing at {mhz} MHz in band {band}, vctrl {WINDOW[MIDDLE]:.3f} V, "
                        f"vreg {vreg:.4f} V")
        figures += [(f"ring_high_v_{mhz}", high, "{:.3f}"), (f"ring_low_v_{mhz}", low, "{:.3f}"),
                    (f"ring_cross_v_{mhz}", cross, "{:.3f}"),
                    (f"ring_high_share_{mhz}", high / vreg, "{:.3f}"),
                    (f"ring_low_share_{mhz}", low / vreg, "{:.3f}"),
                    (f"ring_cross_share_{mhz}", cross / vreg, "{:.3f}")]

    # RANGE AT THE ENDS OF THE REGULATED LEVEL
    # On sources, because vreg is forced to the ends of its range
    if np.isnan(table[[0, -1], [-1, 0]]).any():
        failed.append("no range at the ends of vreg without band 0 and band 31")
    else:
        ends = [Point("fmax_vreg_low", BANDS - 1, WINDOW[0], table[-1, 0], middles[-1, 0],
                      level=VREG_RANGE[0]),
                Point("fmin_vreg_high", 0, WINDOW[-1], 1.1 * table[0, -1], middles[0, -1],
                      level=VREG_RANGE[1])]
        low_end, high_end = run(bench, "vreg_ends", ends)
        for result in (low_end, high_end):
            if isinstance(result, Failure):
                failed.append(str(result))
        if not isinstance(low_end, Failure) and not isinstance(high_end, Failure):
            figures.append(("fmax_vreg_low_mhz", low_end[0] / 1e6, "{:.2f}"))
            figures.append(("fmin_vreg_high_mhz", high_end[0] / 1e6, "{:.2f}"))

    # CSV
    with open(bench.workdir / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,f_mhz\n")
        for band, vctrl, frequency in sorted(rows):
            handle.write(f"{band},{vctrl:.4f},{frequency / 1e6:.3f}\n")

    comments.append(f"{len(RERUNS)} points run a second time: {' '.join(RERUNS) or 'none'}")
    for comment in comments:
        print(f"# {comment}")
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    for message in failed:
        print(f"# failed: {message}", file=sys.stderr)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench_cpu_s = {cpu:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
