"""gdstk layout of mixer_core, the I and Q harmonic-reject mixer switches and rsil strings."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# layers (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PSD = (14, 0)
RES = (24, 0)
HEATRES = (52, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), TOPMETAL1: (126, 2), TOPMETAL2: (134, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# metals from the bottom, and the cut under each
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUT_BELOW = {METAL2: VIA1, METAL3: VIA2, METAL4: VIA3, METAL5: VIA4, TOPMETAL1: TOPVIA1, TOPMETAL2: TOPVIA2}
# cut size, space in an array and metal margin round it; the 0.29 um of the large-array rule everywhere
CUT_RULES = {VIA1: (0.19, 0.29, 0.06), VIA2: (0.19, 0.29, 0.06), VIA3: (0.19, 0.29, 0.06),
             VIA4: (0.19, 0.29, 0.06), TOPVIA1: (0.42, 0.42, 0.42), TOPVIA2: (0.9, 1.06, 0.5)}

GRID = 0.005

# rsil unit (w=1u l=7.3u), drawn along x
UNIT_W = 1.0
UNIT_L = 7.3
HEAD = 0.35
ROW_PITCH = 1.6
# wide enough that each section's four switches sit under its own two columns
COLUMN_PITCH = 21.6
ROWS = 23
SIDE_UNITS = 17
CENTRE_UNITS = 12
SIDE_FINGERS = 12
CENTRE_FINGERS = 17

# switch fingers
FINGER_W = 3.0
FINGER_PITCH = 0.51
GATE_L = 0.13
# room for the top-metal risers of neighbouring switches, 1.64 um apart
DEVICE_GAP = 1.8
DUMMY_GAP = 3.7
COLUMN_METAL = 0.16

# Every wire and cut in series with a section is drawn with the section's weight: its
# resistance goes as 1/fingers (12 side, 17 centre), so that it scales the section's
# branch exactly as the string and the switch do. A wire of one length in every section
# gets a width in proportion to fingers, one whose length differs gets width in
# proportion to length times fingers, and a cut array gets fingers cuts.
WEIGHT_FINGERS = 12
GATE_RISER = 1.9
SOURCE_RISER = 2.725
RISER_MARGIN = 0.075
M2_FLOOR = 0.4

# buses on TopMetal2 under the switches, the RF pair on TopMetal1 over the array
LO_BUS = 3.0
BB_BUS = 4.0
SHIELD = 2.0
TM2_SPACE = 2.0
RF_BUS = 8.0
TM1_SPACE = 2.0
PAD_WIDTH = 4.5


def snap(value):
    return round(value / GRID) * GRID


# Conductors on the signal paths, kept beside the shapes for layout/ladder.py, which
# stands in for the resistance extraction that the sign-off does not run.

@dataclass
class Wire:
    net: str
    layer: tuple
    box: tuple


@dataclass
class Via:
    net: str
    layer: tuple
    x: float
    y: float
    cuts: int = 1


@dataclass
class Pin:
    net: str
    layer: tuple
    x: float
    y: float


@dataclass
class Unit:
    """An rsil unit between two heads, each a point on Metal1 at the middle of a contact
    that spans the given length along y."""
    name: str
    nets: tuple
    heads: tuple
    span: float = 0.0


@dataclass
class Strap:
    """A device terminal collected along a strap with one way out, each column in series
    with column_terms (squares or cuts of the layers named)."""
    net: str
    layer: tuple
    box: tuple
    columns: list
    column_terms: dict


@dataclass
class Switch:
    name: str
    fingers: int
    drain: object
    gate: Strap
    source: Strap


@dataclass
class Wiring:
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    units: list = field(default_factory=list)
    switches: list = field(default_factory=list)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wiring = Wiring()

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, net, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.wiring.wires.append(Wire(net, layer, (x0, y0, x1, y1)))

    def via(self, layer, x, y, net=None):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if net is not None:
            self.wiring.vias.append(Via(net, layer, snap(x), snap(y)))

    def via1(self, x, y, net=None):
        self.via(VIA1, x, y, net)

    def via2(self, x, y, net=None):
        self.via(VIA2, x, y, net)

    def cuts(self, layer, box, count, net=None):
        """count cuts in rows, centred in the box inside the metal margin."""
        size, space, margin = CUT_RULES[layer]
        x0, y0, x1, y1 = box
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin + space) / pitch + 1e-6)
        rows = -(-count // max(columns, 1))
        if columns < 1 or rows * pitch - space > y1 - y0 - 2 * margin + 1e-6:
            raise ValueError(f"{count} cuts of layer {layer} do not fit in {box}")
        centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
        bottom = snap(centre_y - (rows * pitch - space) / 2)
        for row in range(rows):
            in_row = min(columns, count - row * columns)
            left = snap(centre_x - (in_row * pitch - space) / 2)
            for column in range(in_row):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.rect(layer, cx, cy, cx + size, cy + size)
        if net is not None:
            self.wiring.vias.append(Via(net, layer, snap(centre_x), snap(centre_y), count))

    def stack(self, net, box, bottom, top, counts):
        """Pads on the metals between bottom and top, and counts[cut] cuts at each level; the
        caller draws bottom and top."""
        low, high = STACK.index(bottom), STACK.index(top)
        for metal in STACK[low + 1:high]:
            if net is None:
                self.rect(metal, *box)
            else:
                self.wire(net, metal, *box)
        for metal in STACK[low + 1:high + 1]:
            cut = CUT_BELOW[metal]
            self.cuts(cut, box, counts[cut], net)

    def label(self, layer, text, x, y):
        self.rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.wiring.pins.append(Pin(text, layer, snap(x), snap(y)))

    def contacts(self, x0, y0, x1, y1, size=0.16, space=0.18, margin=0.12):
        """Contacts in a grid, centred in the box after the margin."""
        count_x = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        count_y = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
        start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.rect(CONT, x, y, x + size, y + size)

    # devices

    def rsil_unit(self, x, y):
        """One rsil unit, body from (x, y) to (x + l, y + w), heads at both ends as the kit's PCell draws them."""
        self.rect(GATPOLY, x - HEAD, y, x + UNIT_L + HEAD, y + UNIT_W)
        for layer in (RES, HEATRES, POLYRES):
            self.rect(layer, x, y, x + UNIT_L, y + UNIT_W)
        # EXTBlock fills the gap to the next row, which is under its 0.31 um spacing
        gap = (ROW_PITCH - UNIT_W) / 2
        self.rect(EXTBLOCK, x - HEAD - 0.18, y - gap, x + UNIT_L + HEAD + 0.18, y + UNIT_W + gap)
        for head in (x - 0.28, x + UNIT_L + 0.12):
            self.rect(CONT, head, y + 0.07, head + 0.16, y + UNIT_W - 0.07)
            self.rect(METAL1, head - 0.05, y + 0.02, head + 0.21, y + UNIT_W - 0.02)

    def ptap(self, x0, y0, x1, y1):
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts(x0, y0, x1, y1)
        self.rect(METAL1, x0, y0, x1, y1)

    def nmos(self, x, y, fingers, name, gate_net, source_net, drain_net=None):
        """Switch with vertical fingers from y to y + FINGER_W. Returns its length.

        Sources are the even diffusion columns, on a Metal2 strap over the lower part of
        the device, and drains the odd ones, on a strap above it. A shorted device takes
        every column to the source strap. The poly strap below has a contact under every
        finger, on a Metal1 strap that runs the device's length.
        """
        shorted = drain_net is None
        length = fingers * FINGER_PITCH + 0.3
        self.rect(ACTIV, x, y, x + length, y + FINGER_W)

        # gates, their poly strap and a contact under each
        centres = [snap(x + 0.34 + finger * FINGER_PITCH + GATE_L / 2) for finger in range(fingers)]
        for centre in centres:
            self.rect(GATPOLY, centre - GATE_L / 2, y - 0.53, centre + GATE_L / 2, y + FINGER_W + 0.18)
            self.rect(CONT, centre - 0.08, y - 0.435, centre + 0.08, y - 0.275)
        self.rect(GATPOLY, centres[0] - 0.15, y - 0.53, centres[-1] + 0.15, y - 0.18)
        gate_box = (snap(centres[0] - 0.13), snap(y - 1.5), snap(centres[-1] + 0.13), snap(y - 0.215))
        self.rect(METAL1, *gate_box)
        # a finger: its contact, then poly from the contact to the channel and a third of
        # the channel, where the gate charge is spread
        gate = Strap(gate_net, METAL1, gate_box, centres,
                     {"pc": 1.0, "gatpoly": 0.355 / GATE_L + FINGER_W / GATE_L / 3})

        # diffusion columns, two cuts a column onto their strap
        source_columns, drain_columns = [], []
        for column in range(fingers + 1):
            left = x + 0.07 + column * FINGER_PITCH
            centre = left + 0.08
            for step in range(8):
                bottom = y + 0.07 + step * 0.385
                self.rect(CONT, left, bottom, left + 0.16, bottom + 0.16)
            if column % 2 == 0 or shorted:
                self.rect(METAL1, left, y + 0.02, left + 0.16, y + FINGER_W - 0.02)
                levels = (y + 0.35, y + 0.85)
                source_columns.append(snap(centre))
            else:
                self.rect(METAL1, left, y + 0.02, left + 0.16, y + FINGER_W + 1.45)
                levels = (y + FINGER_W + 0.75, y + FINGER_W + 1.25)
                drain_columns.append(snap(centre))
            for level in levels:
                self.rect(METAL1, centre - 0.145, level - 0.145, centre + 0.145, level + 0.145)
                self.via1(centre, level)

        # a column's Metal1 runs from the middle of its contacts to its cuts
        source_box = (snap(x), snap(y + 0.1), snap(x + length), snap(y + 1.1))
        self.rect(METAL2, *source_box)
        source = Strap(source_net, METAL2, source_box, source_columns,
                       {"metal1": (FINGER_W / 2 - 0.6) / COLUMN_METAL, "via1": 0.5, "alldiffcont": 1 / 8})
        drain = None
        if not shorted:
            drain_box = (snap(x), snap(y + FINGER_W + 0.5), snap(x + length), snap(y + FINGER_W + 1.5))
            self.rect(METAL2, *drain_box)
            drain = Strap(drain_net, METAL2, drain_box, drain_columns,
                          {"metal1": (FINGER_W / 2 + 1.0) / COLUMN_METAL, "via1": 0.5, "alldiffcont": 1 / 8})
        self.wiring.switches.append(Switch(name, fingers, drain, gate, source))
        return length


# resistor array
#
# Every column holds 23 rows. A side string uses rows 3 to 19 and the rows above and
# below hold end dummies on vss, so that its centroid row (11) is the centre string's.
# The centre string alternates its 12 units with the 11 dummies that hang on its inner
# nodes, and a bridge over each dummy's body ties its far head to the node.

# column order, I and Q alternating so that each path's side and centre strings share a centroid
SECTIONS = [
    ("xi315", "side", "i"),
    ("xq045", "side", "q"),
    ("xi000", "centre", "i"),
    ("xq090", "centre", "q"),
    ("xi045", "side", "i"),
    ("xq135", "side", "q"),
]


def unit_y(row):
    return -row * ROW_PITCH


# The Metal1 links between the heads of a string add to its resistance. A side link joins
# neighbouring rows and a centre link spans the dummy between its units, so the centre's
# links are widened until both strings carry the same share of link resistance. A link
# takes its current over the 0.86 um contacts of its heads, which makes it a third of a
# contact shorter than its head-to-head length.
HEAD_CONTACT = UNIT_W - 0.14
SIDE_LINK = 0.6
CENTRE_LINK = snap(SIDE_LINK * (2 * ROW_PITCH - HEAD_CONTACT / 3) / (ROW_PITCH - HEAD_CONTACT / 3)
                   * (CENTRE_UNITS - 1) * SIDE_UNITS / ((SIDE_UNITS - 1) * CENTRE_UNITS))


def draw_column(drawing, x, kind, prefix=None, top_net=None):
    """One string column. Returns the (x, y) and side of its top and end heads, in Metal1."""
    left = x - 0.2
    right = x + UNIT_L + 0.2
    head_x = {"left": left, "right": right}
    other = {"left": "right", "right": "left"}

    def head(row, side):
        return head_x[side], unit_y(row) + UNIT_W / 2

    def strip(side, first, last, net=None, width=0.26):
        """Metal1 down the heads of rows first to last on one side, widened outwards."""
        xc = head_x[side]
        inner, outer = (xc + 0.13, xc + 0.13 - width) if side == "left" else (xc - 0.13, xc - 0.13 + width)
        box = (inner, unit_y(last) + 0.02, outer, unit_y(first) + UNIT_W - 0.02)
        if net is None:
            drawing.rect(METAL1, *box)
        else:
            drawing.wire(net, METAL1, *box)

    def bridge(row, net=None):
        """Metal1 over the body, so that both heads of a dummy are one net."""
        box = (left - 0.13, unit_y(row) + 0.35, right + 0.13, unit_y(row) + 0.65)
        if net is None:
            drawing.rect(METAL1, *box)
        else:
            drawing.wire(net, METAL1, *box)

    def node(k, count):
        if k == 0:
            return top_net
        return f"{prefix}_end" if k == count else f"{prefix}_n{k}"

    def unit(name, row, nets, sides):
        drawing.wiring.units.append(Unit(name, nets, tuple(
            (snap(head(row, side)[0]), snap(head(row, side)[1])) for side in sides), HEAD_CONTACT))

    for row in range(ROWS):
        drawing.rsil_unit(x, unit_y(row))

    if kind == "dummy":
        strip("left", 0, ROWS - 1)
        strip("right", 0, ROWS - 1)
        return None

    if kind == "side":
        first = 3
        for k in range(1, SIDE_UNITS):
            row = first + k - 1
            strip("right" if k % 2 else "left", row, row + 1, node(k, SIDE_UNITS), SIDE_LINK)
        for k in range(1, SIDE_UNITS + 1):
            near = "right" if k % 2 else "left"
            unit(f"{prefix}_r{k}", first + k - 1, (node(k - 1, SIDE_UNITS), node(k, SIDE_UNITS)),
                 (other[near], near))
        # end dummies on vss, tied to the ring through their left strips
        for rows in ((0, 2), (20, 22)):
            strip("left", *rows)
            strip("right", *rows)
            for row in range(rows[0], rows[1] + 1):
                bridge(row)
        return (head(first, "left"), "left"), (head(first + SIDE_UNITS - 1, "right"), "right"), ((0, 2), (20, 22))

    # mirrored, so that it ends on its right head as a side string does
    for k in range(1, CENTRE_UNITS):
        side = "left" if k % 2 else "right"
        strip(side, 2 * (k - 1), 2 * k, node(k, CENTRE_UNITS), CENTRE_LINK)
        bridge(2 * k - 1, node(k, CENTRE_UNITS))
        unit(f"{prefix}_d{k}", 2 * k - 1, (node(k, CENTRE_UNITS), node(k, CENTRE_UNITS)), (side, other[side]))
    for k in range(1, CENTRE_UNITS + 1):
        near = "left" if k % 2 else "right"
        unit(f"{prefix}_r{k}", 2 * (k - 1), (node(k - 1, CENTRE_UNITS), node(k, CENTRE_UNITS)),
             (other[near], near))
    return (head(0, "right"), "right"), (head(ROWS - 1, "right"), "right"), ()


def head_pad(drawing, net, head, side, fingers):
    """Metal1 out from a string's top or end head with fingers Via1 cuts onto Metal2.
    Returns the box of the cuts, which the Metal2 pad covers."""
    hx, hy = head
    if side == "left":
        pad = (hx + 0.13 - PAD_WIDTH, hy - 0.48, hx + 0.13, hy + 0.48)
        array = (pad[0], pad[1], hx - 0.13, pad[3])
    else:
        pad = (hx - 0.13, hy - 0.48, hx - 0.13 + PAD_WIDTH, hy + 0.48)
        array = (hx + 0.13, pad[1], pad[2], pad[3])
    drawing.wire(net, METAL1, *pad)
    drawing.wire(net, METAL2, *array)
    drawing.cuts(VIA1, array, fingers, net)
    return array


# Metal1 under each gate riser, down from its cut stack, that brings every LO net to the
# same extracted capacitance; the lengths (um) were set from the extraction, since the
# buses' depth and the dummies' places load the nets unequally by up to 10 fF
LO_TRIM = {"g000": 19.3, "g045": 8.7, "g090": 12.6, "g135": 4.5,
           "g180": 8.9, "g225": 0.0, "g270": 8.6, "g315": 2.7}


def weighted(lengths, floor):
    """Widths in proportion to length times fingers, the least at floor, so that every
    wire of the set has the resistance of its section's weight."""
    scale = floor / min(length * fingers for length, fingers in lengths.values())
    return {key: snap(scale * length * fingers) for key, (length, fingers) in lengths.items()}


def build():
    drawing = Drawing("mixer_core")

    # string columns, end dummy columns first and last
    columns = [("dummy", None, None)]
    for name, kind, path in SECTIONS:
        columns += [(kind, name, "p"), (kind, name, "n")]
    columns.append(("dummy", None, None))
    array_width = (len(columns) - 1) * COLUMN_PITCH + UNIT_L
    array_left = -array_width / 2

    string_heads = {}
    column_x = {}
    for index, (kind, name, half) in enumerate(columns):
        x = array_left + index * COLUMN_PITCH
        prefix = None if name is None else f"{name}_{half}"
        string_heads[(name, half, index)] = (x, draw_column(drawing, x, kind, prefix, f"rf_{half}"))
        if name is not None:
            column_x[(name, half)] = x

    # substrate ring round the array
    ring_top = unit_y(0) + UNIT_W + 0.8
    ring_bottom = unit_y(ROWS - 1) - 0.8
    ring_left = array_left - HEAD - 1.0
    ring_right = array_left + array_width + HEAD + 1.0
    drawing.ptap(ring_left - 0.6, ring_top, ring_right + 0.6, ring_top + 0.6)
    drawing.ptap(ring_left - 0.6, ring_bottom - 0.6, ring_right + 0.6, ring_bottom)
    drawing.ptap(ring_left - 0.6, ring_bottom, ring_left, ring_top)
    drawing.ptap(ring_right, ring_bottom, ring_right + 0.6, ring_top)

    # dummies to the ring
    for (name, half, index), (x, heads) in string_heads.items():
        if name is None:
            for xc in (x - 0.2, x + UNIT_L + 0.2):
                drawing.rect(METAL1, xc - 0.13, ring_bottom, xc + 0.13, ring_top)
            continue
        if heads[2]:
            xc = x - 0.2
            drawing.rect(METAL1, xc - 0.13, unit_y(2), xc + 0.13, ring_top)
            drawing.rect(METAL1, xc - 0.13, ring_bottom, xc + 0.13, unit_y(20) + UNIT_W)

    # shields between columns
    # A grounded Metal1 line runs down every gap, so the heads of neighbouring strings
    # (the p and n strings of a section are in antiphase) face ground, not each other.
    for index in range(len(columns) - 1):
        xc = array_left + index * COLUMN_PITCH + (UNIT_L + COLUMN_PITCH) / 2
        drawing.rect(METAL1, xc - 0.15, ring_bottom, xc + 0.15, ring_top)

    kinds = {name: kind for name, kind, _ in SECTIONS}
    weight = {name: SIDE_FINGERS if kind == "side" else CENTRE_FINGERS for name, kind, _ in SECTIONS}

    # switch row
    # Each section's four switches sit under its two columns, m1 and m3 under the p string
    # and m4 and m2 under the n string, with the dummy gates of I at the left end and of Q at
    # the right.
    lo = {
        "xi315": ("g315", "g135"), "xi000": ("g000", "g180"), "xi045": ("g045", "g225"),
        "xq045": ("g045", "g225"), "xq090": ("g090", "g270"), "xq135": ("g135", "g315"),
    }
    y_run = ring_bottom - 0.6 - 2.4
    y_fork = y_run - 4.0
    row_y = y_fork - 8.0
    devices = []
    for name, kind, path in SECTIONS:
        fingers = weight[name]
        on, off = lo[name]
        positive, negative = f"i{path}_p", f"i{path}_n"
        length = fingers * FINGER_PITCH + 0.3
        quad = 4 * length + 3 * DEVICE_GAP
        centre = column_x[(name, "p")] + (COLUMN_PITCH + UNIT_L) / 2
        x = centre - quad / 2
        for switch, gate, source, half in (("xm1", on, positive, "p"), ("xm3", off, negative, "p"),
                                           ("xm4", off, positive, "n"), ("xm2", on, negative, "n")):
            devices.append(dict(name=f"{name}.{switch}", section=name, fingers=fingers, gate=gate,
                                source=source, drain=(name, half), x=x, length=length))
            x += length + DEVICE_GAP
    dummy_length = 7 * FINGER_PITCH + 0.3
    first, last = devices[0]["x"], devices[-1]["x"] + devices[-1]["length"]
    for number, (gate, out) in enumerate((("g180", "ii_n"), ("g180", "ii_p"), ("g000", "ii_n"), ("g000", "ii_p"))):
        x = first - (number + 1) * (dummy_length + DUMMY_GAP)
        devices.insert(0, dict(name=f"xdi{gate[1:]}{out[-1]}", section=None, fingers=7, gate=gate, source=out,
                               drain=None, x=x, length=dummy_length))
    for number, (gate, out) in enumerate((("g090", "iq_p"), ("g090", "iq_n"), ("g270", "iq_p"), ("g270", "iq_n"))):
        x = last + DUMMY_GAP + number * (dummy_length + DUMMY_GAP)
        devices.append(dict(name=f"xdq{gate[1:]}{out[-1]}", section=None, fingers=7, gate=gate, source=out,
                            drain=None, x=x, length=dummy_length))

    for device in devices:
        x, length = device["x"], device["length"]
        drain_net = None if device["drain"] is None else "{}_{}_end".format(*device["drain"])
        drawing.nmos(x, row_y, device["fingers"], device["name"], device["gate"], device["source"], drain_net)
        if device["section"] is None:
            # dummies overhang their short diffusion with both risers
            device["gate_span"] = (x - 1.0, x + 0.9)
            device["source_span"] = (x + length - 0.9, x + length + 1.0)
        else:
            source_width = SOURCE_RISER * device["fingers"] / WEIGHT_FINGERS
            device["gate_span"] = (x + RISER_MARGIN, x + RISER_MARGIN + GATE_RISER)
            device["source_span"] = (x + length - RISER_MARGIN - source_width, x + length - RISER_MARGIN)

    # substrate strip above the switches, tied to the ring at both ends
    row_left = devices[0]["gate_span"][0]
    row_right = devices[-1]["source_span"][1]
    strip_bottom = row_y + FINGER_W + 2.0
    strip_left = min(row_left, ring_left) - 6.0
    strip_right = max(row_right, ring_right) + 6.0
    drawing.ptap(strip_left, strip_bottom, strip_right, strip_bottom + 0.6)
    for xc in (ring_left - 0.3, ring_right + 0.3):
        drawing.rect(METAL1, xc - 0.3, strip_bottom, xc + 0.3, ring_bottom)
    drawing.label(METAL1, "vss", strip_left + 0.5, strip_bottom + 0.3)

    # grounded Metal2 fins between neighbouring switches, from the row up towards the fork
    # bars, so that no drain strap or drop faces another string end's
    for left, right in zip(devices, devices[1:]):
        xc = (left["x"] + left["length"] + right["x"]) / 2
        drawing.rect(METAL2, xc - 0.15, row_y + 0.3, xc + 0.15, y_fork - 1.2)
        drawing.via1(xc, strip_bottom + 0.3)

    # string ends to the switch drains: a riser from the end head down to y_run, a run to
    # the middle of the two switches below, a stub down to y_fork and a fork bar over the two
    # switches, then a drop to each drain strap
    ends, tops = {}, {}
    for (name, half, index), (x, heads) in string_heads.items():
        if name is None:
            continue
        (top, top_side), (end, end_side), _ = heads
        tops[(name, half)] = head_pad(drawing, f"rf_{half}", top, top_side, weight[name])
        ends[(name, half)] = head_pad(drawing, f"{name}_{half}_end", end, end_side, weight[name])

    def centre_x(box):
        return (box[0] + box[2]) / 2

    def centre_y(box):
        return (box[1] + box[3]) / 2

    pairs = {}
    for device in devices:
        if device["drain"] is not None:
            pairs.setdefault(device["drain"], []).append(device)
    riser, run, fork = {}, {}, {}
    for key, (a, b) in pairs.items():
        middle = (a["x"] + a["length"] + b["x"]) / 2
        riser[key] = (centre_y(ends[key]) - y_run, weight[key[0]])
        run[key] = (abs(middle - centre_x(ends[key])), weight[key[0]])
        fork[key] = ((a["length"] + DEVICE_GAP) / 2, weight[key[0]])
    riser_width = weighted(riser, M2_FLOOR)
    run_width = weighted(run, M2_FLOOR)
    fork_width = weighted(fork, M2_FLOOR)
    stub_width = weighted({key: (y_run - y_fork, weight[key[0]]) for key in pairs}, M2_FLOOR)
    drop_width = weighted({key: (y_fork - row_y - FINGER_W - 1.0, weight[key[0]]) for key in pairs}, M2_FLOOR)
    for key, (a, b) in pairs.items():
        net = "{}_{}_end".format(*key)
        xe = centre_x(ends[key])
        middle = (a["x"] + a["length"] + b["x"]) / 2
        width = riser_width[key]
        drawing.wire(net, METAL2, xe - width / 2, y_run, xe + width / 2, centre_y(ends[key]))
        width = run_width[key]
        drawing.wire(net, METAL2, min(xe, middle), y_run - width / 2, max(xe, middle), y_run + width / 2)
        width = stub_width[key]
        drawing.wire(net, METAL2, middle - width / 2, y_fork, middle + width / 2, y_run)
        width = fork_width[key]
        left_centre = a["x"] + a["length"] / 2
        right_centre = b["x"] + b["length"] / 2
        drawing.wire(net, METAL2, left_centre, y_fork - width / 2, right_centre, y_fork + width / 2)
        width = drop_width[key]
        for device_centre in (left_centre, right_centre):
            drawing.wire(net, METAL2, device_centre - width / 2, row_y + FINGER_W + 1.0,
                         device_centre + width / 2, y_fork)

    # RF buses on TopMetal1 over the array, fed at the middle
    rf_bottom = ring_top + 0.6 + 3.0
    rf_y = {"p": rf_bottom + RF_BUS / 2, "n": rf_bottom + RF_BUS + TM1_SPACE + RF_BUS / 2}
    for half, y in rf_y.items():
        drawing.wire(f"rf_{half}", TOPMETAL1, ring_left, y - RF_BUS / 2, ring_right, y + RF_BUS / 2)
        drawing.label(TOPMETAL1, f"rf_{half}", 0.0, y)
    top_width = weighted({key: (rf_y[key[1]] - centre_y(box), weight[key[0]]) for key, box in tops.items()}, M2_FLOOR)
    for key, box in tops.items():
        net = f"rf_{key[1]}"
        xc, y = centre_x(box), rf_y[key[1]]
        width = top_width[key]
        drawing.wire(net, METAL2, xc - width / 2, centre_y(box), xc + width / 2, y)
        tap = (xc - 1.93, y - 1.2, xc + 1.93, y + 1.2)
        drawing.wire(net, METAL2, *tap)
        fingers = weight[key[0]]
        drawing.stack(net, tap, METAL2, TOPMETAL1, {VIA2: fingers, VIA3: fingers, VIA4: fingers,
                                                   TOPVIA1: 4 if fingers == SIDE_FINGERS else 6})

    # LO and baseband buses on TopMetal2 under the switches
    # The centre phases take the buses nearest the row, since the centre switches' larger
    # gates would turn the same riser length into more delay. Every gate riser runs to the
    # bottom of the LO buses and a grounded bus lies on either side of every LO bus, so the
    # eight LO nets carry equal wire load and none couples to another phase.
    gates = ["g000", "g090", "g180", "g270", "g045", "g135", "g225", "g315"]
    outputs = ["ii_p", "ii_n", "iq_p", "iq_n"]
    bus_left = row_left - 2.0
    bus_right = row_right + 2.0
    top = row_y - 6.0
    bus_y, shields = {}, []
    for net in gates:
        shields.append(top - SHIELD / 2)
        top -= SHIELD + TM2_SPACE
        bus_y[net] = top - LO_BUS / 2
        top -= LO_BUS + TM2_SPACE
    shields.append(top - SHIELD / 2)
    gate_bottom = bus_y[gates[-1]] - LO_BUS / 2
    top -= SHIELD + TM2_SPACE + 1.0
    for net in outputs:
        bus_y[net] = top - BB_BUS / 2
        top -= BB_BUS + TM2_SPACE
    for net in gates:
        y = bus_y[net]
        drawing.wire(net, TOPMETAL2, bus_left, y - LO_BUS / 2, bus_right, y + LO_BUS / 2)
        drawing.label(TOPMETAL2, net, 0.0, y)
    for net in outputs:
        y = bus_y[net]
        drawing.wire(net, TOPMETAL2, bus_left, y - BB_BUS / 2, bus_right, y + BB_BUS / 2)
        drawing.label(TOPMETAL2, net, 0.0, y)

    # shields to vss through a stack at each end, on a Metal1 bar up to the substrate strip
    for x0 in (bus_left - 3.0, bus_right + 1.0):
        drawing.rect(METAL1, x0, shields[-1] - SHIELD / 2, x0 + 2.0, strip_bottom + 0.6)
        for y in shields:
            box = (x0, y - SHIELD / 2, x0 + 2.0, y + SHIELD / 2)
            drawing.stack(None, box, METAL1, TOPMETAL2, {cut: 1 for cut in CUT_RULES})
    for y in shields:
        drawing.rect(TOPMETAL2, bus_left - 3.0, y - SHIELD / 2, bus_right + 3.0, y + SHIELD / 2)

    # each switch's gate and source down to its buses
    for device in devices:
        fingers = device["fingers"]
        gate, source = device["gate"], device["source"]
        gx0, gx1 = device["gate_span"]
        footprint = (gx0, row_y - 4.8, gx1, row_y - 1.8)
        drawing.wire(gate, METAL1, gx0, row_y - 4.8, gx1, row_y - 1.4)
        if LO_TRIM.get(gate, 0.0) > 0:
            drawing.rect(METAL1, gx0, row_y - 4.8 - LO_TRIM[gate], gx1, row_y - 4.8)
        gate_cuts = {cut: fingers for cut in (VIA1, VIA2, VIA3, VIA4)}
        gate_cuts[TOPVIA1] = {SIDE_FINGERS: 2, CENTRE_FINGERS: 3}.get(fingers, 1)
        drawing.stack(gate, footprint, METAL1, TOPMETAL1, gate_cuts)
        drawing.wire(gate, TOPMETAL1, gx0, gate_bottom, gx1, row_y - 1.8)
        y = bus_y[gate]
        drawing.cuts(TOPVIA2, (gx0, y - 0.95, gx1, y + 0.95), 1, gate)

        sx0, sx1 = device["source_span"]
        footprint = (sx0, row_y - 2.35, sx1, row_y - 0.1)
        drawing.wire(source, METAL2, sx0, row_y - 2.35, sx1, row_y + 0.5)
        source_cuts = {cut: fingers for cut in (VIA2, VIA3, VIA4)}
        source_cuts[TOPVIA1] = {SIDE_FINGERS: 4, CENTRE_FINGERS: 6}.get(fingers, 2)
        drawing.stack(source, footprint, METAL2, TOPMETAL1, source_cuts)
        y = bus_y[source]
        drawing.wire(source, TOPMETAL1, sx0, y - BB_BUS / 2, sx1, row_y - 0.1)
        drawing.cuts(TOPVIA2, (sx0, y - BB_BUS / 2, sx1, y + BB_BUS / 2),
                     {SIDE_FINGERS: 2, CENTRE_FINGERS: 3}.get(fingers, 1), source)

    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draw mixer_core into a GDS file.")
    parser.add_argument("--out", default="build/gds/mixer_core.gds")
    args = parser.parse_args()
    library = gdstk.Library("felhr", unit=1e-6, precision=1e-9)
    library.add(build().cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
