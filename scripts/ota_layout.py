# Draws the ota cell from cells/ota.spice with the kit's PCells (klayout -zz -r scripts/ota_layout.py)

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "ota.spice")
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

def read_schematic(path, name):
    devices = {}
    ports = []
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = {"model": plain[-1], "nets": plain[:-1], "params": params}
    return ports, devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


PORTS, DEVICES = read_schematic(SCHEMATIC, "ota")

# Units of each transistor: fingers per unit and finger width. The units of a
# device add up to its schematic width, and LVS merges them back into one.
# Keep the schematic's finger width: LVS would pass a narrower one, but the
# model's narrow-width shift moved the output common mode by 4 to 6 mV.
UNITS = {
    "XM0": (2, 4.0), "XM9": (2, 4.0), "XM10": (2, 4.0),
    "XMBP": (2, 4.0), "XMBCP": (2, 4.0),
    "XM7": (2, 4.0), "XM8": (2, 4.0), "XMBPX": (2, 4.14),
    "XMBPC": (1, 5.0), "XMpd1": (1, 1.0), "XMpd2": (1, 1.0),
    "XM1": (2, 5.0), "XM2": (2, 5.0),
    "XM3a": (2, 4.0), "XM4a": (2, 4.0), "XMBN": (2, 3.6),
    "XM5": (2, 4.0), "XM6": (2, 4.0),
    "XM3b": (1, 2.0), "XM4b": (1, 2.0),
    "XMBNX": (1, 16.0), "XMBCC": (1, 16.0), "XMBNC": (1, 2.0), "XMBCM": (1, 4.5),
    "XSr1": (1, 1.0), "XSr2": (1, 1.0), "XSr3": (1, 1.0), "XSr4": (1, 1.0),
    "XSr5": (1, 1.0), "XSr6": (1, 1.0), "XSr7": (1, 1.0), "XSr8": (1, 1.0),
    "XPc1": (1, 2.0), "XPc2": (1, 2.0), "XPc3": (1, 1.0),
    "XMpd3": (1, 1.0), "XMpd4": (1, 1.0), "XMpd5": (1, 1.0), "XMpd6": (1, 1.0),
}


def unit_count(device):
    fingers, finger_width = UNITS[device]
    width = microns(DEVICES[device]["params"]["w"])
    count = round(width / (fingers * finger_width))
    drawn = count * fingers * finger_width
    if count < 1 or abs(drawn - width) > 0.01 * width:
        stop(f"{device}: units of {fingers} x {finger_width} um do not make {width} um")
    return count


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


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(grid(x), grid(y)))))


class Unit:
    """One PCell of a row, with the nets of its strips and gate."""

    def __init__(self, device, rail, template):
        self.device = device
        if device is None:
            self.nets = {"d": rail, "g": rail, "s": rail}
        else:
            drain, gate, source, _ = DEVICES[device]["nets"]
            self.nets = {"d": drain, "g": gate, "s": source}
        fingers, finger_width = UNITS[template]
        model = DEVICES[template]["model"]
        name = "pmos" if model.endswith("pmos") else "nmos"
        length = DEVICES[template]["params"]["l"]
        self.cell = pcell(name, model=model, w=f"{fingers * finger_width:.3f}u", l=length, ng=str(fingers))
        self.active = max(cell_boxes(self.cell, ACTIV), key=lambda item: item.width())
        self.strips = [s for s in cell_boxes(self.cell, METAL1) if s.height() > 0.5 * self.active.height()]
        self.gates = cell_boxes(self.cell, GATPOLY)
        self.width = self.active.width()
        self.height = self.active.height()


class Row:
    """Units in a line, with tracks below, across and above them and a rail on top."""

    def __init__(self, name, kind, rail, pattern, legend, dummy, center=0.0, order=None):
        self.name = name
        self.kind = kind
        self.rail = rail
        self.center = center
        self.units = []
        for token in pattern.split():
            device = legend[token]
            self.units.append(Unit(device, rail, device or dummy))
        nets = []
        for unit in self.units:
            for terminal in ("s", "d"):
                net = unit.nets[terminal]
                if net != rail and net not in nets:
                    nets.append(net)
        if order:
            missing = set(nets) ^ set(order)
            if missing:
                stop(f"row {name}: track order differs from its nets in {sorted(missing)}")
            nets = list(order)
        # spread the tracks over the fingers where they fit, to cut their coupling
        tallest = max(u.height for u in self.units)
        pitch = TRACK_PITCH
        if len(nets) > 1:
            pitch = min(2 * TRACK_PITCH, max(TRACK_PITCH, (tallest - 2 * FIRST_TRACK) / (len(nets) - 1)))
        self.tracks = {net: grid(FIRST_TRACK + pitch * k) for k, net in enumerate(nets)}
        gates = []
        for unit in self.units:
            if unit.nets["g"] not in gates:
                gates.append(unit.nets["g"])
        self.gate_tracks = {net: FIRST_GATE_TRACK - TRACK_PITCH * k for k, net in enumerate(gates)}
        self.total = sum(u.width for u in self.units) + UNIT_GAP * (len(self.units) - 1)
        highest_track = max(self.tracks.values(), default=0.0) + 0.145
        self.rail_y = max(tallest, highest_track) + RAIL_OFFSET
        self.depth = -(min(self.gate_tracks.values()) - TRACK_WIDTH / 2)
        self.top = self.rail_y + RAIL_WIDTH / 2
        self.left = center - self.total / 2
        self.right = center + self.total / 2
        self.y = None

    def draw(self, y, rail_from, rail_to):
        self.y = y
        self.pins = {}
        x = self.left
        for unit in self.units:
            self.draw_unit(unit, x - unit.active.left, y - unit.active.bottom)
            x += unit.width + UNIT_GAP
        if self.kind == "p":
            tallest = max(u.height for u in self.units)
            box(PSD, self.left - 0.18, y - 0.3, self.right + 0.18, y + tallest + 0.3)
        ry = y + self.rail_y
        box(METAL1, rail_from, ry - RAIL_WIDTH / 2, rail_to, ry + RAIL_WIDTH / 2, self.rail)
        tap(rail_from, rail_to, ry, self.kind == "n")
        self.draw_tracks()

    def draw_unit(self, unit, x0, y0):
        place(unit.cell, x0, y0)
        bottom = y0 + unit.active.bottom
        top_edge = y0 + unit.active.top
        for index, strip in enumerate(unit.strips):
            net = unit.nets["s" if index % 2 == 0 else "d"]
            cx = x0 + strip.center().x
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
        xs = [x0 + g.center().x for g in unit.gates]
        strap_left = min(x0 + g.left for g in unit.gates)
        strap_right = max(x0 + g.right for g in unit.gates)
        strap_left = min(strap_left, xs[0] - 0.15)
        strap_right = max(strap_right, xs[-1] + 0.15)
        box(GATPOLY, strap_left, bottom - 0.56, strap_right, bottom - 0.16)
        for cx in xs:
            box(CONT, cx - 0.08, bottom - 0.44, cx + 0.08, bottom - 0.28)
        box(METAL1, xs[0] - 0.08, bottom - 0.49, xs[-1] + 0.08, bottom - 0.23, net)
        stub = x0 + unit.active.center().x
        gy = self.y + self.gate_tracks[net]
        box(METAL1, stub - 0.13, gy - 0.145, stub + 0.13, bottom - 0.23, net)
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
    start = (x1 + x2) / 2 - (count - 1) * 0.38 / 2
    for i in range(count):
        cx = start + i * 0.38
        box(CONT, cx - CONTACT / 2, y - CONTACT / 2, cx + CONTACT / 2, y + CONTACT / 2)


def vertical_tap(x, y1, y2, substrate):
    box(ACTIV, x - TAP_WIDTH / 2, y1, x + TAP_WIDTH / 2, y2)
    if substrate:
        box(PSD, x - TAP_WIDTH / 2 - 0.1, y1 - 0.1, x + TAP_WIDTH / 2 + 0.1, y2 + 0.1)
    count = int((y2 - y1 - 0.14 - CONTACT) / 0.38) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.38 / 2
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


# row patterns, one letter per unit, d for a dummy

def swap(pattern, first="a", second="b"):
    table = {first: second, second: first}
    return " ".join(table.get(t, t) for t in pattern.split())


def symmetric(half, middle=""):
    """Half a row, an optional middle, and the half mirrored with a and b swapped."""
    return " ".join(filter(None, [half, middle, swap(" ".join(reversed(half.split())))]))


# tail M0 (t) and loads M9 (a), M10 (b) on vbp; alternate rows swap a and b
LOAD = symmetric("d t a b t a b t a t b a t b t a b t", "t")
LOAD_LEGEND = {"t": "XM0", "a": "XM9", "b": "XM10", "d": None}

# PMOS cascodes M7 (a), M8 (b), with MBPX (x) on the axis
CASCODE_HALF = "d a b b a a b b a a b b a a b b a a b"
CASCODE_TOP = symmetric(CASCODE_HALF + " x x")
CASCODE_BOTTOM = symmetric(swap(CASCODE_HALF) + " x", "x")
CASCODE_LEGEND = {"a": "XM7", "b": "XM8", "x": "XMBPX", "d": None}

PBIAS = "d p p p p c c k e f c c p p p p d"
PBIAS_LEGEND = {"p": "XMBP", "c": "XMBCP", "k": "XMBPC", "e": "XMpd1", "f": "XMpd2", "d": None}

# input pair M1 (a) and M2 (b), cross-coupled over two rows
PAIR = "d a b a b a b d"
PAIR_LEGEND = {"a": "XM1", "b": "XM2", "d": None}

# sinks M3a (a), M4a (b), with MBN (n) on the axis; alternate rows swap a and b
SINK = symmetric("d a b b a a b b a a b a", "n")
SINK_LEGEND = {"a": "XM3a", "b": "XM4a", "n": "XMBN", "d": None}

NCASCODE = symmetric("d" + " a b b a" * 5)
NCASCODE_LEGEND = {"a": "XM5", "b": "XM6", "d": None}

SHARE = symmetric("d a b b a a b b a a b b a a")
SHARE_LEGEND = {"a": "XM3b", "b": "XM4b", "d": None}

NBIAS = "d x c k m d"
NBIAS_LEGEND = {"x": "XMBNX", "c": "XMBCC", "k": "XMBNC", "m": "XMBCM", "d": None}

SWITCH = "d 1 3 2 4 9 q 0 6 8 5 7 r s t u d"
SWITCH_LEGEND = {
    "1": "XSr1", "2": "XSr2", "3": "XSr3", "4": "XSr4",
    "5": "XSr5", "6": "XSr6", "7": "XSr7", "8": "XSr8",
    "9": "XPc1", "0": "XPc2", "q": "XPc3",
    "r": "XMpd3", "s": "XMpd4", "t": "XMpd5", "u": "XMpd6", "d": None,
}

ROWS = {
    "load1": Row("load1", "p", "vdd", LOAD, LOAD_LEGEND, "XM0", order=["dp", "tail", "dn"]),
    "load2": Row("load2", "p", "vdd", swap(LOAD), LOAD_LEGEND, "XM0", order=["dn", "tail", "dp"]),
    "load3": Row("load3", "p", "vdd", LOAD, LOAD_LEGEND, "XM0", order=["dp", "tail", "dn"]),
    "load4": Row("load4", "p", "vdd", swap(LOAD), LOAD_LEGEND, "XM0", order=["dn", "tail", "dp"]),
    "cascode1": Row("cascode1", "p", "vdd", CASCODE_TOP, CASCODE_LEGEND, "XM7",
                    order=["dp", "outp", "pbx", "vbp", "outn", "dn"]),
    "cascode2": Row("cascode2", "p", "vdd", CASCODE_BOTTOM, CASCODE_LEGEND, "XM7",
                    order=["dp", "outp", "pbx", "vbp", "outn", "dn"]),
    "pbias": Row("pbias", "p", "vdd", PBIAS, PBIAS_LEGEND, "XMBP"),
    "pair1": Row("pair1", "p", "tail", PAIR, PAIR_LEGEND, "XM1", order=["fp", "fn"]),
    "pair2": Row("pair2", "p", "tail", swap(PAIR), PAIR_LEGEND, "XM1", order=["fn", "fp"]),
    "sink1": Row("sink1", "n", "vss", SINK, SINK_LEGEND, "XM3a", order=["fp", "nbx", "fn"]),
    "sink2": Row("sink2", "n", "vss", swap(SINK), SINK_LEGEND, "XM3a", order=["fn", "nbx", "fp"]),
    "ncascode": Row("ncascode", "n", "vss", NCASCODE, NCASCODE_LEGEND, "XM5",
                    order=["fp", "outp", "outn", "fn"]),
    "share": Row("share", "n", "vss", SHARE, SHARE_LEGEND, "XM3b"),
    "nbias": Row("nbias", "n", "vss", NBIAS, NBIAS_LEGEND, "XMBNX", center=-34.0),
    "switch": Row("switch", "n", "vss", SWITCH, SWITCH_LEGEND, "XSr2", center=34.0),
}


def check_units():
    placed = {}
    for row in ROWS.values():
        for unit in row.units:
            if unit.device:
                placed[unit.device] = placed.get(unit.device, 0) + 1
    for name, device in DEVICES.items():
        if device["model"] == "cap_cmim":
            continue
        if placed.get(name, 0) != unit_count(name):
            stop(f"{name}: {placed.get(name, 0)} units placed, {unit_count(name)} needed")


check_units()

# trunks: Metal3 columns, each with the rows and cap channels that it serves
PMOS_ROWS = ["load1", "load2", "load3", "load4", "cascode1", "cascode2", "pbias"]
LOADS = ["load1", "load2", "load3", "load4"]
CASCODES = ["cascode1", "cascode2"]
PAIRS = ["pair1", "pair2"]
SINKS = ["sink1", "sink2"]
NMOS_ROWS = SINKS + ["ncascode", "share"]

TRUNKS = {
    "vss": [(-54.5, NMOS_ROWS + ["nbias", "decaps", "caps"]), (53.0, NMOS_ROWS + ["switch"])],
    "vdd": [(-47.0, PMOS_ROWS + ["decaps"]), (47.0, PMOS_ROWS)],
    "vbpc": [(-45.5, CASCODES + ["pbias", "decaps"])],
    "vbp": [(45.5, LOADS + ["pbias", "decaps"]), (12.5, CASCODES + ["pbias"])],
    "vbnc": [(-41.0, ["nbias", "ncascode", "decaps"]), (38.2, ["switch", "ncascode"])],
    "vbn": [(-38.0, ["nbias"] + SINKS + ["decaps"]), (37.0, ["switch"] + SINKS)],
    "nbx": [(-32.0, ["nbias"] + SINKS)],
    "vbncm": [(-21.0, ["pbias", "nbias"]), (21.0, ["pbias", "switch"])],
    "pbx": [(-13.0, CASCODES + ["pbias"])],
    "pdb": [(17.0, ["pbias"])],
    "dp": [(-17.0, LOADS + CASCODES)],
    "dn": [(14.0, LOADS + CASCODES)],
    "tail": [(0.0, LOADS + PAIRS)],
    "inp": [(-2.5, PAIRS)],
    "inn": [(2.5, PAIRS)],
    "fp": [(-6.5, PAIRS + NMOS_ROWS + ["caps"])],
    "fn": [(6.5, PAIRS + NMOS_ROWS + ["caps"])],
    "outp": [(-10.0, CASCODES + ["ncascode", "caps"]), (24.0, ["ncascode", "switch"])],
    "outn": [(10.0, CASCODES + ["ncascode", "caps"]), (25.5, ["ncascode", "switch"])],
    "cmg": [(40.6, ["share", "switch"])],
    "cms": [(27.0, ["switch", "caps"])],
    "vcmo": [(28.5, ["switch"])],
    "rop": [(31.0, ["switch", "caps"])],
    "ros": [(32.2, ["switch", "caps"])],
    "ron": [(33.4, ["switch", "caps"])],
    "ros2": [(34.6, ["switch", "caps"])],
    "p1": [(35.8, ["switch"])],
    "p2": [(39.4, ["switch"])],
    "prech": [(41.8, ["switch"])],
    "pd": [(43.0, ["switch"])],
}
WIDE_TRUNKS = {"vdd": 1.0, "vss": 1.0}

# floorplan, bottom to top: small caps, decaps, NMOS rows, bias rows beside the
# input pair, PMOS well
RING = 0.9
X_OUTER = max(r.right for r in ROWS.values()) + 1.4
X_PWELL = max(ROWS[name].right for name in PMOS_ROWS) + 1.2
X_PAIR = ROWS["pair1"].right + 1.2
WELL_MARGIN = 0.7


def stack(names, y, rail_from, rail_to):
    for name in names:
        row = ROWS[name]
        y += row.depth
        row.draw(y, rail_from(row), rail_to(row))
        y += row.top + ROW_SPACE
    return y - ROW_SPACE


# Nets of one line share it where their spans do not overlap: the folding nodes
# and the outputs then see the same neighbours on both sides of the axis.
CAP_CHANNEL = ["vss", ("fp", "fn"), ("outp", "outn"), "cms", "rop", "ros", "ron", "ros2"]
DECAP_CHANNEL = ["vss", "vbn", "vbnc", "vbpc", "vbp", "vdd"]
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
CAP_GAP = 2.6
PIN_ROOM = 0.6 + 3.6

def side(name):
    return microns(DEVICES[name]["params"]["w"]), microns(DEVICES[name]["params"]["l"])


# small caps: Cr, Cc and the folding-node MIMs, p side left
feet = []
x = CAP_GAP / 2
small = [("XCrp", "XCrn"), ("XCcp", "XCcn"), ("XC2p", "XC2n")]
for left, right in small:
    width = side(left)[0]
    feet += mim(left, -x - width, 0.0)
    feet += mim(right, x, 0.0, mirrored=True)
    x += width + CAP_GAP
y = max(side(left)[1] for left, _ in small) + PIN_ROOM
y = channel("caps", CAP_CHANNEL, y, feet) + 1.0

# decoupling MIMs in one row, PMOS lines left and NMOS lines right
feet = []
decaps = ["XCdbp", "XCdbpc", "XCdbnc", "XCdbn"]
x = -(sum(side(name)[0] for name in decaps) + CAP_GAP * (len(decaps) - 1)) / 2
for k, name in enumerate(decaps):
    feet += mim(name, x, y, mirrored=k >= len(decaps) // 2)
    x += side(name)[0] + CAP_GAP
y += max(side(name)[1] for name in decaps) + PIN_ROOM
y = channel("decaps", DECAP_CHANNEL, y, feet) + 1.0

# NMOS rows inside the outer substrate ring
ring_bottom = y + RING
y = ring_bottom + 0.6
y = stack(["share", "sink1", "ncascode", "sink2"], y, lambda r: -X_OUTER, lambda r: X_OUTER)

# input pair in its own well, bias NMOS and switches beside it
band = y + 1.5
pair_ring_bottom = band + 0.8 + WELL_MARGIN
top_pair = stack(PAIRS, pair_ring_bottom + 0.6, lambda r: -X_PAIR, lambda r: X_PAIR)
pair_ring_top = top_pair + 0.6
ring(-X_PAIR, pair_ring_bottom, X_PAIR, pair_ring_top, "tail", False)
box(NWELL, -X_PAIR - WELL_MARGIN, pair_ring_bottom - WELL_MARGIN, X_PAIR + WELL_MARGIN, pair_ring_top + WELL_MARGIN)
top_bias = stack(["nbias"], band, lambda r: -X_OUTER, lambda r: r.right + 0.3)
top_switch = stack(["switch"], band, lambda r: r.left - 0.3, lambda r: X_OUTER)
y = max(pair_ring_top + WELL_MARGIN, top_bias, top_switch)

# PMOS well with its own ring
pwell_ring_bottom = y + 2.5 + WELL_MARGIN
top_pmos = stack(["cascode2", "cascode1"] + LOADS + ["pbias"], pwell_ring_bottom + 0.6,
                 lambda r: -X_PWELL, lambda r: X_PWELL)
pwell_ring_top = top_pmos + 0.6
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
