import os
import pya

# gds layers
CONT = (6, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT_PURPOSE = 25

# floorplan, um; u is the distance from the mirror axis, x = side * u
ROW = 7.5
REAL_U = 10.5
DUMMY_U = 31.5
TRACK_STEP = 2.8
RAIL = (9.125, 10.5)
BOTTOM = -9.0
TOP = 97.0
DOUBLET_TOP = 5 * ROW + 2.65
QUAD_BOTTOM = 6 * ROW - 1.9
QUAD_TOP = 9 * ROW + 2.65
OUTN_LINE = (74.0, 77.0)
OUTP_LINE = (79.0, 82.0)
LOAD_Y = 84.0
VDD_LINE = (93.0, 96.0)
VSS_BAR = (-7.0, -5.0)
STUB_EDGE = 4.7

# device rows, bottom to top: (name, emitters, offset from the column centre, collector, base, emitter)
ROWS = [
    ("a1", 8, 0.0, "c_p", "in_p", "tail_a"),
    ("b2", 8, 0.0, "c_n", "in_n", "tail_b"),
    ("b1", 4, 4.2, "c_p", "in_p", "tail_b"),
    ("a3", 4, -4.2, "c_n", "in_n", "tail_a"),
    ("b3", 8, 0.0, "c_n", "in_n", "tail_b"),
    ("a2", 8, 0.0, "c_p", "in_p", "tail_a"),
    ("q1", 8, 0.0, "outp", "sign_p", "c_p"),
    ("q3", 8, 0.0, "outn", "sign_p", "c_n"),
    ("q4", 8, 0.0, "outp", "sign_n", "c_n"),
    ("q2", 8, 0.0, "outn", "sign_n", "c_p"),
]

# metal4 tracks over each column, from the outer side, with their widths; a small
# device sits under the three tracks it needs, so no line runs beside its plates
DOUBLET_TRACKS = [("in_p", 0.6), ("tail_b", 2.2), ("c_p", 1.4), ("c_n", 1.4), ("tail_a", 2.2), ("in_n", 0.6)]
QUAD_TRACKS = [("sign_p", 0.6), ("sign_n", 0.6), ("c_p", 1.4), ("c_n", 1.4), ("outp", 2.2), ("outn", 2.2)]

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


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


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

    def track_u(self, center, index):
        return center + 2.5 * TRACK_STEP - TRACK_STEP * index

    def track(self, center, tracks, index, y1, y2):
        u, half = self.track_u(center, index), tracks[index][1] / 2
        self.box(M4, u - half, y1, u + half, y2)

    def npn(self, center, y, emitters):
        # the i half is the q half seen in a mirror
        offset = 1.85 * (emitters - 1) / 2
        x = self.side * center - offset if self.side > 0 else self.side * center + offset
        place("npn13G2", {"Nx": emitters}, x, y, mirror=self.side < 0)

    def device(self, center, offset, y, emitters, nets, tracks):
        middle = center + offset
        self.npn(middle, y, emitters)
        strap = 1.85 * (emitters - 1) / 2 + 0.925
        ring = 1.85 * (emitters - 1) / 2 + 3.15

        # collector strip strapped on metal2 for its current, cut high to stay clear of the emitter plate
        self.box(M2, middle - strap, y + 1.245, middle + strap, y + 2.65)
        self.via(VIA1, middle - strap + 0.05, y + 1.19, middle + strap - 0.05, y + 1.5)

        # each terminal meets its own track in one via stack
        collector, base, emitter = nets
        names = [name for name, _ in tracks]
        for net, kind in ((collector, "c"), (base, "b"), (emitter, "e")):
            index = names.index(net)
            u, half = self.track_u(center, index), tracks[index][1] / 2
            u1, u2 = max(u - half, middle - strap), min(u + half, middle + strap)
            if u2 - u1 < 0.4:
                raise ValueError("track %s misses the device at row %.1f" % (net, y))
            if kind == "c":
                self.box(M3, u1, y + 1.245, u2, y + 2.65)
                self.via(VIA2, u1, y + 1.245, u2, y + 2.65)
                self.via(VIA3, u1, y + 1.245, u2, y + 2.65)
            elif kind == "e":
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
        for row, (_, emitters, offset, collector, base, emitter) in enumerate(ROWS):
            tracks = DOUBLET_TRACKS if row < 6 else QUAD_TRACKS
            nets = [names.get(net, net) for net in (collector, base, emitter)]
            tracks = [(names.get(net, net), width) for net, width in tracks]
            self.device(center, offset, row * ROW, emitters, nets, tracks)
        for u1, u2 in ((center - RAIL[1], center - RAIL[0]), (center + RAIL[0], center + RAIL[1])):
            self.box(M1, u1, VSS_BAR[0], u2, 9 * ROW + 3.58)

    def index(self, tracks, net):
        return [name for name, _ in tracks].index(net)

    def draw(self):
        names = NAMES[self.side]
        dummy = dict(names, **DUMMY_NAMES[self.side])
        self.column(REAL_U, names)
        self.column(DUMMY_U, dummy)
        doublet, quad = DOUBLET_TRACKS, QUAD_TRACKS
        first = -1.9

        # real column: inputs and tails leave at the bottom edge
        for net in ("in_p", "tail_b", "tail_a", "in_n"):
            index = self.index(doublet, net)
            self.track(REAL_U, doublet, index, BOTTOM, DOUBLET_TOP)
            self.label(M4, names[net], self.track_u(REAL_U, index), BOTTOM + 0.5)
        for net in ("tail_b", "tail_a"):
            index = self.index(doublet, net)
            self.track(DUMMY_U, doublet, index, BOTTOM, DOUBLET_TOP)
            self.label(M4, dummy[net], self.track_u(DUMMY_U, index), BOTTOM + 0.5)
        for net in ("in_p", "in_n"):
            self.track(DUMMY_U, doublet, self.index(doublet, net), first, DOUBLET_TOP)

        # collector-emitter nets run the whole column, the quads' tracks only the top four rows
        for net in ("c_p", "c_n"):
            for center in (REAL_U, DUMMY_U):
                self.track(center, doublet, self.index(doublet, net), first, QUAD_TOP)
        for net in ("sign_p", "sign_n"):
            for center in (REAL_U, DUMMY_U):
                self.track(center, quad, self.index(quad, net), QUAD_BOTTOM, QUAD_TOP)
        self.track(REAL_U, quad, self.index(quad, "outp"), QUAD_BOTTOM, OUTP_LINE[1])
        self.track(REAL_U, quad, self.index(quad, "outn"), QUAD_BOTTOM, OUTN_LINE[1])

        # dummy collectors up to vdd
        spare = [self.track_u(DUMMY_U, self.index(quad, net)) for net in ("outp", "outn")]
        riser = (min(spare) - 1.0, max(spare) + 1.0)
        for net in ("outp", "outn"):
            self.track(DUMMY_U, quad, self.index(quad, net), QUAD_BOTTOM, QUAD_TOP)
        self.box(M4, riser[0], QUAD_TOP - 1.0, riser[1], VDD_LINE[1])
        self.via(VIA4, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1])
        self.box(M5, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1])
        self.via(TVIA1, riser[0], VDD_LINE[0], riser[1], VDD_LINE[1], 0.45)

        # dummy base tracks joined to the real ones
        for net, (y1, y2) in (("in_p", (14.5, 16.0)), ("in_n", (22.0, 23.5))):
            index = self.index(doublet, net)
            real, spare = self.track_u(REAL_U, index), self.track_u(DUMMY_U, index)
            self.box(M5, real - 0.3, y1, spare + 0.3, y2)
            for u in (real, spare):
                self.via(VIA4, u - 0.3, y1, u + 0.3, y2)

        self.sign_lines(names)
        self.loads()

    def sign_lines(self, names):
        # quad base decoupling: sign_p above sign_n, bottom plates on one metal5 sheet
        cap_inner = 43.6
        low, high = 17.4, 44.6
        for y in (low, high):
            x = self.side * cap_inner if self.side > 0 else self.side * (cap_inner + 26.0)
            place("cmim", {"w": "26u", "l": "26u"}, x, y)

        # sign_p: a tab off the upper plate
        y1, y2 = 61.8, 63.6
        self.box(TM1, 40.0, 61.0, 44.5, 64.5)
        self.box(M5, self.track_u(REAL_U, 0) - 0.3, y1, 42.3, y2)
        self.via(TVIA1, 40.6, y1, 42.3, y2)
        for center in (REAL_U, DUMMY_U):
            u = self.track_u(center, 0)
            self.via(VIA4, u - 0.3, y1, u + 0.3, y2)
        self.label(M5, names["sign_p"], 30.0, (y1 + y2) / 2)

        # sign_n: a tab off the lower plate, up beside the upper cap
        y1, y2 = 50.7, 52.3
        self.box(TM1, 40.3, 38.0, 44.5, 41.0)
        self.box(TM1, 40.3, 38.0, 42.3, 53.0)
        self.box(M5, self.track_u(REAL_U, 1) - 0.3, y1, 42.3, y2)
        self.via(TVIA1, 40.95, y1, 41.65, y2)
        for center in (REAL_U, DUMMY_U):
            u = self.track_u(center, 1)
            self.via(VIA4, u - 0.3, y1, u + 0.3, y2)
        self.label(M5, names["sign_n"], 30.0, (y1 + y2) / 2)

        # bottom plates to the vss bar
        self.box(M5, 45.0, VSS_BAR[0] - 0.5, 50.0, low)
        stack(M1, M5, self.side * 45.0, VSS_BAR[0], self.side * 50.0, VSS_BAR[1])

    def loads(self):
        # one load a side: outp on the i side, outn on the q side
        line = OUTP_LINE if self.side < 0 else OUTN_LINE
        load = "ldp" if self.side < 0 else "ldn"
        inner, outer = 0.6, 4.6
        x = self.side * outer if self.side < 0 else self.side * inner
        place("rppd", {"w": "4u", "l": "4.35u"}, x, LOAD_Y)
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
        head = LOAD_Y + 4.48
        self.box(M1, terminal[0], head, terminal[1], head + 1.5)
        self.via(VIA1, terminal[0], head, terminal[1], head + 1.5)
        self.via(VIA2, terminal[0], head, terminal[1], head + 1.5)
        self.box(M2, terminal[0], head, terminal[1], head + 1.5)
        self.box(M3, terminal[0], head, terminal[1], TOP)
        self.label(M3, load, (inner + outer) / 2, TOP - 0.5)


for side in (-1, 1):
    Half(side).draw()

# shared output lines across the axis
for (y1, y2), index in ((OUTN_LINE, 5), (OUTP_LINE, 4)):
    u = REAL_U + 2.5 * TRACK_STEP - TRACK_STEP * index
    half = QUAD_TRACKS[index][1] / 2
    reach = max(u + half, STUB_EDGE + 0.1)
    rect(M5, -reach, y1, reach, y2)
    for side in (-1, 1):
        # the q side's outn track lies inside the load's stub, which carries its own cuts
        if index == 5 and side > 0:
            continue
        via(VIA4, side * (u - half), y1, side * (u + half), y2)
label(M5, "outn", 0.0, sum(OUTN_LINE) / 2)
label(M5, "outp", 0.0, sum(OUTP_LINE) / 2)

# supplies
rect(TM1, -(DUMMY_U - 1.0), VDD_LINE[0], DUMMY_U - 1.0, VDD_LINE[1])
label(TM1, "vdd", 0.0, sum(VDD_LINE) / 2)
rect(M1, -50.0, VSS_BAR[0], 50.0, VSS_BAR[1])
label(M1, "vss", 0.0, sum(VSS_BAR) / 2)

# klayout -zz -rd output=PATH names the file
target = globals().get("output") or "build/gds/vm.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
