"""Merge the parallel MOS fingers of an extracted netlist into one multi-finger device each.

Magic writes every finger of a switch as its own device. Fingers on the same gate,
bulk and pair of diffusion nets are one transistor, so we write them back as one
device with the summed width, ng fingers and the summed diffusion areas and
perimeters, which the kit's model takes as totals when they are given. A resistor whose
three terminals all sit on one net (the rsil array's end dummies, tied to vss) carries no
current and would only add the kit model's five internal nodes to every step of a chain
transient, so it is dropped, as LVS drops it. Capacitors, other resistors and net names
pass through unchanged.

python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "as", "ad", "ps", "pd")
RESISTORS = ("rsil", "rppd", "rhigh")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def shorted_resistor(fields):
    """True for a kit resistor call whose two ends and body all sit on one net."""
    if len(fields) < 5 or fields[0][0] not in "Xx" or fields[4] not in RESISTORS:
        return False
    return fields[1] == fields[2] == fields[3]


def merge(lines):
    """Lines of a netlist with its MOS fingers merged; raises ValueError on a device it cannot read."""
    out, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if shorted_resistor(fields):
            continue
        if not fields or not fields[0][0] in "Xx" or not any(f.startswith("sg13_") and f.endswith("mos") for f in fields):
            out.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if int(float(params.get("ng", "1"))) != 1 or params.get("m", "1") != "1":
            out.append(line)
            continue
        # diffusion nets in a fixed order, so a finger drawn mirrored joins its neighbours
        first, second = sorted((drain, source))
        key = (model, first, gate, second, bulk, params["l"])
        if first != drain:
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0, **{name: 0.0 for name in SUMMED}, "rest": params}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group[name] += number(params.get(name, "0"))
    written = []
    for item in out:
        if isinstance(item, tuple):
            model, first, gate, second, bulk, length = item
            group = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in group["rest"].items() if k not in SUMMED + ("l", "ng"))
            written.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w']:.6g} l={length} "
                           f"ng={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                           f"ps={group['ps']:.6g} {extra}".rstrip())
        else:
            written.append(item.rstrip("\n"))
    return written


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    text = Path(argv[1]).read_text().splitlines()
    Path(argv[2]).write_text("\n".join(merge(text)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
