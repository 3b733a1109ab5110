"""The closed loop on transistors: operating point, reference placement, the run and its figures."""

import concurrent.futures
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, SimulationError

REF_HZ = 75e6
REF_EDGE = 150e-12
BLOCKS = ("ldo", "bias", "vco_ring", "qbuf", "pulser", "sspd", "sscp", "pfd", "dzpump",
          "prescaler", "counter", "lpf")
BEHAVIOURAL = ROOT / "benches/behavioural"
REDUCED_OUT = {"Xpump", "Xprescaler", "Xcounter", "Xpfd", "Xhelper"}
STEP = 40e-12
UNLOADED = {"xbq.ib_ss", "xbq.ib_fll", "xbq.xauxload0.out", "xbq.vreg_ring"}
RING_CURRENT = "i(v.xbq.vringsense)"
SWALLOW = {6: 0, 7: 1, 8: 2}
OUTPUTS = ("out0", "out90", "out180", "out270")
INTEGRATOR = "xbq.xfilter.nzero"  # between R and C1 inside lpf, and inside lpf_beh
TUNING = "xbq.xring.tune"
FILTER_SHARE = 6.0 / 160.0  # C2 over C1 in lpf, both returned to vreg
LINEAR = 0.3  # held differences inside the transconductor's 0.4 V linear range
DUMMIES = {"xs0": "xbq.ck0", "xs90": "xbq.ck90", "xs180": "xbq.ck180", "xs270": "xbq.ck270"}
SETTLE = 1.0e-6  # closed loop from the first edge to the step
AFTER = 0.7e-6  # and after the step
FRAME_EDGE = 46e-9  # first reference edge of the trim and placement runs, after the crossings read
SIGNALS = ["v(ref_in)", "v(xbq.ck0)", "v(xbq.ck180)", "v(xbq.ref)", "v(div)", "v(vctrl)",
           "v(vreg)", "v(fire)", "i(vsupplya)", "i(vsupply)", "v(xbq.vs_p)", "v(xbq.vs_n)",
           f"v({INTEGRATOR})", "v(xbq.pul)"] + [f"v({name})" for name in OUTPUTS]


@dataclass
class Run:
    band: int
    vctrl: float
    ratio: int = 8
    first_edge: float = 30e-9        # first rising edge of ref_in
    stop: float = 70e-9
    step_at: float = None            # ref_in edges from this time on come later by step
    step: float = 25e-12
    sweep: float = 0.0               # reference edges later by this every sweep_every edges
    sweep_every: int = 1
    ss_on: float = None              # enable times of the two pumps; None keeps a pump off
    helper_on: float = None
    dead_zone: bool = True
    state: dict = field(default_factory=dict)   # node voltages that start the run


def nets_used(lines):
    """Nets that an instance or a source still touches."""
    used = set()
    for line in lines:
        fields = line.split(";")[0].split()
        if fields and fields[0][0] in "XxVvIi":
            used.update(fields[1:])
    return used


def reduce_top(text, hold=None):
    """The top netlist without the pumps and the helper's divider and PFD, for timing the ring.
    The prescaler's clock input is the aux-load inverter, so qbuf_dummy stands in for it, and the
    ring's supply current is sensed. With hold, a source at that level replaces the regulator."""
    kept = []
    for line in text.splitlines():
        fields = line.split()
        if fields and (fields[0] in REDUCED_OUT or (hold is not None and fields[0] == "Xldo")):
            continue
        if hold is not None and line.startswith(".ends"):
            kept.append(f"Vhold vreg vss DC {hold:.6f}")
        if fields and fields[0] == "Xring":
            line = line.replace("Xring vreg ", "Xring vreg_ring ", 1)
            kept.append("Vringsense vreg vreg_ring 0")
        kept.append(line)
    return finish_top(kept, ["Xauxload0 aux0 vdd vss qbuf_dummy"])


def supply_top(text, ring_current):
    """The regulator, bias and filter alone, with the ring's mean current as a DC load, whose
    operating point is the regulator's settled state."""
    kept = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[0] not in ("Xbias", "Xldo", "Xfilter"):
            continue
        kept.append(line)
    return finish_top(kept, [f"Iring vreg vss DC {ring_current:.6e}"])


def finish_top(kept, extra):
    """Drops the wire loads of nets no longer used and ties every unused port through 1 Gohm."""
    used = nets_used(kept + extra)
    header = " ".join(line.lstrip("+") for line in kept if line.startswith((".subckt", "+")))
    keep = [f"Rkeep_{port} {port} vss 1g" for port in header.split()[2:] if port not in used]
    lines = []
    for line in kept:
        fields = line.split()
        if fields and fields[0].startswith("Cw") and fields[1] not in used:
            continue
        if line.startswith(".ends"):
            lines += extra + keep
        lines.append(line)
    return "\n".join(lines) + "\n"


def top_netlist(workdir, behavioural=(), reduced=False, ring_current=None, hold=None):
    """The top netlist, with the named blocks' instances moved to their bench models."""
    text = (ROOT / "ip/bauquad.spice").read_text()
    if ring_current is not None:
        text = supply_top(text, ring_current)
    elif reduced:
        text = reduce_top(text, hold)
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise SimulationError(f"no bench model for {sorted(unknown)}")
    for block in behavioural:
        text = re.sub(rf"^(X\S+ .*) {block}$", rf"\1 {block}_beh", text, flags=re.MULTILINE)
    name = ("top_supply" if ring_current is not None else "top_held" if hold is not None
            else "top_reduced" if reduced else "top")
    path = Path(workdir) / f"{name}.spice"
    path.write_text(text)
    # signoff's netlist carries qbuf but not the dummy load beside it in the same file.
    return ([ROOT / "ip/qbuf.spice", path]
            + [BEHAVIOURAL / f"{block}_beh.spice" for block in behavioural])


def reference_pwl(run, vdd):
    period = 1 / REF_HZ
    points = ["0 0"]
    edge = run.first_edge
    count = 0
    while edge < run.stop:
        shift = run.step if run.step_at is not None and edge >= run.step_at else 0.0
        rise = edge + shift
        fall = rise + period / 2
        points += [f"{rise:.9e} 0", f"{rise + REF_EDGE:.9e} {vdd}",
                   f"{fall:.9e} {vdd}", f"{fall + REF_EDGE:.9e} 0"]
        count += 1
        edge = run.first_edge + count * period + (count // run.sweep_every) * run.sweep
    lines = ["Vrefsrc refsrc 0 PWL("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def enable_source(name, node, at, vdd):
    if at is None:
        return f"V{name} {node} 0 0"
    return f"V{name} {node} 0 PWL(0 0 {at:.6e} 0 {at + 100e-12:.6e} {vdd})"


def dead_zone_source(run, vdd):
    """dz is high at the operating point in every run, so the divider and PFD, whose flip-flops
    settle either way there, start in the same state; a run without the dead zone drops it 5 ns
    before the first reference edge."""
    if run.dead_zone:
        return f"Vdz dz 0 {vdd}"
    at = run.first_edge - 5e-9
    return f"Vdz dz 0 PWL(0 {vdd} {at:.6e} {vdd} {at + 100e-12:.6e} 0)"


def deck_body(run, bench):
    vdd = bench.vdd
    vreg = 0.8 * bench.vdda
    bits = [(run.band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    swallow = SWALLOW[run.ratio]
    lines = [
        "* SUPPLIES",
        "Vsupplya vdda 0 {vdda}",
        "Vsupply vdd 0 {vdd}",
        "Vserializer vser 0 {vdd}",
        "* REFERENCE THROUGH 50 OHM",
        reference_pwl(run, vdd),
        "Rref refsrc ref_in 50",
        "* CONTROLS",
        "Ven_bias en_bias 0 {vdd}",
        "Ven_ldo en_ldo 0 {vdd}",
        "Vfast fast 0 0",
        "Vpreset preset 0 0",
    ]
    for name, bit in zip(("band4", "band3", "band2", "band1", "band0"), bits):
        lines.append(f"V{name} {name} 0 {vdd if bit else 0}")
    lines += [f"Vs1 s1 0 {vdd if swallow >> 1 else 0}",
              f"Vs0 s0 0 {vdd if swallow & 1 else 0}",
              dead_zone_source(run, vdd),
              enable_source("en_ss", "en_ss", run.ss_on, vdd),
              enable_source("en_fll", "en_fll", run.helper_on, vdd)]
    lines += [
        # signoff's header asks for reltol=1e-4, which the block benches need. The loop's runs were
        # brought up at ngspice's default, which they keep, at a tenth of the cost.
        ".option reltol=1e-3",
        # Runs at ss and ff stopped on "timestep too small" in their first operating point. A
        # 10 Gohm shunt on every node (0.1 nA at 1 V) lets it converge.
        ".option rshunt=1e10",
        "* THE IP",
        "Xbq vdda vdd 0 ref_in en_bias en_ldo fast band4 band3 band2 band1 band0 s1 s0",
        "+ preset en_ss en_fll dz out0 out90 out180 out270 fire div vreg vctrl bauquad",
        "* SERIALIZER INPUTS",
    ]
    for phase in ("0", "90", "180", "270"):
        # The clock pin of sg13g2_dfrbp_1 enters an inverter of sg13g2_inv_1's size, alone.
        lines += [f"Xser{phase} sclk{phase} out{phase} vser 0 sg13g2_inv_1",
                  f"Cser{phase} sclk{phase} 0 3f",
                  f"Cwout{phase} out{phase} 0 20f"]
    start = dict(run.state) or {"xbq.ck0": vreg, "xbq.ck180": 0.0, "xbq.ck90": vreg / 2,
                                "xbq.ck270": vreg / 2}
    # The band switches tie the tuning nodes to vctrl, so they are left to the operating point:
    # held at an earlier vctrl they fight the new one, and at ss the operating point then fails.
    start = {node: value for node, value in start.items() if not node.startswith(TUNING)}

    # The integrating node starts at vctrl too, or the filter's zero leaves a slow tail in the run.
    start["vctrl"] = run.vctrl
    start[INTEGRATOR] = run.vctrl
    items = [f"v({node})={value:.6f}" for node, value in start.items()]
    for index in range(0, len(items), 6):
        lines.append(".ic " + " ".join(items[index:index + 6]))
    return "\n".join(lines)


def simulate(bench, name, run, behavioural=(), step=STEP, signals=SIGNALS, reduced=False,
             snapshot=False, start=0.0, hold=None):
    includes = top_netlist(bench.workdir, behavioural, reduced, hold=hold)
    body = deck_body(run, bench)
    body += f"\n.option tmax={step:.3e}"
    return bench.tran(name, body, step, run.stop, signals, includes=includes, start=start,
                      snapshot=snapshot)


def settle(bench, band, vctrl, ratio, behavioural=(), log=print):
    """Node voltages that start a run with the ring swinging and the regulator settled. The
    regulator settles in microseconds, so its state comes from an operating point with the ring's
    mean current as its load. The ring, its loads and the sampler run 60 ns on a source at that
    vreg, and their state at the end joins the regulator's."""
    probe = Run(band=band, vctrl=vctrl, ratio=ratio, first_edge=1.0, stop=60e-9)

    def regulator(current):
        includes = top_netlist(bench.workdir, behavioural, ring_current=current)
        return bench.operating_point(f"settle_b{band}_supply", deck_body(probe, bench), includes)

    waves = simulate(bench, f"settle_b{band}_probe", probe, behavioural, reduced=True,
                     signals=[RING_CURRENT])
    current = measure.mean(waves["time"], waves[RING_CURRENT], 30e-9, 59e-9)
    held = regulator(current)["vreg"]
    waves = simulate(bench, f"settle_b{band}", probe, behavioural, signals=[RING_CURRENT],
                     reduced=True, snapshot=True, start=40e-9, hold=held)
    swinging = measure.mean(waves["time"], waves[RING_CURRENT], 41e-9, 59e-9)

    # The probe ran on an unsettled vreg, so the regulator's state is found again for the current
    # the ring draws on the settled level.
    supply = regulator(swinging)
    log(f"settle: band {band}, ring {current * 1e3:.3f} mA then {swinging * 1e3:.3f} mA, "
        f"vreg {held:.4f} then {supply['vreg']:.4f} V at the regulator's operating point")
    state = {node: value for node, value in waves["state"].items()
             if node.startswith("xbq.") and not node.startswith(("xbq.xfilter.", "xbq.xbias."))
             and node not in UNLOADED}
    state.update({node: value for node, value in supply.items()
                  if node.startswith(("xbq.xldo.", "xbq.xbias.")) or node == "xbq.ib_ldo"})
    state["vreg"] = supply["vreg"]
    return state


def ring_difference(waves):
    return waves["v(xbq.ck0)"] - waves["v(xbq.ck180)"]


def inside(waves, *times):
    time_axis = waves["time"]
    for at in times:
        if not time_axis[0] <= at <= time_axis[-1]:
            raise measure.MeasureError(f"{at} s lies outside the record")


def held_difference(waves, at):
    inside(waves, at)
    return float(np.interp(at, waves["time"], waves["v(xbq.vs_p)"])
                 - np.interp(at, waves["time"], waves["v(xbq.vs_n)"]))


def free_frequency(waves, start, stop):
    return measure.frequency(waves["time"], ring_difference(waves), 0.0, start, stop)


def search_band(bench, target, ratio, state, behavioural=(), log=print):
    """Band and vctrl that give the target, searched with the pumps off on the ring and its loads."""
    runs = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in runs:
            run = Run(band=band, vctrl=vctrl, ratio=ratio, first_edge=1.0, stop=40e-9, state=state)
            waves = simulate(bench, f"search_b{band}_v{vctrl:.4f}", run, behavioural, reduced=True,
                             signals=["v(xbq.ck0)", "v(xbq.ck180)"])
            runs[key] = free_frequency(waves, 10e-9, 39e-9)
            log(f"search: band {band} vctrl {vctrl:.4f} V {runs[key] / 1e6:.2f} MHz")
        return runs[key]

    # SUCCESSIVE APPROXIMATION AT MID WINDOW
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(band | bit, 0.55) <= target:
            band |= bit
    candidates = [band] + ([band + 1] if band < 31 else [])

    # SECANT ON VCTRL IN EACH CANDIDATE BAND
    best = None
    for candidate in candidates:
        if best is not None and best["inside"] and abs(best["vctrl"] - 0.55) < 0.1:
            break
        low, high = 0.55, 0.45
        f_low, f_high = frequency(candidate, low), frequency(candidate, high)
        for _ in range(4):
            if f_low == f_high:
                break
            vctrl = low + (target - f_low) * (high - low) / (f_high - f_low)
            vctrl = round(min(max(vctrl, 0.25), 0.85), 4)

            # A step within the cache's 0.1 mV would pair one run with itself and leave no slope.
            if vctrl == round(high, 4):
                break
            f_new = frequency(candidate, vctrl)
            low, f_low, high, f_high = high, f_high, vctrl, f_new
            if abs(f_new / target - 1) < 5e-4:
                break
        error = abs(f_high / target - 1)
        kvco = (f_high - f_low) / (high - low)
        inside = 0.30 <= high <= 0.80
        entry = dict(band=candidate, vctrl=high, f=f_high, error=error, kvco=kvco, inside=inside)
        if best is None or (inside, -abs(high - 0.55)) > (best["inside"], -abs(best["vctrl"] - 0.55)):
            best = entry
    if not best["inside"] or best["error"] > 5e-3:
        raise SimulationError(f"no band reaches {target / 1e6:.0f} MHz inside the window: {best}")
    return best


def parallel(*calls):
    """Runs independent simulations side by side, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def pump_balance(waves, vdd, read=3e-9, before=1e-9):
    """Held difference at which the sub-sampling pump leaves no net charge in the filter over a
    reference period, from a run with the pump on and the helper off. The filter's charge is read
    1 ns before each reference edge as C1 on nzero plus C2 on vctrl, both against vreg, and is
    given in volts on C1. The pump's charge per period is fitted as a line in the held difference
    inside the linear range. Its intercept holds what the loop must balance at lock besides the
    phase: the charge that the output switches share between the dump and vctrl, and leakage."""
    time_axis = waves["time"]
    edges = measure.crossings(time_axis, waves["v(ref_in)"], vdd / 2)
    edges = edges[(edges - before > time_axis[0]) & (edges + read < time_axis[-1])]
    if edges.size < 6:
        raise measure.MeasureError(f"{edges.size} reference edges with the pump on, at least 6 needed")
    stored = (waves[f"v({INTEGRATOR})"] - waves["v(vreg)"]
              + FILTER_SHARE * (waves["v(vctrl)"] - waves["v(vreg)"]))
    charge = np.diff(np.interp(edges - before, time_axis, stored))
    held = np.array([held_difference(waves, edge + read) for edge in edges[:-1]])

    # The first period is left out, as the pump's core is still starting from its enable
    charge, held = charge[1:], held[1:]
    inner = np.abs(held) < LINEAR
    if np.count_nonzero(inner) < 4:
        raise measure.MeasureError(f"{np.count_nonzero(inner)} held differences inside "
                                   f"{LINEAR} V, at least 4 needed")
    slope, intercept = np.polyfit(held[inner], charge[inner], 1)
    rms = float(np.sqrt(np.mean((charge[inner] - slope * held[inner] - intercept) ** 2)))
    if not slope > 0 or rms > 0.25 * slope * LINEAR:
        raise measure.MeasureError(f"the filter's charge does not follow the held difference "
                                   f"(slope {slope * 1e6:.2f} uV/V, {rms * 1e6:.2f} uV rms)")
    balance = -intercept / slope
    if abs(balance) > LINEAR:
        raise measure.MeasureError(f"the pump balances at {balance:.3f} V, outside its linear range")
    return dict(balance=float(balance), slope=float(slope), intercept=float(intercept), rms=rms)


def phase_drift(waves, vdd, target, kvco, every=2, pairs=1, skip=None):
    """vctrl shift, against vctrl at the first edge, at which the ring keeps its phase from one
    reference edge to the next, for each repeated phase of a sweep whose phase moves every few
    edges. The samplers' kicks move the ring's phase at every edge by an amount that depends on
    where the edge meets the ring, so a ring trimmed with the reference at one phase runs off
    frequency at another. Each pair of edges at one phase gives the drift, and the mean vctrl
    against vreg between them is what the ring ran at. Pairs start at edge skip (by default the
    first group of edges is left out, for samplers that start in their settling state). pairs is
    the number of pairs taken from each group of every edges, at most every - 1. Returns the
    phases (as phase errors, degrees) and the shifts (V), in edge order."""
    if not 1 <= pairs < every:
        raise measure.MeasureError(f"{pairs} pairs in groups of {every} edges")
    time_axis = waves["time"]
    period = 1 / REF_HZ
    edges = measure.crossings(time_axis, waves["v(ref_in)"], vdd / 2)
    edges = edges[edges < time_axis[-1] - 1.5 / target]
    error = measure.phase_error_deg(edges, time_axis, ring_difference(waves), 1 / target)
    tuning = waves["v(vctrl)"] - waves["v(vreg)"]
    start = float(np.interp(edges[0] - 1e-9, time_axis, tuning))
    phases, shifts = [], []
    skip = every if skip is None else skip
    firsts = [group + index for group in range(skip, edges.size - 1, every) for index in range(pairs)]
    for first in firsts:
        second = first + 1
        if second >= edges.size:
            break
        window = (time_axis >= edges[first]) & (time_axis <= edges[second])
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError("the record is too coarse between two reference edges")
        mean = np.trapezoid(tuning[window], time_axis[window]) / np.ptp(time_axis[window])
        drift = float(measure.wrap_deg(error[second] - error[first]))
        phases.append(float(measure.wrap_deg(error[first] + drift / 2)))
        shifts.append(mean - start - drift / (360.0 * period * kvco))
    if len(phases) < 4:
        raise measure.MeasureError(f"{len(phases)} repeated phases in the sweep, at least 4 needed")
    return np.array(phases), np.array(shifts)


def shift_at(phases, shifts, phase):
    """Shift at one phase, interpolated around the circle."""
    order = np.argsort(phases)
    return float(np.interp(phase, np.asarray(phases)[order], np.asarray(shifts)[order], period=360.0))


def shift_near(phases, shifts, phase, reach=15.0):
    """Shift at one phase from a line through the shifts of a run that stays near it."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    offset = measure.wrap_deg(phases - phase)
    if offset.size < 4 or np.ptp(offset) < 1.0:
        raise measure.MeasureError(f"{offset.size} repeated phases spanning {np.ptp(offset):.2f} "
                                   f"degrees, at least 4 over 1 degree needed")
    if offset.min() > reach or offset.max() < -reach:
        raise measure.MeasureError(f"the repeated phases lie {offset.min():.1f} to {offset.max():.1f} "
                                   f"degrees from {phase:.1f}, more than {reach} away")
    return float(np.polyfit(offset, shifts, 1)[1])


def trim(framed, point, target, vctrl, log=print):
    """vctrl for the target on the whole deck, one step along the search's Kvco from a frame run at
    vctrl. The search ran without the divider, PFD and pumps. The samplers' kick moves the ring by
    an amount that depends on where the reference meets it, and the placement takes that out."""
    if not np.isfinite(point["kvco"]) or point["kvco"] >= 0:
        raise SimulationError(f"no usable oscillator gain for the trim: {point['kvco']}")
    trimmed = vctrl + (target - framed["frequency"]) / point["kvco"]
    log(f"trim: {framed['frequency'] / 1e6:.3f} MHz at {vctrl:.4f} V on the whole deck, vctrl "
        f"trimmed to {trimmed:.4f} V")
    return trimmed


def frame(bench, name, point, ratio, state, vctrl, behavioural=()):
    """Ring crossings and divider edges of the whole deck at vctrl before any reference edge, and
    the reference's own delays from one edge after them. Up to FRAME_EDGE a run from state at this
    vctrl is the same deck."""
    run = Run(band=point["band"], vctrl=vctrl, ratio=ratio, first_edge=FRAME_EDGE,
              stop=FRAME_EDGE + 4e-9, state=state)
    waves = simulate(bench, name, run, behavioural,
                     signals=SIGNALS + [f"v({node})" for node in ("xbq.ck90", "xbq.ck270")])
    time_axis = waves["time"]
    ring = measure.crossings(time_axis, ring_difference(waves), 0.0)
    ref_in = measure.crossings(time_axis, waves["v(ref_in)"], bench.vdd / 2)
    ref_inner = measure.crossings(time_axis, waves["v(xbq.ref)"], bench.vdd / 2)
    ref_inner = ref_inner[ref_inner > ref_in[0]] if ref_in.size else ref_inner[:0]
    if ref_inner.size == 0:
        raise measure.MeasureError(f"{name}: the reference does not reach the samplers")

    # Phase errors are read at ref_in's crossing, which comes after the source's edge starts by
    # half the edge and the pin's RC.
    return dict(waves=waves, vctrl=vctrl, ring=ring[ring < FRAME_EDGE],
                divider=measure.crossings(time_axis, waves["v(div)"], bench.vdd / 2),
                frequency=free_frequency(waves, 10e-9, FRAME_EDGE - 1e-9),
                ref_delay=float(ref_inner[0] - ref_in[0]), source_delay=float(ref_in[0] - FRAME_EDGE),
                crossing_v=float(np.median(np.interp(ring, time_axis, waves["v(xbq.ck0)"]))))


def rescale(framed, frequency):
    """A frame run's crossings as a ring started from the same state at frequency would make them.
    Its phase at the start is the state's, so every time from there scales with the period."""
    ratio = framed["frequency"] / frequency
    waves = dict(framed["waves"], time=framed["waves"]["time"] * ratio)
    return dict(framed, waves=waves, ring=framed["ring"] * ratio, divider=framed["divider"] * ratio,
                frequency=frequency)


def place(framed, phase, target):
    """First reference edge at phase (a phase error, degrees) on the ring crossing whose divider
    edge gives the smallest PFD skew, and each dummy sampler's level at the reference's falling
    edge before it, taken at the same ring phase half a reference period earlier."""
    waves = framed["waves"]
    ring, divider = framed["ring"], framed["divider"]
    best = None
    for crossing in ring[(ring > 20e-9) & (ring < FRAME_EDGE - 1e-9)]:
        edge = crossing + phase / 360 / target - framed["source_delay"]
        sample = edge + framed["source_delay"] + framed["ref_delay"]
        skew = divider[np.argmin(abs(divider - sample))] - sample
        if edge > 15e-9 and (best is None or abs(skew) < abs(best[1])):
            best = (edge, skew)
    if best is None or divider.size == 0:
        raise SimulationError("no ring crossing to place the reference on")
    held_at = best[0] + framed["source_delay"] + framed["ref_delay"] - 1 / (2 * REF_HZ)
    dummies = {cell: float(np.interp(held_at, waves["time"], waves[f"v({node})"]))
               for cell, node in DUMMIES.items()}
    return best[0], best[1], dummies


def place_reference(bench, point, ratio, state, target, framed, seed_deg, behavioural=(),
                    offset_deg=-20.0, log=print):
    """Reference timing and vctrl for the closed loop, from a frame run (at vctrl from the search)
    and then two runs
    with the reference near seed_deg, the sub-sampling pump on and the helper off. The samplers'
    kicks move the ring at every edge by an amount that depends on where the edge meets it, several
    degrees an edge near lock, so a short probe first finds the vctrl at which the ring holds its
    phase near the seed. A run there, stepped a few degrees now and then, gives the held difference
    at which the pump balances, the lock point where the held difference meets it, and the vctrl
    at which the ring holds its phase at the lock point. The first edge of the closed loop comes
    offset_deg away from the lock point, on the ring crossing next to a divider edge, so the PFD
    skew starts inside the dead zone."""
    start = framed["vctrl"]
    trimmed = vctrl = trim(framed, point, target, start, log=log)

    def frequency_at(level):
        return framed["frequency"] + point["kvco"] * (level - start)

    def reference_run(level, phase, edges, sweep_every):
        first, _, dummies = place(rescale(framed, frequency_at(level)), phase, target)
        return Run(band=point["band"], vctrl=level, ratio=ratio, first_edge=first,
                   stop=first + (edges + 0.5) / REF_HZ, sweep=25e-12 if sweep_every else 0.0,
                   sweep_every=sweep_every or 1, ss_on=first - 3e-9,
                   state=sampler_start(state, framed["crossing_v"], dummies))

    # DRIFT NEAR THE SEED
    # Five edges at one phase, from 8 degrees before the seed, as the kick drives the ring ahead
    probe = reference_run(vctrl, seed_deg - 8.0, 4, 0)
    waves = simulate(bench, "placement_probe", probe, behavioural)
    phases, shifts = phase_drift(waves, bench.vdd, target, point["kvco"], every=5, pairs=4, skip=0)
    shift = shift_near(phases, shifts, seed_deg)
    log(f"placement: probe drifts over {phases[0]:.1f} to {phases[-1]:.1f} deg, ring holds its "
        f"phase at the seed with vctrl {shift * 1e3:+.3f} mV")
    vctrl += shift

    # LOCK POINT AT A STEADY PHASE
    # The reference starts 5 degrees before the seed and steps 25 ps (5.4 degrees) later every
    # fourth edge. The repeated phases give the ring's drift at each of them.
    steady = reference_run(vctrl, seed_deg - 5.0, 12, 4)
    waves = simulate(bench, "placement_steady", steady, behavioural)
    balance = pump_balance(waves, bench.vdd)
    lock = steady_lock(waves, bench.vdd, target, balance["balance"])
    phases, shifts = phase_drift(waves, bench.vdd, target, point["kvco"], every=4, pairs=3)
    vctrl += shift_near(phases, shifts, lock)
    shift = vctrl - trimmed
    log(f"placement: pump balances at {balance['balance'] * 1e3:.0f} mV held ({balance['rms'] * 1e6:.2f} "
        f"uV rms left on C1), lock at {lock:.1f} deg ({seed_deg:.1f} from the sampler sweep), "
        f"drift over {np.ptp(phases):.1f} deg of phase, ring holds its phase there with vctrl "
        f"{shift * 1e3:+.3f} mV from the trim")

    # CROSSINGS AND DIVIDER EDGES AT THE SHIFTED VCTRL
    framed = frame(bench, "placement", point, ratio, state, vctrl, behavioural)
    first, skew, dummies = place(framed, lock + offset_deg, target)
    log(f"placement: ring {framed['frequency'] / 1e6:.3f} MHz, first edge {first * 1e9:.3f} ns, "
        f"PFD skew {skew * 1e12:.0f} ps, ref_in {framed['source_delay'] * 1e12:.0f} ps after the "
        f"source, ref {framed['ref_delay'] * 1e12:.0f} ps after ref_in")
    return dict(first_edge=first, skew=skew, lock_deg=lock, seed_deg=seed_deg, vctrl=vctrl,
                shift=shift, frequency=framed["frequency"], ref_delay=framed["ref_delay"],
                source_delay=framed["source_delay"], crossing_v=framed["crossing_v"],
                dummies=dummies, balance=balance)


def steady_lock(waves, vdd, target, balance, read=3e-9, skip=1):
    """Lock point from a run whose reference stays near it and steps a few degrees now and then,
    with the pump on and the helper off. A line through the held difference against the phase
    error gives the phase error at which the held difference equals balance."""
    time_axis = waves["time"]
    edges = measure.crossings(time_axis, waves["v(ref_in)"], vdd / 2)
    edges = edges[(edges > time_axis[0] + 2 / target) & (edges < time_axis[-1] - read)][skip:]
    if edges.size < 6:
        raise measure.MeasureError(f"{edges.size} reference edges near the lock point, at least 6 needed")
    error = measure.phase_error_deg(edges, time_axis, ring_difference(waves), 1 / target)
    error = np.degrees(np.unwrap(np.radians(error)))
    held = np.array([held_difference(waves, edge + read) for edge in edges])
    if np.ptp(error) < 2.0:
        raise measure.MeasureError(f"the phase error spans {np.ptp(error):.2f} degrees near the lock point")
    slope, intercept = np.polyfit(error, held, 1)
    if not slope > 0:
        raise measure.MeasureError("the held difference does not rise with the phase error near the lock point")
    lock = (balance - intercept) / slope
    if not error.min() - 10.0 <= lock <= error.max() + 10.0:
        raise measure.MeasureError(f"the lock point at {lock:.1f} degrees lies far outside the "
                                   f"{error.min():.1f} to {error.max():.1f} degrees run")
    return float(measure.wrap_deg(lock))


def sampler_start(state, crossing_v, dummies):
    """State with vs at the ring's crossing and each dummy sampler at its placed level."""
    start = dict(state)
    start["xbq.vs_p"] = start["xbq.vs_n"] = crossing_v
    for cell, level in dummies.items():
        prefix = f"xbq.xsampler.{cell}."
        start.update({node: level for node in state
                      if node == prefix + "dummy" or node.startswith(prefix + "xc2.")})
    return start


def closed_loop_run(point, placement, ratio, state, settle=SETTLE, after=AFTER):
    """The loop after handover. The samplers have followed the reference for microseconds by then,
    so vs starts with no difference, at the level of the ring's crossing, and each dummy at the
    ring's level at the reference's last falling edge, rather than with what the settling run left
    on them."""
    first = placement["first_edge"]
    start = sampler_start(state, placement["crossing_v"], placement.get("dummies", {}))
    return Run(band=point["band"], vctrl=placement["vctrl"], ratio=ratio, first_edge=first,
               stop=first + settle + after, step_at=first + settle - 1e-9,
               ss_on=first - 3e-9, helper_on=first + 2e-9, dead_zone=True, state=start)


def helper_run(point, placement, ratio, state, shift, cycles=6):
    """Helper alone with its dead zone off. The reference starts near the divider, so the PFD
    pairs its edges as meant, and then moves by shift (negative: ref leads, the ring must speed up)."""
    period = 1 / REF_HZ
    first = placement["first_edge"]
    return Run(band=point["band"], vctrl=placement["vctrl"], ratio=ratio, first_edge=first,
               stop=first + (cycles + 2) * period, step_at=first + 2 * period - 1e-9, step=shift,
               helper_on=first + 2e-9, dead_zone=False, state=state)


def helper_pull(waves, run):
    """Change of vctrl from just before the reference moves to its mean over the last period."""
    period = 1 / REF_HZ
    before = run.step_at + min(run.step, 0.0) - 1e-9
    stop = waves["time"][-1]
    if stop < run.stop * (1 - 1e-6):
        raise measure.MeasureError("the record ends before the run's stop")
    inside(waves, before)
    start = float(np.interp(before, waves["time"], waves["v(vctrl)"]))
    end = measure.mean(waves["time"], waves["v(vctrl)"], stop - period, stop)
    return end - start


def figures(bench, waves, target, run, lock_point_deg, window=16, spur_cycles=32):
    time_axis = waves["time"]
    stop = time_axis[-1]
    period_ref = 1 / REF_HZ
    ring = ring_difference(waves)
    edges = measure.crossings(time_axis, waves["v(ref_in)"], bench.vdd / 2)
    edges = edges[(edges > time_axis[0] + 2 / target) & (edges < stop - 2 / target)]
    error = measure.phase_error_deg(edges, time_axis, ring, 1 / target)
    before_step = int(np.count_nonzero(edges < run.step_at))
    frequency = measure.frequency(time_axis, ring, 0.0, stop - window * period_ref, stop)
    decision = measure.lock_decision(error, frequency, target, before_step, lock_point_deg,
                                     window=window)
    response = measure.step_response_deg(error, before_step, window=window)
    last = time_axis > stop - spur_cycles * period_ref
    fired = bool(np.max(waves["v(fire)"][last]) > bench.vdd / 2)

    # A loop off frequency has no carrier at the target, and then no spur figure at all.
    try:
        spur = measure.ref_spur_dbc(time_axis, waves["v(out0)"], REF_HZ, target, cycles=spur_cycles)
    except measure.MeasureError:
        spur = None
    power = measure.power_mw(time_axis, [waves["i(vsupplya)"], waves["i(vsupply)"]],
                             [bench.vdda, bench.vdd], stop - spur_cycles * period_ref, stop)
    duty = {name: measure.duty_pct(time_axis, waves[f"v({name})"], bench.vdd / 2,
                                   stop - spur_cycles * period_ref, stop) for name in OUTPUTS}
    return dict(error=error, edges=edges, before_step=before_step, frequency=frequency,
                decision=decision, response=response, fired=fired, spur=spur, power=power,
                duty=duty)


def cycle_slips(error):
    """Whole ring cycles gained or lost over the run, from the unwrapped phase error."""
    unwrapped = np.degrees(np.unwrap(np.radians(np.asarray(error, dtype=float))))
    return int(round((unwrapped[-1] - unwrapped[0]) / 360.0))
