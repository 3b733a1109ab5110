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
