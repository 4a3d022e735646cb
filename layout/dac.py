import os
import pya

# gds layers
ACTIV, GATPOLY, CONT, PSD, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT_PURPOSE = 25

# floorplan, um
UNIT_PITCH_X = 3.6
UNIT_PITCH_Y = 10.5
CAP_X = 0.5
SPINE_GAP = 3.0
BUS_SPACE = 0.6
TRACK_SPACE = 0.3
ROW_GAP = 0.8
DEVICE_GAP = 0.6

# metal3 track and metal4 bus widths of the nets that carry current; the rest are 0.3 and 0.4
TRACK_WIDTH = {"outa": 1.2, "outb": 1.2, "dumpa": 1.2, "dumpb": 1.2, "vdd": 2.4, "vss": 0.6,
               "sa4": 1.0, "sb4": 1.0, "sa3": 0.4, "sb3": 0.4}
BUS_WIDTH = {"outa": 1.5, "outb": 1.5, "dumpa": 1.5, "dumpb": 1.5, "vdd": 2.5, "vss": 2.5, "vsw": 1.0,
             "sa4": 1.0, "sb4": 1.0, "sa3": 0.8, "sb3": 0.8}
PORTS = ["outa", "outb", "dumpa", "dumpb", "iref", "c4", "c3", "c2", "c1", "c0", "zero", "vdd", "vsw", "vss"]

# unit fingers (4u/2u), bottom row first: the drain net of each, iref for the two reference
# fingers; every group's centroid is the array's centre, and a ring of dummies surrounds it
PATTERN = [
    ["sa4", "sb4", "sa4", "sb4", "sa4", "sb4", "sa4", "sb4"],
    ["sa3", "sb3", "sa3", "sb3", "sa3", "sb3", "sa3", "sb3"],
    ["sb4", "sa4", "sb4", "sa4", "sb4", "sa4", "sb4", "sa4"],
    ["sa2", "sb2", "sa1", "sa0", "iref", "sb1", "sb2", "sa2"],
    ["sa2", "sb2", "sb1", "iref", "sb0", "sa1", "sb2", "sa2"],
    ["sa4", "sb4", "sa4", "sb4", "sa4", "sb4", "sa4", "sb4"],
    ["sb3", "sa3", "sb3", "sa3", "sb3", "sa3", "sb3", "sa3"],
    ["sb4", "sa4", "sb4", "sa4", "sb4", "sa4", "sb4", "sa4"],
]

# switch gate drivers of each bit as (pmos w, ng, nmos w) for the inverter, the tail driver and the dump driver
DRIVERS = {
    4: ((2, 1, 1), (8, 2, 1), (8, 2, 1)),
    3: ((1, 1, 0.5), (4, 1, 0.5), (4, 1, 0.5)),
    2: ((0.5, 1, 0.3), (2, 1, 0.3), (2, 1, 0.3)),
    1: ((0.5, 1, 0.3), (1, 1, 0.3), (1, 1, 0.3)),
    0: ((0.5, 1, 0.3), (1, 1, 0.3), (1, 1, 0.3)),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("dac")
device_cells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(spec, x1, y1, x2, y2):
    x1, x2 = snap(min(x1, x2)), snap(max(x1, x2))
    y1, y2 = snap(min(y1, y2)), snap(max(y1, y2))
    top.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))


def label(spec, name, x, y):
    top.shapes(layout.layer(spec[0], TEXT_PURPOSE)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def cuts(spec, x1, y1, x2, y2, size, space, margin_x, margin_y):
    # centred array of square cuts inside the box, less the margins
    x1, x2 = min(x1, x2) + margin_x, max(x1, x2) - margin_x
    y1, y2 = min(y1, y2) + margin_y, max(y1, y2) - margin_y
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError("no room for %s cuts in %.3f..%.3f, %.3f..%.3f" % (spec, x1, x2, y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(spec, x, y, x + size, y + size)


def via(spec, x1, y1, x2, y2, margin_x=0.05, margin_y=0.05):
    if spec == CONT:
        cuts(spec, x1, y1, x2, y2, 0.16, 0.2, margin_x, margin_y)
    elif spec == TVIA1:
        cuts(spec, x1, y1, x2, y2, 0.42, 0.42, margin_x, margin_y)
    else:
        # 0.29 apart holds for arrays of any size
        cuts(spec, x1, y1, x2, y2, 0.19, 0.29, margin_x, margin_y)


METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def stack(lower, upper, x1, y1, x2, y2):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        via(VIAS[index], x1, y1, x2, y2)


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in device_cells:
        device_cells[key] = layout.create_cell(name, "SG13_dev", params)
        if device_cells[key] is None:
            raise RuntimeError("no pcell %s in SG13_dev" % name)
    cell = device_cells[key]
    trans = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def boxes(cell, spec, trans):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Pin:
    # a metal1 pad that reaches its net's track by a metal2 stub, up or down
    def __init__(self, net, x, y1, y2, direction):
        self.net, self.x, self.y1, self.y2, self.direction = net, x, y1, y2, direction


class Row:
    def __init__(self, y, down_nets=(), tap="p", drop=0.0):
        # the lower channel and the tap rail lie below the row's origin
        self.pins = []
        self.order = []
        self.right = 0.0
        self.kind = tap
        below = sum(TRACK_WIDTH.get(net, 0.3) + TRACK_SPACE for net in down_nets)
        if below:
            self.y = y + below + 1.7 + drop
        else:
            self.y = y + (1.3 if tap else 0.7) + drop
        self.rail = (self.y - 1.3 - drop, self.y - 0.6 - drop)
        self.top = self.y

    def strip(self, strip, net, direction, bottom, top_edge):
        center = strip.center().x
        if direction == "rail":
            rect(M1, center - 0.08, self.rail[1] - 0.01, center + 0.08, top_edge)
            return
        if top_edge - bottom >= 0.6:
            y1, y2 = bottom + 0.05, top_edge - 0.05
        else:
            middle = (bottom + top_edge) / 2
            y1, y2 = middle - 0.2, middle + 0.2
        rect(M1, center - 0.13, y1, center + 0.13, y2)
        self.pins.append(Pin(net, center, y1, y2, direction))

    def mos(self, model, w, l, ng, x, drain, gate, source, route):
        # route maps a net to "up", "down" or "rail"; other strips go up
        y = self.y
        finger = w / ng
        cell, trans = place(model, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x, y)
        strips = [box for box in boxes(cell, M1, trans) if box.height() > finger - 0.01]
        gates = [box for box in boxes(cell, GATPOLY, trans) if box.height() > finger]
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError("%s: %d strips and %d gates for ng=%d" % (model, len(strips), len(gates), ng))
        top_edge = y + finger
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            self.strip(strip, net, route.get(net, "up"), y, top_edge)

        # gate comb above the active, contact beyond the last strip
        contact = strips[-1].center().x + 0.68
        rect(GATPOLY, gates[0].left, top_edge + 0.1, contact + 0.15, top_edge + 0.52)
        for box in gates:
            rect(GATPOLY, box.left, top_edge, box.right, top_edge + 0.52)
        rect(CONT, contact - 0.08, top_edge + 0.23, contact + 0.08, top_edge + 0.39)
        rect(M1, contact - 0.2, top_edge + 0.18, contact + 0.2, top_edge + 0.44)
        self.pins.append(Pin(gate, contact, top_edge + 0.18, top_edge + 0.44, "up"))
        self.top = max(self.top, top_edge + 0.6)
        self.right = max(self.right, contact + 0.2)
        return contact + 0.2 + DEVICE_GAP

    def rppd(self, l, x, low, high):
        # body up from the row's origin; a net of None leaves that head to a link
        cell, trans = place("rppd", {"w": "0.5u", "l": "%gu" % l, "b": "0"}, x, self.y)
        heads = sorted(boxes(cell, M1, trans), key=lambda box: box.bottom)
        for head, net, direction in ((heads[0], low, "down"), (heads[-1], high, "up")):
            if net is not None:
                self.pins.append(Pin(net, head.center().x, head.bottom, head.top, direction))
        self.top = max(self.top, heads[-1].top + 0.3)
        self.right = max(self.right, x + 0.7)
        return heads

    def tap(self, x1, x2):
        # substrate or well tie under the devices on a metal1 rail
        y1, y2 = self.rail
        rect(M1, x1, y1, x2, y2)
        rect(ACTIV, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        via(CONT, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.07, 0.07)
        if self.kind == "p":
            rect(PSD, x1, y1 + 0.05, x2, y2 - 0.05)

    def tracks(self):
        # one metal3 track a net in each channel, in order of first use
        self.lines = []
        for direction in ("up", "down"):
            y = self.top + 0.3 if direction == "up" else self.rail[0] - 0.4
            seen = {}
            # a gap in the order list ("") keeps the tracks on its two sides 1.2 apart
            present = {pin.net for pin in self.pins if pin.direction == direction}
            order = [net for net in self.order if net in present or net == ""]
            order += [pin.net for pin in self.pins if pin.direction == direction and pin.net not in order]
            for net in order:
                if net == "":
                    y += 0.9 if direction == "up" else -0.9
                    continue
                if net in seen:
                    continue
                width = TRACK_WIDTH.get(net, 0.3)
                if direction == "up":
                    seen[net] = (y, y + width)
                    y += width + TRACK_SPACE
                else:
                    seen[net] = (y - width, y)
                    y -= width + TRACK_SPACE
            for net, (y1, y2) in seen.items():
                start = min(pin.x for pin in self.pins if pin.net == net and pin.direction == direction)
                self.lines.append((net, start - 0.13, y1, y2))
            for pin in self.pins:
                if pin.direction != direction:
                    continue
                y1, y2 = seen[pin.net]
                x1, x2 = pin.x - 0.13, pin.x + 0.13
                # a gate pad is 0.26 high, so its cut gets its 0.05 of metal2 from the stub's end
                rect(M2, x1, min(y1, pin.y1 - 0.02), x2, max(y2, pin.y2 + 0.02))
                via(VIA1, x1, pin.y1, x2, pin.y2, 0.035, 0.035 if pin.y2 - pin.y1 < 0.3 else 0.05)
                via(VIA2, x1, y1, x2, y2, 0.035, 0.055)
            if direction == "up":
                self.top = y
        return self.top


def units(y0):
    # ten rows of ten fingers: the pattern inside a ring of vss dummies
    rows = []
    width = 10 * UNIT_PITCH_X
    for physical in range(10):
        row = Row(y0 + physical * UNIT_PITCH_Y - 1.3)
        y = row.y
        row.tap(-0.2, width + 0.2)
        inner = PATTERN[physical - 1] if 1 <= physical <= 8 else None
        gates = []
        for column in range(10):
            x = 0.46 + column * UNIT_PITCH_X
            net = inner[column - 1] if inner and 1 <= column <= 8 else None
            cell, trans = place("nmos", {"w": "4u", "l": "2u", "ng": "1"}, x, y)
            source, drain = boxes(cell, M1, trans)
            gate = [box for box in boxes(cell, GATPOLY, trans) if box.height() > 4.0][0]
            middle = gate.center().x
            if net is None:
                for strip in (source, drain):
                    rect(M1, strip.center().x - 0.08, row.rail[1] - 0.01, strip.center().x + 0.08, y)
                rect(GATPOLY, gate.left, y - 0.52, gate.right, y)
                rect(CONT, middle - 0.08, y - 0.42, middle + 0.08, y - 0.26)
                rect(M1, middle - 0.2, row.rail[1] - 0.01, middle + 0.2, y - 0.21)
                continue
            row.strip(source, "vss", "rail", y, y + 4.0)
            row.strip(drain, net, "up", y, y + 4.0)
            rect(GATPOLY, gate.left, y + 4.0, gate.right, y + 4.52)
            rect(CONT, middle - 0.08, y + 4.26, middle + 0.08, y + 4.42)
            gates.append(middle)
        if gates:
            # the row's gates on one metal1 line, tapped into the iref track at the last finger
            rect(M1, gates[0] - 0.2, y + 4.21, gates[-1] + 0.2, y + 4.47)
            row.pins.append(Pin("iref", gates[-1], y + 4.21, y + 4.47, "up"))
        row.top = y + 4.9
        row.right = width
        row.tracks()
        rows.append(row)
    return rows


def switches(y, half):
    # each bit's tail and dump switch, sources down to the bit's track
    sources = ["s%s%d" % (half, bit) for bit in range(5)]
    row = Row(y, sources)

    # the keepers' gate line, then the output and the dump, so no switch gate track runs beside them
    row.order = ["iref", "out" + half, "dump" + half, ""] + ["b%d" % bit for bit in range(5)] + ["n%d" % bit for bit in range(5)]
    x = 0.5
    for bit in range(5):
        fingers = 2 ** bit
        route = {sources[bit]: "down"}
        x = row.mos("nmos", 2.0 * fingers, 0.13, fingers, x, "out" + half, "b%d" % bit, sources[bit], route)
        x = row.mos("nmos", 2.0 * fingers, 0.13, fingers, x, "dump" + half, "n%d" % bit, sources[bit], route)

    # keepers of the tail and the dump
    for drain in ("out" + half, "dump" + half):
        x = row.mos("nmos", 0.5, 4.0, 1, x, drain, "iref", "vss", {"vss": "rail"})
    row.tap(0.0, row.right)
    row.tracks()
    return row


def drivers(y, model):
    well = "n" if model == "pmos" else "p"
    row = Row(y, tap=well)
    supply = "vsw" if model == "pmos" else "vss"
    x = 0.5
    for bit in (4, 3, 2, 1, 0):
        stages = (("x%d" % bit, "c%d" % bit), ("b%d" % bit, "x%d" % bit), ("n%d" % bit, "c%d" % bit))
        for (pmos_w, ng, nmos_w), (out, into) in zip(DRIVERS[bit], stages):
            if model == "pmos":
                x = row.mos("pmos", pmos_w, 0.13, ng, x, out, into, supply, {supply: "rail"})
            else:
                x = row.mos("nmos", nmos_w, 0.13, 1, x, out, into, supply, {supply: "rail"})
    row.tap(0.0, row.right)
    if model == "pmos":
        rect(NWELL, -0.4, row.rail[0] - 0.4, row.right + 0.4, row.y + 4.0 + 1.0)
    row.tracks()
    return row


def cascodes(y):
    # the rail sits lower, clear of the thick oxide
    row = Row(y, drop=0.4)
    x = 0.5
    x = row.mos("nmosHV", 120.0, 0.45, 12, x, "vdd", "gcas", "dumpa", {})
    x = row.mos("nmosHV", 120.0, 0.45, 12, x, "vdd", "gcas", "dumpb", {})
    x = row.mos("nmosHV", 12.0, 0.5, 2, x, "gcas", "zero", "vss", {"vss": "rail"})
    row.tap(0.0, row.right)

    # one thick-oxide region over all three, whose own ones stand 0.79 apart
    rect(THICK_OXIDE, 0.23, row.y - 0.52, row.right + 0.1, row.y + 10.52)
    row.tracks()
    return row


def divider(y):
    # the 10 kohm top and the 40 kohm bottom in four equal segments, linked head to head
    row = Row(y, ["gcas", "vss"], tap=None)
    row.rppd(19.2, 0.5, "gcas", "vdd")
    segment = 77.0 / 4
    heads = []
    for index in range(4):
        low = "gcas" if index == 0 else ("vss" if index == 3 else None)
        heads.append(row.rppd(segment, 3.0 + 2.5 * index, low, None))
    for left, right, end in ((0, 1, -1), (1, 2, 0), (2, 3, -1)):
        a, b = heads[left][end], heads[right][end]
        rect(M1, a.left, a.bottom, b.right, a.top)
    row.tracks()
    return row


# rows, bottom to top
rows = units(0.0)
for build in (lambda y: switches(y, "a"), lambda y: switches(y, "b"), lambda y: drivers(y, "nmos"),
              lambda y: drivers(y, "pmos"), cascodes, divider):
    rows.append(build(rows[-1].top + ROW_GAP))

# switch rail reserve above the divider
cap_y = rows[-1].top + 2.0
place("cmim", {"w": "58u", "l": "58u"}, CAP_X, cap_y)

# spine: one metal4 bus a net; vdd lies between the outputs and the switch gates
nets = ["vss", "vsw", "sa4", "sb4", "sa3", "sb3", "sa2", "sb2", "sa1", "sb1", "sa0", "sb0", "iref",
        "outa", "outb", "dumpa", "dumpb", "vdd", "gcas", "zero"]
for row in rows:
    for net, _, _, _ in row.lines:
        if net not in nets:
            nets.append(net)
spine = max(max(row.right for row in rows), CAP_X + 58.6) + SPINE_GAP
bus = {}
x = spine
for net in nets:
    width = BUS_WIDTH.get(net, 0.4)
    bus[net] = (x, x + width)
    x += width + BUS_SPACE
reach = {net: [] for net in nets}

# tracks into their buses
for row in rows:
    for net, start, y1, y2 in row.lines:
        x1, x2 = bus[net]
        rect(M3, start, y1, x2, y2)
        via(VIA3, x1, y1, x2, y2, 0.05, 0.055)
        reach[net] += [y1, y2]

# tap rails into vss and vsw
for row in rows:
    if row.kind is None:
        continue
    net = "vsw" if row.kind == "n" else "vss"
    x1, x2 = bus[net]
    y1, y2 = row.rail
    rect(M1, 0.0, y1, x2, y2)
    stack(M1, M4, x1, y1, x2, y2)
    if row in rows[:10]:
        # an array rail carries its eight fingers, so metal2 runs along it; no stub crosses it
        rect(M2, -0.2, y1, x1, y2)
        via(VIA1, -0.2, y1, x1, y2)
    reach[net] += [y1, y2]

# capacitor plates: bottom (metal5) to vss, top (topmetal1) to vsw
strap = (cap_y + 20.0, cap_y + 23.0)
x1, x2 = bus["vss"]
rect(M5, CAP_X + 58.0, strap[0], x2, strap[1])
via(VIA4, x1, strap[0], x2, strap[1])
reach["vss"] += list(strap)
strap = (cap_y + 35.0, cap_y + 38.0)
x1, x2 = bus["vsw"]
rect(TM1, CAP_X + 50.0, strap[0], x2 + 1.5, strap[1])
rect(M5, x1 - 0.5, strap[0], x2 + 0.5, strap[1])
via(TVIA1, x1 - 0.5, strap[0], x2 + 0.5, strap[1], 0.1, 0.42)
via(VIA4, x1, strap[0], x2, strap[1])
reach["vsw"] += list(strap)

# buses, each at least 1 um long, ports labelled at the top of theirs
for net in nets:
    x1, x2 = bus[net]
    y1, y2 = min(reach[net]), max(reach[net])
    if y2 - y1 < 1.0:
        y2 = y1 + 1.0
    rect(M4, x1, y1, x2, y2)
    if net in PORTS:
        label(M4, net, (x1 + x2) / 2, y2 - 0.3)
missing = [net for net in PORTS if net not in bus]
if missing:
    raise RuntimeError("ports without a bus: %s" % " ".join(missing))

# klayout -zz -rd output=PATH names the file
target = globals().get("output") or "build/gds/dac.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
