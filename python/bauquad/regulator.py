"""The regulator and bias around a bench's ring, and vreg at their operating point."""

from . import spice


class RegulatorError(Exception):
    pass


def supply():
    """Regulator and bias from vdda, as in the top netlist, enabled and past the fast start."""
    return "\n".join([
        "Vsupplya vdda 0 {vdda}",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        "Xbias vdd vss en ib_ss ib_fll ib_ldo vref bias",
        "Xldo vdda vss ib_ldo vref en fast vreg ldo",
        "XDss ib_ss ib_ss vss vss sg13_lv_nmos w=2u l=1u",
        "XDfll ib_fll ib_fll vss vss sg13_lv_nmos w=2u l=1u",
    ])


def operating_level(bench, name, current):
    """vreg at the operating point of bias and ldo with the ring's mean current as load."""
    # At ff the regulator's operating point converges only with a 10 Gohm shunt on every node, as in
    # the regulator's own operating-point benches.
    body = "\n".join(["Vsupply vdd 0 {vdd}", "Vground vss 0 0", supply(),
                      f"Iring vreg vss DC {current:.6e}", ".option rshunt=1e10"])
    try:
        state = bench.operating_point(name, body)
    except spice.SimulationError as error:
        raise RegulatorError(f"{name}: {error}") from None
    if "vreg" not in state:
        raise RegulatorError(f"{name}: no vreg in the operating point")
    if state["vreg"] < 1.0:
        raise RegulatorError(f"{name}: the regulator is off, vreg {state['vreg']:.3f} V")
    return state["vreg"]


# RING START ON THE REGULATOR

import numpy as np  # noqa: E402

LOAD_STEP = 0.05e-3
LOAD_TOP = 5e-3
FIXED = {"vdd", "vdda", "vss", "en", "fast"}  # driven by the bench


class LoadLine:
    """Operating points of bias and ldo against their load current, for starting a ring's
    transient on the regulator where it would sit with that ring as load."""

    def __init__(self, currents, states):
        self.currents = currents
        self.states = states

    def state(self, current):
        """Node voltages at current, linear between the swept points."""
        if not self.currents[0] <= current <= self.currents[-1]:
            raise RegulatorError(f"a load of {current * 1e3:.3f} mA is outside the swept "
                                 f"{self.currents[0] * 1e3:.2f} to {self.currents[-1] * 1e3:.2f} mA")
        return {node: float(np.interp(current, self.currents, values))
                for node, values in self.states.items()}

    def level(self, current):
        return self.state(current)["vreg"]

    def start(self, current):
        """.ic lines that hold vreg and every net of bias and ldo at their operating point for
        current while the transient's own operating point is found."""
        state = self.state(current)
        return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(state.items()))


def load_line(bench, name, top=LOAD_TOP, step=LOAD_STEP):
    """One DC sweep of bias and ldo with a current load on vreg from zero to top."""
    body = "\n".join(["Vsupply vdd 0 {vdd}", "Vground vss 0 0", supply(),
                      "Iring vreg vss DC 0", ".option rshunt=1e10"])
    control = [f"dc Iring 0 {top:.6g} {step:.6g}", "set filetype=ascii", "write sweep.raw"]
    try:
        rundir = bench.run(name, body, control, (), 600)
        currents, states = _read_sweep(rundir / "sweep.raw")
    except spice.SimulationError as error:
        raise RegulatorError(f"{name}: {error}") from None
    if currents.size < 2 or currents[0] != 0.0 or abs(currents[-1] - top) > 1e-3 * top:
        raise RegulatorError(f"{name}: the sweep stopped short of {top * 1e3:.2f} mA")
    if "vreg" not in states:
        raise RegulatorError(f"{name}: no vreg in the sweep")
    if np.any(states["vreg"] < 1.0):
        raise RegulatorError(f"{name}: the regulator is off, vreg down to {states['vreg'].min():.3f} V")
    return LoadLine(currents, states)


def _read_sweep(path):
    """Load current and the nets of the top and of bias and ldo at every point of an ASCII raw
    file of the sweep. Nets inside devices are left out."""
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from None
    names = []
    for index, line in enumerate(lines[start:start + count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise spice.SimulationError(f"{path}: variable line '{line.strip()}' is garbled")
        names.append((fields[1], fields[2]))
    numbers = [line.split()[-1] for line in lines[values:] if line.strip()]
    if len(numbers) != count * points:
        raise spice.SimulationError(f"{path} holds {len(numbers)} values, not {points} points of "
                                    f"{count}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from None

    # The sweep variable comes first
    currents = table[:, 0]
    states = {}
    for (name, kind), column in zip(names[1:], table[:, 1:].T):
        if kind != "voltage" or not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node in FIXED or "#" in node or node.count(".") > 1:
            continue
        if "." in node and node.split(".")[0] not in ("xbias", "xldo"):
            continue
        states[node] = column
    return currents, states

