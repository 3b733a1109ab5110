"""Drawn vco_ring: four stacked stages on shared phase tracks, five band switches and the tuning converter."""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_ring.gds"

# SIZES (um), equal to ip/vco_ring.spice: (finger width, fingers, length)
STAGE_MAIN = (2.0, 4, 0.5)
STAGE_FF = (1.5, 4, 0.5)
STAGE_CROSS = (0.8, 1, 0.5)
STAGE_TUNE = (1.6, 5, 0.5)
STAGE_FINGERS = {4: (1.3, 16, 0.5), 3: (1.3, 8, 0.5), 2: (1.3, 4, 0.5), 1: (1.3, 2, 0.5), 0: (1.3, 1, 0.5)}
SWITCH_INVN = (1.0, 1, 0.13)
SWITCH_INVP = (2.0, 1, 0.13)
SWITCH_PASSN = (2.0, 2, 0.13)
SWITCH_PASSP = (2.0, 4, 0.13)
SWITCH_OFF = (1.0, 1, 0.13)
TUNING_PMOS = (1.6, 10, 0.5)
TUNING_NMOS = (2.0, 4, 0.5)
TUNING_DIODE = (1.0, 4, 0.5)
RESISTOR_WIDTH = 1.0
RESISTOR_DEGENERATION = 19.0
RESISTOR_BASE = 45.0

# FLOORPLAN (um)
STAGE_HEIGHT = 6.8        # vss rail centre to vreg rail centre; stages alternate in flip
SWITCH_HEIGHT = 7.2
SWITCH_PITCH = 6.6
DEVICE_GAP = 0.6
DEVICE_LEFT = 3.6
RAIL_HALF = 0.45
TRACK_WIDTH = 0.2
LINE_WIDTH = 0.2
PHASES = ("ck0", "ck90", "ck180", "ck270")
PHASE_TRACKS = {"shield_left": 0.3, "ck0": 0.8, "ck90": 1.3, "ck180": 1.8, "ck270": 2.3, "shield_right": 2.8}
# stage name: (out, main, opposite), bottom to top
STAGES = [("ck0", "ck90", "ck180"), ("ck270", "ck0", "ck90"),
          ("ck180", "ck270", "ck0"), ("ck90", "ck180", "ck270")]
CHANNEL = {"vtune": -1.0, "tune0": -1.5, "tune1": -2.0, "tune2": -2.5, "tune3": -3.0, "tune4": -3.5}
SWITCH_BOTTOM = -4.5 - SWITCH_HEIGHT
SWITCH_LEFT = 9.4
TUNING_BOTTOM = SWITCH_BOTTOM - 1.9 - STAGE_HEIGHT
RIGHT = 43.0              # vreg and NWell spine
LEFT = -1.2               # vss spine

# ROW TEMPLATE (local y)
N_BOTTOM = 0.9
N_TOP = 2.9
N_GATE = N_TOP + 0.33
P_BOTTOM = 4.1
P_GATE = P_BOTTOM - 0.33

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_ring")
LAYERS = {name: layout.layer(*number) for name, number in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "metal1_label": (8, 25), "metal2_label": (10, 25),
    "metal3_label": (30, 25), "psd": (14, 0)}.items()}
SPACING = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "poly": 0.18}
nets = {}


def um(value):
    return int(round(value * 1000))


class Frame:
    """Local coordinates: x as drawn, y offset and optionally flipped."""

    def __init__(self, x=0.0, y=0.0, flip=False, names=None):
        self.x, self.y, self.flip, self.names = x, y, flip, names or {}

    def box(self, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y2, -y1
        return db.Box(um(self.x + x1), um(self.y + y1), um(self.x + x2), um(self.y + y2))

    def net(self, name):
        return self.names.get(name, name)

    def trans(self, x, y):
        if self.flip:
            return db.Trans(db.Trans.M0, um(self.x + x), um(self.y - y))
        return db.Trans(um(self.x + x), um(self.y + y))

    def ypos(self, y):
        return self.y - y if self.flip else self.y + y


def shape(frame, layer, net, x1, y1, x2, y2):
    box = frame.box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYERS[layer]).insert(box)
    if net is not None:
        nets.setdefault((layer, frame.net(net)), db.Region()).insert(box)


def square(frame, layer, net, x, y, half_x, half_y):
    shape(frame, layer, net, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(frame, net, x, y):
    square(frame, "via1", None, x, y, 0.095, 0.095)
    square(frame, "metal1", net, x, y, 0.16, 0.15)
    square(frame, "metal2", net, x, y, 0.15, 0.10)


def via2(frame, net, x, y):
    square(frame, "via2", None, x, y, 0.095, 0.095)
    square(frame, "metal2", net, x, y, 0.15, 0.10)
    square(frame, "metal3", net, x, y, 0.10, 0.15)


def line(frame, net, y, x1, x2):
    """Horizontal Metal2 at y, at least long enough for its area."""
    low, high = min(x1, x2) - 0.15, max(x1, x2) + 0.15
    if high - low < 0.76:
        middle = (low + high) / 2
        low, high = middle - 0.38, middle + 0.38
    shape(frame, "metal2", net, low, y - LINE_WIDTH / 2, high, y + LINE_WIDTH / 2)


def track(frame, net, x, y1, y2):
    """Vertical Metal3 at x."""
    low, high = min(y1, y2) - 0.15, max(y1, y2) + 0.15
    if high - low < 0.76:
        middle = (low + high) / 2
        low, high = middle - 0.38, middle + 0.38
    shape(frame, "metal3", net, x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)


def implant(frame, devices):
    """One pSD over a row of PMOS, so the gaps between devices leave no narrow notch."""
    low = min(device.x for device in devices) - 0.18
    high = max(device.right for device in devices) + 0.18
    shape(frame, "psd", None, low, P_BOTTOM - 0.30, high, max(device.top for device in devices) + 0.30)


class Device:
    """One kit transistor, its active area's lower left corner at (x, y), with a poly bar and
    one contact joining its gates on the side away from its rail."""

    def __init__(self, frame, kind, x, y, size, gate, strips, pad=None):
        width, fingers, length = size
        model = "nmos" if kind == "n" else "pmos"
        cell = layout.create_cell(model, "SG13_dev",
                                  {"w": width * fingers * 1e-6, "l": length * 1e-6, "ng": fingers})
        top.insert(db.CellInstArray(cell.cell_index(), frame.trans(x, y)))
        self.frame, self.kind, self.x, self.y = frame, kind, x, y
        self.width, self.fingers, self.length = width, fingers, length
        self.pitch = length + 0.38
        self.right = x + fingers * self.pitch + 0.3
        self.centre = (x + self.right) / 2
        self.strips = [x + 0.15 + index * self.pitch for index in range(fingers + 1)]
        self.nets = strips
        self.gate_net = gate
        self.top = y + width

        # gate bar and contact
        up = (kind == "n")
        pad = self.centre if pad is None else pad
        self.pad = pad
        first = x + 0.34
        last = x + 0.34 + (fingers - 1) * self.pitch + length
        low, high = min(first, pad - 0.15), max(last, pad + 0.15)
        if up:
            shape(frame, "poly", gate, low, self.top + 0.10, high, self.top + 0.48)
            for index in range(fingers):
                left = first + index * self.pitch
                shape(frame, "poly", gate, left, self.top, left + length, self.top + 0.20)
            self.gate_y = self.top + 0.33
            square(frame, "cont", None, pad, self.top + 0.29, 0.08, 0.08)
        else:
            shape(frame, "poly", gate, low, y - 0.48, high, y - 0.10)
            for index in range(fingers):
                left = first + index * self.pitch
                shape(frame, "poly", gate, left, y - 0.20, left + length, y)
            self.gate_y = y - 0.33
            square(frame, "cont", None, pad, y - 0.29, 0.08, 0.08)
        square(frame, "metal1", gate, pad, self.gate_y, 0.155, 0.15)
        via1(frame, gate, pad, self.gate_y)
        for strip, net in zip(self.strips, strips):
            shape(frame, "metal1", net, strip - 0.08, y, strip + 0.08, self.top)

    def rail(self, net, rail_y):
        """Extend every strip of net to the rail on the side away from the gate."""
        for strip, name in zip(self.strips, self.nets):
            if name == net:
                edge = self.y if self.kind == "n" else self.top
                shape(self.frame, "metal1", net, strip - 0.08, edge, strip + 0.08, rail_y)

    def tap(self, net, y):
        """Via1 on every strip of net at y; returns their x."""
        places = [strip for strip, name in zip(self.strips, self.nets) if name == net]
        for strip in places:
            via1(self.frame, net, strip, y)
        return places


# STAGES
def stage(index, names):
    flip = index % 2 == 1
    frame = Frame(0.0, (index + 1) * STAGE_HEIGHT if flip else index * STAGE_HEIGHT, flip,
                  {"out": names[0], "main": names[1], "opposite": names[2]})
    vss_edge, vreg_edge = RAIL_HALF, STAGE_HEIGHT - RAIL_HALF

    # pull-downs
    main = Device(frame, "n", DEVICE_LEFT, N_BOTTOM, STAGE_MAIN, "main",
                  ["vss" if i % 2 == 0 else "out" for i in range(STAGE_MAIN[1] + 1)])
    ff_x = main.right + DEVICE_GAP
    ff = Device(frame, "n", ff_x, N_BOTTOM, STAGE_FF, "opposite",
                ["vss" if i % 2 == 0 else "out" for i in range(STAGE_FF[1] + 1)])
    for device in (main, ff):
        device.rail("vss", vss_edge)

    # pull-ups
    pulls = [("cross", STAGE_CROSS, "opposite"), ("base", STAGE_TUNE, "vtune")]
    pulls += [(f"finger{bit}", STAGE_FINGERS[bit], f"tune{bit}") for bit in (4, 3, 2, 1, 0)]
    x, pmos = DEVICE_LEFT, {}
    for name, size, gate in pulls:
        device = Device(frame, "p", x, P_BOTTOM, size, gate,
                        ["vreg" if i % 2 == 0 else "out" for i in range(size[1] + 1)])
        device.rail("vreg", vreg_edge)
        pmos[name] = device
        x = device.right + DEVICE_GAP

    implant(frame, pmos.values())

    # outputs and inputs to the phase tracks
    low = PHASE_TRACKS["ck0"]
    out_n = main.tap("out", 1.5) + ff.tap("out", 1.5)
    line(frame, "out", 1.5, low, max(out_n))
    out_p = [x for device in pmos.values() for x in device.tap("out", P_BOTTOM + 0.4)]
    line(frame, "out", P_BOTTOM + 0.4, low, max(out_p))
    line(frame, "opposite", ff.gate_y, low, ff.pad)
    line(frame, "main", main.gate_y, low, main.pad)
    line(frame, "opposite", P_GATE, low, pmos["cross"].pad)
    for role, y in (("out", 1.5), ("out", P_BOTTOM + 0.4), ("opposite", ff.gate_y),
                    ("main", main.gate_y), ("opposite", P_GATE)):
        via2(frame, role, PHASE_TRACKS[frame.net(role)], y)

    # tuned gates to their tracks
    for name, device in pmos.items():
        if name != "cross":
            via2(frame, device.gate_net, device.pad, P_GATE)
            line(frame, device.gate_net, P_GATE, device.pad, device.pad)

    # shields to vss
    for side in ("shield_left", "shield_right"):
        via1(frame, "vss", PHASE_TRACKS[side], 0.0)
        via2(frame, "vss", PHASE_TRACKS[side], 0.0)
        line(frame, "vss", 0.0, PHASE_TRACKS[side], PHASE_TRACKS[side])
    return frame, pmos


stage_frames = [stage(index, names) for index, names in enumerate(STAGES)]
tune_x = {device.gate_net: device.pad for device in stage_frames[0][1].values() if device.gate_net != "opposite"}
gate_tops = [frame.ypos(P_GATE) for frame, _ in stage_frames]
root = Frame()

# PHASE TRACKS
stack_top = 4 * STAGE_HEIGHT
for name, x in PHASE_TRACKS.items():
    track(root, name if name in PHASES else "vss", x, 0.0, stack_top)

# SWITCHES
switch_tune_x = {}
switch_band_x = {}
for bit in range(5):
    frame = Frame(SWITCH_LEFT + bit * SWITCH_PITCH, SWITCH_BOTTOM, False,
                  {"band": f"band{bit}", "bandb": f"bandb{bit}", "tune": f"tune{bit}"})
    invn = Device(frame, "n", 0.6, N_TOP - SWITCH_INVN[0], SWITCH_INVN, "band", ["vss", "bandb"])
    passn = Device(frame, "n", 2.2, N_BOTTOM, SWITCH_PASSN, "band", ["vtune", "tune", "vtune"])
    invp = Device(frame, "p", 0.6, P_BOTTOM, SWITCH_INVP, "band", ["vreg", "bandb"])
    off = Device(frame, "p", 2.2, P_BOTTOM, SWITCH_OFF, "band", ["vreg", "tune"])
    passp = Device(frame, "p", 3.6, P_BOTTOM, SWITCH_PASSP, "bandb", ["vtune", "tune", "vtune", "tune", "vtune"],
                   pad=4.77)
    implant(frame, (invp, off, passp))
    invn.rail("vss", RAIL_HALF)
    for device in (invp, off):
        device.rail("vreg", SWITCH_HEIGHT - RAIL_HALF)

    # band
    line(frame, "band", N_GATE, invn.pad, passn.pad)
    line(frame, "band", P_GATE, invp.pad, off.pad)
    via2(frame, "band", 1.8, N_GATE)
    via2(frame, "band", 1.8, P_GATE)
    track(frame, "band", 1.8, N_GATE, P_GATE)
    switch_band_x[bit] = frame.x + 1.8

    # inverted band
    invn.tap("bandb", 2.4)
    line(frame, "bandb", 2.4, 0.95, invn.strips[1])
    invp.tap("bandb", 5.8)
    line(frame, "bandb", 5.8, 0.95, 5.4)
    line(frame, "bandb", P_GATE, passp.pad, 5.4)
    for y in (2.4, 5.8):
        via2(frame, "bandb", 0.95, y)
    track(frame, "bandb", 0.95, 2.4, 5.8)
    for y in (5.8, P_GATE):
        via2(frame, "bandb", 5.4, y)
    track(frame, "bandb", 5.4, P_GATE, 5.8)

    # tune and vtune through the pass gate
    passn.tap("tune", 2.4)
    line(frame, "tune", 2.4, 2.86, 3.0)
    places = off.tap("tune", 4.5) + passp.tap("tune", 4.5)
    line(frame, "tune", 4.5, min(places), max(places))
    for y in (2.4, 4.5):
        via2(frame, "tune", 3.0, y)
    switch_tune_x[f"tune{bit}"] = frame.x + 3.0

    passn.tap("vtune", 1.3)
    places = passp.tap("vtune", 5.2)
    line(frame, "vtune", 5.2, min(places), max(places))
    for y in (1.3, 5.2):
        via2(frame, "vtune", 4.0, y)
    track(frame, "vtune", 4.0, 1.3, 5.2)

first_switch = SWITCH_LEFT
line(root, "vtune", SWITCH_BOTTOM + 1.3, first_switch + 2.35, first_switch + 4 * SWITCH_PITCH + 4.0)

# CHANNEL
for net, y in CHANNEL.items():
    if net == "vtune":
        continue
    up, down = tune_x[net], switch_tune_x[net]
    line(root, net, y, up, down)
    via2(root, net, up, y)
    via2(root, net, down, y)
    track(root, net, up, y, max(gate_tops))
    track(root, net, down, SWITCH_BOTTOM + 2.4, y)

# TUNING CONVERTER
frame = Frame(0.0, TUNING_BOTTOM)
x = DEVICE_LEFT
pdiode = Device(frame, "n", x, N_BOTTOM, TUNING_NMOS, "pdrain", ["vss", "pdrain", "vss", "pdrain", "vss"])
x = pdiode.right + DEVICE_GAP
pmirror = Device(frame, "n", x, N_BOTTOM, TUNING_NMOS, "pdrain", ["vss", "vtune", "vss", "vtune", "vss"])
x = pmirror.right + DEVICE_GAP
ninput = Device(frame, "n", x, N_BOTTOM, TUNING_NMOS, "vctrl", ["nsource", "ndrain", "nsource", "ndrain", "nsource"])
x = DEVICE_LEFT
pinput = Device(frame, "p", x, P_BOTTOM, TUNING_PMOS, "vctrl",
                ["psource" if i % 2 == 0 else "pdrain" for i in range(TUNING_PMOS[1] + 1)], pad=11.6)
x = pinput.right + DEVICE_GAP
ndiode = Device(frame, "p", x, P_BOTTOM, TUNING_PMOS, "ndrain",
                ["vreg" if i % 2 == 0 else "ndrain" for i in range(TUNING_PMOS[1] + 1)])
x = ndiode.right + DEVICE_GAP
nmirror = Device(frame, "p", x, P_BOTTOM, TUNING_PMOS, "ndrain",
                 ["vreg" if i % 2 == 0 else "vtune" for i in range(TUNING_PMOS[1] + 1)])
x = nmirror.right + DEVICE_GAP
diode = Device(frame, "p", x, P_BOTTOM, TUNING_DIODE, "vtune", ["vreg", "vtune", "vreg", "vtune", "vreg"])
implant(frame, (pinput, ndiode, nmirror, diode))
for device in (pdiode, pmirror):
    device.rail("vss", RAIL_HALF)
for device in (ndiode, nmirror, diode):
    device.rail("vreg", STAGE_HEIGHT - RAIL_HALF)

# pdrain: diode, mirror gate and the PMOS input's drains
PDRAIN_X = 5.0
line(frame, "pdrain", N_GATE, PDRAIN_X, pmirror.pad)
line(frame, "pdrain", 1.2, min(pdiode.tap("pdrain", 1.2)), max(pdiode.strips))
line(frame, "pdrain", P_BOTTOM + 0.4, *[f(pinput.tap("pdrain", P_BOTTOM + 0.4)) for f in (min, max)])
for y in (1.2, N_GATE, P_BOTTOM + 0.4):
    via2(frame, "pdrain", PDRAIN_X, y)
track(frame, "pdrain", PDRAIN_X, 1.2, P_BOTTOM + 0.4)

# vctrl: both inputs
VCTRL_X = 11.0
line(frame, "vctrl", N_GATE, VCTRL_X, ninput.pad)
line(frame, "vctrl", P_GATE, VCTRL_X, pinput.pad)
for y in (N_GATE, P_GATE):
    via2(frame, "vctrl", VCTRL_X, y)
track(frame, "vctrl", VCTRL_X, N_GATE, P_GATE)

# ndrain: NMOS input's drains, the PMOS diode and mirror gates
NDRAIN_X = ndiode.x + 1.0
places = ninput.tap("ndrain", 1.2)
line(frame, "ndrain", 1.2, min(places + [NDRAIN_X]), max(places + [NDRAIN_X]))
line(frame, "ndrain", P_BOTTOM + 0.4, NDRAIN_X, max(ndiode.tap("ndrain", P_BOTTOM + 0.4)))
line(frame, "ndrain", P_GATE, NDRAIN_X, nmirror.pad)
for y in (1.2, P_GATE, P_BOTTOM + 0.4):
    via2(frame, "ndrain", NDRAIN_X, y)
track(frame, "ndrain", NDRAIN_X, 1.2, P_BOTTOM + 0.4)

# vtune: NMOS mirror, PMOS mirror, diode
VTUNE_X = diode.x + 0.5   # on the vtune track of switch 3
line(frame, "vtune", 1.7, min(pmirror.tap("vtune", 1.7)), VTUNE_X)
places = nmirror.tap("vtune", P_BOTTOM + 0.4) + diode.tap("vtune", P_BOTTOM + 0.4)
line(frame, "vtune", P_BOTTOM + 0.4, min(places), max(places))
line(frame, "vtune", P_GATE, VTUNE_X, diode.pad)
for y in (1.7, P_GATE, P_BOTTOM + 0.4):
    via2(frame, "vtune", VTUNE_X, y)

# sources to the resistors
PSOURCE_X = 8.0
NSOURCE_X = ninput.x + 2.5
line(frame, "psource", P_BOTTOM + 1.2, *[f(pinput.tap("psource", P_BOTTOM + 1.2)) for f in (min, max)])
line(frame, "nsource", 2.3, *[f(ninput.tap("nsource", 2.3)) for f in (min, max)])
via2(frame, "psource", PSOURCE_X, P_BOTTOM + 1.2)
via2(frame, "nsource", NSOURCE_X, 2.3)

# RESISTORS
def resistor(y, x, length, left, right):
    """Horizontal rppd with its body from x; returns the centres of its left and right heads."""
    cell = layout.create_cell("rppd", "SG13_dev", {"w": RESISTOR_WIDTH * 1e-6, "l": length * 1e-6})
    # R90 turns the PCell's bottom head to the right
    trans = db.Trans(db.Trans.R90, um(x + length), um(y - RESISTOR_WIDTH / 2))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    heads = (x - 0.28, x + length + 0.28)
    for head, net in zip(heads, (left, right)):
        nets.setdefault(("metal1", net), db.Region()).insert(
            db.Box(um(head - 0.15), um(y - 0.48), um(head + 0.15), um(y + 0.48)))
    return heads


R1 = TUNING_BOTTOM - 1.8
R2 = TUNING_BOTTOM - 3.8
R3 = TUNING_BOTTOM - 5.8
heads = resistor(R1, 0.6, RESISTOR_DEGENERATION, "vss", "nsource")
shape(root, "metal1", "vss", LEFT, R1 - 0.3, heads[0], R1 + 0.3)
via1(root, "nsource", heads[1], R1)
line(root, "nsource", R1, NSOURCE_X, heads[1])
via2(root, "nsource", NSOURCE_X, R1)
track(root, "nsource", NSOURCE_X, R1, TUNING_BOTTOM + 2.3)

heads = resistor(R2, 10.0, RESISTOR_DEGENERATION, "psource", "vreg")
shape(root, "metal1", "vreg", heads[1], R2 - 0.3, RIGHT, R2 + 0.3)
via1(root, "psource", heads[0], R2)
line(root, "psource", R2, PSOURCE_X, heads[0])
via2(root, "psource", PSOURCE_X, R2)
track(root, "psource", PSOURCE_X, R2, TUNING_BOTTOM + P_BOTTOM + 1.2)

heads = resistor(R3, 0.6, RESISTOR_BASE, "vss", "vtune")
shape(root, "metal1", "vss", LEFT, R3 - 0.3, heads[0], R3 + 0.3)
via1(root, "vtune", heads[1], R3)
line(root, "vtune", R3, VTUNE_X, heads[1])
via2(root, "vtune", VTUNE_X, R3)

# vtune from the resistor through the converter and the switch row to the channel and the stages
via2(root, "vtune", VTUNE_X, SWITCH_BOTTOM + 1.3)
via2(root, "vtune", VTUNE_X, CHANNEL["vtune"])
track(root, "vtune", VTUNE_X, R3, CHANNEL["vtune"])
line(root, "vtune", CHANNEL["vtune"], tune_x["vtune"], VTUNE_X)
via2(root, "vtune", tune_x["vtune"], CHANNEL["vtune"])
track(root, "vtune", tune_x["vtune"], CHANNEL["vtune"], max(gate_tops))

# RAILS, TAPS AND WELLS
ptap_cells, ntap_cells = {}, {}


def tap(kind, y, x1, x2):
    cells = ptap_cells if kind == "p" else ntap_cells
    length = round(x2 - x1, 2)
    if length not in cells:
        cells[length] = layout.create_cell("ptap1" if kind == "p" else "ntap1", "SG13_dev",
                                           {"w": 1e-6, "l": length * 1e-6})
    # R90 lays the strip along x
    top.insert(db.CellInstArray(cells[length].cell_index(), db.Trans(db.Trans.R90, um(x1 + length), um(y - 0.5))))


vss_rails = [0.0, 2 * STAGE_HEIGHT, 4 * STAGE_HEIGHT, SWITCH_BOTTOM, TUNING_BOTTOM]
vreg_rails = [STAGE_HEIGHT, 3 * STAGE_HEIGHT, SWITCH_BOTTOM + SWITCH_HEIGHT, TUNING_BOTTOM + STAGE_HEIGHT]
for y in vss_rails:
    shape(root, "metal1", "vss", LEFT, y - RAIL_HALF, RIGHT - 0.6, y + RAIL_HALF)
    tap("p", y, 0.0, RIGHT - 1.4)
for y in vreg_rails:
    shape(root, "metal1", "vreg", 0.0, y - RAIL_HALF, RIGHT + 0.6, y + RAIL_HALF)
    tap("n", y, 0.4, RIGHT + 0.4)
shape(root, "metal1", "vss", LEFT, R3, LEFT + 0.6, 4 * STAGE_HEIGHT)
shape(root, "metal1", "vreg", RIGHT, R2 - 0.3, RIGHT + 0.6, 3 * STAGE_HEIGHT)

wells = [(STAGE_HEIGHT - 3.35, STAGE_HEIGHT + 3.35), (3 * STAGE_HEIGHT - 3.35, 3 * STAGE_HEIGHT + 3.35),
         (SWITCH_BOTTOM + 3.45, SWITCH_BOTTOM + SWITCH_HEIGHT + 0.74),
         (TUNING_BOTTOM + 3.45, TUNING_BOTTOM + STAGE_HEIGHT + 0.74)]
for low, high in wells:
    shape(root, "nwell", None, 0.0, low, RIGHT + 1.0, high)
shape(root, "nwell", None, RIGHT - 0.4, wells[3][0], RIGHT + 1.0, wells[1][1])

# PORTS
def label(layer, name, x, y):
    top.shapes(LAYERS[layer + "_label"]).insert(db.Text(name, db.Trans(um(x), um(y))))


for name in PHASES:
    label("metal3", name, PHASE_TRACKS[name], stack_top / 2)
for bit in range(5):
    label("metal3", f"band{bit}", switch_band_x[bit], SWITCH_BOTTOM + (N_GATE + P_GATE) / 2)
label("metal2", "vctrl", (VCTRL_X + ninput.pad) / 2, TUNING_BOTTOM + N_GATE)
label("metal1", "vss", LEFT + 0.3, 2 * STAGE_HEIGHT)
label("metal1", "vreg", RIGHT + 0.3, 2 * STAGE_HEIGHT)


# NET SEPARATION
def separation_errors():
    errors = []
    for layer, space in SPACING.items():
        grown = {net: region.merged().sized(um(space / 2) - 1)
                 for (kind, net), region in nets.items() if kind == layer}
        names = sorted(grown)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                touch = grown[first] & grown[second]
                if not touch.is_empty():
                    errors.append(f"{layer}: {first} and {second} near {touch.bbox()}")
    return errors


# A near miss between two nets is printed and the drawing is still written, so LVS judges it.
for error in separation_errors():
    print(f"warning: {error}", file=sys.stderr)
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
