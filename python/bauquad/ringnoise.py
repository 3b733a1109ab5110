"""Noise sources of the jitter budget: the ring's from its impulse sensitivity and its devices' noise over the cycle, the loop blocks' from their own .noise runs."""

import math
import re
from pathlib import Path

import numpy as np

from . import blocks, jitter, loop, measure
from .loopmodel import REF_HZ
from .spice import SimulationError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FREQ_START = 1e3
FREQ_STOP = 100e6
PER_DECADE = 10
STAGES = 4
KICK_NODE = "xbq.ck0"
CHECK_NODE = "xbq.ck90"        # a quarter cycle later, the same ISF if the stages match
CHECK_TOLERANCE = 0.2
KICK_COUNT = 16
KICK_SPACING = 3               # ring cycles from one kick to the next
KICK_START = 6                 # cycles before the first kick, after the start from the settled state
KICK_CHARGE = 1e-15            # about 1% of the node's charge swing
KICK_WIDTH = 0.03              # of a ring period, triangle
LINEAR_SCALE = 2.0
LINEAR_TOLERANCE = 0.10
READ_CYCLES = 2                # cycles before the next kick that give the settled phase
STEPS_PER_CYCLE = 200
PROBE_CYCLES = 12
BIAS_POINTS = 32
FOM_LIMIT_300K = 165.2
RING_HZ = 600e6
OFFSET_HZ = 1e6
RING_RELTOL = 1e-4
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BAND_NODES = ("band4", "band3", "band2", "band1", "band0")
REFERENCE_OHM = 50.0
VECTOR = re.compile(r"^\s*frequency\s+(\S+)\s*$", re.IGNORECASE)


class NoiseError(SimulationError):
    """A noise figure that cannot be made from what the runs gave."""


# FREQUENCY GRID AND UNITS

def frequency_grid():
    decades = int(round(math.log10(FREQ_STOP / FREQ_START)))
    return np.logspace(math.log10(FREQ_START), math.log10(FREQ_STOP), decades * PER_DECADE + 1)


def kelvin(temp_c):
    return float(temp_c) + KELVIN


def resistor_psd(ohm, temp_k):
    return 4 * BOLTZMANN * temp_k * ohm


def sampled_white(variance, rate_hz):
    """Single-sided density of a sampled sequence of that variance, held at rate_hz."""
    return 2 * variance / rate_hz


# NGSPICE NOISE OUTPUT

def read_spectrum(path, freq=None):
    """Frequencies and the squared density of one wrdata file of onoise or inoise."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not VECTOR.match(lines[0]):
        raise NoiseError(f"{path}: no frequency and noise vector in its first line")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{path}: not two columns of a noise spectrum")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: the spectrum is not finite, positive and increasing in frequency")
    if freq is not None and (data.shape[0] != len(freq)
                             or not np.allclose(data[:, 0], freq, rtol=1e-6)):
        raise NoiseError(f"{path}: frequencies do not match the grid")
    return data[:, 0], data[:, 1] ** 2


def split_flicker(freq, psd):
    """White level and the flicker remainder of one spectrum, from a fit of W + K/f."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0):
        raise NoiseError("a device spectrum holds a zero, so it cannot be split")
    rows = np.column_stack([1 / psd, 1 / (freq * psd)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    white = max(float(white), 0.0)
    return white, np.clip(psd - white, 0.0, None)


# IMPULSE SENSITIVITY FROM CROSSINGS

def kick_schedule(first_rise, period, count=KICK_COUNT, spacing=KICK_SPACING, start=KICK_START,
                  charge=KICK_CHARGE, scale=LINEAR_SCALE):
    """Kick centres and charges: count phases over one cycle, then a pair at the rising crossing
    of ck0 - ck180 with the two charges of the linearity check. The pair starts a whole spacing
    after the last phase's kick, whose shift is read just before it."""
    kicks = [(first_rise + (start + index * spacing + index / count) * period, charge)
             for index in range(count)]
    base = first_rise + (start + count * spacing + 1) * period
    kicks += [(base, charge), (base + spacing * period, charge * scale)]
    return kicks


def paired_shift(reference, kicked, start, stop, period, least):
    """Mean delay of the kicked run's crossings against the reference's inside [start, stop)."""
    chosen = kicked[(kicked >= start) & (kicked < stop)]
    if chosen.size < least:
        raise NoiseError(f"{chosen.size} crossings between {start:.4e} and {stop:.4e} s, "
                         f"not the {least} needed")
    index = np.clip(np.searchsorted(reference, chosen), 1, reference.size - 1)
    nearest = np.where(np.abs(reference[index] - chosen) < np.abs(reference[index - 1] - chosen),
                       reference[index], reference[index - 1])
    delay = chosen - nearest
    if np.any(np.abs(delay) > period / 8):
        raise NoiseError("a crossing moved by more than an eighth of a period, so the kick is too large")
    return float(delay.mean())


def isf_from_crossings(reference, kicked, kick_rises, kicks, period, width=KICK_WIDTH,
                       read=READ_CYCLES):
    """Phase (0 to 1 from the rising crossing of ck0 - ck180) and h in rad/C of every kick.
    reference and kicked hold both runs' crossings of ck0 - ck180, kick_rises the kicked run's
    rising ones. A crossing that comes earlier is a phase advance, and h > 0 means that charge into
    the node advances the phase."""
    reference = np.sort(np.asarray(reference, dtype=float))
    kicked = np.sort(np.asarray(kicked, dtype=float))
    kick_rises = np.sort(np.asarray(kick_rises, dtype=float))
    if reference.size < 4 or kicked.size < 4:
        raise NoiseError("too few crossings to find the kicks' phase shifts")
    least = 2 * read - 1
    half = width * period / 2
    starts = [at - half for at, _ in kicks]
    previous = -2 * math.pi * paired_shift(reference, kicked, starts[0] - read * period, starts[0],
                                           period, least) / period
    phases, isf = [], []
    for index, (at, charge) in enumerate(kicks):
        # A run that ends earlier in phase has one crossing more than the other at its end.
        last = min(kicked[-1], reference[-1]) + period / 4
        stop = starts[index + 1] if index + 1 < len(kicks) else last
        shift = -2 * math.pi * paired_shift(reference, kicked, stop - read * period, stop, period,
                                            least) / period
        before = kick_rises[kick_rises < at - half]
        if before.size == 0:
            raise NoiseError(f"no rising crossing before the kick at {at:.4e} s")
        phases.append(((at - before[-1]) / period) % 1.0)
        isf.append((shift - previous) / charge)
        previous = shift
    return np.array(phases), np.array(isf)


def periodic_resample(phases, values, count):
    """values at phases (0 to 1) on count equal steps of the cycle, linear and wrapped."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    grid = np.arange(count) / count
    return grid, np.interp(grid, phases, values, period=1.0)


# CYCLOSTATIONARY SUMS

def ring_phase_psd(freq, isf, white, flicker, stages=STAGES):
    """Thermal and flicker phase spectra (rad^2/Hz) of the ring. isf holds h (rad/C) at P equal
    steps of the cycle, white the devices' white drain noise (devices x P, A^2/Hz) and flicker
    their flicker remainder (devices x P x frequencies, A^2/Hz). Every stage's devices see the
    same cycle a quarter period apart, so one stage counts stages times."""
    freq = np.asarray(freq, dtype=float)
    isf = np.asarray(isf, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim == 2:
        flicker = flicker[np.newaxis]
    if white.shape[1] != isf.size or flicker.shape[1:] != (isf.size, freq.size) \
            or flicker.shape[0] != white.shape[0]:
        raise NoiseError("the ISF, white and flicker arrays do not share their points")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    omega = (2 * math.pi * freq) ** 2
    thermal = stages * np.sum(np.mean(isf ** 2 * white, axis=1)) / omega
    flicker_mean = np.mean(isf[np.newaxis, :, np.newaxis] * np.sqrt(flicker), axis=1)
    return thermal, stages * np.sum(flicker_mean ** 2, axis=0) / omega


# RING DEVICES ON THE KICKED NODE

def subcircuits(text):
    """Subcircuit name -> (ports, element lines), continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        fields = line.split(";")[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = found.setdefault(fields[1], (ports, []))
        elif head == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("*"):
            current[1].append(fields)
    return found


def flat_devices(cells, top, mapping, prefix, depth=0):
    """Kit MOSFETs of a subcircuit with their nodes named as the deck sees them."""
    if top not in cells or depth > 4:
        raise NoiseError(f"no subcircuit {top} in the cells")
    ports, lines = cells[top]
    devices = []
    for fields in lines:
        if not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1], nodes[:-1]
        params = [field for field in fields[1:] if "=" in field]
        named = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        if model in DEVICE_MODELS:
            devices.append(dict(name=f"{prefix}{fields[0]}".lower(), model=model, nodes=named,
                                params=" ".join(params)))
        elif model in cells:
            inner = dict(zip(cells[model][0], named))
            devices += flat_devices(cells, model, inner, f"{prefix}{fields[0].lower()}.", depth + 1)
    return devices


def ring_mapping():
    """The ring's ports as the reduced top names them."""
    mapping = {"vreg": "xbq.vreg_ring", "vss": "0", "vctrl": "vctrl"}
    mapping.update({band: band for band in BAND_NODES})
    mapping.update({f"ck{phase}": f"xbq.ck{phase}" for phase in (0, 90, 180, 270)})
    return mapping


def kicked_devices(netlist_text, node=KICK_NODE):
    """MOSFETs of the ring whose channel ends on node, the other end on a rail."""
    cells = subcircuits(netlist_text)
    rails = {"0", "xbq.vreg_ring"}
    chosen = []
    for device in flat_devices(cells, "vco_ring", ring_mapping(), "xbq.xring."):
        drain, _, source, _ = device["nodes"]
        if node in (drain, source) and ({drain, source} - {node}) <= rails:
            chosen.append(dict(device, probe="d" if drain == node else "s"))
    if not chosen:
        raise NoiseError(f"no ring device has its channel on {node}")
    return chosen


# RING TRANSIENTS

def ring_deck(bench, band, vctrl, settled, extra=""):
    start = {node: value for node, value in blocks.without_bias(settled).items()
             if node != "vreg" and not node.startswith("xbq.xldo.")}
    run = loop.Run(band=band, vctrl=vctrl, first_edge=1.0, stop=1e-9, state=start)
    return loop.deck_body(run, bench) + extra


def ring_tran(bench, name, band, vctrl, settled, period, stop, signals, kicks=(), node=KICK_NODE):
    includes = blocks.ring_top(bench.workdir, settled["vreg"])
    step = period / STEPS_PER_CYCLE
    extra = f"\n.option tmax={step:.4e}\n.option reltol={RING_RELTOL:g}"
    if kicks:
        half = KICK_WIDTH * period / 2
        points = ["0 0"]
        for at, charge in kicks:
            points.append(f"{at - half:.6e} 0 {at:.6e} {charge / half:.6e} {at + half:.6e} 0")
        extra += "\n* CHARGE KICKS, A BENCH STIMULUS\nIkick 0 " + node + " PWL(" + points[0]
        extra += "".join(f"\n+ {point}" for point in points[1:]) + ")"
    body = ring_deck(bench, band, vctrl, settled, extra)
    return bench.tran(name, body, step, stop, signals, includes=includes)


def difference_crossings(waves):
    difference = waves["v(xbq.ck0)"] - waves["v(xbq.ck180)"]
    rising = measure.crossings(waves["time"], difference, 0.0, +1)
    falling = measure.crossings(waves["time"], difference, 0.0, -1)
    return rising, np.sort(np.concatenate([rising, falling]))


def quadrature_phase(state):
    """Phase of the start state from the rising crossing of ck0 - ck180, as a share of the cycle.
    ck90 lags ck0, so ck90 - ck270 is low when ck0 - ck180 rises."""
    d0 = state["xbq.ck0"] - state["xbq.ck180"]
    d90 = state["xbq.ck90"] - state["xbq.ck270"]
    return (math.atan2(d0, -d90) / (2 * math.pi)) % 1.0


# DEVICE NOISE AT THE BIAS POINTS

def device_deck(devices, points):
    """One deck of every device on its own terminal sources, altered to each bias point. The
    source on the kicked terminal carries the drain current, which a unit CCVS brings out as a
    voltage, a bench probe."""
    lines, control, count = [], [], 0
    for index, device in enumerate(devices):
        terminals = ("d", "g", "s", "b")
        for terminal, value in zip(terminals, points[0][index]):
            ac = " ac 1" if terminal == "g" else ""
            lines.append(f"V{terminal}{index} {terminal}{index} 0 dc {value:.6f}{ac}")
        nodes = " ".join(f"{terminal}{index}" for terminal in terminals)
        lines.append(f"XM{index} {nodes} {device['model']} {device['params']}")
        lines.append(f"H{index} o{index} 0 V{device['probe']}{index} 1")
    files = {}
    for point, values in enumerate(points):
        for index, terminal_values in enumerate(values):
            for terminal, value in zip(("d", "g", "s", "b"), terminal_values):
                control.append(f"alter V{terminal}{index} dc = {value:.6f}")
        for index in range(len(devices)):
            count += 1
            control.append(f"noise v(o{index}) Vg{index} dec {PER_DECADE} {FREQ_START:g} {FREQ_STOP:g}")
            name = f"n{point}_{index}.txt"
            control.append(f"wrdata {name} noise{2 * count - 1}.onoise_spectrum")
            files[point, index] = name
    return "\n".join(lines), control, files


def device_noise(bench, devices, points, name="ring_devices"):
    """Drain noise (A^2/Hz) of every device at every point: white (devices x points) and the
    flicker remainder (devices x points x frequencies)."""
    body, control, files = device_deck(devices, points)
    rundir = bench.run(name, body, ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                                    *control], (), 1200)
    freq = frequency_grid()
    white = np.zeros((len(devices), len(points)))
    flicker = np.zeros((len(devices), len(points), freq.size))
    for (point, index), file in files.items():
        _, psd = read_spectrum(rundir / file, freq)
        white[index, point], flicker[index, point] = split_flicker(freq, psd)
    return freq, white, flicker


def bias_points(waves, devices, count=BIAS_POINTS):
    """Terminal voltages at count equal steps of the last whole cycle, from its rising crossing."""
    rising, _ = difference_crossings(waves)
    if rising.size < 2:
        raise NoiseError("the reference run has no whole cycle")
    start, stop = rising[-2], rising[-1]
    times = start + (stop - start) * np.arange(count) / count
    points = []
    for at in times:
        row = []
        for device in devices:
            row.append(tuple(0.0 if node == "0" else float(np.interp(at, waves["time"],
                                                                     waves[f"v({node})"]))
                             for node in device["nodes"]))
        points.append(row)
    return points


# OTHER BLOCKS, EACH ON ITS OWN .NOISE

def noise_control(output, source, file):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"noise {output} {source} dec {PER_DECADE} {FREQ_START:g} {FREQ_STOP:g}",
            f"wrdata {file} noise1.onoise_spectrum", f"wrdata in_{file} noise1.inoise_spectrum"]


def tuning_noise(bench, band, vctrl, vreg):
    """Input-referred noise at vctrl of the tuning converter and the band switches, read on the
    tuned fingers' gate that carries the most units in the band, with the ring nodes held."""
    bits = [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    gate = tuning_gate(band)
    lines = [f"Vreg vreg 0 {vreg:.6f}", f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += [f"V{name} {name} 0 {bench.vdd if bit else 0}" for name, bit in zip(BAND_NODES, bits)]
    # Ring nodes held at mid-swing, so only the fingers' gates load the tuning node
    lines += [f"Vck{phase} ck{phase} 0 {vreg / 2:.6f}" for phase in (0, 90, 180, 270)]
    lines.append("Xring vreg 0 vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 vco_ring")
    rundir = bench.run("tuning_noise", "\n".join(lines),
                       noise_control(f"v(xring.{gate})", "Vctrl", "tuning.txt"), (), 300)
    freq, psd = read_spectrum(rundir / "in_tuning.txt", frequency_grid())
    return freq, psd, gate


def regulator_noise(bench, current):
    """vreg of the regulator and bias with the ring's mean current as its load."""
    probe = loop.Run(band=16, vctrl=0.55, first_edge=1.0, stop=60e-9)
    includes = loop.top_netlist(bench.workdir, ring_current=current)
    body = loop.deck_body(probe, bench)
    steady = "Vsupplya vdda 0 {vdda}"
    if steady not in body:
        raise NoiseError("the deck has no vdda source to refer the noise to")
    body = body.replace(steady, "Vsupplya vdda 0 dc {vdda} ac 1") + "\n.option rshunt=1e10"
    rundir = bench.run("regulator_noise", body, noise_control("v(vreg)", "Vsupplya", "vreg.txt"),
                       includes, 600)
    return read_spectrum(rundir / "vreg.txt", frequency_grid())


PUMP_DECK = """Vdd vdd 0 {{vdd}}
Vss vss 0 0
* BIAS, A BENCH STIMULUS AS IN THE SSCP BENCH
Iib vdd ib 10u
Ven en 0 {{vdd}}
Vpul pul 0 {{vdd}}
Vp vs_p 0 dc {common:.6f} ac 1
Vn vs_n 0 {common:.6f}
Vout vctrl 0 {vctrl:.6f}
Hout out 0 Vout 1
Xpump vdd vss vs_p vs_n pul ib en vctrl sscp"""


def transconductor_noise(bench, common, vctrl):
    """Output current noise (A^2/Hz) of the transconductor into vctrl while pul is high."""
    rundir = bench.run("pump_noise", PUMP_DECK.format(common=common, vctrl=vctrl),
                       noise_control("v(out)", "Vp", "pump.txt"), (), 300)
    return read_spectrum(rundir / "pump.txt", frequency_grid())


SAMPLER_DECK = """Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref ref 0 {{vdd}}
Vrefb refb 0 0
Vck0 ck0 0 {common:.6f}
Vck90 ck90 0 {common:.6f}
Vck180 ck180 0 {common:.6f}
Vck270 ck270 0 {common:.6f}
Xsampler vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n sspd
Cwvsp vs_p vss 5f
Cwvsn vs_n vss 5f
Iib vdd ib 10u
Ven en 0 {{vdd}}
Vpul pul 0 0
Vout vctrl 0 {vctrl:.6f}
Xpump vdd vss vs_p vs_n pul ib en vctrl sscp
* The held nodes float, so 1 Tohm to the common mode sets their level, a bench stimulus.
Vcommon cm 0 {common:.6f}
Rcmp vs_p cm 1e12
Rcmn vs_n cm 1e12
Iprobe 0 vs_p dc 0 ac 1
.option rshunt=1e12"""


def sampler_capacitance(bench, common, vctrl, probe_hz=1e6):
    """Hold and vs capacitance of one sampler (F), from the admittance at vs_p with the transfer
    switch closed (hold and vs) and with the equalizer closed (both vs nodes)."""
    control = [f"ac lin 1 {probe_hz:g} {probe_hz:g}", "print mag(v(vs_p))",
               "alter Vref dc = 0", f"alter Vrefb dc = {bench.vdd:g}",
               f"ac lin 1 {probe_hz:g} {probe_hz:g}", "print mag(v(vs_p))"]
    rundir = bench.run("sampler_caps", SAMPLER_DECK.format(common=common, vctrl=vctrl), control,
                       (), 300)
    values = re.findall(r"mag\(v\(vs_p\)\)\s*=\s*(\S+)", (rundir / "ngspice.log").read_text())
    if len(values) != 2:
        raise NoiseError(f"the sampler's capacitance run printed {len(values)} values, not 2")
    transfer, equalized = (1 / (2 * math.pi * probe_hz * float(value)) for value in values)
    vs = equalized / 2
    hold = transfer - vs
    if not hold > 0 or not vs > 0:
        raise NoiseError(f"the sampler's capacitances make no sense: {transfer:.3e}, {equalized:.3e} F")
    return hold, vs


def held_variance(hold, vs, temp_k):
    """Differential variance (V^2) of the held pair: each side's track sample on its hold
    capacitor, the transfer switch's share between hold and vs, and the equalizer's sample."""
    kt = BOLTZMANN * temp_k
    total = hold + vs
    share = hold / total
    side = share ** 2 * kt / hold + kt * hold / (total * vs)
    return 2 * side + (vs / total) ** 2 * 2 * kt / vs


def reference_timing(temp_k, vdd, edge=loop.REF_EDGE, ohm=REFERENCE_OHM, rate=REF_HZ):
    """Timing density (s^2/Hz) of the reference edges from the source's 50 ohm, whose noise a
    threshold sees over about the edge's own bandwidth, 1/(2 edge)."""
    variance = resistor_psd(ohm, temp_k) / (2 * edge) / (vdd / edge) ** 2
    return sampled_white(variance, rate)


def held_common(waves):
    """Common mode of ck0 and ck180 at their crossings, where the samplers hold."""
    _, both = difference_crossings(waves)
    total = waves["v(xbq.ck0)"] + waves["v(xbq.ck180)"]
    return float(np.mean(np.interp(both, waves["time"], total)) / 2)


# ALL SOURCES

def source(name, path, freq, psd, note, **extra):
    freq = np.asarray(freq, dtype=float)
    psd = np.broadcast_to(np.asarray(psd, dtype=float), freq.shape)
    if freq[0] > FREQ_START * (1 + 1e-9) or freq[-1] < FREQ_STOP * (1 - 1e-9):
        raise NoiseError(f"{name}: the spectrum does not span {FREQ_START:g} to {FREQ_STOP:g} Hz")
    # The budget takes logarithms of every density, so a zero fails here.
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError(f"{name}: the spectrum is not finite and positive")
    return dict(name=name, path=path, freq_hz=freq.tolist(), psd=psd.tolist(), note=note, **extra)


def sources(bench, band, vctrl, settled, params, log=print, origin="extracted ring"):
    """The jitter budget's noise sources at the 600 MHz point and what the ring's came from."""
    temp_k = kelvin(bench.temp)
    if not settled or "vreg" not in settled:
        raise NoiseError("the settled state lacks vreg")
    vreg = settled["vreg"]
    text = Path(bench.netlist).read_text()
    devices = kicked_devices(text)
    log(f"noise: {len(devices)} ring devices on {KICK_NODE}: "
        + ", ".join(device["name"] for device in devices))

    # PROBE FOR THE PERIOD AND PHASE
    period = 1 / RING_HZ
    signals = sorted({f"v({node})" for device in devices for node in device["nodes"] if node != "0"}
                     | {"v(xbq.ck0)", "v(xbq.ck90)", "v(xbq.ck180)", "v(xbq.ck270)"})
    signals.append(loop.RING_CURRENT)
    probe = ring_tran(bench, "isf_probe", band, vctrl, settled, period, PROBE_CYCLES * period,
                      signals)
    rising, _ = difference_crossings(probe)
    if rising.size < 6:
        raise NoiseError(f"the probe run has {rising.size} rising crossings, not 6")
    period = float(np.mean(np.diff(rising[-5:])))
    kicks = kick_schedule(rising[-1], period)
    stop = kicks[-1][0] + (KICK_SPACING + 0.5) * period
    log(f"noise: probe period {period * 1e12:.2f} ps, {len(kicks)} kicks, run {stop * 1e9:.0f} ns")

    # REFERENCE RUN AND KICKS INTO CK0 AND CK90
    def reference_run():
        return ring_tran(bench, "isf_reference", band, vctrl, settled, period, stop, signals)

    def kicked_run():
        return ring_tran(bench, "isf_kicked", band, vctrl, settled, period, stop,
                         ["v(xbq.ck0)", "v(xbq.ck180)"], kicks)

    def check_run():
        return ring_tran(bench, "isf_check", band, vctrl, settled, period, stop,
                         ["v(xbq.ck0)", "v(xbq.ck180)"], kicks, CHECK_NODE)

    reference, (kicked, checked) = loop.parallel(reference_run, lambda: (kicked_run(), check_run()))

    ref_rising, ref_all = difference_crossings(reference)
    kick_rising, kick_all = difference_crossings(kicked)
    period = float(np.mean(np.diff(ref_rising[-20:])))
    phases, isf = isf_from_crossings(ref_all, kick_all, kick_rising, kicks, period)
    main_phases, main_isf = phases[:KICK_COUNT], isf[:KICK_COUNT]
    small, large = isf[KICK_COUNT], isf[KICK_COUNT + 1]
    linear_error = abs(large - small) / max(abs(small), abs(large))
    log(f"noise: linearity at phase {phases[KICK_COUNT]:.3f}: h {small:.4e} and {large:.4e} rad/C "
        f"for {KICK_CHARGE * 1e15:g} and {KICK_CHARGE * LINEAR_SCALE * 1e15:g} fC, "
        f"{100 * linear_error:.1f}% apart")
    if linear_error > LINEAR_TOLERANCE:
        raise NoiseError(f"the two kick sizes differ by {100 * linear_error:.1f}% in h")
    if not small > 0:
        raise NoiseError("charge into ck0 at its rising crossing did not advance the phase")
    _, isf_grid = periodic_resample(main_phases, main_isf, BIAS_POINTS)

    # SAME ISF A QUARTER CYCLE LATER ON CK90
    check_rising, check_all = difference_crossings(checked)
    check_phases, check_isf = isf_from_crossings(ref_all, check_all, check_rising, kicks, period)
    _, check_grid = periodic_resample(check_phases[:KICK_COUNT], check_isf[:KICK_COUNT], BIAS_POINTS)
    mismatch = stage_mismatch(isf_grid, check_grid)
    log(f"noise: ISF on {CHECK_NODE} against ck0's a quarter cycle earlier: {100 * mismatch:.1f}% rms")
    if mismatch > CHECK_TOLERANCE:
        raise NoiseError(f"the ISF on {CHECK_NODE} differs from ck0's by {100 * mismatch:.1f}% rms, "
                         "so one stage does not stand for four")

    # RING CURRENT, POWER AND COMMON MODE
    current = measure.mean(reference["time"], reference[loop.RING_CURRENT],
                           ref_rising[-21], ref_rising[-1])
    power = vreg * current
    common = held_common(reference)

    # DEVICE NOISE AND THE RING'S PHASE NOISE
    points = bias_points(reference, devices)

    def ring_devices():
        return device_noise(bench, devices, points)

    def regulator():
        return regulator_noise(bench, current)

    def others():
        pump = transconductor_noise(bench, common, vctrl)
        caps = sampler_capacitance(bench, common, vctrl)
        tuning = tuning_noise(bench, band, vctrl, vreg)
        return pump, caps, tuning

    (freq, white, flicker), ((_, vreg_psd), ((_, pump_psd), (hold, vs), (_, tuning, gate))) = \
        loop.parallel(ring_devices, lambda: (regulator(), others()))
    thermal, flick = ring_phase_psd(freq, isf_grid, white, flicker)
    at = int(np.argmin(np.abs(freq - OFFSET_HZ)))
    shares = {}
    for index, device in enumerate(devices):
        one = ring_phase_psd(freq, isf_grid, white[index:index + 1], flicker[index:index + 1])
        shares[device["name"]] = dict(white_a2_per_hz=float(white[index].mean()),
                                      thermal_share=float(one[0][at] / thermal[at]),
                                      flicker_share=float(one[1][at] / max(flick[at], 1e-300)))
    ring_hz = 1 / period
    l_thermal = float(jitter.phase_noise_dbc(thermal[at]))
    l_total = float(jitter.phase_noise_dbc(thermal[at] + flick[at]))
    fom = jitter.fom_db(thermal[at] + flick[at], freq[at], ring_hz, power)
    fom_thermal = jitter.fom_db(thermal[at], freq[at], ring_hz, power)
    limit = jitter.thermal_limit_fom_db(temp_k - KELVIN)
    log(f"noise: L(1 MHz) {l_total:.2f} dBc/Hz ({l_thermal:.2f} thermal), ring {power * 1e3:.3f} mW "
        f"at {ring_hz / 1e6:.2f} MHz, FoM {fom:.2f} dB ({fom_thermal:.2f} thermal) against the "
        f"limit {limit:.2f} dB at {temp_k:.1f} K")
    if fom_thermal > limit:
        raise NoiseError(f"the ring's thermal FoM {fom_thermal:.2f} dB is above the limit "
                         f"{limit:.2f} dB, so the estimate is wrong")

    # SOURCES
    ratio = REF_HZ / ring_hz
    variance = held_variance(hold, vs, temp_k)
    resistor_ohm = params["filter"]["r_ohm"]
    where = f"{origin}, {bench.corner}"
    ring_note = (f"ISF from {len(main_isf)} kicks into ck0, drain noise of {len(devices)} devices "
                 f"at {BIAS_POINTS} bias points, four stages, {where}")
    found = [
        source("ring thermal", "ring", freq, thermal, ring_note),
        source("ring flicker", "ring", freq, flick, ring_note),
        source("tuning converter", "vctrl", freq, tuning,
               f".noise of vco_ring_tuning and the band switches on {gate}, input-referred, {where}"),
        source("regulator", "vreg", freq, vreg_psd,
               f".noise of vreg, regulator and bias with the ring's {current * 1e3:.3f} mA as load, "
               f"schematic, {bench.corner}",
               gain_hz_per_v=float(params["ring_vreg_hz_per_v"])),
        source("samplers", "detector", freq, sampled_white(variance, REF_HZ),
               f"kT/C of hold {hold * 1e15:.1f} fF and vs {vs * 1e15:.1f} fF from an AC run, "
               f"{math.sqrt(variance) * 1e6:.0f} uV rms held, schematic, {bench.corner}"),
        source("transconductor", "pump", freq, pump_psd * ratio,
               f".noise of sscp's output current with pul high at {common:.3f} V common mode, times "
               f"the duty {ratio:.4f}, schematic, {bench.corner}"),
        source("filter resistor", "resistor", freq, resistor_psd(resistor_ohm, temp_k),
               f"4kTR of {resistor_ohm / 1e3:.2f} kohm at {temp_k:.1f} K"),
        source("reference", "reference", freq, reference_timing(temp_k, bench.vdd),
               f"50 ohm source with {loop.REF_EDGE * 1e12:.0f} ps edges at {temp_k:.1f} K; "
               "the customer's reference noise reaches the output by the same path"),
    ]
    info = dict(isf_phase=main_phases.tolist(), isf_rad_per_c=main_isf.tolist(),
                isf_grid=isf_grid.tolist(), bias_points=BIAS_POINTS, kicks=len(kicks),
                kick_charge_c=KICK_CHARGE, linearity_error=linear_error,
                l_1mhz_dbc=l_total, l_1mhz_thermal_dbc=l_thermal, ring_power_w=power,
                ring_current_a=current, vreg_v=vreg, temp_k=temp_k, carrier_hz=ring_hz,
                fom_db=fom, fom_thermal_db=fom_thermal, fom_limit_db=limit,
                devices=[device["name"] for device in devices], common_v=common,
                hold_f=hold, vs_f=vs, held_variance_v2=variance, stage_mismatch=mismatch,
                isf_check_grid=check_grid.tolist(), device_shares=shares)
    return found, info


def stage_mismatch(isf, later):
    """rms difference of an ISF taken a quarter cycle later from the first one moved by a quarter,
    over the first's rms. Both hold equal steps of the cycle, a multiple of four."""
    isf = np.asarray(isf, dtype=float)
    later = np.asarray(later, dtype=float)
    if isf.size != later.size or isf.size % 4:
        raise NoiseError("the two ISFs need the same number of points, a multiple of four")
    moved = np.roll(isf, isf.size // 4)
    return float(np.sqrt(np.mean((later - moved) ** 2)) / np.sqrt(np.mean(isf ** 2)))


def tuning_gate(band):
    bits = [(band >> index) & 1 for index in (4, 3, 2, 1, 0)]
    on = [name for name, bit in zip(("tune4", "tune3", "tune2", "tune1", "tune0"), bits) if bit]
    return on[0] if on else "vtune"
