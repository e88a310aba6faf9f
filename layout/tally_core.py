# ==============================================================================
# tally_core.py
# Drawn integrator, trim array, detector and reset
# ==============================================================================

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "tally_core.gds")

# ------------------------------------------------------------------------------
# SKY130 layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "lvtn": (125, 44),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}

# Routing pitches
PITCH = 0.46        # met1 stubs and met2 tracks
EDGE = 0.35         # channel edge to the first track
GUARD = 0.8         # extra space below a guarded track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tally_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def read_subckt(path):
    """Ports and devices of the one .subckt in a cell file."""
    lines = []
    for raw in open(os.path.join(ROOT, path)):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0][0] in "xX":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                            "params": {key: float(value) for key, value in params.items()}})
        elif words[0][0] in "cCrRlL":
            sys.exit("%s: ideal element %s cannot be drawn" % (path, words[0]))
    return ports, devices


def mapped(devices, ports, actual, prefix):
    """Block devices with their nets renamed to the core's."""
    rename = dict(zip(ports, actual))
    result = []
    for device in devices:
        copy = dict(device)
        copy["nodes"] = [rename.get(node, prefix + node) for node in device["nodes"]]
        result.append(copy)
    return result


# ------------------------------------------------------------------------------
# Channel: horizontal met2 tracks, one net each, reached by vertical met1 stubs
# ------------------------------------------------------------------------------
class Channel:
    def __init__(self):
        self.pins = []          # (net, x, kind) with kind top, bottom, through, via2
        self.first = []         # nets given the tracks next to the top edge
        self.last = []          # nets given the tracks next to the bottom edge
        self.guarded = []       # nets of first kept GUARD away from the next track
        self.guards = 0

    def add(self, net, x, kind):
        self.pins.append((net, x, kind))

    def assign(self):
        spans = {}
        for net, x, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        order = [net for net in self.first if net in spans]
        order += sorted((net for net in spans if net not in self.first + self.last),
                        key=lambda net: spans[net][0])
        # Left-edge packing, so nets that do not overlap share a track
        tracks, ends = {}, []
        for net in order:
            low, high = spans[net]
            for number, end in enumerate(ends):
                if net not in self.first and end + 0.8 < low:
                    tracks[net], ends[number] = number, high
                    break
            else:
                tracks[net] = len(ends)
                ends.append(high)
        for net in self.last:
            if net in spans:
                tracks[net] = len(ends)
                ends.append(spans[net][1])
        self.tracks, self.spans, self.count = tracks, spans, max(len(ends), 1)
        self.guards = sum(1 for net in self.guarded if net in tracks)
        return self.count

    def height(self):
        return 2 * EDGE + (self.count - 1) * PITCH + self.guards * GUARD

    def track_y(self, net):
        number = self.tracks[net]
        above = sum(1 for other in self.guarded
                    if other in self.tracks and self.tracks[other] < number)
        return self.y_top - EDGE - number * PITCH - above * GUARD

    def draw(self, y_top):
        self.y_top = y_top
        y_bottom = y_top - self.height()
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            rect("met2", low - 0.16, y - 0.13, high + 0.16, y + 0.13)
        for net, x, kind in self.pins:
            y = self.track_y(net)
            if kind == "via2":
                rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
                square("via2", x, y, 0.1)
                continue
            square("via1", x, y, 0.075)
            if kind == "top":
                rect("met1", x - 0.13, y_top, x + 0.13, y - 0.16)
            elif kind == "bottom":
                rect("met1", x - 0.13, y_bottom, x + 0.13, y + 0.16)
        return y_bottom


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mos_plan(x0, length, fingers, gate_left=False):
    """Contact columns and gate contact of a transistor whose first column is x0."""
    pitch = max(PITCH, round((length + 0.31) * 200) / 200.0)
    if gate_left:
        gate_x = x0
        columns = [x0 + PITCH + k * pitch for k in range(fingers + 1)]
        right = columns[-1] + 0.145
    else:
        columns = [x0 + k * pitch for k in range(fingers + 1)]
        gate_x = columns[-1] + PITCH
        right = gate_x + 0.185
    return columns, gate_x, pitch, right


def mos(x0, y_edge, up, length, width, nets, gate, gate_left=False, local=(), short=False,
        lvt=False):
    """Draws a transistor beside a channel edge at y_edge, growing away from it.

    up is True when the channel lies below. Returns the pins that reach the
    channel and the columns of nets in local, which the caller connects.
    """
    sign = 1 if up else -1

    def y(u):
        return y_edge + sign * u

    def box(layer, x1, u1, x2, u2):
        rect(layer, x1, y(u1), x2, y(u2))

    fingers = len(nets) - 1
    finger = width / fingers
    columns, gate_x, pitch, _ = mos_plan(x0, length, fingers, gate_left)
    diff_u = 0.68
    far = diff_u + finger

    box("diff", columns[0] - 0.145, diff_u, columns[-1] + 0.145, far)
    if lvt:
        box("lvtn", columns[0] - 0.325, diff_u - 0.18, columns[-1] + 0.325, far + 0.31)

    # Gates joined by a bar on the channel side, one contact at its end
    centres = [(columns[k] + columns[k + 1]) / 2 for k in range(fingers)]
    for centre in centres:
        box("poly", centre - length / 2, 0.15, centre + length / 2, far + 0.13)
    if gate_left:
        box("poly", gate_x - 0.135, 0.15, centres[-1] + length / 2, 0.48)
    else:
        box("poly", centres[0] - length / 2, 0.15, gate_x + 0.135, 0.48)
    box("licon", gate_x - 0.085, 0.23, gate_x + 0.085, 0.40)
    box("npc", gate_x - 0.185, 0.13, gate_x + 0.185, 0.50)
    box("li", gate_x - 0.085, 0.14, gate_x + 0.085, 0.49)
    box("mcon", gate_x - 0.085, 0.23, gate_x + 0.085, 0.40)
    box("met1", gate_x - 0.13, 0.0, gate_x + 0.13, 0.46)
    pins = [(gate, gate_x)]

    # Source and drain columns
    count = max(1, int((finger - 0.29) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = diff_u + (finger - span) / 2
    cuts = max(1, int((span - 0.17) / 0.36 + 1e-6) + 1)
    cut_span = (cuts - 1) * 0.36 + 0.17
    cut_start = start + (span - cut_span) / 2
    locals_ = []
    # Short met1 keeps the source and drain stubs of the devices on INT from
    # coupling along the whole finger; li carries the current there.
    if short:
        cuts, cut_span, cut_start = 1, 0.17, start
    for net, x in zip(nets, columns):
        for k in range(count):
            box("licon", x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
        box("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
        for k in range(cuts):
            box("mcon", x - 0.085, cut_start + k * 0.36, x + 0.085, cut_start + k * 0.36 + 0.17)
        if net in local:
            box("met1", x - 0.13, cut_start - 0.06, x + 0.13, cut_start + cut_span + 0.06)
            locals_.append((net, x, y(cut_start + cut_span + 0.06)))
        else:
            box("met1", x - 0.13, 0.0, x + 0.13, cut_start + cut_span + 0.06)
            pins.append((net, x))
    return pins, locals_, far


def tap_rail(kind, x1, x2, y_low):
    """A tap strip 0.41 um tall from y_low, with li and a met1 rail on top."""
    rect("tap", x1, y_low, x2, y_low + 0.41)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y_low - 0.125, x2 + 0.125, y_low + 0.535)
    count = int((x2 - x1 - 0.41) / 0.5) + 1
    for k in range(count):
        x = x1 + 0.205 + k * 0.5
        square("licon", x, y_low + 0.205, 0.085)
        square("mcon", x, y_low + 0.205, 0.085)
    rect("li", x1 + 0.04, y_low + 0.12, x1 + 0.37 + (count - 1) * 0.5, y_low + 0.29)
    rect("met1", x1 + 0.06, y_low + 0.06, x1 + 0.35 + (count - 1) * 0.5, y_low + 0.35)
    return y_low + 0.205


def via_stack_m1_m2(x, y):
    square("via1", x, y, 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via3_grid(x1, y1, x2, y2):
    """Via3 over a MIM top plate, 0.14 um in from the capm edge."""
    nx = int((x2 - x1 - 0.28 - 0.2) / 0.4 + 1e-6) + 1
    ny = int((y2 - y1 - 0.28 - 0.2) / 0.4 + 1e-6) + 1
    x0 = (x1 + x2) / 2 - (nx - 1) * 0.2
    y0 = (y1 + y2) / 2 - (ny - 1) * 0.2
    for i in range(nx):
        for j in range(ny):
            square("via3", x0 + i * 0.4, y0 + j * 0.4, 0.1)


def mim(x1, y1, x2, y2):
    """Capm with its met3 bottom plate and met4 top plate."""
    rect("capm", x1, y1, x2, y2)
    rect("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    rect("met4", x1, y1, x2, y2)
    via3_grid(x1, y1, x2, y2)


def implant(layer, x1, x2, y1, y2):
    """One implant block over a zone of devices, 0.125 um past the diffusion."""
    rect(layer, x1 - 0.3, min(y1, y2) - 0.125, x2 + 0.3, max(y1, y2) + 0.125)


# ==============================================================================
# Netlist of the core
# ==============================================================================
core_ports, core_devices = read_subckt("cells/tally_core.spice")
blocks = {}
for device in core_devices:
    if device["model"].startswith("tally_"):
        blocks[device["model"]] = device["nodes"]


def block(cell):
    ports, devices = read_subckt("cells/%s.spice" % cell)
    return mapped(devices, ports, blocks[cell], cell.replace("tally_", "") + "/")


di = block("tally_di")
capdac = block("tally_capdac")
detect = block("tally_detect")
reset = block("tally_reset")
decaps = [device for device in core_devices if device["model"].endswith("cap_mim_m3_1")]
trim = {device["name"].lower(): device for device in capdac}
named = {cell: {device["name"].lower(): device for device in devices}
         for cell, devices in (("detect", detect), ("reset", reset))}

# ==============================================================================
# Trim array
# ==============================================================================
# Each tile holds a unit MIM with its two plate switches under it. The pitch is
# set by the MIM rules (1.34 um from a capm to any other plate, with the plate's
# via2 tab on its upper edge) and in height by the two switch bands.
CAP = trim["xcunit0_0"]["params"]["w"]
TX, TY = CAP + 1.50, max(CAP + 1.78, 3.83)
CX, CY = (TX - CAP) / 2, 0.75
XD = TX / 2                 # switch column, plate riser and tab
BANDS = (0.85, 2.14)        # switch bands of a tile row, one group each
TAB_Y = CY + CAP + 0.25
STRAP = 0.3                 # half width of the INT straps on met4
EXIT_Y = -0.6               # trunks change from met2 to met1 here

# Inner rows, top first; B is the base. Units and dummies alternate, so every
# unit's plate sees dummies on its four sides and never the plate of another
# unit, whose state would change what it adds. Groups 1 to 4 are
# point-symmetric about the centre, group 0 is mirrored by a dummy, and no row
# holds more than two groups, one to a band.
PLAN = [
    "4D4D4D4D4D",
    "D4D3D4D3D4",
    "DD3D2D3D2D",
    "D1DBBBBDD0",
    "DDDBBBBD1D",
    "D2D3D2D3DD",
    "4D3D4D3D4D",
    "D4D4D4D4D4",
]
ROWS, COLUMNS = len(PLAN) + 2, len(PLAN[0]) + 2
CENTRE = COLUMNS * TX / 2


def mark(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "D"
    return PLAN[ROWS - 2 - row][column - 1]


units = {}
for group in range(5):
    units[group] = sorted((name for name in trim if re.match(r"xcunit%d_\d+$" % group, name)),
                          key=lambda name: int(name.split("_")[1]))
taken = {group: 0 for group in range(5)}
assigned = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        if mark(row, column).isdigit():
            group = int(mark(row, column))
            assigned[row, column] = units[group][taken[group]]
            taken[group] += 1
for group in range(5):
    if taken[group] != len(units[group]) or len(units[group]) != 2 ** group:
        sys.exit("group %d has %d units, the plan %d" % (group, len(units[group]), taken[group]))

bands = {}
for row in range(ROWS):
    groups = []
    for column in range(COLUMNS):
        if mark(row, column).isdigit() and int(mark(row, column)) not in groups:
            groups.append(int(mark(row, column)))
    if len(groups) > len(BANDS):
        sys.exit("row %d holds %d groups" % (row, len(groups)))
    for band, group in enumerate(groups):
        bands[row, group] = band

# Nets of each group, from its first unit. Every unit's sink switch goes to
# VRST and its tie switch to INT, so no band holds a node of its own.
nets = {}
for group in range(5):
    sink = trim["xmsink%d_0" % group]["nodes"]
    tie = trim["xmtie%d_0" % group]["nodes"]
    nets[group] = {"sink": sink[2], "trim": sink[1], "tie": tie[2], "trim_n": tie[1]}
SINK = nets[0]["sink"]
TIE = nets[0]["tie"]
if any(nets[group]["sink"] != SINK or nets[group]["tie"] != TIE for group in range(5)):
    sys.exit("trim groups do not share their sink and tie nets")

# Trunks: VRST and the gate nets leave on the left, INT in the middle under
# the base.
left = [SINK]
for group in range(5):
    left += [nets[group]["trim"], nets[group]["trim_n"]]
left.append("vss")
trunk_x = {net: -0.6 - k * 0.5 for k, net in enumerate(left)}
trunk_x[TIE] = CENTRE
trunk_y = {}


def contact(x, y):
    square("licon", x, y, 0.085)
    rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    square("mcon", x, y, 0.085)


def trunk_via(net, y):
    x = trunk_x[net]
    square("via1", x, y, 0.075)
    low, high = trunk_y.get(net, (y, y))
    trunk_y[net] = (min(low, y), max(high, y))


def unit_tile(x0, y0, band):
    """Plate switches (sink, trim gate, plate, trim_n gate, tie) and the MIM."""
    x, base = x0 + XD, y0 + BANDS[band]
    rect("diff", x - 0.21, base - 0.145, x + 0.21, base + 1.005)
    for step in (0.0, 0.43, 0.86):
        contact(x, base + step)
    rect("met1", x - 0.16, base + 0.285, x + 0.16, base + 0.575)
    square("via1", x, base + 0.43, 0.075)
    rect("met2", x - 0.13, min(base + 0.27, y0 + TAB_Y), x + 0.13, max(base + 0.59, y0 + TAB_Y))
    rect("met2", x - 0.145, y0 + TAB_Y - 0.185, x + 0.145, y0 + TAB_Y + 0.185)
    square("via2", x, y0 + TAB_Y, 0.1)

    rect("capm", x0 + CX, y0 + CY, x0 + CX + CAP, y0 + CY + CAP)
    rect("met3", x0 + CX - 0.14, y0 + CY - 0.14, x0 + CX + CAP + 0.14, y0 + CY + CAP + 0.14)
    rect("met3", x - 0.165, y0 + CY + CAP, x + 0.165, y0 + TAB_Y + 0.165)
    middle = y0 + CY + CAP / 2
    vias = int((CAP - 0.48) / 0.4 + 1e-6) + 1
    for k in range(vias):
        square("via3", x + (k - (vias - 1) / 2) * 0.4, middle, 0.1)
    rect("met4", x0, middle - STRAP, x0 + TX, middle + STRAP)


def dummy_tile(x0, y0):
    """Both plates on INT: via3 up from the tab, and the strap over the top.

    A unit's plate couples to its neighbours. With INT on both plates of every
    dummy, each unit sees the same load whatever the code, and a dummy holds no
    charge of its own.
    """
    x = x0 + XD
    mim(x0 + CX, y0 + CY, x0 + CX + CAP, y0 + CY + CAP)
    rect("met3", x - 0.185, y0 + CY + CAP, x + 0.75, y0 + CY + CAP + 0.43)
    square("via3", x + 0.45, y0 + CY + CAP + 0.24, 0.1)
    rect("met4", x + 0.285, y0 + CY + CAP - 0.1, x + 0.615, y0 + CY + CAP + 0.405)
    middle = y0 + CY + CAP / 2
    rect("met4", x0, middle - STRAP, x0 + TX, middle + STRAP)


right_edge = COLUMNS * TX
for row in range(ROWS):
    y0 = row * TY
    tap_rail("p", trunk_x["vss"] - 0.3, right_edge - 0.3, y0)
    trunk_via("vss", y0 + 0.205)
    for column in range(COLUMNS):
        if mark(row, column) == "D":
            dummy_tile(column * TX, y0)
        elif mark(row, column).isdigit():
            unit_tile(column * TX, y0, bands[row, int(mark(row, column))])

    # Tracks and gate lines of each band
    present = [group for group in range(5) if (row, group) in bands]
    if not present:
        continue
    columns = [column for column in range(COLUMNS) if mark(row, column).isdigit()]
    implant("nsdm", columns[0] * TX + XD - 0.21, columns[-1] * TX + XD + 0.21,
            y0 + BANDS[0] - 0.145, y0 + BANDS[-1] + 1.005)
    # VRST and INT lines of both bands cross the whole row, whether or not the
    # row holds a second group, so every plate has the same lines beneath it.
    far_x = (COLUMNS - 1) * TX + XD + 0.16
    for band in BANDS:
        base = y0 + band
        rect("met1", trunk_x[SINK] - 0.16, base - 0.145, far_x, base + 0.145)
        trunk_via(SINK, base)
        rect("met1", XD - 0.16, base + 0.715, far_x, base + 1.005)
        trunk_via(TIE, base + 0.86)
    gates = []
    for group in present:
        base = y0 + BANDS[bands[row, group]]
        xs = [column * TX + XD for column in range(COLUMNS) if mark(row, column) == str(group)]
        for net, step in ((nets[group]["trim"], 0.215), (nets[group]["trim_n"], 0.645)):
            x, y = trunk_x[net], base + step
            rect("poly", x - 0.165, y - 0.075, max(xs) + 0.34, y + 0.075)
            rect("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
            contact(x, y)
            rect("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
            trunk_via(net, y)
            gates.append((x, y))
    rect("npc", min(x for x, _ in gates) - 0.3, min(y for _, y in gates) - 0.2,
         max(x for x, _ in gates) + 0.3, max(y for _, y in gates) + 0.2)

# Base capacitor in the hole, between the tab of the row below and the row above
base = trim["xcbase"]
base_w, base_l = base["params"]["w"], base["params"]["l"]
hole = [(row, column) for row in range(ROWS) for column in range(COLUMNS) if mark(row, column) == "B"]
hole_low, hole_high = min(row for row, _ in hole), max(row for row, _ in hole)
y_low = (hole_low - 1) * TY + CY + CAP + 0.43 + 1.34
y_high = (hole_high + 1) * TY + CY - 1.48
if base_l > y_high - y_low or base_w > (max(c for _, c in hole) - min(c for _, c in hole)) * TX:
    sys.exit("base %.2f x %.2f um does not fit the hole" % (base_w, base_l))
base_x1 = nm(CENTRE - base_w / 2) / 1000.0
base_y1 = nm((y_low + y_high) / 2 - base_l / 2) / 1000.0
mim(base_x1, base_y1, base_x1 + base_w, base_y1 + base_l)

# Bottom plate to the tap rail of a row under the base
rail = [row * TY + 0.205 for row in range(hole_low, hole_high + 1)
        if base_y1 + 0.4 < row * TY + 0.205 < base_y1 + base_l - 0.4][0]
# The tab clears the tie trunks, which pass under a small base.
tab_x = min(base_x1, trunk_x[TIE] - 1.45) - 0.25
rect("met3", tab_x - 0.185, rail - 0.185, base_x1 + 0.5, rail + 0.185)
square("via2", tab_x, rail, 0.1)
rect("met2", tab_x - 0.145, rail - 0.185, tab_x + 0.145, rail + 0.185)
square("via1", tab_x, rail, 0.075)

# INT: the unit straps, a spine down the middle, and two side spines for the
# rows that the hole splits
strap_y = [row * TY + CY + CAP / 2 for row in range(ROWS)]
for x in (2 * TX, (COLUMNS - 2) * TX):
    rect("met4", x - STRAP, strap_y[2] - STRAP, x + STRAP, strap_y[ROWS - 3] + STRAP)

# Trunks on met2 down to the exit
for net, (low, high) in trunk_y.items():
    x = trunk_x[net]
    rect("met2", x - 0.13, EXIT_Y - 0.16, x + 0.13, high + 0.16)
    square("via1", x, EXIT_Y, 0.075)
    rect("met1", x - 0.13, EXIT_Y - 0.16, x + 0.13, EXIT_Y + 0.16)


# ==============================================================================
# Logic rows: NMOS above the channel, PMOS below
# ==============================================================================
WMAX = 2.4          # widest finger, wider devices are folded

# Devices drawn with their gate contact left of their columns. The gain
# stage's input then sits a source column away from its output.
GATE_LEFT = {"xmgn"}


# The input device keeps the 5 um fingers of its schematic, because narrower
# fingers fall into a model bin with a higher threshold and cost photodiode bias.
def fingers(device):
    count = int(device["params"].get("nf", 1))
    if device in di:
        return count
    return count * max(1, int(math.ceil(device["params"]["w"] / count / WMAX - 1e-9)))


def terminals(device):
    """Column nets (source first) and gate of a transistor."""
    drain, gate, source, _ = device["nodes"]
    return [source if k % 2 == 0 else drain for k in range(fingers(device) + 1)], gate


class Row:
    def __init__(self, start, reserved=()):
        self.channel = Channel()
        self.placed = []
        self.mims = []
        self.reserved = list(reserved)
        self.segments = [[start, start]]
        self.used = {"top": [start + 0.2], "bottom": [start + 0.8]}
        self.channel.add("vss", start + 0.2, "top")
        self.channel.add("vdd", start + 0.8, "bottom")
        self.cursor = {"top": start + 1.4, "bottom": start + 1.4}

    def place(self, device):
        side = "top" if "nfet_01v8" in device["model"] else "bottom"
        other = "bottom" if side == "top" else "top"
        nets_, gate = terminals(device)
        left = device["name"].lower() in GATE_LEFT
        # A gate contact on the left sits 0.1 um further out, so its npc
        # clears that of a neighbour's gate contact on the right.
        x = self.cursor[side] + (0.1 if left else 0.0)
        while True:
            columns, gate_x, _, right = mos_plan(x, device["params"]["l"], len(nets_) - 1, left)
            blocking = [b for a, b in self.reserved if side == "top" and a < right + 0.3 and x - 0.3 < b]
            if blocking:
                # A new tap segment past the reserved range
                x = max(blocking) + 0.3
                self.segments.append([x, x])
                self.channel.add("vss", x + 0.2, "top")
                self.used["top"].append(x + 0.2)
                x += 0.8
                continue
            pins = columns + [gate_x]
            if all(abs(p - q) >= PITCH for p in pins for q in self.used[other]):
                break
            x += 0.05
        for net, column in zip(nets_, columns):
            self.channel.add(net, column, side)
        self.channel.add(gate, gate_x, side)
        self.used[side] += pins
        self.placed.append((device, x, side))
        if side == "top":
            self.segments[-1][1] = right
        self.cursor[side] = right + 0.4
        return x

    def end(self):
        return max(self.cursor.values())

    def nets(self):
        return {pin[0] for pin in self.channel.pins}

    def draw(self, logic_top):
        far = {side: max([0.68 + device["params"]["w"] / fingers(device)
                          for device, _, where in self.placed if where == side] + [1.1])
               for side in ("top", "bottom")}
        self.nzone = far["top"] + 0.45 + 0.41
        self.top = logic_top
        self.bottom = self.channel.draw(logic_top)
        for device, x0, side in self.placed:
            nets_, gate = terminals(device)
            edge = logic_top if side == "top" else self.bottom
            mos(x0, edge, side == "top", device["params"]["l"], device["params"]["w"], nets_, gate,
                gate_left=device["name"].lower() in GATE_LEFT, short="int" in nets_,
                lvt=device["model"].endswith("_lvt"))
        tap_n = logic_top + far["top"] + 0.45
        for start, end in self.segments:
            if end > start:
                tap_rail("p", start, end + 0.2, tap_n)
                rect("met1", start + 0.2 - 0.13, logic_top, start + 0.2 + 0.13, tap_n + 0.2)
                implant("nsdm", start, end + 0.2, logic_top + 0.68, logic_top + far["top"])
        start, end = self.segments[0][0], self.end()
        tap_p = self.bottom - far["bottom"] - 0.45 - 0.41
        tap_rail("n", start, end, tap_p)
        rect("met1", start + 0.8 - 0.13, tap_p + 0.2, start + 0.8 + 0.13, self.bottom)
        implant("psdm", start, end, self.bottom - 0.68, self.bottom - far["bottom"])
        rect("nwell", start - 0.3, tap_p - 0.3, end + 0.3, self.bottom - 0.3)
        self.floor = tap_p - 0.3

    def add_mim(self, device, x):
        top_net, bottom_net = device["nodes"][:2]
        self.mims.append((device, x))
        self.channel.add(bottom_net, x + 0.6, "via2")
        self.channel.add(top_net, x + 1.6, "via2")

    def draw_mims(self, cap_bottom):
        for device, x1 in self.mims:
            width, length = device["params"]["w"], device["params"]["l"]
            top_net, bottom_net = device["nodes"][:2]
            mim(x1, cap_bottom, x1 + width, cap_bottom + length)
            y = self.channel.track_y(bottom_net)
            rect("met3", x1 + 0.6 - 0.19, y - 0.19, x1 + 0.6 + 0.19, cap_bottom)
            y = self.channel.track_y(top_net)
            rect("met3", x1 + 1.6 - 0.19, y - 0.19, x1 + 1.6 + 0.19, y + 0.64)
            square("via3", x1 + 1.6, y + 0.45, 0.1)
            rect("met4", x1 + 1.6 - 0.4, y + 0.45 - 0.19, x1 + 1.6 + 0.4, cap_bottom + 0.5)


# Row 1 under the array: the trim inverters and everything on INT. The INT
# trunk and drop come down through a gap in its NMOS.
ties = [TIE]
gap = (min(CENTRE, trunk_x[TIE]) - 0.6, max(CENTRE, trunk_x[TIE]) + 0.6)
row1 = Row(0.3, [gap])
# The PMOS pins must also clear the trunks that come down into the channel.
row1.used["top"] += [trunk_x[net] for net in left + ties]
for group in range(5):
    row1.place(trim["xminv%dn" % group])
    row1.place(trim["xminv%dp" % group])
for device in di:
    row1.place(device)
# The drain switch sits between the input device and INT, so the drain net
# stays a short track.
row1.place(named["reset"]["xmlink"])
row1.place(named["reset"]["xmsw"])
row1.place(named["reset"]["xmdm"])
# The detector's signal path and tail sit in row 1, so its fast nodes stay
# short tracks and only trig crosses to the one-shot. The pair's two inputs
# are placed side by side. The mirror goes first, so the gain stage's input a
# spans only the mirror's output, the cascode, the clamp and the gain NMOS,
# and the source units follow the gain NMOS, so y is short too. Wiring on a
# and y, and a's coupling to y, set most of the detector's extra lag on the
# drawn core (design note 1.38).
fast = ["xmlb", "xmla", "xmin", "xmref", "xmcb", "xmca", "xmcl", "xmgn",
        "xmgp1", "xmgp2", "xmgp3", "xmp2", "xmn2", "xmp3", "xmn3", "xmof1",
        "xmt1", "xmt2", "xmt3", "xmt4", "xmt5", "xmt6", "xmt7", "xmt8", "xmt9",
        "xmt10", "xmt11", "xmt12"]
for name in fast:
    row1.place(named["detect"][name])

# Row 2: the one-shot
row2 = Row(0.3)
mims2 = []
for device in reset:
    if "cap_mim" in device["model"]:
        mims2.append(device)
    elif device["name"].lower() not in ("xmsw", "xmdm", "xmlink"):
        row2.place(device)

# Rows 3 and 4: the detector's bias, whose 120 um of triode NMOS would not fit
# one row, and the clamp's diodes. Only the two DC bias lines cross to row 1.
stack = ["xmbn%d" % k for k in range(1, 13)] + ["xmvc1", "xmd2", "xmd1"]
row3 = Row(0.3)
row3.place(named["detect"]["xmbp"])
for name in stack[:6]:
    row3.place(named["detect"][name])
row4 = Row(0.3)
for name in stack[6:]:
    row4.place(named["detect"][name])
if {device["name"].lower() for device in detect} != set(fast + stack + ["xmbp"]):
    sys.exit("detector devices and their placement differ")
rows = [row1, row2, row3, row4]

# Spines, INT drop and decoupling MIMs of row 1
for net in left + ties:
    row1.channel.add(net, trunk_x[net], "top")
row1.channel.add("int", CENTRE, "via2")
x = right_edge + 1.5
for device in decaps:
    row1.add_mim(device, x)
    x += device["params"]["w"] + 1.6
for device in mims2:
    row2.add_mim(device, -device["params"]["w"] - 2.0)

# Nets shared by the rows, on met3 past the right end of every row
tabs = [pin[1] for pin in row1.channel.pins if pin[2] == "via2"]
risers = {}
x = max(row.end() for row in rows) + 0.8
for net in sorted(set.union(*(row.nets() for row in rows)) - {"int"}):
    holding = [row for row in rows if net in row.nets()]
    if len(holding) < 2:
        continue
    while any(abs(x - tab) < 0.8 for tab in tabs):
        x += 0.4
    risers[net] = (x, holding)
    for row in holding:
        row.channel.add(net, x, "via2")
    x += 0.8

# a and y take the first tracks after INT's, near the NMOS that hold most of
# their pins, and apart from the bias lines.
row1.channel.first = ["int", "detect/a", "detect/y"]
row1.channel.guarded = ["int"]
row1.channel.last = ["reset/gate"]
for row in rows:
    row.channel.assign()

# Vertical stack, array at y = 0
floor = -1.0
for row in rows:
    far_top = max([0.68 + device["params"]["w"] / fingers(device)
                   for device, _, side in row.placed if side == "top"])
    row.draw(floor - (far_top + 0.45 + 0.41))
    floor = row.floor - 1.0
row1.draw_mims(0.0)
row2.draw_mims(row2.top + row2.nzone + 1.0)

# Trunk spines into row 1
for net in left + ties:
    x = trunk_x[net]
    rect("met1", x - 0.13, row1.top, x + 0.13, EXIT_Y)

# INT spine from the drop to the top row of dummies
int_y = row1.channel.track_y("int")
rect("met3", CENTRE - 0.19, int_y - 0.19, CENTRE + 0.19, int_y + 0.64)
square("via3", CENTRE, int_y + 0.45, 0.1)
rect("met4", CENTRE - STRAP, int_y + 0.45 - 0.165, CENTRE + STRAP, strap_y[ROWS - 1] + STRAP)

# Shared nets between the rows
for net, (x, holding) in risers.items():
    ys = [row.channel.track_y(net) for row in holding]
    rect("met3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)

# ==============================================================================
# Ports, labelled on their met2 tracks
# ==============================================================================
for port in core_ports:
    channel = next((row.channel for row in rows if port in row.channel.tracks), None)
    if channel is None:
        sys.exit("port %s has no track" % port)
    low, _ = channel.spans[port]
    y = channel.track_y(port)
    rect("met2.pin", low - 0.16, y - 0.13, low + 0.5, y + 0.13)
    top.shapes(index["met2.label"]).insert(db.Text(port, db.Trans(db.Point(nm(low + 0.1), nm(y)))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
dummies = sum(1 for row in range(ROWS) for column in range(COLUMNS) if mark(row, column) == "D")
print("tally_core: %d transistors, %d MIMs and %d dummy MIMs, %.1f x %.1f um, in %s" % (
    sum(len(row.placed) for row in rows) + 2 * sum(len(names) for names in units.values()),
    len(decaps) + len(mims2) + 1 + sum(len(names) for names in units.values()), dummies,
    top.dbbox().width(), top.dbbox().height(), os.path.relpath(OUT, ROOT)))

# Picture for the documents: layout/tally_core.py --png doc/layout_core.png
if "--png" in sys.argv:
    import klayout.lay as lay

    picture = sys.argv[sys.argv.index("--png") + 1]
    view = lay.LayoutView()
    view.load_layout(OUT, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(picture, 1400, int(1400 * box.height() / box.width()))
    print("picture in %s" % picture)
