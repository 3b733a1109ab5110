import math
import re
from pathlib import Path

import numpy as np

from . import loop, measure
from .loopmodel import REF_HZ
from .spice import ROOT, Bench, SimulationError

BANDS = (0, 8, 16, 24, 31)
WINDOW = (0.30, 0.55, 0.80)
TARGETS = {6: 450e6, 7: 525e6, 8: 600e6}
RING_STOP = 30e-9
RING_FROM = 8e-9
SLOW_STOP = 60e-9
KVCO_STEP = 0.05
VREG_STEP = 0.02
TEMPERATURES = (-40.0, 125.0)
SWEEP_EDGES = 20
SWEEP_DEG = 22.0
SWEEP_START_DEG = -70.0
FINE_EDGES = 14                # the fit reads lock +- KPD_SPAN_DEG, the sweep runs to lock + 12
FINE_DEG = 3.0
FINE_START_DEG = -21.0
LEAD_EDGES = 2                 # the first held values carry the sampler's start state
KPD_SPAN_DEG = 9.0
HELD_READ = 3e-9               # ref is high and the equalizer open 3 ns after ref_in
RIPPLE_HZ = 5e6
RIPPLE_PP = 20e-3
RIPPLE_SETTLE = 150e-9
MODEL_RIPPLE_SETTLE = 50e-9
RIPPLE_PERIODS = 2
BIAS_NODES = ("xbq.xbias.", "xbq.ib_", "xbq.vref")
RING_SIGNALS = ["v(xbq.ck0)", "v(xbq.ck180)"]
SAMPLER_SIGNALS = ["v(ref_in)", "v(xbq.ck0)", "v(xbq.ck180)", "v(xbq.vs_p)", "v(xbq.vs_n)"]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# Figures of the pfd_dz bench (block notes of pfd and dzpump, schematic), which takes minutes of
# kit flip-flops a corner and is not run again here
PFD_DZ_RECORDED = {
    "tt": {"dead_zone_s": [2.10e-9, 2.20e-9], "pfd_reset_s": 527.5e-12},
    "ss": {"dead_zone_s": [2.65e-9, 2.75e-9], "pfd_reset_s": 746.5e-12},
    "ff": {"dead_zone_s": [1.65e-9, 1.70e-9], "pfd_reset_s": 381.0e-12},
}

# Design values for what the model bench does not simulate: the regulator's start is held to
# 2 us by its own row, and the band-step droop and recovery are the first cut's estimates.
LDO_DESIGN = {"settle_s": 2.0e-6, "band_step_mv": 30.0, "recover_s": 1.0e-6}


class BlockError(SimulationError):
    pass


# FIGURES PRINTED BY A DECK

def printed_figures(text, names):
    """name = number lines of an ngspice log, for the names asked."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise BlockError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the deck printed no {', '.join(missing)}")
    return found


def deck_parts(path, params=None, replace=None):
    """A bench deck split into its circuit and its control lines, without the title, the
    standard cells (which the runner includes) and num_threads. replace swaps whole lines of either
    part, each of which must be there."""
    lines = Path(path).read_text().splitlines()[1:]
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    circuit = [line for line in lines[:start] if "sg13g2_stdcell.spice" not in line]
    control = [line for line in lines[start + 1:stop] if line.strip() != "set num_threads=1"]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(\.param .*\b{name}=)(\S+)")
        if not any(pattern.search(line) for line in circuit):
            raise BlockError(f"{path} sets no .param {name}")
        circuit = [pattern.sub(rf"\g<1>{value:.6g}", line) for line in circuit]
    for old, new in (replace or {}).items():
        if old not in (line.strip() for line in circuit + control):
            raise BlockError(f"{path} has no line '{old}'")
        circuit = [new if line.strip() == old else line for line in circuit]
        control = [new if line.strip() == old else line for line in control]
    return "\n".join(circuit), control


def run_deck(bench, name, path, names, params=None, replace=None):
    body, control = deck_parts(path, params, replace)
    rundir = bench.run(name, body, control, (), 3600)
    return printed_figures((rundir / "ngspice.log").read_text(), names)


# RING ON A HELD VREG, WITH ITS LOADS

def ring_frequency(bench, name, band, vctrl, vreg, temp=None, stop=RING_STOP, state=None):
    """Free-running frequency of the ring with the top netlist's loads on it, vreg held by a
    source and vctrl on the filter. With temp the run is at that temperature."""
    return ring_run(bench, name, band, vctrl, vreg, temp, stop, state)[0]


def ring_run(bench, name, band, vctrl, vreg, temp=None, stop=RING_STOP, state=None):
    """Frequency and mean supply current of the ring, as ring_frequency runs it. A settled state
    from loop.settle starts the run where the operating point alone does not converge (the
    pulser's flip-flops at -40 C on ss)."""
    start = {node: value for node, value in (state or {}).items()
             if node != "vreg" and not node.startswith("xbq.xldo.")}
    run = loop.Run(band=band, vctrl=vctrl, first_edge=1.0, stop=stop, state=without_bias(start))
    includes = ring_top(bench.workdir, vreg)
    body = loop.deck_body(run, bench) + f"\n.option tmax={loop.STEP:.3e}"
    runner = bench
    if temp is not None:
        runner = at_temperature(bench)
        body += f"\n.options temp={temp:g}"
    waves = runner.tran(name, body, loop.STEP, stop, RING_SIGNALS + [loop.RING_CURRENT],
                        includes=includes)
    if temp is not None:
        check_temperature(bench.workdir / name / "ngspice.log", temp)
    current = measure.mean(waves["time"], waves[loop.RING_CURRENT], RING_FROM, stop)
    return loop.free_frequency(waves, RING_FROM, stop), current


def ring_top(workdir, vreg):
    """The reduced top on a held vreg for runs of the ring and its loads alone. With vreg held
    nothing takes the bias's outputs, so the bias is left out as well: a seventh of the devices."""
    text = (ROOT / "ip/bauquad.spice").read_text()
    bias = re.compile(r"^Xbias .* bias\n", re.MULTILINE)
    if len(bias.findall(text)) != 1:
        raise BlockError("the top netlist has no single Xbias line to leave out")
    lines = loop.reduce_top(bias.sub("", text), hold=vreg)
    if re.search(r"\b(ib_ss|ib_fll|ib_ldo|vref)\b", lines):
        raise BlockError("a block of the held top still takes an output of the bias")
    path = Path(workdir) / "top_ring.spice"
    path.write_text(lines)
    return [ROOT / "ip/qbuf.spice", path]


def without_bias(state):
    return {node: value for node, value in state.items() if not node.startswith(BIAS_NODES)}


def at_temperature(bench):
    """The same bench with the header's .temp removed, so that the deck's own option holds."""
    header = bench.workdir / "header_without_temp.spice"
    lines = bench.header.read_text().splitlines()
    header.write_text("".join(line + "\n" for line in lines if not line.lower().startswith(".temp")))
    return Bench(header, bench.netlist, bench.workdir, bench.corner, bench.vdd, bench.vdda, bench.temp)


def check_temperature(log, temp):
    found = re.findall(r"TEMP = (\S+)", Path(log).read_text())
    if not found or any(abs(float(value) - temp) > 1e-6 for value in found):
        raise BlockError(f"{log}: the run was not at {temp} C ({found})")


def ring_grid(bench, vreg, state=None, log=print):
    """The ring's frequency over BANDS and WINDOW. A point too slow for RING_STOP to hold three
    cycles (the lowest bands at the top of the window) is run again over SLOW_STOP."""
    table = np.zeros((len(BANDS), len(WINDOW)))
    for row, band in enumerate(BANDS):
        for column, vctrl in enumerate(WINDOW):
            name = f"grid_b{band}_v{vctrl:.2f}"
            try:
                value = ring_frequency(bench, name, band, vctrl, vreg, state=state)
            except measure.MeasureError:
                value = ring_frequency(bench, name + "_slow", band, vctrl, vreg, stop=SLOW_STOP,
                                       state=state)
            table[row, column] = value
        log(f"grid: band {band} " + " ".join(f"{value / 1e6:.1f}" for value in table[row]) + " MHz")
    return table


def band_rows(table):
    """Every band code's row, interpolated linearly in the code between the grid's bands."""
    codes = np.arange(32)
    return np.column_stack([np.interp(codes, BANDS, table[:, column]) for column in range(len(WINDOW))])


def tuning_point(table, target, end):
    """(band, vctrl) where the target is reached nearest the end of the window, read on the grid."""
    best = None
    for band, row in enumerate(band_rows(table)):
        if not row[-1] <= target <= row[0]:
            continue
        vctrl = float(np.interp(-target, -row, WINDOW))
        if best is None or abs(vctrl - end) < abs(best[1] - end):
            best = (band, vctrl)
    if best is None:
        raise BlockError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return best


def kvco_at(bench, table, vreg, target, end, state=None, log=print):
    """Kvco at the target near one end of the window, from a chord of KVCO_STEP inward, scaled to
    the target because Kvco is close to proportional to frequency."""
    band, vctrl = tuning_point(table, target, end)
    inward = KVCO_STEP if end < 0.55 else -KVCO_STEP
    label = f"kvco_{target / 1e6:.0f}_{'low' if end < 0.55 else 'high'}"
    first = ring_frequency(bench, label + "_a", band, vctrl, vreg, state=state)
    second = ring_frequency(bench, label + "_b", band, vctrl + inward, vreg, state=state)
    kvco = (second - first) / inward * target / (0.5 * (first + second))
    log(f"kvco: {target / 1e6:.0f} MHz near {end:.2f} V, band {band} at {vctrl:.3f} V "
        f"({first / 1e6:.1f} MHz), {kvco / 1e6:.1f} MHz/V")
    return dict(band=band, vctrl=vctrl, frequency=first, kvco=kvco)


# SAMPLER ON THE RING

def sampler_top(vpump):
    """The ring, buffers, pulser and sampler on a held vreg, with the transconductor kept as the
    sampler's load and its output on a source, so that the ring runs free."""
    text = (ROOT / "ip/bauquad.spice").read_text()
    pump = re.compile(r"^Xpump (.*) vctrl sscp$", re.MULTILINE)
    if not pump.search(text):
        raise BlockError("the top netlist has no Xpump line to redirect")
    text = pump.sub(r"Xload \1 vpump sscp", text)
    text = text.replace(".ends bauquad", f"Vpump vpump vss DC {vpump:.4f}\n.ends bauquad")
    return text


def sampler_run(bench, name, run, vreg):
    lines = loop.reduce_top(sampler_top(run.vctrl), hold=vreg)
    path = bench.workdir / "top_sampler.spice"
    path.write_text(lines)
    body = loop.deck_body(run, bench) + f"\n.option tmax={loop.STEP:.3e}"
    return bench.tran(name, body, loop.STEP, run.stop, SAMPLER_SIGNALS,
                      includes=[ROOT / "ip/qbuf.spice", path])


def after_edges(waves, vdd, skip):
    """The record from just before reference edge number skip on."""
    if skip == 0:
        return waves
    edges = measure.crossings(waves["time"], waves["v(ref_in)"], vdd / 2)
    if edges.size <= skip:
        raise BlockError(f"{edges.size} reference edges, more than {skip} needed")
    keep = waves["time"] >= 0.5 * (edges[skip - 1] + edges[skip])
    return {name: values[keep] for name, values in waves.items()}


def sweep_points(waves, ring_hz, vdd):
    """Phase error and held difference at every reference edge of a sweep, the held value read
    HELD_READ after its edge."""
    time_axis = waves["time"]
    edges = measure.crossings(time_axis, waves["v(ref_in)"], vdd / 2)
    edges = edges[(edges > time_axis[0] + 1 / ring_hz) & (edges < time_axis[-1] - HELD_READ - 1e-9)]
    if edges.size < 2:
        raise BlockError(f"{edges.size} reference edges in the sweep, at least 2 needed")
    error = measure.phase_error_deg(edges, time_axis, loop.ring_difference(waves), 1 / ring_hz)
    held = np.array([loop.held_difference(waves, edge + HELD_READ) for edge in edges])
    return edges, error, held


def rising_zero(error, held):
    """Phase error at the first rising zero of the held difference, interpolated between the two
    edges around it."""
    for index in range(len(held) - 1):
        low, high = held[index], held[index + 1]
        step = (error[index + 1] - error[index] + 180.0) % 360.0 - 180.0
        if low < 0 <= high and 0 < step < 40:
            return float(measure.wrap_deg(error[index] + step * (-low) / (high - low)))
    raise BlockError("the held difference never crosses zero rising in the sweep")


def detector_gain(waves, ring_hz, vdd, span=KPD_SPAN_DEG, skip=0):
    """Kpd (V/rad), lock phase and the common mode of the held samples at the rising zero of the
    held difference, by a straight-line fit over the edges within span degrees of it."""
    waves = after_edges(waves, vdd, skip)
    edges, error, held = sweep_points(waves, ring_hz, vdd)
    lock = rising_zero(error, held)
    offset = (error - lock + 180.0) % 360.0 - 180.0
    near = np.abs(offset) < span
    if np.count_nonzero(near) < 3:
        raise BlockError(f"{np.count_nonzero(near)} sweep edges near the lock point, 3 needed")
    slope = np.polyfit(np.radians(offset[near]), held[near], 1)[0]
    if slope <= 0:
        raise BlockError("the held difference falls through the lock point")
    common = [0.5 * (np.interp(edge + HELD_READ, waves["time"], waves["v(xbq.vs_p)"])
                     + np.interp(edge + HELD_READ, waves["time"], waves["v(xbq.vs_n)"]))
              for edge in edges[near]]
    step = np.median((np.diff(error) + 180.0) % 360.0 - 180.0)
    return dict(kpd=float(slope), lock_deg=lock, common_v=float(np.mean(common)),
                step_deg=float(step), edges=int(np.count_nonzero(near)))


def coarse_lock(waves, ring_hz, vdd, skip=0):
    """Lock phase and the drift per edge of a coarse sweep, whose steps are too wide for a slope."""
    waves = after_edges(waves, vdd, skip)
    _, error, held = sweep_points(waves, ring_hz, vdd)
    step = np.median((np.diff(error) + 180.0) % 360.0 - 180.0)
    return dict(lock_deg=rising_zero(error, held), step_deg=float(step), first_deg=float(error[0]))


def sweep_run(bench, name, band, vctrl, vreg, ratio, ring_hz, crossing, start_deg, step_deg, edges):
    """Reference edges that move step_deg of ring phase each, the first start_deg from the ring's
    rising crossing at crossing."""
    period = (ratio + step_deg / 360.0) / ring_hz
    first = crossing + start_deg / 360.0 / ring_hz - loop.REF_EDGE / 2
    run = loop.Run(band=band, vctrl=vctrl, ratio=ratio, first_edge=first,
                   stop=first + (edges + 0.5) * period, sweep=period - 1 / REF_HZ, ss_on=1e-9)
    return sampler_run(bench, name, run, vreg)


def sampler_sweep(bench, band, vctrl, vreg, ratio=8, log=print):
    """A coarse sweep of the sampling phase across one ring period finds the rising zero of the
    held difference, and a fine sweep around it gives Kpd. The equalizer clears vs while ref is
    low, so no held value carries into the next and the sweeps do not lag."""
    pilot = loop.Run(band=band, vctrl=vctrl, ratio=ratio, first_edge=1.0, stop=40e-9, ss_on=1e-9)
    waves = sampler_run(bench, "sampler_pilot", pilot, vreg)
    ring_hz = loop.free_frequency(waves, 10e-9, 39e-9)
    rising = measure.crossings(waves["time"], loop.ring_difference(waves), 0.0)
    crossing = rising[np.argmin(np.abs(rising - 30e-9))]

    # COARSE
    waves = sweep_run(bench, "sampler_sweep", band, vctrl, vreg, ratio, ring_hz, crossing,
                      SWEEP_START_DEG, SWEEP_DEG, SWEEP_EDGES)
    coarse = coarse_lock(waves, ring_hz, bench.vdd, skip=LEAD_EDGES)

    # FINE
    # The sampler's switching moves the ring a little, so the coarse sweep's own drift per edge
    # is taken off the fine sweep's. The edges also land about 20 degrees later than asked (105 ps
    # at tt, ref_in's load and the kicks before the first kept edge), so that offset, read on the
    # coarse sweep's first kept edge, is taken off the fine sweep's start.
    drift = coarse["step_deg"] - SWEEP_DEG
    asked = SWEEP_START_DEG + LEAD_EDGES * SWEEP_DEG
    late = float(measure.wrap_deg(coarse["first_deg"] - asked)) - LEAD_EDGES * drift
    waves = sweep_run(bench, "sampler_fine", band, vctrl, vreg, ratio, ring_hz, crossing,
                      coarse["lock_deg"] + FINE_START_DEG - LEAD_EDGES * FINE_DEG - late,
                      FINE_DEG - drift, FINE_EDGES)
    result = detector_gain(waves, ring_hz, bench.vdd, skip=LEAD_EDGES)
    result["ring_hz"] = ring_hz
    log(f"sampler: ring {ring_hz / 1e6:.2f} MHz, edges {late:.1f} deg late and "
        f"{drift:.1f} deg an edge of drift, coarse lock {coarse['lock_deg']:.1f} deg, fine lock "
        f"{result['lock_deg']:.1f} deg at {result['step_deg']:.1f} deg an edge, Kpd "
        f"{result['kpd']:.3f} V/rad over {result['edges']} edges, held common mode "
        f"{result['common_v']:.3f} V")
    return result


# TRANSCONDUCTOR, FILTER, HELPER

# The model needs the 600 MHz case alone. The bench's own deck runs at reltol=1e-3, under which its
# gm rows move by at most 0.003 uS, but the model's gm_s moved by 2.1% and a bandwidth by 0.029 MHz
# against 1e-4, so the model's copy goes back to 1e-4.
SSCP_CHANGES = {
    "foreach target 600e6 450e6": "foreach target 600e6",
    ".option reltol=1e-3": ".option reltol=1e-4",
}


def transconductor(bench):
    """gm of the transconductor on the ring at 600 MHz, from the sscp bench's own deck.

    The equalizer clears vs while ref is low, so every cycle steps the pair's input from zero to the
    held value just before pul opens. The degeneration resistor's own capacitance and the sources'
    capacitance bypass it during that step, so the charge per pul is about twice the DC gm's. The
    loop sees that charge, and the model's gm is the charge per volt held over one ring period, the
    pulse that the model assumes."""
    names = ["gm_us", "linear_v", "cm_v", "gm_pulse_us", "pul_ratio"]
    figures = run_deck(bench, "sscp", ROOT / "benches/sscp.sp", names, replace=SSCP_CHANGES)
    if not figures["gm_pulse_us"] > 0 or not 0.5 < figures["pul_ratio"] < 2.0:
        raise BlockError(f"the transconductor's pulse figures make no sense: {figures}")
    return dict(gm_s=figures["gm_pulse_us"] * figures["pul_ratio"] * 1e-6,
                gm_dc_s=figures["gm_us"] * 1e-6, gm_pulse_s=figures["gm_pulse_us"] * 1e-6,
                pul_ratio=figures["pul_ratio"], common_v=figures["cm_v"],
                linear_v=figures["linear_v"])


def loop_filter(bench):
    figures = run_deck(bench, "lpf", ROOT / "benches/lpf.sp",
                       ["preset_ratio", "c_total_pf", "c2_pf", "r_kohm"])
    c2 = figures["c2_pf"] * 1e-12
    c1 = figures["c_total_pf"] * 1e-12 - c2
    if not c1 > 0 or not c2 > 0 or not figures["r_kohm"] > 0:
        raise BlockError(f"the filter figures make no sense: {figures}")
    return dict(r_ohm=figures["r_kohm"] * 1e3, c1_f=c1, c2_f=c2), figures["preset_ratio"]


HELPER_DECK = """* BIAS THROUGH A PMOS MIRROR, AS IN THE PFD_DZ BENCH
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref pref 0 10u
XMBREF pref pref vdd vdd sg13_lv_pmos w=4u l=1u
XMBOUT ib pref vdd vdd sg13_lv_pmos w=4u l=1u
Ven en 0 {vdd}
Vdz dz 0 0
Vup up 0 {up}
Vdn dn 0 {dn}
XDZ vdd vss up dn en dz ib vpump fire dzpump
XFIRELOAD firen fire vdd vss sg13g2_inv_1
Vsense vpump vhold 0
Vhold vhold 0 0.55"""


def helper_current(bench):
    """Mean of the helper's sink (up) and source (dn) at vctrl 0.55 V with the dead zone off."""
    currents = []
    for name, up, dn in (("helper_up", "{vdd}", "0"), ("helper_dn", "0", "{vdd}")):
        rundir = bench.run(name, HELPER_DECK.format(vdd="{vdd}", up=up, dn=dn),
                           ["op", "print i(vsense)"], (), 300)
        text = (rundir / "ngspice.log").read_text()
        match = re.search(r"i\(vsense\)\s*=\s*(\S+)", text)
        if not match:
            raise BlockError(f"{name}: no current printed")
        currents.append(float(match.group(1)))
    sink, source = currents
    if not sink < 0 < source:
        raise BlockError(f"the helper's currents have the wrong sign: up {sink:.3e}, dn {source:.3e} A")
    return 0.5 * (source - sink)


# REGULATOR

def regulator_state(bench, current, temp=None, vdda=None):
    """vreg at the operating point of bias, regulator and filter with the ring's current as load."""
    probe = loop.Run(band=16, vctrl=0.55, first_edge=1.0, stop=60e-9)
    includes = loop.top_netlist(bench.workdir, ring_current=current)
    # At ff the regulator's operating point converges only with a shunt on every node, as in loop.settle.
    body = loop.deck_body(probe, bench) + "\n.option rshunt=1e10"
    runner = bench
    if vdda is not None:
        body = body.replace("Vsupplya vdda 0 {vdda}", f"Vsupplya vdda 0 {vdda:.6f}")
    if temp is not None:
        runner = at_temperature(bench)
        body += f"\n.options temp={temp:g}"
    name = f"regulator_{'t' if temp is None else f't{temp:g}'}_{'v' if vdda is None else f'v{vdda:.3f}'}"
    state = runner.operating_point(name, body, includes)
    return state["vreg"]


def regulator_drift(bench, current):
    cold, hot = (regulator_state(bench, current, temp=temp) for temp in TEMPERATURES)
    low, high = (regulator_state(bench, current, vdda=bench.vdda * scale) for scale in (0.95, 1.05))
    return dict(vreg_temp_v_per_c=(hot - cold) / (TEMPERATURES[1] - TEMPERATURES[0]),
                vreg_vdda_v_per_v=(high - low) / (0.1 * bench.vdda))


# SUPPLY RIPPLE

def ripple_deviation(bench, band, vctrl, state, log=print, ripple_hz=RIPPLE_HZ,
                     periods=RIPPLE_PERIODS, step=None, settle=RIPPLE_SETTLE):
    """Peak frequency deviation of the ring on its regulator with a sine on vdda, from the
    regulator's settled state. vctrl sits on the filter, whose capacitors return to vreg."""
    step = loop.STEP if step is None else step
    fit_from = settle
    # Rounded as the tran line prints it, or the fit window can end past the record's last point.
    stop = float(f"{fit_from + periods / ripple_hz:.12g}")
    run = loop.Run(band=band, vctrl=vctrl, first_edge=1.0, stop=stop, state=state)
    body = loop.deck_body(run, bench)
    steady = "Vsupplya vdda 0 {vdda}"
    if steady not in body:
        raise BlockError("the deck has no vdda source to put the ripple on")
    body = body.replace(steady, f"Vsupplya vdda 0 SIN({{vdda}} {RIPPLE_PP / 2:g} {ripple_hz:g} 0)")
    body += f"\n.option tmax={step:.3e}"
    includes = loop.top_netlist(bench.workdir, reduced=True)
    waves = bench.tran("ripple", body, step, stop, RING_SIGNALS + ["v(vreg)", "v(vctrl)"],
                       includes=includes)
    deviation, mean = measure.frequency_deviation_hz(waves["time"], loop.ring_difference(waves), 0.0,
                                                     ripple_hz, fit_from, stop)
    vreg = waves["v(vreg)"][waves["time"] >= fit_from]
    log(f"ripple: ring {mean / 1e6:.2f} MHz, deviation {deviation / 1e3:.1f} kHz peak, "
        f"vreg {1e3 * (vreg.max() - vreg.min()):.2f} mV peak-to-peak")
    return deviation, mean
