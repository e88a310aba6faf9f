# ==============================================================================
# tally_core.py
# Drawn integrator, trim array, detector and reset
# ==============================================================================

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
    "met4": (71, 20), "capm": (89, 44),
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


def mos(x0, y_edge, up, length, width, nets, gate, gate_left=False, local=()):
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
decaps = [device for device in core_devices if device["model"].endswith("cap_mim_m3_1")]
by_name = {device["name"].lower(): device for device in capdac + detect + di}

# ==============================================================================
# Trim array
# ==============================================================================
# Slots of 4.1 um: a 1.92 um unit leaves 1.48 um to the next bottom plate and
# its via2 tab, and the base capacitor fits two slots with the same spacing.
SLOT_X = 4.1
ZONE = 2.8          # device zone of an array row, above its channel
CAP_X1, CAP_X2 = 0.2, 2.12
TAB_X = 2.37
PLATE_U = 1.45

# Inner 6 x 6 slots, rows from the bottom; the base takes the middle 2 x 2. Each
# group is point-symmetric about the centre, and the dummy mirrors group 0.
PLAN = [
    "444444",
    "433334",
    "21BB02",
    "2DBB12",
    "433334",
    "444444",
]
units = {}
for group in range(5):
    names = sorted((device["name"].lower() for device in capdac
                    if re.match(r"xcunit%d_\d+$" % group, device["name"].lower())),
                   key=lambda name: int(name.split("_")[1]))
    units[group] = names
slots = {}
for row in range(8):
    for column in range(8):
        mark = "D" if row in (0, 7) or column in (0, 7) else PLAN[row - 1][column - 1]
        slots[row, column] = mark
taken = {group: 0 for group in range(5)}
assigned = {}
for row in range(1, 7):
    for column in range(1, 7):
        mark = slots[row, column]
        if mark.isdigit():
            group = int(mark)
            assigned[row, column] = units[group][taken[group]]
            taken[group] += 1
for group in range(5):
    if taken[group] != len(units[group]) or len(units[group]) != 2 ** group:
        sys.exit("group %d has %d units, the plan %d" % (group, len(units[group]), taken[group]))


def unit_nets(name):
    group, number = name[len("xcunit"):].split("_")
    sink = by_name["xmsink%s_%s" % (group, number)]
    tie = by_name["xmtie%s_%s" % (group, number)]
    return sink, tie


# Spines: one vertical met1 line for each net that leaves the array
# A group's tie node sits on INT while the group is off, so everything it couples
# to at DC loads INT. The tie spines and tracks are therefore kept apart.
ties = ["capdac/tie%d" % group for group in range(5)]
spine_x = {net: -0.8 - 1.6 * k for k, net in enumerate(ties)}
spine_nets = []
for group in range(5):
    for name in ("capdac/sink%d", "trim%d", "capdac/trim%d_n"):
        spine_nets.append(name % group)
spine_nets.append("vss")
for k, net in enumerate(spine_nets):
    spine_x[net] = spine_x[ties[-1]] - 1.6 - k * PITCH
spine_nets += ties

# Pins of each row's channel
channels = []
for row in range(8):
    channel = Channel()
    channel.add("vss", 1.2, "top")
    for column in range(8):
        xs = column * SLOT_X
        mark = slots[row, column]
        if mark == "D":
            channel.add("vss", xs + TAB_X, "top")
        elif mark.isdigit():
            sink, tie = unit_nets(assigned[row, column])
            sink_cols, sink_gate, _, sink_right = mos_plan(xs + 0.23, sink["params"]["l"], 1, True)
            tie_cols, tie_gate, _, _ = mos_plan(sink_cols[-1] + 0.6, tie["params"]["l"], 1)
            channel.add(sink["nodes"][1], sink_gate, "top")
            channel.add(sink["nodes"][2], sink_cols[0], "top")
            channel.add(tie["nodes"][2], tie_cols[1], "top")
            channel.add(tie["nodes"][1], tie_gate, "top")
    if row == 3:
        channel.add("vss", 3 * SLOT_X + 1.02, "top")
    channels.append(channel)
for channel in channels:
    channel.first = channel.guarded = ties
    for net in spine_nets:
        if any(pin[0] == net for pin in channel.pins):
            channel.add(net, spine_x[net], "through")
tracks = max(channel.assign() for channel in channels)
guards = max(channel.guards for channel in channels)
for channel in channels:
    channel.count = tracks
for channel in channels:
    channel.guards = guards
ROW = channels[0].height() + ZONE


def row_edge(row):
    return row * ROW + channels[0].height()


# Draw the rows
spine_top = {}
for row in range(8):
    channel = channels[row]
    edge = row_edge(row)
    channel.draw(edge)
    for net in spine_nets:
        if net in channel.tracks:
            spine_top.setdefault(net, channel.track_y(net) + 0.16)
            spine_top[net] = max(spine_top[net], channel.track_y(net) + 0.16)
    rect("met1", 1.2 - 0.13, edge, 1.2 + 0.13, edge + 2.2)
    tap_rail("p", 0.0, 8 * SLOT_X - 0.3, edge + 1.95)
    implant("nsdm", 0.0, 8 * SLOT_X - 0.3, edge + 0.68, edge + 1.10)
    for column in range(8):
        xs = column * SLOT_X
        mark = slots[row, column]
        if mark == "B":
            continue
        mim(xs + CAP_X1, edge + PLATE_U - 0.96, xs + CAP_X2, edge + PLATE_U + 0.96)
        if mark == "D":
            # Dummy: both plates on VSS, through the tab
            rect("met3", xs + 2.0, edge + 1.035, xs + 2.56, edge + 1.94)
            square("via2", xs + TAB_X, edge + 1.2, 0.1)
            square("via3", xs + TAB_X, edge + 1.75, 0.1)
            rect("met4", xs + CAP_X1, edge + PLATE_U - 0.96, xs + 2.56, edge + PLATE_U + 0.96)
            via_stack_m1_m2(xs + TAB_X, edge + 1.2)
            rect("met2", xs + TAB_X - 0.185, edge + 1.2 - 0.16, xs + TAB_X + 0.185, edge + 1.2 + 0.16)
            rect("met1", xs + TAB_X - 0.13, edge, xs + TAB_X + 0.13, edge + 1.36)
            continue
        sink, tie = unit_nets(assigned[row, column])
        sink_cols, _, _, _ = mos_plan(xs + 0.23, sink["params"]["l"], 1, True)
        _, plates, _ = mos(xs + 0.23, edge, True, sink["params"]["l"], sink["params"]["w"],
                           [sink["nodes"][2], sink["nodes"][0]], sink["nodes"][1],
                           gate_left=True, local=(sink["nodes"][0],))
        _, more, _ = mos(sink_cols[-1] + 0.6, edge, True, tie["params"]["l"], tie["params"]["w"],
                         [tie["nodes"][0], tie["nodes"][2]], tie["nodes"][1],
                         local=(tie["nodes"][0],))
        # Bottom plate: both drains up to a met2 bar, via2 on the tab
        for _, x, y in plates + more:
            rect("met1", x - 0.13, y - 0.1, x + 0.13, edge + PLATE_U + 0.16)
            via_stack_m1_m2(x, edge + PLATE_U)
        rect("met2", plates[0][1] - 0.16, edge + PLATE_U - 0.14, xs + TAB_X + 0.185, edge + PLATE_U + 0.14)
        square("via2", xs + TAB_X, edge + PLATE_U, 0.1)
        rect("met3", xs + 2.0, edge + PLATE_U - 0.165, xs + 2.535, edge + PLATE_U + 0.165)

# Base capacitor on the middle 2 x 2 slots, bottom plate to VSS by a tab down
base = by_name["xcbase"]
base_w, base_l = base["params"]["w"], base["params"]["l"]
BASE_X = 3 * SLOT_X + 0.02
base_mid = (row_edge(3) + row_edge(4)) / 2 + PLATE_U
mim(BASE_X, base_mid - base_l / 2, BASE_X + base_w, base_mid + base_l / 2)
tab_x = 3 * SLOT_X + 1.02
rect("met3", tab_x - 0.165, row_edge(3) + 1.035, tab_x + 0.165, base_mid - base_l / 2)
square("via2", tab_x, row_edge(3) + 1.2, 0.1)
via_stack_m1_m2(tab_x, row_edge(3) + 1.2)
rect("met2", tab_x - 0.185, row_edge(3) + 1.04, tab_x + 0.185, row_edge(3) + 1.36)
rect("met1", tab_x - 0.13, row_edge(3), tab_x + 0.13, row_edge(3) + 1.36)

# The base's met4 reaches the bridges of both rows beside it
rect("met4", BASE_X, row_edge(3) + PLATE_U - 0.4, BASE_X + base_w, row_edge(4) + PLATE_U + 0.4)

# Top plates: met4 bridges between INT slots, rows joined in columns 1 and 6
for row in range(1, 7):
    centre = row_edge(row) + PLATE_U
    for column in range(1, 6):
        left, right = slots[row, column], slots[row, column + 1]
        if left == "D" or right == "D" or (left == "B" and right == "B"):
            continue
        x1 = BASE_X + base_w if left == "B" else column * SLOT_X + CAP_X2
        x2 = BASE_X if right == "B" else (column + 1) * SLOT_X + CAP_X1
        rect("met4", x1 - 0.1, centre - 0.4, x2 + 0.1, centre + 0.4)
for column in (1, 6):
    x = column * SLOT_X + (CAP_X1 + CAP_X2) / 2
    for row in range(1, 6):
        rect("met4", x - 0.4, row_edge(row) + PLATE_U + 0.9, x + 0.4, row_edge(row + 1) + PLATE_U - 0.9)

# INT leaves between the last two columns, past the bottom row of dummies
INT_X = 6 * SLOT_X + 3.3
rect("met4", 6 * SLOT_X + CAP_X2 - 0.1, row_edge(1) + PLATE_U - 0.4, INT_X + 0.4, row_edge(1) + PLATE_U + 0.4)

# ==============================================================================
# Logic row: NMOS above its channel, PMOS below, MIMs under the PMOS
# ==============================================================================
def logic_items(reset):
    """Devices in placement order along x."""
    # Tie switches first, by the spines, then the rest of INT
    order = [by_name["xmtie%d%s" % (group, end)] for group in range(5) for end in "ca"]
    order += di
    reset_names = {device["name"].lower(): device for device in reset}
    order += [reset_names["xmsw"], reset_names["xmdm"]]
    detect_names = {device["name"].lower(): device for device in detect}
    inputs = ["xmin1", "xmin2", "xmr", "xmin3", "xmin4"]
    order += [detect_names[name] for name in inputs]
    for group in range(5):
        for name in ("xminv%dp", "xminv%dn", "xmsink%db", "xmsink%dc"):
            order.append(by_name[name % group])
    order += [device for device in detect if device["name"].lower() not in inputs]
    order += [device for device in reset
              if device["name"].lower() not in ("xmsw", "xmdm") and "cap_mim" not in device["model"]]
    return order


def terminals(device):
    """Column nets (source first) and gate of a transistor."""
    drain, gate, source, _ = device["nodes"]
    fingers = int(device["params"].get("nf", 1))
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)], gate


# The reset block is read last, as it is drawn last
reset = block("tally_reset")
items = logic_items(reset)
mims = decaps + [device for device in reset if "cap_mim" in device["model"]]

logic = Channel()
logic.first = ["int"] + ties
logic.guarded = ["int"] + ties
logic.last = ["reset/gate", "pulse"]
placed = []
x = 0.5
for net, kind in (("vss", "top"), ("vdd", "bottom")):
    logic.add(net, x, kind)
    x += 0.6
x += 0.4
for device in items:
    nets, gate = terminals(device)
    columns, gate_x, _, right = mos_plan(x, device["params"]["l"], len(nets) - 1)
    side = "top" if device["model"].endswith("nfet_01v8") else "bottom"
    for net, column in zip(nets, columns):
        logic.add(net, column, side)
    logic.add(gate, gate_x, side)
    placed.append((device, x, side))
    x = right + 0.4
row_end = x

# INT drops onto its track in the middle of the devices on INT
int_columns = [pin[1] for pin in logic.pins if pin[0] == "int"]
int_x = round((min(int_columns) + max(int_columns)) / 2 / 0.005) * 0.005 + 0.23
logic.add("int", int_x, "via2")

# MIMs side by side above the NMOS, right of the INT drop, so their met4 straps
# stay clear of INT. Each plate reaches its track by a via2 tab.
mim_x = []
x = max(INT_X, int_x, 8 * SLOT_X) + 2.0
for device in mims:
    top_net, bottom_net = device["nodes"][:2]
    mim_x.append(x)
    logic.add(bottom_net, x + 0.6, "via2")
    logic.add(top_net, x + 1.6, "via2")
    x += max(device["params"]["w"], 2.5) + 1.6
for net in spine_nets:
    logic.add(net, spine_x[net], "top")
logic.assign()

# Vertical stack, array at y = 0
far_n = max(0.68 + device["params"]["w"] / int(device["params"].get("nf", 1))
            for device, _, side in placed if side == "top")
far_p = max(0.68 + device["params"]["w"] / int(device["params"].get("nf", 1))
            for device, _, side in placed if side == "bottom")
nzone = far_n + 0.45 + 0.41
logic_top = -1.0 - nzone
logic_bottom = logic.draw(logic_top)

for device, x0, side in placed:
    nets, gate = terminals(device)
    if side == "top":
        mos(x0, logic_top, True, device["params"]["l"], device["params"]["w"], nets, gate)
    else:
        mos(x0, logic_bottom, False, device["params"]["l"], device["params"]["w"], nets, gate)

# Wells, implants and taps
tap_n = logic_top + far_n + 0.45
tap_rail("p", 0.3, row_end, tap_n)
rect("met1", 0.5 - 0.13, logic_top, 0.5 + 0.13, tap_n + 0.2)
implant("nsdm", 0.3, row_end, logic_top + 0.68, logic_top + far_n)
tap_p = logic_bottom - far_p - 0.45 - 0.41
tap_rail("n", 0.3, row_end, tap_p)
rect("met1", 1.1 - 0.13, tap_p + 0.2, 1.1 + 0.13, logic_bottom)
implant("psdm", 0.3, row_end, logic_bottom - 0.68, logic_bottom - far_p)
rect("nwell", 0.0, tap_p - 0.3, row_end + 0.3, logic_bottom - 0.3)

# Array spines down to the logic channel
for net in spine_nets:
    rect("met1", spine_x[net] - 0.13, logic_top, spine_x[net] + 0.13, spine_top[net])

# INT: met4 from the array exit, along under the array, down to its track
jog = -0.5
rect("met4", INT_X - 0.4, jog - 0.4, INT_X + 0.4, row_edge(1) + PLATE_U + 0.4)
rect("met4", min(INT_X, int_x) - 0.4, jog - 0.4, max(INT_X, int_x) + 0.4, jog + 0.4)
int_y = logic.track_y("int")
rect("met4", int_x - 0.4, int_y + 0.45 - 0.165, int_x + 0.4, jog + 0.4)
rect("met3", int_x - 0.19, int_y - 0.19, int_x + 0.19, int_y + 0.64)
square("via3", int_x, int_y + 0.45, 0.1)

# MIMs: capm 1 um above the NMOS taps, tabs down to the tracks
cap_bottom = logic_top + nzone + 1.0
for device, x1 in zip(mims, mim_x):
    width, length = device["params"]["w"], device["params"]["l"]
    top_net, bottom_net = device["nodes"][:2]
    mim(x1, cap_bottom, x1 + width, cap_bottom + length)
    y = logic.track_y(bottom_net)
    rect("met3", x1 + 0.6 - 0.19, y - 0.19, x1 + 0.6 + 0.19, cap_bottom)
    y = logic.track_y(top_net)
    rect("met3", x1 + 1.6 - 0.19, y - 0.19, x1 + 1.6 + 0.19, y + 0.64)
    square("via3", x1 + 1.6, y + 0.45, 0.1)
    rect("met4", x1 + 1.6 - 0.4, y + 0.45 - 0.19, x1 + 1.6 + 0.4, cap_bottom + 0.5)

# ==============================================================================
# Ports, labelled on their met2 tracks
# ==============================================================================
for port in core_ports:
    if port not in logic.tracks:
        sys.exit("port %s has no track" % port)
    low, _ = logic.spans[port]
    y = logic.track_y(port)
    rect("met2.pin", low - 0.16, y - 0.13, low + 0.5, y + 0.13)
    top.shapes(index["met2.label"]).insert(db.Text(port, db.Trans(db.Point(nm(low + 0.1), nm(y)))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
dummies = sum(1 for mark in slots.values() if mark == "D")
print("tally_core: %d transistors, %d MIMs and %d dummy MIMs, %.1f x %.1f um, in %s" % (
    len(placed) + 2 * sum(len(names) for names in units.values()),
    len(mims) + 1 + sum(len(names) for names in units.values()), dummies,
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
