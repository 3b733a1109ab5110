"""Tuning range, linearity, swing, drift headroom and gains of the regulated ring; run by signoff
as the vco bench, or by hand."""

import argparse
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
REGULATOR_BAND = 16
SETTLE = 6e-9
CYCLES = 12
PHASES = ("ck0", "ck90", "ck180", "ck270")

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


def deck(bench, band, vctrl, level, reference=None):
    """The ring on a source at level; vctrl follows vreg when reference is set."""
    bits = [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    # The sampler's open transfer nodes and the buffers' coupled inputs have no DC path, and at tt the
    # operating point took 40 minutes of stepping without a 10 Gohm shunt on every node.
    lines = [".option rshunt=1e10", "* SUPPLIES", "Vsupply vdd 0 {vdd}", "Vground vss 0 0",
             f"Vregulated vreg 0 {level:.5f}"]

    lines.append("* CONTROL")
    if reference is not None:
        lines.append(f"Vtune vtune vreg {vctrl - reference:.4f}")
    else:
        lines.append(f"Vtune vtune 0 {vctrl:.4f}")
    lines += ["Rtune vtune vctrl 10k",
              "Vpreset preset 0 0",
              "Xlpf vctrl vreg vss preset lpf"]
    for name, bit in zip(("band4", "band3", "band2", "band1", "band0"), bits):
        lines.append(f"V{name} {name} 0 {'{vdd}' if bit else 0}")

    lines += ["* RING",
              "Vring vreg vring 0",
              "Xring vring vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring",
              LOADS]
    lines += [SERIALIZER.format(phase=phase[2:]) for phase in PHASES]
    lines.append(f".ic v(ck0)={level:.4f} v(ck180)=0 v(ck90)={level / 2:.4f} v(ck270)={level / 2:.4f}")
    return "\n".join(lines)


def regulator_point(bench, name, current):
    try:
        return regulator.operating_level(bench, name, current)
    except regulator.RegulatorError as error:
        raise Failure(str(error)) from None


def regulated_level(bench):
    """vreg with the ring running in REGULATOR_BAND. The regulator settles in microseconds, so
    its level is its operating point with the ring's mean current as load, found twice: once for
    the current at a first guess of the level and once for the current at that level."""
    _, first, _ = run(bench, "regulator_probe", REGULATOR_BAND, WINDOW[MIDDLE], 800e6, VREG_GUESS)
    level = regulator_point(bench, "regulator_first", first)
    _, second, _ = run(bench, "regulator_check", REGULATOR_BAND, WINDOW[MIDDLE], 800e6, level)
    settled = regulator_point(bench, "regulator_settled", second)
    if settled < 0.7 * VREG_GUESS:
        raise Failure(f"regulator: it is off, vreg {settled:.3f} V")
    if abs(settled - level) > 3e-3:
        raise Failure(f"regulator: vreg moves {1e3 * (settled - level):.1f} mV between the two "
                      "operating points")
    return settled


def run(bench, name, band, vctrl, expected, level, reference=None):
    """Frequency in Hz, ring current in A and (high, low, cross) of ck0 in V over CYCLES cycles."""
    stop = SETTLE + CYCLES / expected
    step = 1.0 / (50 * 1.5 * expected)
    try:
        waves = bench.tran(name, deck(bench, band, vctrl, level, reference), step, stop,
                           ["v(ck0)", "v(ck180)", "i(vring)"], includes=DUMMY)
        time = waves["time"]
        first, second = waves["v(ck0)"], waves["v(ck180)"]
        frequency = measure.frequency(time, first - second, 0.0, SETTLE, time[-1])
        levels = tuning.swing(time, first, second, SETTLE, time[-1])
    except (spice.SimulationError, measure.MeasureError) as error:
        raise Failure(f"{name}: {error}") from None
    inside = time >= SETTLE
    current = np.trapezoid(waves["i(vring)"][inside], time[inside]) / (time[-1] - SETTLE)
    return frequency, current, levels


def single_points(bench, requests, level):
    """Frequency, current and swing of single points, for hand runs."""
    for request in requests:
        try:
            band, vctrl = request.split(":")
            band, vctrl = int(band), float(vctrl)
        except ValueError:
            print(f"# failed: point '{request}' is not BAND:VCTRL", file=sys.stderr)
            return 1
        try:
            frequency, current, (high, low, cross) = run(bench, f"point_b{band}_v{vctrl:.3f}",
                                                         band, vctrl, 500e6, level)
        except Failure as error:
            print(f"# failed: {error}", file=sys.stderr)
            return 1
        print(f"band {band} vctrl {vctrl:.3f} V vreg {level:.3f} V: {frequency / 1e6:.2f} MHz, "
              f"{current * 1e3:.3f} mA, high {high:.3f} low {low:.3f} cross {cross:.3f} V")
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

    # REGULATOR LEVEL
    try:
        level = regulated_level(bench)
    except Failure as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    print(f"# regulated vreg {level:.4f} V")

    # TUNING SWEEP
    table = np.full((BANDS, len(WINDOW)), np.nan)
    currents = np.full_like(table, np.nan)
    levels = {}
    rows = []
    failed = []
    for column, vctrl in enumerate(WINDOW):
        expected = 250e6
        for band in range(BANDS):
            try:
                frequency, current, swing = run(bench, f"b{band}_v{vctrl:.3f}", band, vctrl,
                                                expected, level)
            except Failure as error:
                failed.append(str(error))
                continue
            table[band, column] = frequency
            currents[band, column] = current
            levels[band, column] = swing
            rows.append((band, vctrl, frequency))
            expected = frequency

    # FIGURES FROM THE TABLE
    figures = []
    comments = []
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
        try:
            # Supply gain, vctrl held against vreg as the filter holds it
            down = run(bench, "kvreg_low", band, vctrl, TARGETS[-1], level - VREG_STEP, level)
            up = run(bench, "kvreg_high", band, vctrl, TARGETS[-1], level + VREG_STEP, level)
            figures.append(("kvreg_mhz_per_v", (up[0] - down[0]) / (2 * VREG_STEP) / 1e6, "{:.1f}"))
        except Failure as error:
            failed.append(str(error))

    # SWING AT MID-WINDOW
    for target in SWING_TARGETS:
        if target not in points:
            continue
        mhz = round(target / 1e6)
        band = points[target][0]
        high, low, cross = levels[band, MIDDLE]
        comments.append(f"swing at {mhz} MHz in band {band}, vctrl {WINDOW[MIDDLE]:.3f} V")
        figures += [(f"ring_high_v_{mhz}", high, "{:.3f}"), (f"ring_low_v_{mhz}", low, "{:.3f}"),
                    (f"ring_cross_v_{mhz}", cross, "{:.3f}"),
                    (f"ring_high_share_{mhz}", high / level, "{:.3f}"),
                    (f"ring_low_share_{mhz}", low / level, "{:.3f}"),
                    (f"ring_cross_share_{mhz}", cross / level, "{:.3f}")]

    # RANGE AT THE ENDS OF THE REGULATED LEVEL
    try:
        if np.isnan(table[[0, -1], [-1, 0]]).any():
            raise Failure("no range at the ends of vreg without band 0 and band 31")
        low_end = run(bench, "fmax_vreg_low", BANDS - 1, WINDOW[0], table[-1, 0], VREG_RANGE[0])
        high_end = run(bench, "fmin_vreg_high", 0, WINDOW[-1], table[0, -1], VREG_RANGE[1])
        figures.append(("fmax_vreg_low_mhz", low_end[0] / 1e6, "{:.2f}"))
        figures.append(("fmin_vreg_high_mhz", high_end[0] / 1e6, "{:.2f}"))
    except Failure as error:
        failed.append(str(error))

    # CSV
    with open(bench.workdir / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,f_mhz\n")
        for band, vctrl, frequency in sorted(rows):
            handle.write(f"{band},{vctrl:.4f},{frequency / 1e6:.3f}\n")

    for comment in comments:
        print(f"# {comment}")
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    for message in failed:
        print(f"# failed: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
