"""gdstk layout of mixer_core, the I and Q harmonic-reject mixer switches and rsil strings."""

import argparse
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
PSD = (14, 0)
RES = (24, 0)
HEATRES = (52, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

GRID = 0.005

# rsil unit (w=1u l=7.3u), drawn along x
UNIT_W = 1.0
UNIT_L = 7.3
HEAD = 0.35
ROW_PITCH = 1.6
COLUMN_PITCH = 11.0
ROWS = 23
SIDE_UNITS = 17
CENTRE_UNITS = 12

# switch fingers
FINGER_W = 3.0
FINGER_PITCH = 0.51
GATE_L = 0.13
DEVICE_GAP = 1.5

# wires
TRACK_PITCH = 0.9
TRACK_W = 0.4
RISER_W = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        self.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        self.via(VIA1, x, y)

    def via2(self, x, y):
        self.via(VIA2, x, y)

    def label(self, layer, text, x, y):
        self.rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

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

    def nmos(self, x, y, fingers, shorted=False):
        """Switch with vertical fingers. Returns the x spans of its drain strap, source strap and gate tap, and its length.

        Sources are the even diffusion columns, strapped on Metal2 below the device, and
        drains the odd ones, strapped on Metal2 above it. A shorted device takes every column
        down to the source strap.
        """
        length = fingers * FINGER_PITCH + 0.3
        self.rect(ACTIV, x, y, x + length, y + FINGER_W)

        # gates and their poly strap
        for finger in range(fingers):
            gate = x + 0.34 + finger * FINGER_PITCH
            self.rect(GATPOLY, gate, y - 0.18, gate + GATE_L, y + FINGER_W + 0.18)
        last_gate = x + 0.34 + (fingers - 1) * FINGER_PITCH + GATE_L
        self.rect(GATPOLY, x - 0.62, y - 0.53, last_gate, y - 0.18)
        self.rect(CONT, x - 0.55, y - 0.435, x - 0.39, y - 0.275)
        gate_tap = (x - 0.6, x - 0.34)

        # diffusion columns
        for column in range(fingers + 1):
            left = x + 0.07 + column * FINGER_PITCH
            centre = left + 0.08
            for step in range(8):
                bottom = y + 0.07 + step * 0.385
                self.rect(CONT, left, bottom, left + 0.16, bottom + 0.16)
            if column % 2 == 0 or shorted:
                self.rect(METAL1, left, y - 1.4, left + 0.16, y + FINGER_W)
                self.rect(METAL1, centre - 0.145, y - 1.4, centre + 0.145, y - 1.0)
                self.via1(centre, y - 1.2)
            else:
                self.rect(METAL1, left, y, left + 0.16, y + FINGER_W + 0.9)
                self.rect(METAL1, centre - 0.145, y + FINGER_W + 0.5, centre + 0.145, y + FINGER_W + 0.9)
                self.via1(centre, y + FINGER_W + 0.7)

        self.rect(METAL2, x, y - 1.4, x + length, y - 1.0)
        drain = None
        if not shorted:
            self.rect(METAL2, x, y + FINGER_W + 0.5, x + length, y + FINGER_W + 0.9)
            drain = (x, x + length)
        return drain, (x, x + length), gate_tap, length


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


def draw_column(drawing, x, kind):
    """One string column. Returns the (x, y) of its top and end heads, in Metal1."""
    left = x - 0.2
    right = x + UNIT_L + 0.2
    head_x = {"left": left, "right": right}

    def head(row, side):
        return head_x[side], unit_y(row) + UNIT_W / 2

    def strip(side, first, last):
        """Metal1 down the heads of rows first to last on one side."""
        xc = head_x[side]
        drawing.rect(METAL1, xc - 0.13, unit_y(last) + 0.02, xc + 0.13, unit_y(first) + UNIT_W - 0.02)

    def bridge(row):
        """Metal1 over the body, so that both heads of a dummy are one net."""
        drawing.rect(METAL1, left - 0.13, unit_y(row) + 0.35, right + 0.13, unit_y(row) + 0.65)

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
            strip("right" if k % 2 else "left", row, row + 1)
        # end dummies on vss, tied to the ring through their left strips
        for rows in ((0, 2), (20, 22)):
            strip("left", *rows)
            strip("right", *rows)
            for row in range(rows[0], rows[1] + 1):
                bridge(row)
        return head(first, "left"), head(first + SIDE_UNITS - 1, "right"), ((0, 2), (20, 22))

    # mirrored, so that it ends on its right head as a side string does and no two
    # string ends run down the same gap
    for k in range(1, CENTRE_UNITS):
        side = "left" if k % 2 else "right"
        strip(side, 2 * (k - 1), 2 * k)
        bridge(2 * k - 1)
    return head(0, "right"), head(ROWS - 1, "right"), ()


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
    for index, (kind, name, half) in enumerate(columns):
        x = array_left + index * COLUMN_PITCH
        string_heads[(name, half, index)] = (x, draw_column(drawing, x, kind))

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

    # RF buses above the ring
    rf_y = {"p": ring_top + 1.6, "n": ring_top + 1.6 + TRACK_PITCH}
    for half, y in rf_y.items():
        drawing.rect(METAL3, ring_left, y - TRACK_W / 2, ring_right, y + TRACK_W / 2)
        drawing.label(METAL3, f"rf_{half}", ring_left + 0.5, y)

    ends = {}
    for (name, half, index), (x, heads) in string_heads.items():
        if name is None:
            continue
        (top_x, top_y), (end_x, end_y), _ = heads
        drawing.via1(top_x, top_y)
        drawing.rect(METAL2, top_x - RISER_W / 2, top_y - 0.3, top_x + RISER_W / 2, rf_y[half] + 0.2)
        drawing.via2(top_x, rf_y[half])
        drawing.via1(end_x, end_y)
        ends[(name, half)] = (end_x, end_y)

    # switch row
    # Each section's four switches sit in a row under the array in column order, with the
    # dummy gates of I at the left end and of Q at the right, so no switch is at the end
    # of the row. Quads are ordered m1 m3 m4 m2: both switches of a string end are together.
    lo = {
        "xi315": ("g315", "g135"), "xi000": ("g000", "g180"), "xi045": ("g045", "g225"),
        "xq045": ("g045", "g225"), "xq090": ("g090", "g270"), "xq135": ("g135", "g315"),
    }
    devices = []
    for gate, out in (("g000", "ii_p"), ("g000", "ii_n"), ("g180", "ii_p"), ("g180", "ii_n")):
        devices.append(dict(fingers=7, gate=gate, source=out, drain=None))
    for name, kind, path in SECTIONS:
        fingers = 12 if kind == "side" else 17
        on, off = lo[name]
        positive, negative = f"i{path}_p", f"i{path}_n"
        devices += [
            dict(fingers=fingers, gate=on, source=positive, drain=(name, "p")),
            dict(fingers=fingers, gate=off, source=negative, drain=(name, "p")),
            dict(fingers=fingers, gate=off, source=positive, drain=(name, "n")),
            dict(fingers=fingers, gate=on, source=negative, drain=(name, "n")),
        ]
    for gate, out in (("g090", "iq_p"), ("g090", "iq_n"), ("g270", "iq_p"), ("g270", "iq_n")):
        devices.append(dict(fingers=7, gate=gate, source=out, drain=None))

    row_width = sum(d["fingers"] * FINGER_PITCH + 0.3 + DEVICE_GAP for d in devices) - DEVICE_GAP
    row_y = ring_bottom - 0.6 - 4.0 - 2 * len(ends) * TRACK_PITCH - 2.0 - 1.5 - FINGER_W - 0.9
    x = -row_width / 2
    for device in devices:
        device["drain_span"], device["source_span"], device["gate_span"], length = drawing.nmos(
            x, row_y, device["fingers"], shorted=device["drain"] is None)
        x += length + DEVICE_GAP

    # substrate strip above the switches, tied to the ring at both ends
    strip_bottom = row_y + FINGER_W + 1.5
    strip_left = min(-row_width / 2, ring_left) - 1.5
    strip_right = max(row_width / 2, ring_right) + 1.5
    drawing.ptap(strip_left, strip_bottom, strip_right, strip_bottom + 0.6)
    for xc in (ring_left - 0.3, ring_right + 0.3):
        drawing.rect(METAL1, xc - 0.3, strip_bottom, xc + 0.3, ring_bottom)

    vss_x, vss_y = strip_left + 0.5, strip_bottom + 0.3
    drawing.label(METAL1, "vss", vss_x, vss_y)

    # string-end tracks between array and switches, one per string end
    # Sections take their tracks from the outside of the row inwards, and a section
    # right of centre puts its n track above its p track. Then the taps of a section
    # fall outside the span of every track that they pass, so no track is crossed by
    # another net, and the left and right halves never overlap.
    left, right = SECTIONS[:3], SECTIONS[:2:-1]
    order = []
    for (left_name, _, _), (right_name, _, _) in zip(left, right):
        order += [(left_name, "p"), (left_name, "n"), (right_name, "n"), (right_name, "p")]
    track_y = {}
    for number, key in enumerate(order):
        track_y[key] = ring_bottom - 0.6 - 2.0 - 2 * number * TRACK_PITCH
    # Grounded Metal3 between the tracks. Two neighbouring tracks couple by up to 3.4 fF
    # over their length, and an idle section's end follows the RF voltage, so that
    # coupling feeds RF straight into the conducting switch next to it.
    shield_y = [track_y[order[0]] + TRACK_PITCH - 2 * number * TRACK_PITCH for number in range(len(order) + 1)]
    shield_x = (strip_left + 0.3, strip_right - 0.3)
    for y in shield_y:
        drawing.rect(METAL3, shield_x[0] - 0.2, y - TRACK_W / 2, shield_x[1] + 0.2, y + TRACK_W / 2)
        for xc in shield_x:
            drawing.via2(xc, y)
            drawing.rect(METAL2, xc - 0.2, y - 0.2, xc + 0.2, y + 0.2)
            drawing.via1(xc, y)
    for xc in shield_x:
        drawing.rect(METAL1, xc - 0.3, strip_bottom, xc + 0.3, shield_y[0] + 0.2)

    string_lines = []
    for key in order:
        end_x, end_y = ends[key]
        y = track_y[key]
        drawing.rect(METAL2, end_x - RISER_W / 2, y - 0.2, end_x + RISER_W / 2, end_y + 0.3)
        drawing.via2(end_x, y)
        string_lines.append((end_x, y))

    taps = {key: [end_x] for key, (end_x, _) in ends.items()}
    drain_top = row_y + FINGER_W + 0.9
    for device in devices:
        if device["drain"] is None:
            continue
        key = device["drain"]
        y = track_y[key]
        low, high = device["drain_span"]

        # riser near the middle of its switch and 2 um clear of the string lines that
        # come down past its track, since a parallel run of another end couples RF in
        blocked = [sx for sx, sy in string_lines if sy < y + 0.5]
        candidates = [low + 0.3 + step * 0.1 for step in range(int((high - low - 0.6) / 0.1) + 1)]

        def clearance(c):
            return min([abs(c - sx) for sx in blocked] + [50.0])

        clear = [c for c in candidates if clearance(c) >= 2.0]
        if clear:
            riser = min(clear, key=lambda c: abs(c - (low + high) / 2))
        else:
            riser = max(candidates, key=clearance)
        drawing.rect(METAL2, riser - RISER_W / 2, drain_top - 0.2, riser + RISER_W / 2, y + 0.2)
        drawing.via2(riser, y)
        taps[key].append(riser)
    for key, xs in taps.items():
        y = track_y[key]
        drawing.rect(METAL3, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)

    # grounded Metal2 fins between neighbouring switches, from the row up through the
    # channel, so that no drain strap or riser faces another string end's
    for left, right in zip(devices, devices[1:]):
        xc = (left["source_span"][1] + right["source_span"][0]) / 2
        top = shield_y[0] + 0.2
        for sx, sy in string_lines:
            if abs(sx - xc) < 0.8:
                top = min(top, sy - 0.6)
        drawing.rect(METAL2, xc - 0.15, row_y + 0.3, xc + 0.15, top)
        drawing.via1(xc, strip_bottom + 0.3)

    # LO and baseband buses under the switches
    # Every gate net has four taps of the same length, each taken to the bottom of the
    # bus stack whatever its own bus, and a grounded bus on either side of every LO bus,
    # so that the eight LO nets carry equal wire load and none couples to another phase.
    gates = ["g000", "g045", "g090", "g135", "g180", "g225", "g270", "g315"]
    outputs = ["ii_p", "ii_n", "iq_p", "iq_n"]
    bus_top = row_y - 1.4 - 1.0
    bus_y = {}
    for number, net in enumerate(outputs):
        bus_y[net] = bus_top - number * TRACK_PITCH
    gate_top = bus_top - len(outputs) * TRACK_PITCH
    for number, net in enumerate(gates):
        bus_y[net] = gate_top - (2 * number + 1) * TRACK_PITCH
    ground_y = [gate_top - 2 * number * TRACK_PITCH for number in range(len(gates) + 1)]
    bus_left = -row_width / 2 - 1.0
    bus_right = row_width / 2 + 1.0
    for net, y in bus_y.items():
        drawing.rect(METAL2, bus_left, y - TRACK_W / 2, bus_right, y + TRACK_W / 2)
        drawing.label(METAL2, net, bus_left + 0.5, y)
    for y in ground_y:
        drawing.rect(METAL2, shield_x[0] - 0.2, y - TRACK_W / 2, shield_x[1] + 0.2, y + TRACK_W / 2)
        for xc in shield_x:
            drawing.via1(xc, y)
    for xc in shield_x:
        drawing.rect(METAL1, xc - 0.3, ground_y[-1] - 0.2, xc + 0.3, strip_bottom + 0.6)
    gate_bottom = bus_y[gates[-1]] - 0.4
    for device in devices:
        low, high = device["gate_span"]
        drawing.rect(METAL1, low, gate_bottom, high, row_y - 0.225)
        drawing.via1((low + high) / 2, bus_y[device["gate"]])
        source_low, source_high = device["source_span"]
        xc = (source_low + source_high) / 2
        y = bus_y[device["source"]]
        drawing.via2(xc, row_y - 1.2)
        drawing.rect(METAL3, xc - 0.2, y - 0.2, xc + 0.2, row_y - 1.0)
        drawing.via2(xc, y)

    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description="Draw mixer_core into a GDS file.")
    parser.add_argument("--out", default="build/gds/mixer_core.gds")
    args = parser.parse_args()
    library = gdstk.Library("felhr", unit=1e-6, precision=1e-9)
    library.add(build())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
