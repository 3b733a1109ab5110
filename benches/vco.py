"""Tuning range, gain and supply gain of the regulated ring; run by signoff as the vco bench, or by hand."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import measure, spice, tuning  # noqa: E402

BANDS = 32
WINDOW = (0.30, 0.55, 0.80)
TARGET = 600e6
KVCO_STEP = 0.05
VREG_STEP = 0.02
ENABLE_AT = 10e-9
FAST_TIME = 1e-6
REGULATOR_STOP = 3.5e-6
REGULATOR_BAND = 16
SETTLE = 6e-9
CYCLES = 20
PHASES = ("ck0", "ck90", "ck180", "ck270")

# The qbuf input inverter, a sampler switch held open, and 10 fF of wire on every phase.
PHASE_LOAD = """XLn{phase} lo{phase} {phase} vss vss sg13_lv_nmos w=1u l=0.13u
XLp{phase} lo{phase} {phase} vdd vdd sg13_lv_pmos w=2u l=0.13u
Clo{phase} lo{phase} vss 3f
XSn{phase} {phase} vss hold{phase} vss sg13_lv_nmos w=1u l=0.13u
XSp{phase} {phase} vdd hold{phase} vdd sg13_lv_pmos w=2u l=0.13u
Chold{phase} hold{phase} vss 10f
Cwire{phase} {phase} vss 10f"""


class Failure(Exception):
    pass


def supply(start=False):
    """Regulator and bias from vdda, as in the top netlist, enabled at ENABLE_AT when start is set."""
    enable, fast = "{vdd}", "0"
    if start:
        on, off = ENABLE_AT + 10e-9, ENABLE_AT + FAST_TIME
        enable = f"pwl(0 0 {ENABLE_AT:.4g} 0 {on:.4g} {{vdd}})"
        fast = f"pwl(0 0 {ENABLE_AT:.4g} 0 {on:.4g} {{vdd}} {off:.4g} {{vdd}} {off + 10e-9:.4g} 0)"
    return "\n".join([
        "Vsupplya vdda 0 {vdda}",
        f"Ven en 0 {enable}",
        f"Vfast fast 0 {fast}",
        "Xbias vdd vss en ib_ss ib_fll ib_ldo vref bias",
        "Xldo vdda vss ib_ldo vref en fast vreg ldo",
        "XDss ib_ss ib_ss vss vss sg13_lv_nmos w=2u l=1u",
        "XDfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=1u",
    ])


def deck(bench, band, vctrl, level=None, reference=None):
    """The ring on the regulator from enable, or on a source at level; vctrl follows vreg when reference is set."""
    bits = [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    lines = ["* SUPPLIES", "Vsupply vdd 0 {vdd}", "Vground vss 0 0"]
    if level is None:
        lines.append(supply(start=True))
    else:
        lines.append(f"Vregulated vreg 0 {level:.5f}")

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
              "* LOADS"]
    lines += [PHASE_LOAD.format(phase=phase) for phase in PHASES]
    if level is None:
        # The ring starts on its own as vreg rises
        return "\n".join(lines)
    lines.append(f".ic v(ck0)={level:.4f} v(ck180)=0 v(ck90)={level / 2:.4f} v(ck270)={level / 2:.4f}")
    return "\n".join(lines)


def regulated_level(bench):
    """vreg once the regulator has started from enable and settled with the ring running."""
    expected = 800e6
    try:
        waves = bench.tran("regulator", deck(bench, REGULATOR_BAND, WINDOW[1]),
                           1.0 / (50 * expected), REGULATOR_STOP, ["v(vreg)"])
    except spice.SimulationError as error:
        raise Failure(f"regulator: {error}") from None
    time, vreg = waves["time"], waves["v(vreg)"]
    last = vreg[time >= REGULATOR_STOP - 200e-9].mean()
    before = vreg[(time >= REGULATOR_STOP - 400e-9) & (time < REGULATOR_STOP - 200e-9)].mean()
    if last < 0.7 * 0.8 * bench.vdda:
        raise Failure(f"regulator: it is off, vreg {last:.3f} V")
    if abs(last - before) > 3e-3:
        raise Failure(f"regulator: vreg still moves {1e3 * (last - before):.1f} mV in 200 ns")
    return last


def run(bench, name, band, vctrl, expected, level, reference=None):
    """Frequency in Hz and ring current in A over about CYCLES cycles."""
    stop = SETTLE + CYCLES / expected
    step = 1.0 / (50 * 1.5 * expected)
    try:
        waves = bench.tran(name, deck(bench, band, vctrl, level, reference), step, stop,
                           ["v(ck0)", "v(ck180)", "i(vring)"])
        time = waves["time"]
        frequency = measure.frequency(time, waves["v(ck0)"] - waves["v(ck180)"], 0.0,
                                      SETTLE, time[-1])
    except (spice.SimulationError, measure.MeasureError) as error:
        raise Failure(f"{name}: {error}") from None
    inside = time >= SETTLE
    current = np.trapezoid(waves["i(vring)"][inside], time[inside]) / (time[-1] - SETTLE)
    return frequency, current


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/vco")
    options = parser.parse_args()
    if options.corner:
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner)
    else:
        bench = spice.Bench.from_env()

    # REGULATOR LEVEL
    # The regulator starts from enable with its fast start, as in the start-up sequence, and
    # settles in microseconds. That is far longer than one sweep run, so the sweep runs on a
    # source at the level it settles to. Its operating point alone does not converge at ff.
    try:
        level = regulated_level(bench)
    except Failure as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1
    print(f"# regulated vreg {level:.4f} V")

    # TUNING SWEEP
    table = np.full((BANDS, len(WINDOW)), np.nan)
    rows = []
    failed = []
    for column, vctrl in enumerate(WINDOW):
        expected = 250e6
        for band in range(BANDS):
            try:
                frequency, _ = run(bench, f"b{band}_v{vctrl:.2f}", band, vctrl, expected, level)
            except Failure as error:
                failed.append(str(error))
                continue
            table[band, column] = frequency
            rows.append((band, vctrl, frequency))
            expected = frequency

    # OVERLAP AND LOCK POINT
    point = overlap = None
    if not np.isnan(table).any():
        try:
            overlap = tuning.overlap_pct(table)
            point = tuning.lock_band(table, WINDOW, TARGET)
        except tuning.TuningError as error:
            failed.append(str(error))
        else:
            if point is None:
                failed.append(f"no band holds {TARGET / 1e6:.0f} MHz inside the window")
    kvco = ring_current = kvreg = None
    if point is not None:
        band, vctrl = point
        try:
            low = run(bench, "kvco_low", band, vctrl - KVCO_STEP, TARGET, level)
            middle = run(bench, "kvco_mid", band, vctrl, TARGET, level)
            high = run(bench, "kvco_high", band, vctrl + KVCO_STEP, TARGET, level)
            kvco = (high[0] - low[0]) / (2 * KVCO_STEP)
            ring_current = middle[1]
            rows += [(band, vctrl - KVCO_STEP, low[0]), (band, vctrl, middle[0]),
                     (band, vctrl + KVCO_STEP, high[0])]

            # Supply gain, vctrl held against vreg
            down = run(bench, "kvreg_low", band, vctrl, TARGET, level - VREG_STEP, level)
            up = run(bench, "kvreg_high", band, vctrl, TARGET, level + VREG_STEP, level)
            kvreg = (up[0] - down[0]) / (2 * VREG_STEP)
        except Failure as error:
            failed.append(str(error))

    # CSV
    with open(bench.workdir / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,f_mhz\n")
        for band, vctrl, frequency in sorted(rows):
            handle.write(f"{band},{vctrl:.4f},{frequency / 1e6:.3f}\n")

    # FIGURES
    if not np.isnan(table[0, -1]):
        print(f"fmin_mhz = {table[0, -1] / 1e6:.2f}")
    if not np.isnan(table[-1, 0]):
        print(f"fmax_mhz = {table[-1, 0] / 1e6:.2f}")
    if overlap is not None:
        print(f"overlap_pct = {overlap:.1f}")
    if point is not None:
        print(f"# lock band {point[0]}, vctrl {point[1]:.3f} V")
    if kvco is not None:
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"ring_ma = {ring_current * 1e3:.3f}")
    if kvreg is not None:
        print(f"kvreg_mhz_per_v = {kvreg / 1e6:.1f}")

    for message in failed:
        print(f"# failed: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
