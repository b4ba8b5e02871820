# Draws the ota cell from cells/ota.spice with the kit's PCells (klayout -zz -r scripts/ota_layout.py)

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.environ.get("OTA_SCHEMATIC", os.path.join(ROOT, "cells", "ota.spice"))
GDS = os.environ.get("OTA_GDS", os.path.join(ROOT, "build", "gds", "ota.gds"))

# kit layers (sg13g2.map and sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = 2

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# row geometry, um from the bottom of a row's active area
UNIT_GAP = 0.42
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
FIRST_TRACK = 0.5
FIRST_GATE_TRACK = -1.0
RAIL_OFFSET = 0.9
RAIL_WIDTH = 0.62
TAP_WIDTH = 0.36
ROW_SPACE = 0.6
VIA = 0.19
CONTACT = 0.16


def stop(message):
    # klayout -zz exits with 0 on SystemExit with a message, so print and exit 1
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def grid(value):
    return round(value / 0.005) * 0.005


# schematic

def read_subcircuits(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].upper().startswith("X"):
            params = dict(w.split("=") for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            current["elements"].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(subcircuits, name):
    """Devices of the cell with every subcircuit of our own opened, named
    instance/device, with instance/net for the nets inside."""
    devices = {}

    def walk(cell, prefix, outer):
        for element, nets, model, params in subcircuits[cell]["elements"]:
            nets = [outer.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                walk(model, prefix + element + "/", dict(zip(subcircuits[model]["ports"], nets)))
            else:
                devices[prefix + element] = {"model": model, "nets": nets, "params": params}

    walk(name, "", {})
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


SUBCIRCUITS = read_subcircuits(SCHEMATIC)
PORTS = SUBCIRCUITS["ota"]["ports"]
DEVICES = flatten(SUBCIRCUITS, "ota")

# Each transistor is cut into units of one or two of its own fingers, one
# PCell each, and LVS merges them back. The finger width stays the
# schematic's: LVS would pass a narrower one, but the model's narrow-width
# shift moved the output common mode by 4 to 6 mV. The sinks and their diode
# use single fingers so that the three interleave finely.
SINGLE_FINGERS = {"XM3", "XM4", "XMBN"}

# The NMOS cascodes take their drains on the outer strips, so that
# neighbouring units of M5 and M6 face each other with outp and outn rather
# than with the folding nodes. That cut the fp-fn coupling from 27 to 17 fF.
DRAIN_OUTSIDE = {"XM5", "XM6", "XMBNX"}


def fingers(device):
    return int(DEVICES[device]["params"].get("ng", "1"))


def unit_shape(device):
    """Fingers per unit and finger width in um."""
    count = fingers(device)
    per_unit = 1 if device in SINGLE_FINGERS or count % 2 else 2
    return per_unit, microns(DEVICES[device]["params"]["w"]) / count


def unit_count(device):
    return fingers(device) // unit_shape(device)[0]


# drawing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer_index = {}
net_shapes = {}


def layer(spec):
    if spec not in layer_index:
        layer_index[spec] = layout.layer(*spec)
    return layer_index[spec]


def box(spec, x1, y1, x2, y2, net=None):
    shape = pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layer(spec)).insert(shape)
    if net is not None and spec in METALS:
        net_shapes.setdefault((spec, net), []).append(shape)
    return shape


def via(level, x, y, net=None, columns=1, rows=1):
    # one cut or a small array with its landing pads on both metals
    pitch = VIA + 0.22
    width = (columns - 1) * pitch
    height = (rows - 1) * pitch
    for i in range(columns):
        for j in range(rows):
            cx = x - width / 2 + i * pitch
            cy = y - height / 2 + j * pitch
            box(VIAS[level], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
    pad = 0.2
    box(METALS[level - 1], x - width / 2 - pad, y - height / 2 - pad, x + width / 2 + pad, y + height / 2 + pad, net)
    box(METALS[level], x - width / 2 - pad, y - height / 2 - pad, x + width / 2 + pad, y + height / 2 + pad, net)


pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            stop(f"PCell {name} is missing: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcell_cache[key] = cell
    return pcell_cache[key]


def cell_boxes(cell, spec):
    seen = set()
    found = []
    for shape in cell.shapes(layer(spec)).each():
        if shape.is_box() or shape.is_polygon():
            item = shape.dbbox()
            key = (round(item.left, 3), round(item.bottom, 3), round(item.right, 3), round(item.top, 3))
            if key not in seen:
                seen.add(key)
                found.append(item)
    return sorted(found, key=lambda item: item.left)


def place(cell, x, y, turn=None):
    trans = pya.DTrans(pya.DVector(grid(x), grid(y)))
    if turn is not None:
        trans = trans * turn
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


class Unit:
    """One PCell of a row, with the nets of its strips and gate. A mirrored
    unit has its source on the right."""

    def __init__(self, device, template, rail, mirrored):
        self.device = device
        self.mirrored = mirrored
        if device is None:
            self.nets = {"d": rail, "g": rail, "s": rail}
        else:
            drain, gate, source, _ = DEVICES[device]["nets"]
            if device in DRAIN_OUTSIDE:
                drain, source = source, drain
            self.nets = {"d": drain, "g": gate, "s": source}
        per_unit, finger_width = unit_shape(template)
        model = DEVICES[template]["model"]
        name = "pmos" if model.endswith("pmos") else "nmos"
        length = DEVICES[template]["params"]["l"]
        self.cell = pcell(name, model=model, w=f"{per_unit * finger_width:.3f}u", l=length, ng=str(per_unit))
        self.active = max(cell_boxes(self.cell, ACTIV), key=lambda item: item.width())
        self.width = self.active.width()
        self.height = self.active.height()
        strips = [s for s in cell_boxes(self.cell, METAL1) if s.height() > 0.5 * self.height]
        self.strips = sorted(self.local(s.center().x) for s in strips)
        self.gates = sorted((self.local(g.left), self.local(g.right)) for g in cell_boxes(self.cell, GATPOLY))
        self.gates = [(min(a, b), max(a, b)) for a, b in self.gates]

    def local(self, x):
        """x in the cell, measured from the left edge of the placed active area."""
        return self.active.right - x if self.mirrored else x - self.active.left

    def place(self, x, y):
        """Lower left corner of the active area at (x, y)."""
        if self.mirrored:
            place(self.cell, x + self.active.right, y - self.active.bottom, pya.DTrans.M90)
        else:
            place(self.cell, x - self.active.left, y - self.active.bottom)


class Row:
    """Units in a line, with tracks below, across and above them and a rail on top."""

    def __init__(self, name, kind, rail, units, center=0.0, order=None):
        self.name = name
        self.kind = kind
        self.rail = rail
        self.center = center
        self.units = []
        for k, (device, mirrored) in enumerate(units):
            template = device
            if device is None:
                neighbours = units[k + 1:] + list(reversed(units[:k]))
                template = next(d for d, _ in neighbours if d)
            self.units.append(Unit(device, template, rail, mirrored))
        nets = []
        for unit in self.units:
            for terminal in ("s", "d"):
                net = unit.nets[terminal]
                if net != rail and net not in nets:
                    nets.append(net)
        lines = [(net,) for net in nets]
        if order:
            listed = [net for line in order for net in (line if isinstance(line, tuple) else (line,))]
            missing = set(nets) ^ set(listed)
            if missing:
                stop(f"row {name}: track order differs from its nets in {sorted(missing)}")
            lines = [line if isinstance(line, tuple) else (line,) for line in order]
        # spread the tracks over the fingers where they fit, to cut their coupling
        tallest = max(u.height for u in self.units)
        pitch = TRACK_PITCH
        if len(lines) > 1:
            pitch = min(2 * TRACK_PITCH, max(TRACK_PITCH, (tallest - 2 * FIRST_TRACK) / (len(lines) - 1)))
        self.tracks = {net: grid(FIRST_TRACK + pitch * k) for k, line in enumerate(lines) for net in line}
        gates = []
        for unit in self.units:
            if unit.nets["g"] not in gates:
                gates.append(unit.nets["g"])
        self.gate_tracks = {net: FIRST_GATE_TRACK - TRACK_PITCH * k for k, net in enumerate(gates)}
        self.total = sum(u.width for u in self.units) + UNIT_GAP * (len(self.units) - 1)
        highest_track = max(self.tracks.values(), default=0.0) + 0.145
        self.rail_y = max(tallest, highest_track) + RAIL_OFFSET
        self.depth = -(min(self.gate_tracks.values()) - TRACK_WIDTH / 2)
        self.tallest = tallest
        self.left = center - self.total / 2
        self.right = center + self.total / 2
        self.y = None

    @property
    def top(self):
        return self.rail_y + RAIL_WIDTH / 2

    def draw(self, y, rail_from, rail_to):
        self.y = y
        self.pins = {}
        x = self.left
        for unit in self.units:
            self.draw_unit(unit, x, y)
            x += unit.width + UNIT_GAP
        if self.kind == "p":
            box(PSD, self.left - 0.18, y - 0.3, self.right + 0.18, y + self.tallest + 0.3)
        ry = y + self.rail_y
        box(METAL1, rail_from, ry - RAIL_WIDTH / 2, rail_to, ry + RAIL_WIDTH / 2, self.rail)
        tap(rail_from, rail_to, ry, self.kind == "n")
        self.draw_tracks()

    def draw_unit(self, unit, x0, y0):
        unit.place(x0, y0)
        top_edge = y0 + unit.height
        for index, local in enumerate(unit.strips):
            net = unit.nets["s" if index % 2 == 0 else "d"]
            cx = x0 + local
            if net == self.rail:
                box(METAL1, cx - 0.08, top_edge - 0.1, cx + 0.08, self.y + self.rail_y, net)
                continue
            ty = self.y + self.tracks[net]
            if ty + 0.145 > top_edge:
                box(METAL1, cx - 0.08, top_edge - 0.1, cx + 0.08, ty + 0.145, net)
            box(METAL1, cx - 0.13, ty - 0.145, cx + 0.13, ty + 0.145, net)
            box(VIA1, cx - VIA / 2, ty - VIA / 2, cx + VIA / 2, ty + VIA / 2)
            self.pins.setdefault(("sd", net), []).append(cx)

        # gate strap, contacts and the stub down to the gate track
        net = unit.nets["g"]
        xs = [x0 + (left + right) / 2 for left, right in unit.gates]
        strap_left = min(min(x0 + left for left, _ in unit.gates), xs[0] - 0.15)
        strap_right = max(max(x0 + right for _, right in unit.gates), xs[-1] + 0.15)
        box(GATPOLY, strap_left, y0 - 0.56, strap_right, y0 - 0.16)
        for cx in xs:
            box(CONT, cx - 0.08, y0 - 0.44, cx + 0.08, y0 - 0.28)
        box(METAL1, xs[0] - 0.08, y0 - 0.49, xs[-1] + 0.08, y0 - 0.23, net)
        stub = x0 + unit.width / 2
        gy = self.y + self.gate_tracks[net]
        box(METAL1, stub - 0.13, gy - 0.145, stub + 0.13, y0 - 0.23, net)
        box(VIA1, stub - VIA / 2, gy - VIA / 2, stub + VIA / 2, gy + VIA / 2)
        self.pins.setdefault(("g", net), []).append(stub)

    def draw_tracks(self):
        """Metal2 tracks from their pins to the trunks that serve this row."""
        for (role, net), xs in self.pins.items():
            ty = self.y + (self.tracks[net] if role == "sd" else self.gate_tracks[net])
            span = list(xs)
            for x in trunks_of(net, self.name):
                span.append(x)
                via(2, x, ty, net)
                reach(net, x, ty)
            box(METAL2, min(span) - 0.2, ty - TRACK_WIDTH / 2, max(span) + 0.2, ty + TRACK_WIDTH / 2, net)
        ry = self.y + self.rail_y
        for x in trunks_of(self.rail, self.name):
            via(1, x, ry, self.rail)
            via(2, x, ry, self.rail)
            reach(self.rail, x, ry)


def tap(x1, x2, y, substrate):
    box(ACTIV, x1, y - TAP_WIDTH / 2, x2, y + TAP_WIDTH / 2)
    if substrate:
        box(PSD, x1 - 0.1, y - TAP_WIDTH / 2 - 0.1, x2 + 0.1, y + TAP_WIDTH / 2 + 0.1)
    count = int((x2 - x1 - 1.0 - CONTACT) / 0.38) + 1
    start = grid((x1 + x2) / 2 - (count - 1) * 0.38 / 2)
    for i in range(count):
        cx = start + i * 0.38
        box(CONT, cx - CONTACT / 2, y - CONTACT / 2, cx + CONTACT / 2, y + CONTACT / 2)


def vertical_tap(x, y1, y2, substrate):
    box(ACTIV, x - TAP_WIDTH / 2, y1, x + TAP_WIDTH / 2, y2)
    if substrate:
        box(PSD, x - TAP_WIDTH / 2 - 0.1, y1 - 0.1, x + TAP_WIDTH / 2 + 0.1, y2 + 0.1)
    count = int((y2 - y1 - 0.14 - CONTACT) / 0.38) + 1
    # a centre between grid points would round to a 0.165 um contact, which the deck reads as a bar
    start = grid((y1 + y2) / 2 - (count - 1) * 0.38 / 2)
    for i in range(count):
        cy = start + i * 0.38
        box(CONT, x - CONTACT / 2, cy - CONTACT / 2, x + CONTACT / 2, cy + CONTACT / 2)


def ring(x1, y1, x2, y2, net, substrate):
    """Tap ring with its Metal1, centred on the given rectangle's outline."""
    half = RAIL_WIDTH / 2
    tap(x1, x2, y1, substrate)
    tap(x1, x2, y2, substrate)
    vertical_tap(x1, y1 - TAP_WIDTH / 2, y2 + TAP_WIDTH / 2, substrate)
    vertical_tap(x2, y1 - TAP_WIDTH / 2, y2 + TAP_WIDTH / 2, substrate)
    box(ACTIV, x1 - TAP_WIDTH / 2, y1 - TAP_WIDTH / 2, x2 + TAP_WIDTH / 2, y1 + TAP_WIDTH / 2)
    box(ACTIV, x1 - TAP_WIDTH / 2, y2 - TAP_WIDTH / 2, x2 + TAP_WIDTH / 2, y2 + TAP_WIDTH / 2)
    box(METAL1, x1 - half, y1 - half, x2 + half, y1 + half, net)
    box(METAL1, x1 - half, y2 - half, x2 + half, y2 + half, net)
    box(METAL1, x1 - half, y1 - half, x1 + half, y2 + half, net)
    box(METAL1, x2 - half, y1 - half, x2 + half, y2 + half, net)
    if substrate:
        box(PSD, x1 - TAP_WIDTH / 2 - 0.1, y1 - TAP_WIDTH / 2 - 0.1, x2 + TAP_WIDTH / 2 + 0.1, y1 + TAP_WIDTH / 2 + 0.1)
        box(PSD, x1 - TAP_WIDTH / 2 - 0.1, y2 - TAP_WIDTH / 2 - 0.1, x2 + TAP_WIDTH / 2 + 0.1, y2 + TAP_WIDTH / 2 + 0.1)


trunk_reach = {}


def trunks_of(net, place):
    return [x for x, places in TRUNKS.get(net, []) if place in places]


def reach(net, x, y):
    """Note a point that the trunk of net at x must reach."""
    trunk_reach.setdefault((net, x), []).append(y)


# row patterns, built from the unit counts

def alternate(first, second, count):
    """a b b a a b b a ..., so that both devices share a centroid every four units."""
    cycle = [first, second, second, first]
    return [cycle[k % 4] for k in range(count)]


def interleave(fixed, steered, fixed_count, steered_count):
    """Units of two matched pairs spread evenly in one half row, each pair alternating its two devices."""
    slots = sorted([((k + 0.5) / fixed_count, 0, k) for k in range(fixed_count)]
                   + [((k + 0.5) / steered_count, 1, k) for k in range(steered_count)])
    return [(fixed, steered)[group][k % 2] for _, group, k in slots]


def mirrored_row(half, middle=(), pairs=None):
    """Dummy, half a row, a middle, and the half mirrored with each device
    exchanged for its partner, then a dummy."""
    pairs = pairs or {}
    right = [(pairs.get(device, device), True) for device in reversed(half)]
    middle = [unit if isinstance(unit, tuple) else (unit, False) for unit in middle]
    return [(None, False)] + [(d, False) for d in half] + middle + right + [(None, False)]


def spread(devices):
    """Half of each device's units on either side of the axis, evenly mixed,
    and the odd units in the middle."""
    slots = []
    for rank, device in enumerate(devices):
        half = unit_count(device) // 2
        slots += [((k + 0.5) / half, rank, device) for k in range(half)]
    half = [device for _, _, device in sorted(slots)]
    middle = [device for device in devices if unit_count(device) % 2]
    return mirrored_row(half, middle)


def both(first, second):
    return {first: second, second: first}


def split(total, parts):
    base, extra = divmod(total, parts)
    return [base + (1 if k < extra else 0) for k in range(parts)]


def booster(instance, devices):
    return [f"{instance}/{device}" for device in devices]


def booster_pairs():
    pairs = {}
    for name in DEVICES:
        if name.startswith("XBp/"):
            pairs.update(both(name, "XBn/" + name[4:]))
    return pairs


def units_of(*devices):
    return [device for device in devices for _ in range(unit_count(device))]


# sinks M3, M4 with their diode MBN in the middle, over four rows; alternate
# rows start with M4
SINK_ROWS = 4
sink_units, sink_extra = divmod(unit_count("XM3"), SINK_ROWS)
diode_counts = split(unit_count("XMBN"), SINK_ROWS)
SINKS = [f"sink{k + 1}" for k in range(SINK_ROWS)]


def sink_row(k):
    first, second = ("XM3", "XM4") if k % 2 == 0 else ("XM4", "XM3")
    middle = ["XMBN"] * diode_counts[k]
    if k < sink_extra:
        # units left over from an odd count go either side of the axis
        centre, odd = len(middle) // 2, len(middle) % 2
        middle = middle[:centre] + [first] + middle[centre:centre + odd] + [(second, True)] + middle[centre + odd:]
    return mirrored_row(alternate(first, second, sink_units), middle, both("XM3", "XM4"))


# NMOS cascodes over two rows with the cascoded sink diode MBNX in the middle;
# the second row starts with M6
NCASCODE_ROWS = 2
NCASCODES = [f"ncascode{k + 1}" for k in range(NCASCODE_ROWS)]
cascode_counts = split(unit_count("XM5"), NCASCODE_ROWS)
cascode_diodes = split(unit_count("XMBNX"), NCASCODE_ROWS)


def ncascode_row(k):
    first, second = ("XM5", "XM6") if k % 2 == 0 else ("XM6", "XM5")
    return mirrored_row(alternate(first, second, cascode_counts[k]), ["XMBNX"] * cascode_diodes[k], both("XM5", "XM6"))

# input pair over two rows, the second starting with M2
PAIR_ROWS = 2
PAIRS = [f"pair{k + 1}" for k in range(PAIR_ROWS)]


def pair_row(k):
    first, second = ("XM1", "XM2") if k % 2 == 0 else ("XM2", "XM1")
    return mirrored_row(alternate(first, second, unit_count("XM1") // PAIR_ROWS), (), both("XM1", "XM2"))


# PMOS cascodes with each booster's PMOS half at its own end
BOOSTER_PMOS = booster("XBp", ["XMC1", "XMC2"]) \
    + alternate("XBp/XMS1", "XBp/XMS2", 2 * unit_count("XBp/XMS1"))
CASCODE = mirrored_row(BOOSTER_PMOS + [None] + alternate("XM7", "XM8", unit_count("XM7")), (),
                       {**both("XM7", "XM8"), **booster_pairs()})

# loads and CMFB loads, one fixed unit to three under CMFB, with the load
# diode and its cascode in the middle
LOAD = mirrored_row(interleave(("XM9", "XM10"), ("XM9c", "XM10c"), unit_count("XM9"), unit_count("XM9c")),
                    [d for pair in zip(units_of("XMBP"), units_of("XMBPX")) for d in pair],
                    {**both("XM9", "XM10"), **both("XM9c", "XM10c")})

# tail with its diode and the sink line's feed
TAIL = spread(["XM0", "XMBNT", "XMBT"])

# booster bias, the PMOS clamps and the PMOS halves of the refresh switches
PBIAS = spread(["XMBB", "XMQP", "XSpp", "XIr1p", "XIr2p", "XIpp", "XMQC", "XMBG", "XMpd1", "XMpd2", "XMpd3", "XMpd6",
                "XSr2p", "XSr6p", "XSr4p", "XSr8p", "XPc4", "XPc4d"])

# each booster's NMOS half, the right one a mirror image of the left
BOOSTER_NMOS = [(None, False)] + [(d, False) for d in alternate("XBp/XML1", "XBp/XML2", 2 * unit_count("XBp/XML1"))
                                  + alternate("XBp/XMA1", "XBp/XMA2", 2 * unit_count("XBp/XMA1"))
                                  + units_of("XBp/XMAT")] + [(None, False)]
BOOSTER_NMOS_RIGHT = [(booster_pairs().get(d, d), True) for d, _ in reversed(BOOSTER_NMOS)]

NBIAS = [(None, False)] + [(d, False) for d in units_of("XMNC1", "XMNC2", "XMQ", "XMQCN", "XMBGN",
                                                        "XMpd9", "XMpd10", "XMpd11")] + [(None, False)]

SWITCH = [(None, False)] + [(d, False) for d in units_of("XIpn", "XIr1n", "XIr2n", "XSr1", "XSr3", "XSr2", "XSr4",
                                                         "XSr6", "XSr8", "XSr5", "XSr7", "XPc3", "XPc3d")] + [(None, False)]

PRECHARGE = [(None, False)] + [(d, False) for d in units_of("XPc1", "XSpn", "XPc2")] + [(None, False)]

ROWS = {
    "cascode": Row("cascode", "p", "vdd", CASCODE,
                   order=["dp", "outp", ("gp", "gn"), ("XBp/f1", "XBn/f1"), ("XBp/f2", "XBn/f2"),
                          ("XBp/x", "XBn/x"), "outn", "dn"]),
    "load": Row("load", "p", "vdd", LOAD, order=["dp", "ref", "vbp", "dn"]),
    "tail": Row("tail", "p", "vdd", TAIL),
    "pbias": Row("pbias", "p", "vdd", PBIAS),
}
for k in range(SINK_ROWS):
    order = ["fp", "nbx", "fn"] if k % 2 == 0 else ["fn", "nbx", "fp"]
    ROWS[SINKS[k]] = Row(SINKS[k], "n", "vss", sink_row(k), order=order)
for k in range(NCASCODE_ROWS):
    order = ["fp", "outp", "vbn", "nbx", "outn", "fn"]
    ROWS[NCASCODES[k]] = Row(NCASCODES[k], "n", "vss", ncascode_row(k), order=order if k % 2 == 0 else order[::-1])
for k in range(PAIR_ROWS):
    order = ["fp", "fn"] if k % 2 == 0 else ["fn", "fp"]
    ROWS[PAIRS[k]] = Row(PAIRS[k], "p", "tail", pair_row(k), order=order)

# columns beside the input pair's well: bias and switches below, each
# booster's NMOS half on top, next to its PMOS half in the cascode row
RING = 0.9
WELL_MARGIN = 0.7
X_PAIR = ROWS["pair1"].right + 1.2
COLUMN_EDGE = X_PAIR + WELL_MARGIN + 1.6
for name, units, side in [("nbias", NBIAS, -1), ("boosterp", BOOSTER_NMOS, -1),
                          ("switch", SWITCH, 1), ("precharge", PRECHARGE, 1), ("boostern", BOOSTER_NMOS_RIGHT, 1)]:
    width = Row(name, "n", "vss", units).total
    ROWS[name] = Row(name, "n", "vss", units, center=side * (COLUMN_EDGE + width / 2))
LEFT_COLUMN = ["nbias", "boosterp"]
RIGHT_COLUMN = ["switch", "precharge", "boostern"]



def check_units():
    placed = {}
    for row in ROWS.values():
        for unit in row.units:
            if unit.device:
                placed[unit.device] = placed.get(unit.device, 0) + 1
    for name, device in DEVICES.items():
        if device["model"] in ("cap_cmim", "rppd"):
            continue
        if fingers(name) % unit_shape(name)[0]:
            stop(f"{name}: {fingers(name)} fingers do not split into units of {unit_shape(name)[0]}")
        if placed.get(name, 0) != unit_count(name):
            stop(f"{name}: {placed.get(name, 0)} units placed, {unit_count(name)} needed")


check_units()


def resistor_ends(device):
    """Offsets of a rppd's two ends from its centre once it is turned on its side."""
    width = microns(DEVICES[device]["params"]["w"])
    length = microns(DEVICES[device]["params"]["l"])
    cell = pcell("rppd", w=f"{width:.3f}u", l=f"{length:.3f}u")
    ends = sorted(b.center().y - length / 2 for b in cell_boxes(cell, METAL1))
    return cell, width, length, [-ends[1], -ends[0]]


# Trunk positions follow the rows: columns are counted outwards from the
# pair's well, rails from the rings, and the output trunks run down the gap
# between Cr and Cc. A resize then needs no new coordinates.
PMOS_ROWS = ["cascode", "load", "tail", "pbias"]
NMOS_ROWS = SINKS[:SINK_ROWS // 2] + NCASCODES + SINKS[SINK_ROWS // 2:]
CAP_GAP = 2.6


def side(name):
    return microns(DEVICES[name]["params"]["w"]), microns(DEVICES[name]["params"]["l"])


# The vss trunks come down to the cap channel over the outer edge of CL, clear
# of its top-plate stub, so wider caps widen the ring.
CAP_EDGE = CAP_GAP / 2 + sum(side(name)[0] for name in ("XCrp", "XCcp", "XCLp")) + 2 * CAP_GAP
X_PWELL = max(ROWS[name].right for name in PMOS_ROWS) + 1.2
X_OUTER = max(max(r.right for r in ROWS.values()) + 1.4, X_PWELL + WELL_MARGIN + 2.0, CAP_EDGE + 2.6)


def column(slot):
    return COLUMN_EDGE + 1.0 + 1.2 * slot


OUTPUT_TRUNK = side("XCrp")[0] + CAP_GAP

# the boosters' reference resistors lie along the top of the PMOS well, each
# from its booster's reference trunk inwards
REFERENCE_OUTER = column(6)
REFERENCE_SPAN = resistor_ends("XRrp")[3][1] - resistor_ends("XRrp")[3][0]
REFERENCE_INNER = REFERENCE_OUTER - REFERENCE_SPAN

# trunks: Metal3 columns, each with the rows and cap channels that it serves

TRUNKS = {
    "vss": [(-X_OUTER + 2.6, NMOS_ROWS + LEFT_COLUMN + ["caps"]), (X_OUTER - 2.6, NMOS_ROWS + RIGHT_COLUMN + ["caps"])],
    "vdd": [(-X_PWELL + 1.8, PMOS_ROWS), (X_PWELL - 1.8, PMOS_ROWS)],

    # left column: booster p, then the bias lines
    "XBp/x": [(-column(0), ["boosterp", "cascode"])],
    "XBp/f2": [(-column(1), ["boosterp", "cascode"])],
    "XBp/f1": [(-column(2), ["boosterp", "cascode"])],
    "gp": [(-column(3), ["boosterp", "cascode"])],
    "pt": [(-column(4), ["caps", "pbias"])],
    "dp": [(-column(5), ["boosterp", "cascode", "load"])],
    "refp": [(-REFERENCE_OUTER, ["boosterp", "reference"])],
    "vbbc": [(-column(8), ["nbias", "cascode", "pbias"])],
    "vbpg": [(-column(9), ["nbias", "load", "pbias"])],
    "vbq": [(-column(10), ["nbias", "boosterp", "pbias"]), (column(10), ["boostern", "pbias"])],
    "pd": [(-column(11), ["nbias"])],
    "vbnc": [(-column(12), NCASCODES + ["nbias"])],
    "vbn": [(-column(13), NMOS_ROWS + ["nbias", "tail"])],

    # right column: booster n, then the switches
    "XBn/x": [(column(0), ["boostern", "cascode"])],
    "XBn/f2": [(column(1), ["boostern", "cascode"])],
    "XBn/f1": [(column(2), ["boostern", "cascode"])],
    "gn": [(column(3), ["boostern", "cascode"])],
    "dn": [(column(5), ["boostern", "cascode", "load"])],
    "refn": [(REFERENCE_OUTER, ["boostern", "reference"])],
    "prech": [(column(4), ["switch", "precharge", "pbias"])],
    "vbp": [(column(7), ["switch", "load", "pbias"])],
    "cms": [(column(11), ["switch", "caps", "pbias"])],
    # the sense-side plates of Cr sit at cms or at vbp, so they can lie beside cms
    "ros": [(column(12), ["switch", "caps", "pbias"])],
    "rop": [(column(13), ["switch", "caps"])],
    "ros2": [(column(14), ["switch", "caps", "pbias"])],
    "ron": [(column(15), ["switch", "caps"])],
    "p1": [(column(16), ["switch", "pbias"])],
    "p1l": [(column(17), ["switch", "pbias"])],
    "p2": [(column(18), ["switch", "pbias"])],
    "p2l": [(column(19), ["switch", "pbias"])],
    # far from cms, which it would kick when precharge ends
    "prechb": [(column(20), ["switch", "pbias"])],
    # Slots from 21 out lie too close to the vdd trunk to enter the PMOS
    # well, so they take nets that stay below it.
    "pm": [(column(21), ["precharge", "caps"])],
    "pn": [(column(22), ["precharge", "caps"])],
    "vcmo": [(column(23), ["switch"])],

    # near the axis
    "tail": [(0.0, PAIRS + ["tail"])],
    "inp": [(-2.5, PAIRS)],
    "inn": [(2.5, PAIRS)],
    "fp": [(-6.5, PAIRS + NMOS_ROWS)],
    "fn": [(6.5, PAIRS + NMOS_ROWS)],
    "outp": [(-OUTPUT_TRUNK, NCASCODES + ["cascode", "caps"]), (column(8), NCASCODES + ["switch", "precharge"])],
    "outn": [(OUTPUT_TRUNK, NCASCODES + ["cascode", "caps"]), (column(9), NCASCODES + ["switch", "precharge"])],
    "nbx": [(0.0, NMOS_ROWS)],
    "vbb": [(-10.5, ["cascode", "pbias"])],
    "vbt": [(-12.5, ["tail", "pbias"])],
    "cmg": [(10.5, ["load", "pbias"])],
    "pdb": [(12.5, ["pbias"])],
    "ref": [(-REFERENCE_INNER, ["load", "reference"]), (REFERENCE_INNER, ["load", "reference"])],
}
WIDE_TRUNKS = {"vdd": 1.0, "vss": 1.0}

# floorplan, bottom to top: caps, NMOS rows, the input pair's well between
# the columns, PMOS well


def stack(names, y, rail_from, rail_to):
    for name in names:
        row = ROWS[name]
        y += row.depth
        row.draw(y, rail_from(row), rail_to(row))
        y += row.top + ROW_SPACE
    return y - ROW_SPACE


def stack_height(names):
    return sum(ROWS[name].depth + ROWS[name].top for name in names) + ROW_SPACE * (len(names) - 1)


# Nets of one line share it where their spans do not overlap: the outputs
# and the output load's nodes then see the same neighbours on both sides.
# The sense node cms lies between the precharge divider's lines, which are
# still once precharge ends.
CAP_CHANNEL = ["vss", ("clp", "cln"), ("outp", "outn"), ("pt", "pn"), "cms", "pm", "rop", "ros", "ron", "ros2"]
CHANNEL_PITCH = 0.8


def mim(device, x, y, mirrored=False):
    """A cap_cmim with its lower left MIM corner at (x, y) and both plates
    brought up to Metal3 stubs above it. Returns the stub feet."""
    top_net, bottom_net = DEVICES[device]["nets"][:2]
    width = microns(DEVICES[device]["params"]["w"])
    length = microns(DEVICES[device]["params"]["l"])
    place(pcell("cmim", model="cap_cmim", w=f"{width:.3f}u", l=f"{length:.3f}u"), x, y)
    plate_top = y + length + 0.6
    top_x = x + 1.31
    bottom_x = x + width - 0.5
    if mirrored:
        top_x, bottom_x = 2 * x + width - top_x, 2 * x + width - bottom_x
    island = plate_top + 2.0
    box(TOPMETAL1, top_x - 1.0, y + length - 1.0, top_x + 1.0, island + 1.0)
    box(TOPVIA1, top_x - 0.21, island - 0.21, top_x + 0.21, island + 0.21)
    box(METAL5, top_x - 0.82, island - 0.82, top_x + 0.82, island + 0.82, top_net)
    via(4, top_x, island, top_net, 2, 2)
    via(3, top_x, island, top_net)
    box(METAL5, bottom_x - 0.45, plate_top - 0.2, bottom_x + 0.45, plate_top + 1.0, bottom_net)
    via(4, bottom_x, plate_top + 0.6, bottom_net)
    via(3, bottom_x, plate_top + 0.6, bottom_net)
    return [(top_net, top_x, island), (bottom_net, bottom_x, plate_top + 0.6)]


def resistor(device, x, y, flipped=False):
    """A rppd on its side, centred on (x, y), with both ends brought up to
    Metal3. Returns the ends as feet, the first net on the left unless flipped."""
    cell, width, length, ends = resistor_ends(device)
    place(cell, x + length / 2, y - width / 2, pya.DTrans.R90)
    nets = DEVICES[device]["nets"][:2]
    if flipped:
        nets = nets[::-1]
    feet = []
    for net, offset in zip(nets, ends):
        via(1, x + offset, y, net)
        via(2, x + offset, y, net)
        feet.append((net, x + offset, y))
    return feet


def channel(name, order, y, feet):
    """Metal4 lines, one per net, from the stubs of the caps to the trunks."""
    for k, nets in enumerate(order):
        ly = y + k * CHANNEL_PITCH
        for net in ([nets] if isinstance(nets, str) else nets):
            xs = []
            for foot_net, x, foot_y in feet:
                if foot_net == net:
                    box(METAL3, x - 0.15, foot_y, x + 0.15, ly + 0.2, net)
                    via(3, x, ly, net)
                    xs.append(x)
            for x in trunks_of(net, name):
                via(3, x, ly, net)
                reach(net, x, ly)
                xs.append(x)
            if len(xs) < 2:
                stop(f"channel {name}: net {net} has nothing to join")
            box(METAL4, min(xs) - 0.25, ly - 0.15, max(xs) + 0.25, ly + 0.15, net)
    return y + len(order) * CHANNEL_PITCH


# caps are placed from the axis outwards, left and right mirrored, with the
# plate's own pins on its upper edge
PIN_ROOM = 0.6 + 3.6


# Cr, Cc and the output load, p side left
feet = []
plates = {}
x = CAP_GAP / 2
small = [("XCrp", "XCrn"), ("XCcp", "XCcn"), ("XCLp", "XCLn")]
for left, right in small:
    width = side(left)[0]
    plates[left] = mim(left, -x - width, 0.0)
    plates[right] = mim(right, x, 0.0, mirrored=True)
    x += width + CAP_GAP
for stubs in plates.values():
    feet += stubs
y = max(side(left)[1] for left, _ in small) + PIN_ROOM


def between(device):
    return (plates[device][0][1] + plates[device][1][1]) / 2


# The output load's series resistors sit over Cc and the precharge divider
# over Cr, each between the stubs of the plates below it.
feet += resistor("XRzp", between("XCcp"), y - 2.0, flipped=True)
feet += resistor("XRzn", between("XCcn"), y - 2.0)
feet += resistor("XRpa", between("XCrp"), y - 2.0)
feet += resistor("XRpb", between("XCrn"), y - 2.0)
y = channel("caps", CAP_CHANNEL, y, feet) + 1.0

# NMOS rows inside the outer substrate ring
ring_bottom = y + RING
y = ring_bottom + 0.6
y = stack(NMOS_ROWS, y, lambda r: -X_OUTER, lambda r: X_OUTER)

# input pair in its own well, the columns beside it
band = y + 1.5
pair_ring_bottom = band + 0.8 + WELL_MARGIN
top_pair = stack(PAIRS, pair_ring_bottom + 0.6, lambda r: -X_PAIR, lambda r: X_PAIR)
pair_ring_top = top_pair + 0.6
ring(-X_PAIR, pair_ring_bottom, X_PAIR, pair_ring_top, "tail", False)
box(NWELL, -X_PAIR - WELL_MARGIN, pair_ring_bottom - WELL_MARGIN, X_PAIR + WELL_MARGIN, pair_ring_top + WELL_MARGIN)
column_top = max(pair_ring_top + WELL_MARGIN, band + max(stack_height(LEFT_COLUMN), stack_height(RIGHT_COLUMN)))
stack(LEFT_COLUMN, column_top - stack_height(LEFT_COLUMN), lambda r: -X_OUTER, lambda r: r.right + 0.3)
stack(RIGHT_COLUMN, column_top - stack_height(RIGHT_COLUMN), lambda r: r.left - 0.3, lambda r: X_OUTER)
y = column_top

# PMOS well with its own ring, the reference resistors along its top
pwell_ring_bottom = y + 2.5 + WELL_MARGIN
top_pmos = stack(PMOS_ROWS, pwell_ring_bottom + 0.6, lambda r: -X_PWELL, lambda r: X_PWELL)
strip = top_pmos + 1.6
for device, sign in [("XRrp", -1), ("XRrn", 1)]:
    ends = resistor(device, sign * (REFERENCE_OUTER + REFERENCE_INNER) / 2, strip, flipped=sign < 0)
    for net, x, foot_y in ends:
        if x not in trunks_of(net, "reference"):
            stop(f"{device}: end {net} at {x:.2f} has no trunk")
        reach(net, x, foot_y)
pwell_ring_top = strip + 1.6
ring(-X_PWELL, pwell_ring_bottom, X_PWELL, pwell_ring_top, "vdd", False)
box(NWELL, -X_PWELL - WELL_MARGIN, pwell_ring_bottom - WELL_MARGIN, X_PWELL + WELL_MARGIN, pwell_ring_top + WELL_MARGIN)
ring_top = pwell_ring_top + WELL_MARGIN + 1.5
ring(-X_OUTER, ring_bottom, X_OUTER, ring_top, "vss", True)

# trunks
label_at = {}
for net, trunks in TRUNKS.items():
    for x, places in trunks:
        ys = trunk_reach.get((net, x))
        if not ys:
            stop(f"trunk of {net} at {x} reaches nothing")
        half = WIDE_TRUNKS.get(net, TRACK_WIDTH) / 2
        box(METAL3, x - half, min(ys) - 0.25, x + half, max(ys) + 0.25, net)
        label_at.setdefault(net, (x, max(ys)))

# ports, labelled on Metal3 in the top cell
for net in PORTS:
    if net not in label_at:
        stop(f"port {net} has no trunk to carry its label")
    x, y = label_at[net]
    box((METAL3[0], PIN), x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer((METAL3[0], PIN))).insert(pya.DText(net, pya.DTrans(pya.DVector(grid(x), grid(y)))))


def check_spacing():
    """Shapes of different nets on one metal must keep the wide-line space."""
    problems = []
    for spec in METALS:
        nets = sorted(n for s, n in net_shapes if s == spec)
        regions = {}
        for net in nets:
            region = pya.Region()
            for shape in net_shapes[(spec, net)]:
                region.insert(pya.Box.from_dbox(shape.transformed(pya.DCplxTrans(1 / layout.dbu))))
            regions[net] = region.merged()
        for i, first in enumerate(nets):
            grown = regions[first].sized(int(0.22 / layout.dbu))
            for second in nets[i + 1:]:
                overlap = grown & regions[second]
                if not overlap.is_empty():
                    where = overlap.bbox().center()
                    problems.append(f"{spec}: {first} and {second} closer than 0.22 um near "
                                    f"({where.x * layout.dbu:.2f}, {where.y * layout.dbu:.2f})")
    return problems


problems = check_spacing()
for problem in problems:
    print(problem)
if problems:
    stop(f"{len(problems)} routing conflicts")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)
box_all = top.dbbox()
print(f"wrote {GDS}: {box_all.width():.1f} x {box_all.height():.1f} um")
