"""The mixer core as its schematic devices joined by the drawn wires' resistance.

Magic's extraction of the core is capacitance only, so no run sees the resistance of
its buses, risers, straps and vias. This script stands in for it. It takes the wires
that layout/mixer_core.py records as it draws them, puts a node at every via, pin,
junction and device terminal along each wire, and writes the resistance between
neighbouring nodes from the sheet and cut resistances in Magic's extraction tech file
for the kit. A device's diffusion straps and poly gate strap are lumped into one series
resistance that gives the mean drop over its fingers.

python3 layout/ladder.py --out build/ladder/mixer_core.spice

The netlist wants the global parameter wire (0 typical, 1 high, -1 low sheet and cut
resistance). Its instance parameter scale multiplies every wire (1, the drawn wires,
by default).
"""

import argparse
import os
import re
from pathlib import Path

from layout import mixer_core as core

TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# drawn layer to Magic's type, for sheet resistance
SHEETS = {
    core.METAL1: "metal1",
    core.METAL2: "metal2",
    core.METAL3: "metal3",
    (50, 0): "metal4",
    (67, 0): "metal5",
    (126, 0): "metal6",
    (134, 0): "metal7",
}

# drawn cut to Magic's contact, and the layers it joins
CUTS = {
    core.VIA1: ("via1", core.METAL1, core.METAL2),
    core.VIA2: ("via2", core.METAL2, core.METAL3),
    (49, 0): ("via3", core.METAL3, (50, 0)),
    (66, 0): ("via4", (50, 0), (67, 0)),
    (125, 0): ("via5", (67, 0), (126, 0)),
    (133, 0): ("via6", (126, 0), (134, 0)),
}

# the variants of the tech file's extract section, as wire = 0, 1 and -1
VARIANTS = {"typ": "()", "high": "(hrhc)", "low": "(lrhc)"}

PORTS = ["rf_p", "rf_n", "g000", "g045", "g090", "g135", "g180", "g225", "g270", "g315",
         "ii_p", "ii_n", "iq_p", "iq_n", "vss"]

UNIT = "rsil w=1u l=7.3u"
EPSILON = 1e-4


def read_tech(path):
    """Sheet resistance (ohm per square) of each metal and of rsil's poly, and the cuts' ohm, per variant."""
    values = {name: {} for name in VARIANTS}
    extract = False
    active = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("#")[0].strip()
        if line == "extract":
            extract = True
            continue
        if not extract:
            continue
        if line == "end":
            break
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "variants":
            listed = fields[1]
            active = [name for name, variant in VARIANTS.items() if listed == "*" or variant in listed.split(",")]
            continue
        if fields[0] == "resist" and len(fields) >= 3:
            match = re.fullmatch(r"\S*/(metal[1-7]|active)", fields[1])
            if match and match.group(1).startswith("metal"):
                for name in active:
                    values[name][match.group(1)] = float(fields[2]) / 1000
            elif fields[1] == "nres/active":
                for name in active:
                    values[name]["gatpoly"] = float(fields[2]) / 1000
        elif fields[0] == "contact" and len(fields) == 3:
            for name in active:
                values[name][fields[1]] = float(fields[2]) / 1000
    for name, table in values.items():
        missing = [key for key in ("metal1", "metal2", "metal3", "metal6", "metal7", "via1", "via2",
                                   "via5", "via6", "pc", "alldiffcont", "gatpoly") if key not in table]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)} in the {name} variant")
    return values


class Network:
    """Resistors as sums of coefficient times sheet or cut resistance, between named nodes."""

    def __init__(self):
        self.parent = {}
        self.resistors = []
        self.count = 0

    def node(self, hint):
        self.count += 1
        name = f"{hint}_{self.count}"
        self.parent[name] = name
        return name

    def named(self, name):
        if name in self.parent:
            raise ValueError(f"two nodes named {name}")
        self.parent[name] = name
        return name

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def tie(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        # port names survive a tie
        if b in PORTS:
            a, b = b, a
        self.parent[b] = a

    def add(self, a, b, terms):
        terms = {key: value for key, value in terms.items() if value > 0}
        if not terms:
            self.tie(a, b)
        else:
            self.resistors.append((a, b, terms))


def axis(box):
    """Long axis of a wire: (horizontal, width)."""
    x0, y0, x1, y1 = box
    return (x1 - x0 >= y1 - y0), min(x1 - x0, y1 - y0)


def inside(box, x, y):
    x0, y0, x1, y1 = box
    return x0 - EPSILON <= x <= x1 + EPSILON and y0 - EPSILON <= y <= y1 + EPSILON


def overlap(a, b):
    x0, y0 = max(a[0], b[0]), max(a[1], b[1])
    x1, y1 = min(a[2], b[2]), min(a[3], b[3])
    if x0 > x1 + EPSILON or y0 > y1 + EPSILON:
        return None
    return (x0 + x1) / 2, (y0 + y1) / 2


def sheet(layer):
    if layer not in SHEETS:
        raise ValueError(f"no sheet resistance for layer {layer}")
    return SHEETS[layer]


def lumped(positions, exit_x, width, key):
    """Mean drop over equal currents at positions, taken out along a strap at exit_x, per unit current.

    A segment carries the currents of the m positions beyond it, and each of the n
    positions sees the drop of every segment between it and the exit, so the mean is
    the sum of R_seg m^2 over n^2.
    """
    count = len(positions)
    total = 0.0
    for side in (-1, 1):
        beyond = sorted((p for p in positions if (p - exit_x) * side > 0), key=lambda p: abs(p - exit_x))
        previous = exit_x
        for index, position in enumerate(beyond):
            total += abs(position - previous) / width * (len(beyond) - index) ** 2
            previous = position
    return {key: total / count ** 2}


def build_network(wiring):
    network = Network()
    points = {index: [] for index in range(len(wiring.wires))}
    bare = {}
    straps = []

    for switch in wiring.switches:
        for strap in (switch.gate, switch.source, switch.drain):
            if strap is not None:
                sheet(strap.layer)
                straps.append([strap, network.node(strap.net), []])

    def attach(net, layer, x, y, hint, span=0.0):
        for entry in straps:
            strap, node, exits = entry
            if strap.net == net and strap.layer == layer and inside(strap.box, x, y):
                exits.append(x)
                return node
        for index, wire in enumerate(wiring.wires):
            if wire.net == net and wire.layer == layer and inside(wire.box, x, y):
                node = network.node(hint)
                horizontal, _ = axis(wire.box)
                points[index].append((x if horizontal else y, node, 0.0 if horizontal else span))
                return node
        key = (net, layer, round(x, 3), round(y, 3))
        if key not in bare:
            bare[key] = network.node(hint)
        return bare[key]

    for wire in wiring.wires:
        sheet(wire.layer)

    # wires of one net and layer that overlap are one conductor there
    def on_wire(index, point):
        wire = wiring.wires[index]
        horizontal, _ = axis(wire.box)
        node = network.node(wire.net)
        points[index].append((point[0] if horizontal else point[1], node, 0.0))
        return node

    for i, a in enumerate(wiring.wires):
        for j in range(i + 1, len(wiring.wires)):
            b = wiring.wires[j]
            if a.net == b.net and a.layer == b.layer:
                point = overlap(a.box, b.box)
                if point is not None:
                    network.tie(on_wire(i, point), on_wire(j, point))
        for entry in straps:
            strap, node, exits = entry
            if strap.net == a.net and strap.layer == a.layer:
                point = overlap(strap.box, a.box)
                if point is not None:
                    exits.append(point[0])
                    network.tie(node, on_wire(i, point))

    for via in wiring.vias:
        if via.layer not in CUTS:
            raise ValueError(f"unknown cut layer {via.layer} at ({via.x}, {via.y})")
        name, below, above = CUTS[via.layer]
        low = attach(via.net, below, via.x, via.y, via.net)
        high = attach(via.net, above, via.x, via.y, via.net)
        network.add(low, high, {name: 1.0 / via.cuts})

    for pin in wiring.pins:
        if pin.net in PORTS:
            network.tie(pin.net, attach(pin.net, pin.layer, pin.x, pin.y, pin.net))

    units = []
    for unit in wiring.units:
        heads = [attach(net, core.METAL1, x, y, net, unit.span) for net, (x, y) in zip(unit.nets, unit.heads)]
        units.append((unit.name, heads))

    devices = []
    for switch in wiring.switches:
        nodes = {}
        for role, strap in (("g", switch.gate), ("s", switch.source), ("d", switch.drain)):
            if strap is None:
                continue
            _, exit_node, exits = next(e for e in straps if e[0] is strap)
            if len(exits) != 1:
                raise ValueError(f"{switch.name}: its {role} strap has {len(exits)} ways out, the lumped strap wants one")
            device_node = network.named(f"{switch.name.replace('.', '_')}_{role}")
            x0, y0, x1, y1 = strap.box
            terms = lumped(strap.columns, exits[0], y1 - y0, sheet(strap.layer))
            for key, value in strap.column_terms.items():
                terms[key] = terms.get(key, 0.0) + value / len(strap.columns)
            network.add(exit_node, device_node, terms)
            nodes[role] = device_node
        nodes.setdefault("d", nodes["s"])
        devices.append((switch, nodes["d"], nodes["g"], nodes["s"]))

    # resistors along every wire between neighbouring nodes; a head's contact shortens its
    # segments by a sixth of its span at each end, a third in all
    for index, wire in enumerate(wiring.wires):
        horizontal, width = axis(wire.box)
        ordered = sorted(points[index])
        for (s0, a, span0), (s1, b, span1) in zip(ordered, ordered[1:]):
            length = s1 - s0 - (span0 + span1) / 6
            if s1 - s0 < EPSILON:
                network.tie(a, b)
            else:
                network.add(a, b, {sheet(wire.layer): max(length, 0.0) / width})
    return network, units, devices


def expression(terms):
    return " + ".join(f"rs_{key}*{value:.6g}" for key, value in sorted(terms.items()))


def netlist(wiring, tech):
    network, units, devices = build_network(wiring)
    name = network.find
    keys = sorted({key for _, _, terms in network.resistors for key in terms})
    lines = [
        "* mixer_core with the drawn wires' resistance",
        "* Generated by layout/ladder.py from layout/mixer_core.py and the kit's Magic extraction",
        "* tech file; do not edit. Needs the global parameter wire.",
        "",
        ".subckt mixer_core " + " ".join(PORTS) + " scale=1",
        "",
        "* sheet (ohm per square) and cut (ohm) resistance, typical, high or low",
    ]
    for key in keys:
        typ, high, low = (tech[variant][key] for variant in ("typ", "high", "low"))
        lines.append(f".param rs_{key}={{scale*(wire > 0.5 ? {high:.6g} : (wire < -0.5 ? {low:.6g} : {typ:.6g}))}}")
    lines += ["", "* rsil units"]
    for unit_name, (a, b) in units:
        lines.append(f"xr_{unit_name} {name(a)} {name(b)} vss {UNIT}")
    lines += ["", "* switches"]
    for switch, drain, gate, source in devices:
        width = switch.fingers * core.FINGER_W
        lines.append(f"xm_{switch.name.replace('.', '_')} {name(drain)} {name(gate)} {name(source)} vss "
                     f"sg13_lv_nmos w={width:g}u l={core.GATE_L:g}u ng={switch.fingers}")
    lines += ["", "* wires"]
    for number, (a, b, terms) in enumerate(network.resistors, 1):
        lines.append(f"rw{number} {name(a)} {name(b)} {{{expression(terms)}}}")
    lines += [".ends mixer_core", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the mixer core with its wires' resistance.")
    parser.add_argument("--out", default="build/ladder/mixer_core.spice")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH))
    args = parser.parse_args()
    text = netlist(core.build().wiring, read_tech(args.tech))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
