import os
import pya

# gds layers
CONT = (6, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT_PURPOSE = 25

# floorplan, um; u is the distance from the mirror axis, x = side * u
ROW = 7.5
DOUBLET_ROWS = 8
REAL_U = 12.4
DUMMY_U = 37.2
RAIL = (11.025, 12.4)
CAP_INNER = DUMMY_U + RAIL[1] + 1.6
BOTTOM = -9.0
TOP = 112.0
TAIL_BAR = (-4.6, -3.2)
FIRST = -1.9
DOUBLET_TOP = (DOUBLET_ROWS - 1) * ROW + 2.65
JOG = (DOUBLET_TOP + 0.45, DOUBLET_TOP + 1.85)
QUAD_BOTTOM = DOUBLET_ROWS * ROW - 1.9
QUAD_TOP = (DOUBLET_ROWS + 3) * ROW + 2.65
OUTN_LINE = (89.0, 92.0)
OUTP_LINE = (94.0, 97.0)
LOAD_Y = 99.0
VDD_LINE = (108.0, 111.0)
VSS_BAR = (-7.0, -5.0)
STUB_EDGE = 4.7

# doublet units: (emitters, offset from the column centre, collector, base, emitter); an a row
# holds a big unit and a small unit of pair a, a b row those of pair b, mirrored
DOUBLET_UNITS = {
    "a": [(4, 5.6, "c_p", "in_p", "tail_a"), (1, -5.6, "c_n", "in_n", "tail_a")],
    "b": [(4, -5.6, "c_n", "in_n", "tail_b"), (1, 5.6, "c_p", "in_p", "tail_b")],
}
DOUBLET_PATTERN = "abbabaab"
QUAD_ROWS = [
    (8, 0.0, "outp", "sign_p", "c_p"),
    (8, 0.0, "outn", "sign_p", "c_n"),
    (8, 0.0, "outp", "sign_n", "c_n"),
    (8, 0.0, "outn", "sign_n", "c_p"),
]

# metal4 tracks over each column: (net, width, offset from the column centre, outward positive).
# Each unit lies under or beside the three tracks it needs, and a small unit reaches the
# two it does not lie under on metal2. tail_a runs at both edges, joined below the column.
DOUBLET_TRACKS = [("tail_a", 2.2, 8.4), ("in_p", 0.6, 5.6), ("c_p", 1.4, 2.8), ("tail_b", 2.2, 0.0),
                  ("c_n", 1.4, -2.8), ("in_n", 0.6, -5.6), ("tail_a", 2.2, -8.4)]
QUAD_TRACKS = [("sign_p", 0.6, 7.0), ("sign_n", 0.6, 4.2), ("c_p", 1.4, 1.4), ("c_n", 1.4, -1.4),
               ("outp", 2.2, -4.2), ("outn", 2.2, -7.0)]

# schematic names of each half; the dummy column swaps its own nets in
NAMES = {
    -1: {"in_p": "ip", "in_n": "in", "c_p": "cip", "c_n": "cin", "tail_a": "ti_a", "tail_b": "ti_b",
         "sign_p": "pi", "sign_n": "ni"},
    1: {"in_p": "qp", "in_n": "qn", "c_p": "cqp", "c_n": "cqn", "tail_a": "tq_a", "tail_b": "tq_b",
        "sign_p": "pq", "sign_n": "nq"},
}
DUMMY_NAMES = {
    -1: {"c_p": "dip", "c_n": "din", "tail_a": "di_a", "tail_b": "di_b", "outp": "vdd", "outn": "vdd"},
    1: {"c_p": "dqp", "c_n": "dqn", "tail_a": "dq_a", "tail_b": "dq_b", "outp": "vdd", "outn": "vdd"},
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vm")
device_cells = {}
drawn = set()
units = []


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    # two units of a row that share a net draw the same stack there once
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    key = (spec, round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
    if key in drawn:
        return
    drawn.add(key)
    top.shapes(layer(spec)).insert(box)


def label(spec, name, x, y):
    top.shapes(layout.layer(spec[0], TEXT_PURPOSE)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(spec, x1, y1, x2, y2, size, space, margin):
    # centred array of square cuts inside the box, less the margin
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError("no room for %s cuts in %.3f..%.3f, %.3f..%.3f" % (spec, x1, x2, y1, y2))
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(spec, x, y, x + size, y + size)


def via(spec, x1, y1, x2, y2, margin=0.06):
    # topvia1 needs 0.42 of topmetal1 around it, contacts are smaller
    if spec == TVIA1:
        cuts(spec, x1, y1, x2, y2, 0.42, 0.42, max(margin, 0.12))
    elif spec == CONT:
        cuts(spec, x1, y1, x2, y2, 0.16, 0.2, 0.0)
    else:
        cuts(spec, x1, y1, x2, y2, 0.19, 0.29, margin)


def stack(lower, upper, x1, y1, x2, y2):
    # pads and cuts from metal lower up to metal upper over one box
    metals = [M1, M2, M3, M4, M5]
    cuts_between = [VIA1, VIA2, VIA3, VIA4]
    first, last = metals.index(lower), metals.index(upper)
    for index in range(first, last + 1):
        rect(metals[index], x1, y1, x2, y2)
    for index in range(first, last):
        via(cuts_between[index], x1, y1, x2, y2)


def place(name, params, x, y, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in device_cells:
        device_cells[key] = layout.create_cell(name, "SG13_dev", params)
        if device_cells[key] is None:
            raise RuntimeError("no pcell %s in SG13_dev" % name)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(device_cells[key].cell_index(), trans))


class Half:
    def __init__(self, side):
        self.side = side

    def box(self, spec, u1, y1, u2, y2):
        rect(spec, self.side * u1, y1, self.side * u2, y2)

    def via(self, spec, u1, y1, u2, y2, margin=0.06):
        via(spec, self.side * u1, y1, self.side * u2, y2, margin)

    def label(self, spec, name, u, y):
        label(spec, name, self.side * u, y)

    def track(self, center, entry, y1, y2):
        _, width, offset = entry
        self.box(M4, center + offset - width / 2, y1, center + offset + width / 2, y2)

    def npn(self, center, y, emitters):
        # the i half is the q half seen in a mirror
        offset = 1.85 * (emitters - 1) / 2
        x = self.side * center - offset if self.side > 0 else self.side * center + offset
        place("npn13G2", {"Nx": emitters}, x, y, mirror=self.side < 0)

    def device(self, center, offset, y, emitters, nets, tracks):
        middle = center + offset
        self.npn(middle, y, emitters)
        units.append((*nets, emitters))
        strap = 1.85 * (emitters - 1) / 2 + 0.925
        ring = 1.85 * (emitters - 1) / 2 + 3.15
        low, high = middle - strap, middle + strap

        # collector strip strapped on metal2 for its current, cut high to stay clear of the emitter plate;
        # a single emitter's strip lies 0.2 um lower, so its cuts come down with it. Its strap stops
        # 0.245 um above the emitter plate, because two metal2 lines wider than 0.39 um need 0.24 um (Mn.e)
        if emitters > 1:
            self.box(M2, low, y + 1.245, high, y + 2.65)
            self.via(VIA1, low + 0.05, y + 1.19, high - 0.05, y + 1.5)
        else:
            self.box(M2, low, y + 1.015, high, y + 2.65)
            self.via(VIA1, low + 0.05, y + 0.975, high - 0.05, y + 1.285)

        # each terminal meets its own track in one via stack, the nearest where a net has two
        collector, base, emitter = nets
        for net, kind in ((collector, "c"), (base, "b"), (emitter, "e")):
            u, width = min(((center + o, w) for n, w, o in tracks if n == net), key=lambda item: abs(item[0] - middle))
            half = width / 2
            reach_low, reach_high = low, high
            if min(u + half, high) - max(u - half, low) < 0.4:
                if kind == "b":
                    raise ValueError("base track %s misses the device at row %.1f" % (net, y))
                reach_low, reach_high = min(low, u - half), max(high, u + half)
            u1, u2 = max(u - half, reach_low), min(u + half, reach_high)
            if kind == "c":
                self.box(M2, reach_low, y + 1.245, reach_high, y + 2.65)
                self.box(M3, u1, y + 1.245, u2, y + 2.65)
                self.via(VIA2, u1, y + 1.245, u2, y + 2.65)
                self.via(VIA3, u1, y + 1.245, u2, y + 2.65)
            elif kind == "e":
                self.box(M2, reach_low, y - 0.785, reach_high, y + 0.77)
                self.box(M3, u1, y - 0.7, u2, y + 0.7)
                self.via(VIA2, u1, y - 0.7, u2, y + 0.7)
                self.via(VIA3, u1, y - 0.7, u2, y + 0.7)
            else:
                # base: one cut a layer, staggered down the pad
                pad = (y - 1.85, y - 1.035)
                self.box(M2, u1, pad[0], u2, pad[1])
                self.box(M3, u1, pad[0], u2, pad[1])
                self.via(VIA1, u1, y - 1.295, u2, y - 0.985)
                self.via(VIA2, u1, y - 1.81, u2, y - 1.5)
                self.via(VIA3, u1, y - 1.295, u2, y - 0.985)

        # substrate ring contacts, tied to the column rails
        for y1, y2 in ((3.08, 3.58), (-3.13, -2.63)):
            self.via(CONT, middle - ring + 0.1, y + y1 + 0.1, middle + ring - 0.1, y + y2 - 0.1)
            self.box(M1, center - RAIL[1], y + y1, center + RAIL[1], y + y2)

    def column(self, center, names):
        rename = lambda tracks: [(names.get(net, net), width, offset) for net, width, offset in tracks]
        for row, pair in enumerate(DOUBLET_PATTERN):
            for emitters, offset, collector, base, emitter in DOUBLET_UNITS[pair]:
                nets = [names.get(net, net) for net in (collector, base, emitter)]
                self.device(center, offset, row * ROW, emitters, nets, rename(DOUBLET_TRACKS))
        for row, (emitters, offset, collector, base, emitter) in enumerate(QUAD_ROWS, DOUBLET_ROWS):
            nets = [names.get(net, net) for net in (collector, base, emitter)]
            self.device(center, offset, row * ROW, emitters, nets, rename(QUAD_TRACKS))
        for u1, u2 in ((center - RAIL[1], center - RAIL[0]), (center + RAIL[0], center + RAIL[1])):
            self.box(M1, u1, VSS_BAR[0], u2, (DOUBLET_ROWS + 3) * ROW + 3.58)

    def entry(self, tracks, net, outer=True):
        found = [entry for entry in tracks if entry[0] == net]
        return found[0] if outer else found[-1]

    def draw(self):
        names = NAMES[self.side]
        dummy = dict(names, **DUMMY_NAMES[self.side])
        self.column(REAL_U, names)
        self.column(DUMMY_U, dummy)
        doublet, quad = DOUBLET_TRACKS, QUAD_TRACKS

        # inputs and tails leave at the bottom edge, the dummy inputs join on metal5 further up
        for center, nets, labels in ((REAL_U, ("in_p", "tail_b", "tail_a", "in_n"), names),
                                     (DUMMY_U, ("tail_b", "tail_a"), dummy)):
            for net in nets:
                entry = self.entry(doublet, net)
                self.track(center, entry, BOTTOM, DOUBLET_TOP)
                self.label(M4, labels[net], center + entry[2], BOTTOM + 0.5)
        for net in ("in_p", "in_n"):
            self.track(DUMMY_U, self.entry(doublet, net), FIRST, DOUBLET_TOP)

        # inner tail_a track, joined to the outer one on metal3 below the first row
        outer, inner = self.entry(doublet, "tail_a"), self.entry(doublet, "tail_a", outer=False)
        for center in (REAL_U, DUMMY_U):
            self.track(center, inner, TAIL_BAR[0], DOUBLET_TOP)
            ends = [center + entry[2] for entry in (outer, inner)]
            self.box(M3, min(ends) - 1.1, TAIL_BAR[0], max(ends) + 1.1, TAIL_BAR[1])
            for u in ends:
                self.via(VIA3, u - 1.1, TAIL_BAR[0], u + 1.1, TAIL_BAR[1])

        # collector-emitter nets run the whole column and step in above the doublets
        for net in ("c_p", "c_n"):
            lower, upper = self.entry(doublet, net), self.entry(quad, net)
            for center in (REAL_U, DUMMY_U):
                self.track(center, lower, FIRST, JOG[1])
                self.track(center, upper, JOG[0], QUAD_TOP)
                edges = [center + entry[2] + sign * entry[1] / 2 for entry in (lower, upper) for sign in (-1, 1)]
                self.box(M4, min(edges), JOG[0], max(edges), JOG[1])
        for net in ("sign_p", "sign_n"):
            for center in (REAL_U, DUMMY_U):
                self.track(center, self.entry(quad, net), QUAD_BOTTOM, QUAD_TOP)
        self.track(REAL_U, self.entry(quad, "outp"), QUAD_BOTTOM, OUTP_LINE[1])
        self.track(REAL_U, self.entry(quad, "outn"), QUAD_BOTTOM, OUTN_LINE[1])

        # dummy collectors up to vdd
        spare = [DUMMY_U + self.entry(quad, net)[2] for net in ("outp", "outn")]
        riser = (min(spare) - 1.0, max(spare) + 1.0)
        for net in ("outp", "outn"):
            self.track(DUMMY_U, self.entry(quad, net), QUAD_BOTTOM, QUAD_TOP)
        self.box(M4, riser[0], QUAD_TOP - 1.0, riser[1], VDD_LINE[1])
        self.via(VIA4, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1])
        self.box(M5, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1])
        self.via(TVIA1, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1], 0.45)

        # dummy base tracks joined to the real ones
        for net, (y1, y2) in (("in_p", (14.5, 16.0)), ("in_n", (22.0, 23.5))):
            offset = self.entry(doublet, net)[2]
            real, spare = REAL_U + offset, DUMMY_U + offset
            self.box(M5, real - 0.3, y1, spare + 0.3, y2)
            for u in (real, spare):
                self.via(VIA4, u - 0.3, y1, u + 0.3, y2)

        self.sign_lines(names)
        self.loads()

    def sign_lines(self, names):
        # quad base decoupling: sign_p above sign_n, bottom plates on one metal5 sheet
        inner = CAP_INNER
        low, high = 32.4, 59.6
        for y in (low, high):
            x = self.side * inner if self.side > 0 else self.side * (inner + 26.0)
            place("cmim", {"w": "26u", "l": "26u"}, x, y)
        sign_p, sign_n = (REAL_U + self.entry(QUAD_TRACKS, net)[2] for net in ("sign_p", "sign_n"))
        text = (REAL_U + DUMMY_U) / 2

        # sign_p: a tab off the upper plate
        y1, y2 = 76.8, 78.6
        self.box(TM1, inner - 3.6, 76.0, inner + 0.9, 79.5)
        self.box(M5, sign_p - 0.3, y1, inner - 1.3, y2)
        self.via(TVIA1, inner - 3.0, y1, inner - 1.3, y2)
        for center in (REAL_U, DUMMY_U):
            u = center + self.entry(QUAD_TRACKS, "sign_p")[2]
            self.via(VIA4, u - 0.3, y1, u + 0.3, y2)
        self.label(M5, names["sign_p"], text, (y1 + y2) / 2)

        # sign_n: a tab off the lower plate, up beside the upper cap
        y1, y2 = 65.7, 67.3
        self.box(TM1, inner - 3.3, 53.0, inner + 0.9, 56.0)
        self.box(TM1, inner - 3.3, 53.0, inner - 1.3, 68.0)
        self.box(M5, sign_n - 0.3, y1, inner - 1.3, y2)
        self.via(TVIA1, inner - 2.65, y1, inner - 1.95, y2)
        for center in (REAL_U, DUMMY_U):
            u = center + self.entry(QUAD_TRACKS, "sign_n")[2]
            self.via(VIA4, u - 0.3, y1, u + 0.3, y2)
        self.label(M5, names["sign_n"], text, (y1 + y2) / 2)

        # bottom plates to the vss bar
        self.box(M5, inner + 1.4, VSS_BAR[0] - 0.5, inner + 6.4, low)
        stack(M1, M5, self.side * (inner + 1.4), VSS_BAR[0], self.side * (inner + 6.4), VSS_BAR[1])

    def loads(self):
        # one load a side: outp on the i side, outn on the q side
        line = OUTP_LINE if self.side < 0 else OUTN_LINE
        load = "ldp" if self.side < 0 else "ldn"
        inner, outer = 0.6, 1.6
        x = self.side * outer if self.side < 0 else self.side * inner
        place("rppd", {"w": "1u", "l": "7.4u"}, x, LOAD_Y)
        terminal = (inner + 0.02, outer - 0.02)

        # lower head down to the output line
        self.box(M1, terminal[0], LOAD_Y - 1.6, terminal[1], LOAD_Y - 0.13)
        for spec in (VIA1, VIA2, VIA3):
            self.via(spec, terminal[0], LOAD_Y - 1.6, terminal[1], LOAD_Y - 0.13)
        for spec in (M2, M3):
            self.box(spec, terminal[0], LOAD_Y - 1.6, terminal[1], LOAD_Y - 0.13)
        self.box(M4, terminal[0], line[0], STUB_EDGE, LOAD_Y - 0.13)
        self.via(VIA4, terminal[0], line[0], terminal[1], line[1])

        # upper head up to the top edge
        head = LOAD_Y + 7.53
        self.box(M1, terminal[0], head, terminal[1], head + 1.5)
        self.via(VIA1, terminal[0], head, terminal[1], head + 1.5)
        self.via(VIA2, terminal[0], head, terminal[1], head + 1.5)
        self.box(M2, terminal[0], head, terminal[1], head + 1.5)
        self.box(M3, terminal[0], head, terminal[1], TOP)
        self.label(M3, load, (inner + outer) / 2, TOP - 0.5)


for side in (-1, 1):
    Half(side).draw()

# shared output lines across the axis
for (y1, y2), net in ((OUTN_LINE, "outn"), (OUTP_LINE, "outp")):
    _, width, offset = [entry for entry in QUAD_TRACKS if entry[0] == net][0]
    u, half = REAL_U + offset, width / 2
    reach = max(u + half, STUB_EDGE + 0.1)
    rect(M5, -reach, y1, reach, y2)
    for side in (-1, 1):
        # the q side's outn track meets the load's stub, whose cuts serve both
        if net == "outn" and side > 0:
            continue
        via(VIA4, side * (u - half), y1, side * (u + half), y2)
label(M5, "outn", 0.0, sum(OUTN_LINE) / 2)
label(M5, "outp", 0.0, sum(OUTP_LINE) / 2)

# supplies
rect(TM1, -(DUMMY_U - 1.0), VDD_LINE[0], DUMMY_U - 1.0, VDD_LINE[1])
label(TM1, "vdd", 0.0, sum(VDD_LINE) / 2)
rect(M1, -(CAP_INNER + 6.4), VSS_BAR[0], CAP_INNER + 6.4, VSS_BAR[1])
label(M1, "vss", 0.0, sum(VSS_BAR) / 2)

# klayout -zz -rd output=PATH names the file
target = globals().get("output") or "build/gds/vm.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)

# every npn13G2 unit as drawn, for layout/units.tcl
with open(os.path.splitext(target)[0] + ".units", "w") as f:
    f.write("# collector base emitter emitters, written by layout/vm.py\n")
    for unit in units:
        f.write("%s %s %s %d\n" % unit)
