# -----------------------------------------------------------------------------
# holdwell_core.py    Layout of the sampling core from kit PCells
# -----------------------------------------------------------------------------
# Run as: klayout -zz -rd output=FILE -r layout/holdwell_core.py, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.
# Units are um. Path A is drawn above the array's long axis (y = 0) and path B
# is its mirror image below it.

import pya

# =============================================================================
# Devices of one path
# =============================================================================
# Counts are per side for the input switches and M7, per path for M3 (M4 is
# its mirror) and M0. Every count is drawn as separate devices.

DEVICES = {
    #  group       kind   w       l        count
    "tg_n":      ("n",   "8u",   "0.45u",  12),
    "tg_p":      ("p",   "8u",   "0.4u",   5),
    "dummy_n":   ("n",   "8u",   "0.45u",  6),
    "dummy_p":   ("p",   "4u",   "0.4u",   5),
    "m7_n":      ("n",   "4u",   "0.45u",  2),
    "m7_p":      ("p",   "4u",   "0.4u",   2),
    "m3":        ("n",   "5u",   "0.45u",  6),
    "m0":        ("n",   "5u",   "0.45u",  4),
}

GATES = {
    "tg_n": "tg", "dummy_n": "tgb", "m7_n": "aux",
    "tg_p": "tgb", "dummy_p": "tg", "m7_p": "auxb",
    "m3": "bot", "m0": "cut",
}

# =============================================================================
# Capacitor array
# =============================================================================
# CA and CB are the Caux units, each half the area of a Ch unit. Row 1 is
# above the axis, row 2 below. In hold the other path's plates follow the
# input, so each top plate must see the other path's plus and minus plates
# alike. The A- units see four B+ and four B- neighbours, the A+ units two B+,
# four B- and the two CB units, whose top plate is on auxp. Each Caux unit is
# moved AUX_SHIFT from its site toward its Ch neighbour, which keeps the
# pair's centroid and strengthens its coupling to that neighbour. The shift
# is held to what M5.f allows, because both Metal5 plates are over 10 um wide
# and must stay 0.6 um apart.

ARRAY = [
    "CA B+ A- B- A+ B+ A- B- A+ CB".split(),
    "CB A+ B- A- B+ A+ B- A- B+ CA".split(),
]
UNIT      = "12.86u"
UNIT_AUX  = "9.09u"
AUX_SHIFT = 2.2         # Caux units toward the array centre, plates 0.625 um apart

GROUPS = {
    #  group   path  top     bottom
    "A+":    ("a",  "topp", "botp"),
    "A-":    ("a",  "topn", "botn"),
    "CA":    ("a",  "auxp", "auxn"),
    "B+":    ("b",  "topp", "botp"),
    "B-":    ("b",  "topn", "botn"),
    "CB":    ("b",  "auxp", "auxn"),
}

# =============================================================================
# Switch row buses
# =============================================================================
# Every TG couples its own input to its top plate through its source and drain
# strips. A run of the opposite input beside each top-plate bus cancels it, so
# a held sample does not follow the tracking path's input. The stack counts
# from the gate edge inward, with the inn run just outside the edge. The run
# lengths are set from the extracted couplings that make matching prints.

STACK = [("inn", "run"), ("topp", "bus"), ("auxp", "bus"), ("topn", "bus"),
         ("inp", "run"), ("auxn", "bus"), ("inp", "bus"), ("inn", "bus")]
STACK_START = -0.18

# length of each run beside its plate bus, from the row's first strip
CROSS_RUNS = {
    "n": {"inn": 35.1, "inp": 35.1},
    "p": {"inn": 0.0,  "inp": 0.0},
}

# =============================================================================
# Floorplan
# =============================================================================

ORIGIN       = 0.2      # x shift of the whole drawing, see build()

PITCH_DEVICE = 1.8      # device to device along a row
HEAD         = 0.75     # gate contact beyond the active edge
PITCH_BUS    = 0.9      # Metal2 buses over a row and gate lines between rows
WIDTH_BUS    = 0.4
WIDTH_RUN    = 0.24     # cross runs of the opposite input
SPACE_RUN    = 0.24     # M2.e, beside a wide line over more than 1 um
PITCH_ARRAY  = 15.0     # unit to unit, Metal5 plates 0.94 apart
WIDTH_TRACK  = 0.5
PAD_DOUBLE   = 0.35     # half length of a two-cut via pad

# plate tracks on Metal4, distance from the axis
TRACKS = {"topp": 1.5, "topn": 2.7, "auxp": 3.9, "auxn": 5.1, "botp": 6.3, "botn": 7.5}
SHIELD = 1.0            # vss track on the axis, width

ROW1_BOTTOM  = 10.4     # M0, M3, M4, gates away from the axis
RAIL1        = (9.0, 9.6)
ARRAY_INNER  = 10.0     # MIM edge of rows 1 and 2 from the axis

# left edge, outside in: vdd, inp, inn, tg and tgb links, ptap column
LEFT = {"vdd": 1.0, "inp": 2.0, "inn": 3.0, "tg": 4.0, "tgb": 5.0}
COLUMN_LEFT = 6.0
ROW_START   = 8.0

PORTS = ("inp inn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a "
         "topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd vss").split()

SWAP = {"topp": "topn", "topn": "topp", "inp": "inn", "inn": "inp",
        "auxp": "auxn", "auxn": "auxp", "botp": "botn", "botn": "botp",
        "vss": "vss"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "NoMetFiller": (160, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}


def microns(value):
    return float(value.rstrip("u"))


# =============================================================================
# Drawing
# =============================================================================

class Canvas:
    """Shapes in the frame of path A; sign -1 draws path B's mirror image."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.sign = 1
        self.cache = {}
        self.labels = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        y1, y2 = self.sign * y1, self.sign * y2
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def place(self, cell, x, y, flip=False):
        local = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))
        half = pya.DTrans(pya.DTrans.M0 if self.sign < 0 else pya.DTrans.R0, pya.DVector())
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), half * local))

    def via(self, bottom, top, x, y, along=None):
        # along: two cuts in a line along x or y, for the plate and M0 paths
        columns, rows = {None: (1, 1), "x": (2, 1), "y": (1, 2)}[along]
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns,
                          vn_rows=rows, vt1_columns=columns, vt1_rows=rows)
        self.place(cell, x, y)

    def stack(self, bottom, top, x, y):
        # single vias leave Metal2 and Metal3 pads under their minimum area
        names = ["Metal1", "Metal2", "Metal3", "Metal4"]
        low, high = names.index(bottom), names.index(top)
        for index in range(low, high):
            self.via(names[index], names[index + 1], x, y)
            if index > low:
                self.box(names[index], x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def label(self, name, text, x1, y1, x2, y2):
        y1, y2 = self.sign * y1, self.sign * y2
        self.labels[text] = (name, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def write_labels(self):
        if sorted(self.labels) != sorted(PORTS):
            raise ValueError(f"ports labelled: {' '.join(sorted(self.labels))}")
        for text in PORTS:
            name, box = self.labels[text]
            layer = self.layout.layer(*PINS[name])
            self.cell.shapes(layer).insert(box)
            self.cell.shapes(layer).insert(pya.DText(text, pya.DTrans(box.center() - pya.DPoint())))


# =============================================================================
# Switch rows
# =============================================================================

class Device:
    def __init__(self, group, left, right):
        self.group = group
        self.kind, w, l, _ = DEVICES[group]
        self.w, self.l = w, l
        self.width, self.length = microns(w), microns(l)
        self.active = 0.68 + self.length        # a contact strip either side of the gate
        self.nets = (left, right)
        self.gate = GATES[group]
        self.x = 0.0


def alternate(group, near, far, count, near_last):
    """Repeated devices with alternating strips and near at the outer strip
    of the last device (near_last) or of the first."""
    devices = []
    for index in range(count):
        rest = count - 1 - index if near_last else index
        pair = (far, near) if rest % 2 == 0 else (near, far)
        devices.append(Device(group, *(pair if near_last else pair[::-1])))
    return devices


def mirrored(half):
    """The minus side: the same devices in reverse order, nets swapped."""
    return [Device(d.group, SWAP[d.nets[1]], SWAP[d.nets[0]]) for d in reversed(half)]


def bottom_row():
    m3 = alternate("m3", "botp", "vss", DEVICES["m3"][3], True)
    m0 = alternate("m0", "botp", "botn", DEVICES["m0"][3] // 2, False)
    half = m3 + m0
    return half + mirrored(half)


def switch_row(tg, dummy, m7):
    half = (alternate(tg, "topp", "inp", DEVICES[tg][3], True)
            + [Device(dummy, "topp", "topp") for _ in range(DEVICES[dummy][3])]
            + [Device(m7, "topp", "auxp") for _ in range(DEVICES[m7][3])])
    return half + mirrored(half)


class Row:
    """One row of devices with its gate edge, buses and gate lines."""

    def __init__(self, devices, centre, edge, up, far=False, runs=None):
        self.devices = devices
        self.edge = edge
        self.up = up
        self.far = far
        self.runs = runs
        count = len(devices)
        for index, device in enumerate(devices):
            device.x = centre + (index - (count - 1) / 2) * PITCH_DEVICE - device.active / 2
        self.tallest = max(d.width for d in devices)
        self.buses = self.place_buses()

    def inward(self, distance):
        return self.edge - distance if self.up else self.edge + distance

    def outward(self, distance):
        return self.inward(-distance)

    def place_buses(self):
        if self.runs is not None:
            return self.stack_buses()

        # A net reaches a bus only where every device on it is under the bus,
        # so nets of the short devices take the buses near the gate edge. The
        # bottom plates keep theirs away from the gate lines (far).
        order = ["topp", "topn", "auxp", "auxn", "botp", "botn", "inp", "inn"]
        nets = self.reach()
        buses = {}
        shortest = min(d.width for d in self.devices)
        for slot, net in enumerate(sorted(nets, key=lambda n: (nets[n], order.index(n)))):
            distance = shortest - 0.5 - slot * PITCH_BUS if self.far else 0.5 + slot * PITCH_BUS
            if not 0.5 <= distance <= nets[net] - 0.3:
                raise ValueError(f"no room for the {net} bus over its devices")
            buses[net] = self.inward(distance)
        return buses

    def reach(self):
        nets = {}
        for device in self.devices:
            for net in device.nets:
                if net != "vss":
                    nets[net] = min(nets.get(net, 99.0), device.width)
        return nets

    def stack_buses(self):
        # switch rows: buses and cross runs in STACK order from the gate edge
        nets = self.reach()
        buses = {}
        self.run_y = {}
        edge = STACK_START
        previous = None
        for net, kind in STACK:
            width = WIDTH_RUN if kind == "run" else WIDTH_BUS
            if previous is not None:
                edge += SPACE_RUN if "run" in (kind, previous) else PITCH_BUS - WIDTH_BUS
            distance = edge + width / 2
            edge += width
            previous = kind
            if kind == "run":
                self.run_y[net] = self.inward(distance)
                continue
            if not 0.5 <= distance <= nets[net] - 0.3:
                raise ValueError(f"no room for the {net} bus over its devices")
            buses[net] = self.inward(distance)
        return buses

    def strips(self, device):
        return ((device.x + 0.15, device.nets[0]),
                (device.x + device.active - 0.15, device.nets[1]))

    def draw(self, canvas, lines):
        for device in self.devices:
            cell = canvas.pcell(device.kind + "mosHV", w=device.w, l=device.l, ng="1")
            if self.up:
                canvas.place(cell, device.x, self.edge - device.width)
            else:
                canvas.place(cell, device.x, self.edge + device.width, flip=True)

            # gate head and stub to its line
            gate = device.x + device.active / 2
            canvas.box("GatPoly", gate - device.length / 2, self.edge,
                       gate + device.length / 2, self.outward(HEAD + 0.15))
            canvas.via("GatPoly", "Metal1", gate, self.outward(HEAD))
            line = lines[device.gate]
            canvas.box("Metal1", gate - 0.13, self.outward(HEAD - 0.08), gate + 0.13,
                       line + (0.15 if self.up else -0.15))
            canvas.via("Metal1", "Metal2", gate, line)

            for x, net in self.strips(device):
                if net in self.buses:
                    canvas.via("Metal1", "Metal2", x, self.buses[net])

    def span(self, net):
        xs = [x for device in self.devices for x, n in self.strips(device) if n == net]
        return min(xs), max(xs)

    def gate_span(self, net):
        xs = [d.x + d.active / 2 for d in self.devices if d.gate == net]
        return min(xs), max(xs)

    def right(self):
        return max(d.x + d.active for d in self.devices)


# =============================================================================
# One path's switch block
# =============================================================================

class Block:
    def __init__(self):
        widest = max(len(switch_row("tg_n", "dummy_n", "m7_n")),
                     len(switch_row("tg_p", "dummy_p", "m7_p")), len(bottom_row()))
        self.centre = ROW_START + widest * PITCH_DEVICE / 2

        tallest1 = max(microns(DEVICES[g][1]) for g in ("m3", "m0"))
        self.row1 = Row(bottom_row(), self.centre, ROW1_BOTTOM + tallest1, True, far=True)
        self.lines1 = {"cut": self.row1.edge + HEAD + 0.65, "bot": self.row1.edge + HEAD + 0.65 + PITCH_BUS}

        bottom2 = self.lines1["bot"] + 1.1
        tallest2 = max(microns(DEVICES[g][1]) for g in ("tg_n", "dummy_n", "m7_n"))
        self.row2 = Row(switch_row("tg_n", "dummy_n", "m7_n"), self.centre, bottom2 + tallest2, True,
                        runs=CROSS_RUNS["n"])
        base = self.row2.edge + HEAD + 0.65
        self.lines2 = {"tg": base, "tgb": base + PITCH_BUS, "aux": base + 2 * PITCH_BUS}
        self.lines3 = {"auxb": base + 3 * PITCH_BUS, "tg": base + 4 * PITCH_BUS,
                       "tgb": base + 5 * PITCH_BUS}

        self.row3 = Row(switch_row("tg_p", "dummy_p", "m7_p"), self.centre,
                        self.lines3["tgb"] + HEAD + 0.65, False, runs=CROSS_RUNS["p"])
        self.tap3 = self.row3.edge + self.row3.tallest + 0.9
        self.top = self.tap3 + 1.7

        self.right = max(r.right() for r in (self.row1, self.row2, self.row3))
        self.column_right = self.right + 2.0
        self.risers = {net: self.column_right + 2.0 + index for index, net in
                       enumerate(("topp", "topn", "auxp", "auxn"))}
        self.bottom_risers = {"botp": self.row1.right() + 1.0, "botn": self.row1.right() + 2.0}
        self.column_top = self.row2.edge + 0.5

    def draw(self, canvas, path):
        rows = ((self.row1, self.lines1), (self.row2, self.lines2), (self.row3, self.lines3))
        for row, lines in rows:
            row.draw(canvas, lines)

        # gate lines from the port edge, row 3 through the links
        for row, lines in rows:
            for net, y in lines.items():
                start = LEFT[net] if row is self.row3 and net in LEFT else 0.0
                end = row.gate_span(net)[1]
                canvas.box("Metal2", start - 0.2, y - WIDTH_BUS / 2, end + 0.2, y + WIDTH_BUS / 2)
        for net in ("tg", "tgb"):
            x = LEFT[net]
            canvas.box("Metal3", x - 0.25, self.lines2[net] - 0.2, x + 0.25, self.lines3[net] + 0.2)
            canvas.via("Metal2", "Metal3", x, self.lines2[net])
            canvas.via("Metal2", "Metal3", x, self.lines3[net])
        ports = list(self.lines1.items()) + list(self.lines2.items()) + [("auxb", self.lines3["auxb"])]
        for net, y in ports:
            canvas.label("Metal2", f"{net}_{path}", 0.0, y - WIDTH_BUS / 2, 0.4, y + WIDTH_BUS / 2)

        # buses to their risers and the input lines
        for row in (self.row1, self.row2, self.row3):
            for net, y in row.buses.items():
                low, high = row.span(net)
                if row.runs is not None:
                    # both top buses and both input buses cross the whole row
                    pair = [n for n in (("topp", "topn"), ("inp", "inn")) if net in n]
                    if pair:
                        spans = [row.span(n) for n in pair[0]]
                        low, high = min(a for a, _ in spans), max(b for _, b in spans)
                end = 0.2
                if net in LEFT:
                    low = LEFT[net]
                    canvas.via("Metal2", "Metal3", low, y)
                else:
                    high = self.risers.get(net, self.bottom_risers.get(net))
                    canvas.via("Metal2", "Metal3", high, y, along="x")
                    end = PAD_DOUBLE
                canvas.box("Metal2", low - 0.2, y - WIDTH_BUS / 2, high + end, y + WIDTH_BUS / 2)

        # cross runs from the input lines
        for row in (self.row2, self.row3):
            start = min(x for device in row.devices for x, _ in row.strips(device))
            for net, y in row.run_y.items():
                if row.runs[net] <= 0.0:
                    continue
                canvas.via("Metal2", "Metal3", LEFT[net], y)
                canvas.box("Metal2", LEFT[net] - 0.2, y - WIDTH_RUN / 2,
                           start + row.runs[net], y + WIDTH_RUN / 2)

        # plate risers from the tracks
        for net, x in list(self.risers.items()) + list(self.bottom_risers.items()):
            ys = [row.buses[net] for row in (self.row1, self.row2, self.row3) if net in row.buses]
            high = self.top if net in ("topp", "topn") else max(ys)
            canvas.box("Metal3", x - 0.25, TRACKS[net] - 0.25, x + 0.25, high + 0.2)
            canvas.via("Metal3", "Metal4", x, TRACKS[net], along="x")
        for net in ("topp", "topn"):
            x = self.risers[net]
            canvas.label("Metal3", f"top{path}{net[-1]}", x - 0.25, self.top - 0.5, x + 0.25, self.top)

        # substrate ties: rail under row 1, columns at both ends
        rail = canvas.pcell("ptap1", w=f"{self.right - COLUMN_LEFT - 1.0:.2f}u",
                            l=f"{RAIL1[1] - RAIL1[0]:.2f}u")
        canvas.place(rail, COLUMN_LEFT + 1.5, RAIL1[0])
        middle = (RAIL1[0] + RAIL1[1]) / 2
        canvas.box("Metal1", COLUMN_LEFT + 0.5, middle - 0.2, COLUMN_LEFT + 1.8, middle + 0.2)
        canvas.box("Metal1", self.right + 0.2, middle - 0.2, self.right + 1.5, middle + 0.2)
        for device in self.row1.devices:
            for x, net in self.row1.strips(device):
                if net == "vss":
                    canvas.box("Metal1", x - 0.08, middle, x + 0.08, self.row1.edge - device.width)

        # n-well tie above row 3
        well = canvas.pcell("ntap1", w=f"{self.column_right - 0.5:.2f}u", l="1u")
        canvas.place(well, 0.5, self.tap3)
        canvas.stack("Metal1", "Metal3", LEFT["vdd"], self.tap3 + 0.5)
        canvas.box("NWell", 0.5 - 0.7, self.row3.edge - 0.62, self.column_right + 0.7,
                   self.tap3 + 1.7)


# =============================================================================
# Capacitor array
# =============================================================================

class Array:
    def __init__(self, left):
        self.left = left                      # MIM edge of the dummy column
        self.unit = microns(UNIT)
        self.columns = len(ARRAY[0]) + 2
        self.end = left + PITCH_ARRAY * (self.columns - 2) + self.unit

    def unit_x(self, column):
        return self.left + PITCH_ARRAY * column

    def unit_y(self, row):
        # lower MIM edge, row 0 the dummies above row 1
        return {0: ARRAY_INNER + PITCH_ARRAY, 1: ARRAY_INNER}[row]

    def draw(self, canvas, cap, cap_aux):
        for sign, row, groups in ((1, 1, ARRAY[0]), (-1, 2, ARRAY[1])):
            canvas.sign = sign
            for column in range(self.columns):
                for dummy_row in (0, 1):
                    if dummy_row == 1 and 0 < column < self.columns - 1:
                        continue
                    canvas.place(cap, self.unit_x(column), self.unit_y(dummy_row))
            for index, group in enumerate(groups):
                x = self.unit_x(index + 1)
                path, top, bottom = GROUPS[group]
                side = 1 if path == "a" else -1
                if top.startswith("aux"):
                    x += AUX_SHIFT if index < len(groups) / 2 else -AUX_SHIFT
                    canvas.place(cap_aux, x + (self.unit - microns(UNIT_AUX)) / 2, ARRAY_INNER)
                    offset = (3.5, 8.0) if row == 1 else (5.0, 9.5)
                else:
                    canvas.place(cap, x, ARRAY_INNER)
                    offset = (2.5, 8.0) if row == 1 else (5.0, 10.5)
                self.top_tap(canvas, x + offset[0], side * sign * TRACKS[top])
                self.bottom_tap(canvas, x + offset[1], side * sign * TRACKS[bottom])
            self.dummies(canvas)
        canvas.sign = 1

    def top_tap(self, canvas, x, track):
        # TopMetal1 off the top plate, down to Metal5 outside the bottom plate
        pad = ARRAY_INNER - 1.6
        canvas.box("TopMetal1", x - 0.82, pad - 1.05, x + 0.82, ARRAY_INNER + 1.0)
        canvas.via("Metal5", "TopMetal1", x, pad, along="y")
        canvas.box("Metal5", x - 0.3, track - 0.3 if track < pad else pad, x + 0.3, pad)
        canvas.via("Metal4", "Metal5", x, track, along="x")

    def bottom_tap(self, canvas, x, track):
        canvas.box("Metal5", x - 0.5, track - 0.3, x + 0.5, ARRAY_INNER - 0.5)
        canvas.via("Metal4", "Metal5", x, track, along="x")

    def dummies(self, canvas):
        # the ring's Metal5 and TopMetal1, joined and shorted, down to the shield
        unit = self.unit
        top_row = self.unit_y(0)
        for column in range(self.columns - 1):
            x = self.unit_x(column) + unit
            canvas.box("Metal5", x - 0.5, top_row + 4.0, x + PITCH_ARRAY - unit + 0.5, top_row + 9.0)
            canvas.box("TopMetal1", x - 0.5, top_row + 4.0, x + PITCH_ARRAY - unit + 0.5, top_row + 9.0)
        for column in (0, self.columns - 1):
            x = self.unit_x(column)
            canvas.box("Metal5", x + 4.0, ARRAY_INNER + unit - 0.5, x + 9.0, top_row + 0.5)
            canvas.box("TopMetal1", x + 4.0, ARRAY_INNER + unit - 0.5, x + 9.0, top_row + 0.5)
            self.top_tap(canvas, x + 6.5, 0.0)
            canvas.box("Metal5", x + 6.0, 0.0, x + 7.0, ARRAY_INNER - 0.5)


# =============================================================================
# Core
# =============================================================================

def build(output):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("holdwell_core")
    canvas = Canvas(layout, top)

    block = Block()
    array = Array(block.risers["auxn"] + 6.0)
    cap = canvas.pcell("cmim", w=UNIT, l=UNIT)
    cap_aux = canvas.pcell("cmim", w=UNIT_AUX, l=UNIT_AUX)

    for sign, path in ((1, "a"), (-1, "b")):
        canvas.sign = sign
        block.draw(canvas, path)

        # plate tracks
        for net, y in TRACKS.items():
            start = block.risers.get(net, block.bottom_risers.get(net))
            canvas.box("Metal4", start - PAD_DOUBLE, y - WIDTH_TRACK / 2, array.end, y + WIDTH_TRACK / 2)
    canvas.sign = 1

    array.draw(canvas, cap, cap_aux)

    # shield on the axis, tied to both substrate columns
    canvas.box("Metal4", COLUMN_LEFT, -SHIELD / 2, array.unit_x(array.columns - 1) + 8.0, SHIELD / 2)
    for x in (COLUMN_LEFT + 0.5, block.column_right - 0.5):
        canvas.stack("Metal1", "Metal4", x, 0.0)
    canvas.label("Metal4", "vss", COLUMN_LEFT, -SHIELD / 2, COLUMN_LEFT + 0.5, SHIELD / 2)

    # Metal fill is kept out of the plate wiring and the array, because the
    # chip's fill grid is not mirrored about the axis and would unbalance the
    # A and B couplings.
    outer = array.unit_x(array.columns - 1) + array.unit + 0.6
    top_row = array.unit_y(0) + array.unit + 0.6
    risers = (block.risers["topp"] - 0.75, block.risers["auxn"] + 0.75)
    bottoms = (block.bottom_risers["botp"] - 0.75, block.bottom_risers["botn"] + 0.75)
    bottom_high = max(block.row1.buses.values()) + 0.5
    for sign in (1, -1):
        canvas.sign = sign
        canvas.box("NoMetFiller", risers[0], 0.0, outer, top_row)
        canvas.box("NoMetFiller", risers[0], 0.0, risers[1], block.top + 0.2)
        canvas.box("NoMetFiller", bottoms[0], 0.0, risers[0], TRACKS["botn"] + 0.75)
        canvas.box("NoMetFiller", bottoms[0], 0.0, bottoms[1], bottom_high)
    canvas.sign = 1

    # substrate columns through both blocks
    height = 2 * block.column_top
    column = canvas.pcell("ptap1", w="1u", l=f"{height:.2f}u")
    canvas.place(column, COLUMN_LEFT, -block.column_top)
    canvas.place(column, block.column_right - 1.0, -block.column_top)

    # supply and input lines along the left edge
    for net in ("vdd", "inp", "inn"):
        x = LEFT[net]
        high = block.tap3 + 0.7 if net == "vdd" else block.row3.buses[net] + 0.2
        canvas.box("Metal3", x - 0.25, -high, x + 0.25, high)
        canvas.label("Metal3", net, x - 0.25, -0.5, x + 0.25, 0.5)

    # thick gate oxide over both blocks
    canvas.box("ThickGateOx", 0.0, -block.top - 0.5, block.column_right + 1.0, block.top + 0.5)

    canvas.write_labels()

    # Magic prints devices in the hash order of their positions, and the first
    # shorted dummy printed on a net takes the net's whole Metal1 area as its
    # source junction. Shifted by ORIGIN, that device is an NMOS dummy on all
    # four top plates, so A and B carry the same false junction. A device move
    # can change this, which the junction sums of the matching check show.
    top.transform(pya.DTrans(pya.DVector(ORIGIN, 0.0)))
    layout.write(output)


build(globals().get("output", "build/gds/holdwell_core.gds"))
