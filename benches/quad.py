"""Quadrature spacing at the serializer inputs: the regulated ring with its four buffers, their aux
loads and the sampler, in the bands the search picks for 600 and 450 MHz; run by signoff as the
quad bench, or by hand."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import measure, quadrature, regulator, spice  # noqa: E402

TARGETS = (600e6, 450e6)
MIDDLE = 0.55
TOLERANCE = 0.005
REFERENCE = 75e6
# The ring's phase over its first 15 ns depends on where a sampler edge kicks it, so no reference
# edge comes before 16 ns. The free ring then has the same phase in a trial and in a main run, and the
# first placement holds.
FIRST_EDGE = 16e-9
MAIN_RUNS = 6
PLACED = 12 / 360  # of a ring period, the reference edge's distance from the lock crossing
# A main run's ring runs about 0.08% faster at 600 MHz than the trial that placed it, because the
# sampler's edges land on the lock crossing instead of anywhere. Its first placement then read 9 to
# 13 degrees late at tt and in samples 12 and 14, so the first edge is aimed that much earlier. At
# 450 MHz the first placements scattered from +15 to +57 degrees, and no lead is taken.
LEAD = {600e6: -10 / 360, 450e6: 0.0}  # of a ring period
LOAD_PER_HZ = 3.3e-12  # A/Hz, first guess of the ring's load, 2.0 mA at 600 MHz at tt
# The ldo's gate network answers in about 0.2 us, so over one run the ring's load is carried by the
# 1.2 nF on vreg. A start current off by 10 uA moves vreg by 0.8 mV over a main run.
VREG_CAPACITANCE = 1.36e-9  # F, the ldo's output capacitor and the filter's C1
VREG_DRIFT = 1e-3  # V over a main run's window
KVCO_GUESS = {600e6: -2.4, 450e6: -2.9}  # per V, of the ring's frequency, only the first vctrl step
BAND_GUESS = {600e6: 31, 450e6: 19}  # the bands of the extracted ring at tt, where the walk starts
BAND_STEP = 0.02  # of the ring's frequency a band code, until two bands are tried
SEARCH_TRIALS = 8
# The ring's period settles within 15 ns of the kick, and every sampler edge moves it by up to
# 3%, so a trial reads the frequency over one whole reference period from 16 ns.
TRIAL_SETTLE = 16e-9
TRIAL_SPAN = 1 / REFERENCE
# The buffers' self-bias settles within 40 ns from the operating point. The spacing is read over
# two reference periods, so that every sampler edge is seen twice.
SETTLE = 50e-9
REFERENCE_PERIODS = 2
TRIM_STEPS = 4
TRIAL_OPTIONS = ""
PHASES = ("ck0", "ck90", "ck180", "ck270")
# signoff's netlist carries qbuf but not the dummy load beside it in the same file. The second
# qbuf that this include brings is ignored by ngspice, so the netlist's own is simulated.
DUMMY = (Path(__file__).resolve().parents[1] / "ip/qbuf.spice",)


class Failure(Exception):
    pass


class Start:
    """The operating point of bias and ldo with a DC load in place of the ring."""

    def __init__(self, load, state, draw):
        self.load = load
        self.state = state
        self.draw = draw

    @property
    def level(self):
        return self.state["vreg"]

    @property
    def quiescent(self):
        return self.draw - self.load

    def conditions(self):
        """.ic of every node of bias and ldo. The devices' own internal nodes (named with #) take
        no .ic, so the transient starts from an operating point that holds the .ic nodes."""
        fixed = {"vdd", "vdda", "en", "fast", "vss"}
        nodes = sorted(name for name in self.state if "#" not in name and name not in fixed)
        return [f".ic v({name})={self.state[name]:.6f}" for name in nodes]


def regulator_start(bench, name, load):
    """bias and ldo from vdda with the ring's mean current as a DC load. Their devices come first
    here and in every transient deck, so both draw the same mismatch from the seed."""
    body = "\n".join(["Vsupply vdd 0 {vdd}", "Vground vss 0 0", regulator.supply(),
                      f"Iring vreg vss DC {load:.6e}",
                      "* At ff the operating point converges only with a 10 Gohm shunt on every node.",
                      ".option rshunt=1e10"])
    control = ["op", "set filetype=ascii", "write op.raw", "print i(vsupplya)"]
    try:
        rundir = bench.run(name, body, control, (), 600)
        state = spice.read_state(rundir / "op.raw")
    except spice.SimulationError as error:
        raise Failure(str(error)) from None
    found = re.search(r"^i\(vsupplya\)\s*=\s*(\S+)\s*$",
                      (rundir / "ngspice.log").read_text(), re.M)
    if found is None or "vreg" not in state:
        raise Failure(f"{name}: no supply current or vreg in the operating point")
    try:
        draw = -float(found.group(1))
    except ValueError:
        raise Failure(f"{name}: supply current '{found.group(1)}' is not a number") from None
    if state["vreg"] < 1.0:
        raise Failure(f"{name}: the regulator is off, vreg {state['vreg']:.3f} V")
    if not 0 < draw - load < 1e-3:
        raise Failure(f"{name}: the regulator's own current reads {(draw - load) * 1e3:.3f} mA")
    return Start(load, state, draw)


def deck(band, vctrl, start, vdd, reference):
    """The blocks around the ring as the top netlist wires them. Every run of one sample writes
    the same devices in the same order, so each draws the same mismatch from the seed."""
    bits = [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    first, period = reference
    level = start.level
    lines = ["* SUPPLIES",
             "Vsupply vdd 0 {vdd}",
             "Vground vss 0 0",
             regulator.supply(),
             "Vserializer vser 0 {vdd}"]

    lines += ["* CONTROL",
              f"Vtune vtune 0 {vctrl:.5f}",
              "Rtune vtune vctrl 10k",
              "Vpreset preset 0 0",
              "Xfilter vctrl vreg vss preset lpf"]
    for name, bit in zip(("band4", "band3", "band2", "band1", "band0"), bits):
        lines.append(f"V{name} {name} 0 {vdd if bit else 0}")

    lines += ["* REFERENCE THROUGH 50 OHM",
              f"Vreference refsource 0 PULSE(0 {vdd} {first:.6e} 150p 150p "
              f"{period / 2 - 150e-12:.6e} {period:.6e})",
              "Rreference refsource ref_in 50"]

    lines += ["* RING AND BUFFERS",
              "Xring vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring",
              "Xbuf0 ck0 out0 aux0 vdd vss qbuf",
              "Xbuf90 ck90 out90 aux90 vdd vss qbuf",
              "Xbuf180 ck180 out180 aux180 vdd vss qbuf",
              "Xbuf270 ck270 out270 aux270 vdd vss qbuf",
              "Xdummy180 aux180 vdd vss qbuf_dummy",
              "Xdummy270 aux270 vdd vss qbuf_dummy"]

    lines += ["* SAMPLER AND AUX LOADS",
              "Xpulser vdd vss ref_in aux90 vdd ref refb pul pulser",
              "Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd",
              "Vmodulus mc 0 {vdd}",
              "Xprescaler vdd vss aux0 mc prescaled prescaler",
              "Cpul pul vss 20f ; transconductor switch gates",
              "Cvs_p vs_p vss 10f ; transconductor input and wire",
              "Cvs_n vs_n vss 10f ; transconductor input and wire"]

    lines.append("* SERIALIZER INPUTS")
    for phase in ("0", "90", "180", "270"):
        lines += [f"Xser{phase} sclk{phase} out{phase} vser vss sg13g2_inv_1",
                  f"Csclk{phase} sclk{phase} vss 3f ; wire",
                  f"Cwout{phase} out{phase} vss 20f ; wire"]

    lines.append("* WIRE ESTIMATES OF THE TOP NETLIST")
    for phase in PHASES:
        lines.append(f"Cw{phase} {phase} vss 10f")
    for node in ("aux0", "aux90", "aux180", "aux270", "ref", "refb", "pul", "prescaled"):
        lines.append(f"Cw{node} {node} vss 5f")

    # Every run starts from the ring's kick, the filter at vctrl and bias and ldo at their operating
    # point for the ring's current, all held as .ic in the transient's operating point. With uic the
    # devices' internal nodes would start at 0 V, and the pass device's body junctions would then
    # dump amperes into vreg at the first step.
    lines += start.conditions()
    lines += [f".ic v(ck0)={level:.4f} v(ck90)={level:.4f} v(ck180)=0 v(ck270)=0",
              f".ic v(vctrl)={vctrl:.5f} v(xfilter.nzero)={vctrl:.5f}",
              f".ic v(xfilter.xc1a.1)={vctrl:.5f} v(xfilter.xc1b.1)={vctrl:.5f} "
              f"v(xfilter.xc1c.1)={vctrl:.5f} v(xfilter.xc1d.1)={vctrl:.5f}",
              f".ic v(xfilter.xc2.1)={vctrl:.5f}"]
    return "\n".join(lines)


def next_band(tried, band, below, above, target):
    """The band whose frequency at vctrl 0.55 V the slope over the codes puts at or just under the
    target, strictly between the highest band known under it and the lowest known over it."""
    frequency = tried[band][0]
    others = [code for code in tried if code != band]
    slope = BAND_STEP * frequency
    if others:
        nearest = min(others, key=lambda code: abs(code - band))
        secant = (tried[nearest][0] - frequency) / (nearest - band)
        if secant > 0:
            slope = secant
    guess = band + int(np.floor((target - frequency) / slope))
    if frequency <= target:
        guess = max(guess, band + 1)
    return int(np.clip(guess, below + 1, above - 1))


def alignment(time, difference, reference, level, frequency, start):
    """Time of the last rising reference edge after start, and the ring's rising crossing of ck0
    over ck180 nearest to each edge after start, less that edge, averaged, in s."""
    crossings = measure.crossings(time, difference, 0.0, +1)
    edges = quadrature.rising_edges(time, reference, level, start, time[-1])
    if edges.size == 0 or crossings.size == 0:
        raise measure.MeasureError("no reference edge or ring crossing")
    ring = 1 / frequency
    nearest = crossings[np.abs(crossings[None, :] - edges[:, None]).argmin(axis=1)]
    return edges[-1], float(np.mean((nearest - edges + ring / 2) % ring - ring / 2))


class Sample:
    """One corner or mismatch sample, and the runs made on it."""

    def __init__(self, bench, log, trial_options=""):
        self.bench = bench
        self.log = log
        self.trial_options = trial_options
        self.runs = 0
        self.reference = None
        self.alignment = None
        self.load = None
        self.slope = None

    def simulate(self, name, band, vctrl, stop, step, signals, reference, options=""):
        """One transient from the regulator's operating point at self.load. Returns the record and
        that start."""
        start = regulator_start(self.bench, f"{name}_regulator", self.load)
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   f"tran {step:.4g} {stop:.6g}",
                   "wrdata waves.txt " + " ".join(signals)]
        body = "\n".join([deck(band, vctrl, start, self.bench.vdd, reference),
                          f".option method=trap tmax={step:.4g}", ".option rshunt=1e10", options])
        self.runs += 1
        try:
            rundir = self.bench.run(name, body, control, DUMMY, 3600)
        except spice.SimulationError as error:
            raise Failure(str(error)) from None
        return rundir / "waves.txt", start

    def measure_load(self, time, waves, start, begin, frequency, target):
        """The ring's current over the record from begin, scaled to the target for the next run."""
        current = quadrature.load_current(time, -waves["i(vsupplya)"], waves["vreg"], begin,
                                          start.quiescent, VREG_CAPACITANCE)
        self.load = current * target / frequency
        return current

    def trial(self, band, vctrl, target):
        """Free-running frequency from a short run, for the band search and the trim."""
        stop = TRIAL_SETTLE + TRIAL_SPAN
        names = ("ck0", "ck180", "ref", "vreg", "i(vsupplya)")
        path, start = self.simulate(f"trial_b{band}_v{vctrl:.4f}", band, vctrl, stop,
                                    1 / (60 * target),
                                    [name if "(" in name else f"v({name})" for name in names],
                                    (FIRST_EDGE, 1 / REFERENCE), self.trial_options)
        try:
            time, waves = quadrature.read_record(path, names)
            difference = waves["ck0"] - waves["ck180"]
            frequency = measure.frequency(time, difference, 0.0, TRIAL_SETTLE, time[-1])
            self.alignment = alignment(time, difference, waves["ref"], self.bench.vdd / 2,
                                       frequency, TRIAL_SETTLE)
            current = self.measure_load(time, waves, start, TRIAL_SETTLE, frequency, target)
        except (quadrature.QuadratureError, measure.MeasureError) as error:
            raise Failure(f"trial band {band} vctrl {vctrl:.4f}: {error}") from None
        self.log(f"trial: band {band} vctrl {vctrl:.4f} V {frequency / 1e6:.2f} MHz, "
                 f"ring {current * 1e3:.3f} mA from {start.load * 1e3:.3f} mA at the start")
        return frequency

    def search(self, target):
        """The highest band at or below the target at vctrl 0.55 V, the band that the sequencer's
        successive approximation finds while the frequency rises with the code. The walk starts
        from a guess and jumps along the frequency's slope over the codes, and ends once two
        adjacent bands bracket the target."""
        below, above = -1, 32
        tried = {}
        band = BAND_GUESS[target]
        for _ in range(SEARCH_TRIALS):
            frequency = self.trial(band, MIDDLE, target)
            tried[band] = (frequency, self.alignment, self.load)
            if frequency <= target:
                below = band
            else:
                above = band
            if above == below + 1:
                break
            band = next_band(tried, band, below, above, target)
        else:
            raise Failure(f"no band brackets {target / 1e6:.0f} MHz after {SEARCH_TRIALS} trials")
        if below < 0:
            raise Failure(f"band 0 runs over {target / 1e6:.0f} MHz at {MIDDLE} V")
        frequency, self.alignment, self.load = tried[below]
        return below, frequency

    def trim(self, band, vctrl, frequency, target):
        """vctrl within TOLERANCE of the target on short runs, by secant from a first point."""
        points = [(vctrl, frequency)]
        self.slope = KVCO_GUESS[target] * frequency
        vctrl = vctrl + (target - frequency) / self.slope
        for _ in range(TRIM_STEPS):
            if abs(points[-1][1] / target - 1) < TOLERANCE / 2:
                return points[-1]
            vctrl = float(np.clip(vctrl, 0.2, 0.9))
            points.append((vctrl, self.trial(band, vctrl, target)))
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f2 == f1:
                raise Failure(f"the ring does not tune in band {band}")
            self.slope = (f2 - f1) / (v2 - v1)
            vctrl = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
        if abs(points[-1][1] / target - 1) < TOLERANCE / 2:
            return points[-1]
        raise Failure(f"band {band} does not trim to {target / 1e6:.0f} MHz")

    def spacing(self, target):
        """Band, vctrl, vreg and the outputs' spacing with the ring at the target."""
        mhz = round(target / 1e6)
        self.load = LOAD_PER_HZ * target
        band, frequency = self.search(target)
        vctrl, frequency = self.trim(band, MIDDLE, frequency, target)

        # MAIN RUNS
        # The reference runs at exactly N trimmed ring periods, and moves until its rising edge
        # after the pulser meets the rising crossing of ck0 over ck180, where the loop holds it at
        # lock. The sampler's kicks then land on the outputs where they land at lock.
        ratio = round(target / REFERENCE)
        reference = ratio / frequency
        cycles = REFERENCE_PERIODS * ratio
        stop = SETTLE + (cycles + 3) / target
        # The first placement comes from the last trial, whose reference ran at 75 MHz.
        edge, offset = self.alignment
        delay = (edge - FIRST_EDGE) % (1 / REFERENCE)
        lead = LEAD[target] / frequency
        self.reference = (FIRST_EDGE + (edge + offset + lead - delay - FIRST_EDGE) % reference,
                          reference)
        names = quadrature.ORDER + PHASES + ("ref", "vreg", "i(vsupplya)")
        signals = [name if "(" in name else f"v({name})" for name in names]
        # A main run off the target by TOLERANCE moves vctrl along the trim's last slope, and one
        # off the crossing moves the reference. After the first move the reference moves by half
        # the offset, because the sampler's kicks pull the ring toward its new place. A run whose
        # vreg drifts is repeated from the regulator's point at the current that the ring drew.
        for attempt in range(MAIN_RUNS):
            path, start = self.simulate(f"main_{mhz}_{attempt}", band, vctrl, stop,
                                        1 / (80 * target), signals, self.reference)
            try:
                time, waves = quadrature.read_record(path, names)
                difference = waves["ck0"] - waves["ck180"]
                frequency = measure.frequency(time, difference, 0.0, TRIAL_SETTLE, time[-1])
                _, offset = alignment(time, difference, waves["ref"], self.bench.vdd / 2,
                                      frequency, SETTLE - reference)
                moved = quadrature.drift(time, waves["vreg"], SETTLE) * (time[-1] - SETTLE)
                level = measure.mean(time, waves["vreg"], SETTLE, time[-1])
                current = self.measure_load(time, waves, start, SETTLE, frequency, frequency)
            except (quadrature.QuadratureError, measure.MeasureError) as error:
                raise Failure(f"main run at {mhz} MHz: {error}") from None
            ring = 1 / frequency
            self.log(f"main {mhz}: vctrl {vctrl:.4f} V {frequency / 1e6:.2f} MHz, ref edge "
                     f"{360 * offset / ring:+.1f} degrees before the ring's crossing, first edge "
                     f"at {self.reference[0] * 1e9:.3f} ns; ring {current * 1e3:.3f} mA from "
                     f"{start.load * 1e3:.3f} mA at the start, vreg {level:.4f} V moving "
                     f"{moved * 1e3:+.2f} mV over the window")
            placed = abs(offset) <= PLACED * ring
            on_target = abs(frequency / target - 1) < TOLERANCE
            steady = abs(moved) <= VREG_DRIFT
            if placed and on_target and steady:
                break
            move = offset if attempt == 0 else offset / 2
            if not on_target:
                vctrl += (target - frequency) / self.slope
                reference = ratio / target
                move = offset
            self.reference = (FIRST_EDGE + (self.reference[0] - FIRST_EDGE + move) % reference,
                              reference)
        else:
            raise Failure(f"main run at {mhz} MHz: {frequency / 1e6:.2f} MHz with the reference "
                          f"edge {360 * offset / ring:.1f} degrees from the ring's crossing and "
                          f"vreg moving {moved * 1e3:+.2f} mV after {MAIN_RUNS} runs")

        try:
            result = quadrature.spacing(time, waves, self.bench.vdd / 2, SETTLE, cycles)
            self.diagnose(mhz, time, waves, cycles)
        except (quadrature.QuadratureError, measure.MeasureError) as error:
            raise Failure(f"main run at {mhz} MHz: {error}") from None
        return band, vctrl, level, frequency, 360 * offset / ring, result

    def diagnose(self, mhz, time, waves, cycles):
        """The ring's own spacing at the crossings of opposite phases, and each buffer's delay
        from its phase's crossing to its rising output, to tell the ring's share from the
        buffers'."""
        first, second = waves["ck0"] - waves["ck180"], waves["ck90"] - waves["ck270"]
        ring = {"out0": first, "out90": second, "out180": -first, "out270": -second}
        spacing = quadrature.spacing(time, ring, 0.0, SETTLE, cycles)
        delays = []
        for name, phase in zip(quadrature.ORDER, ring.values()):
            crossings = quadrature.rising_edges(time, phase, 0.0, SETTLE, time[-1])[:cycles]
            outputs = quadrature.rising_edges(time, waves[name], self.bench.vdd / 2,
                                              crossings[0], time[-1])[:cycles]
            if outputs.size != crossings.size or crossings.size < cycles:
                raise quadrature.QuadratureError(f"{name}: {outputs.size} edges against "
                                                 f"{crossings.size} ring crossings")
            delays.append(np.mean(outputs - crossings))
        self.log(f"ring {mhz}: pair means " + " ".join(
            f"{spacing.mean_deg(pair):+.3f}" for pair in quadrature.PAIRS) + " deg; buffer "
            "delays " + " ".join(f"{delay * 1e12:.2f}" for delay in delays) + " ps")


def mismatch_header(bench, seed):
    """For hand runs: the corner's header on the kit's mismatch sections with a fixed seed."""
    lines = []
    for line in bench.header.read_text().splitlines():
        if line.startswith(".lib") and not line.split()[-1].startswith("dio_"):
            line += "_mismatch"
        lines.append(line)
    lines.append(f".option seed={seed}")
    bench.header.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--seed", type=int, help="with --corner, a mismatch sample of this seed")
    parser.add_argument("--workdir", default="build/quad")
    parser.add_argument("--cells", help="with --corner, the cells of this folder instead of ip/")
    parser.add_argument("--only", type=float, help="only this target, in MHz")
    options = parser.parse_args()
    try:
        if options.corner:
            name = options.corner + (f"_seed{options.seed}" if options.seed else "")
            bench = spice.Bench.hand(options.corner, Path(options.workdir) / name, options.cells)
            if options.seed:
                mismatch_header(bench, options.seed)
        else:
            bench = spice.Bench.from_env()
    except spice.SimulationError as error:
        print(f"# failed: {error}", file=sys.stderr)
        return 1

    sample = Sample(bench, lambda text: print(f"# {text}", flush=True), TRIAL_OPTIONS)
    # A mismatch sample measures the 600 MHz spacing that its row judges, and the 450 MHz band
    # is read at the corners, which halves the twenty samples' time.
    sampled = os.environ.get("SIGNOFF_SEED", "0") not in ("", "0") or options.seed
    targets = [target for target in TARGETS
               if (options.only is None or round(target / 1e6) == round(options.only))
               and not (sampled and target != TARGETS[0])]
    figures = []
    for target in targets:
        mhz = round(target / 1e6)
        suffix = "" if target == TARGETS[0] else f"_{mhz}"
        try:
            band, vctrl, level, frequency, placed, result = sample.spacing(target)
        except Failure as error:
            print(f"# failed: {error}", file=sys.stderr)
            return 1
        cycles = len(result.errors[result.worst_pair])
        print(f"# {mhz} MHz: band {band}, vctrl {vctrl:.4f} V, vreg {level:.4f} V, "
              f"{frequency / 1e6:.2f} MHz; worst pair {result.worst_pair[0]} to "
              f"{result.worst_pair[1]}, rising crossings at vdd/2 over {cycles} cycles "
              f"from {SETTLE * 1e9:.0f} ns")
        figures.append((f"phase_error{suffix}_deg", result.worst_deg, "{:.3f}"))
        figures.append((f"phase_error_mean{suffix}_deg",
                        max(abs(result.mean_deg(pair)) for pair in quadrature.PAIRS), "{:.3f}"))
        figures.append((f"period{suffix}_ps", result.period * 1e12, "{:.2f}"))
        figures.append((f"ref_offset{suffix}_deg", placed, "{:.1f}"))
        for leading, lagging in quadrature.PAIRS:
            figures.append((f"pair_{leading[3:]}_{lagging[3:]}{suffix}_deg",
                            result.mean_deg((leading, lagging)), "{:.3f}"))
    print(f"# {sample.runs} transient runs")
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
