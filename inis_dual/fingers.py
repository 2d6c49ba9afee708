"""Parallel fingers of Magic's extraction written as one kit device with a multiplier.

Magic reports every drawn finger of a transistor as a device of its own, so integrator1's
extraction holds 412 transistors where its schematic has 117 distinct ones, and ngspice took
1.65 times as long per modulator cycle on it (design notes, Extracted integrator1 too slow).

A group of fingers with the same model, gate, bulk, length, width and pair of drain and
source nets becomes one instance of the kit's device with m equal to the number of fingers,
the width and length of one finger, and the drain and source areas and perimeters of the
group, each summed on the net it lies on, divided by m. The kit's model multiplies every
part of the device by m, its outer fringe capacitance included, so the instance carries the
same currents and capacitances as its fingers; its mismatch is one draw with the sigma of the
fingers' total area. Writing the group as one device with ng fingers would not be the same:
the kit divides the outer fringe capacitance by ng.

Capacitors and every other line are kept as Magic wrote them, except that a MIM capacitor
directly in the cell takes the name of the schematic's capacitor with the same plates and
size (the units of one capacitor in the schematic's order), so that a bench can measure it by
its schematic name; the dummies keep Magic's names. A merged device is named after
the schematic's subcircuit instance whose inner nets it touches (xota_m12 for a device on
xota_foldp), the way a flat netlist names nets (x1/n becomes x1_n), so that a bench can find
the devices of a sub-block.

    python3 -m inis_dual.fingers SCHEMATIC CELL MAGIC_NETLIST OUTPUT
"""

import os
import re
import sys
from collections import OrderedDict

# Kit transistors that Magic writes as subcircuit calls with w, l, ad, as, pd and ps
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


class NetlistError(ValueError):
    """A netlist that this tool cannot read as expected."""


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Lines with $ comments removed and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(lines, cell):
    """The header and body lines of .subckt CELL."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            start = index
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return lines[start], lines[start + 1:index]
    raise NetlistError(f"subcircuit {cell} has no .ends")


def defined_subckts(path, depth=0):
    """Names of the subcircuits that a schematic file and its includes define."""
    if depth > 4:
        raise NetlistError("includes nested too deep")
    with open(path) as handle:
        lines = logical_lines(handle.read())
    names = set()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
        elif len(words) == 2 and words[0].lower() == ".include":
            names |= defined_subckts(os.path.join(os.path.dirname(path), words[1]), depth + 1)
    return names


def block_instances(schematic_path, cell):
    """Instance names of the sub-blocks (not kit devices) in the schematic of CELL."""
    with open(schematic_path) as handle:
        _, body = subckt_body(logical_lines(handle.read()), cell)
    blocks = defined_subckts(schematic_path)
    instances = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        model = [word for word in words[1:] if "=" not in word]
        if model and model[-1] in blocks:
            instances.append(words[0].lower())
    return instances


def schematic_capacitors(schematic_path, cell):
    """(top, bottom, w, l) -> instance names, in order, of the MIM capacitors directly in CELL."""
    with open(schematic_path) as handle:
        _, body = subckt_body(logical_lines(handle.read()), cell)
    found = OrderedDict()
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == "cap_cmim":
            found.setdefault(capacitor_key(words), []).append(words[0].lower())
    return found


def capacitor_key(words):
    sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
    try:
        return (words[1], words[2], round(parse_number(sizes["w"]) * 1e9), round(parse_number(sizes["l"]) * 1e9))
    except KeyError as error:
        raise NetlistError(f"{words[0]}: no {error.args[0]}") from error


def read_device(words):
    """(drain, gate, source, bulk, model, sizes) of a Magic transistor line."""
    drain, gate, source, bulk, model = words[1:6]
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: {word!r} is not name=value")
        name, value = word.split("=", 1)
        sizes[name] = value
    for name in ("m", "ng"):
        if name in sizes and parse_number(sizes[name]) != 1:
            raise NetlistError(f"{words[0]}: {name}={sizes[name]} is already a multiple device")
    missing = [name for name in SIZES if name not in sizes]
    if missing:
        raise NetlistError(f"{words[0]}: no {', '.join(missing)}")
    numbers = {name: parse_number(sizes[name]) for name in SIZES}
    if numbers["w"] <= 0 or numbers["l"] <= 0:
        raise NetlistError(f"{words[0]}: width and length must be positive")
    extra = {name: value for name, value in sizes.items() if name not in SIZES + ("m", "ng")}
    return drain, gate, source, bulk, model, numbers, extra


def owner(nets, instances):
    """The sub-block instance whose inner nets the device touches, or None."""
    found = {name for name in instances for net in nets if net.lower().startswith(name + "_")}
    if len(found) > 1:
        raise NetlistError(f"a device touches inner nets of {', '.join(sorted(found))}")
    return found.pop() if found else None


def merge(text, cell, instances=(), capacitors=None):
    """The netlist of CELL with parallel fingers merged; returns (text, fingers, devices).

    capacitors: schematic_capacitors() of the cell, whose names the matching MIMs take.
    """
    names = {key: list(value) for key, value in (capacitors or {}).items()}
    lines = logical_lines(text)
    header, body = subckt_body(lines, cell)
    order, groups = [], OrderedDict()
    fingers = 0
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model, numbers, extra = read_device(words)
            key = (model, gate, bulk, frozenset((drain, source)), numbers["l"], numbers["w"],
                   tuple(sorted(extra.items())))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, numbers))
            fingers += 1
        elif len(words) >= 6 and words[0][0] in "xX" and words[5].startswith("sg13_"):
            raise NetlistError(f"{words[0]}: unknown kit device {words[5]}")
        elif len(words) >= 4 and words[0][0] in "xX" and words[3] == "cap_cmim" and names.get(capacitor_key(words)):
            order.append(" ".join([names[capacitor_key(words)].pop(0)] + words[1:]))
        else:
            order.append(line)
    counts = {}
    out = [header]
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        members = groups[item]
        model, gate, bulk, _, length, width, extra = item
        drain, source = members[0][0], members[0][1]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for d, s, numbers in members:
            same = d == drain
            total["ad"] += numbers["ad"] if same else numbers["as"]
            total["as"] += numbers["as"] if same else numbers["ad"]
            total["pd"] += numbers["pd"] if same else numbers["ps"]
            total["ps"] += numbers["ps"] if same else numbers["pd"]
        block = owner((drain, gate, source), instances)
        prefix = f"{block}_m" if block else "xm"
        counts[prefix] = counts.get(prefix, 0) + 1
        m = len(members)
        sizes = " ".join(f"{name}={total[name] / m:.9g}" for name in ("ad", "as", "pd", "ps"))
        rest = "".join(f" {name}={value}" for name, value in extra)
        out.append(f"{prefix}{counts[prefix]} {drain} {gate} {source} {bulk} {model} "
                   f"w={width:.9g} l={length:.9g} m={m} {sizes}{rest}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    schematic, cell, source, target = argv
    try:
        instances = block_instances(schematic, cell)
        capacitors = schematic_capacitors(schematic, cell)
        with open(source) as handle:
            text, fingers, devices = merge(handle.read(), cell, instances, capacitors)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* {cell}: Magic's extraction ({source}) with its {fingers} transistor fingers\n"
                     f"* written as {devices} devices with m; generated by python3 -m inis_dual.fingers\n")
        handle.write(text)
    print(f"fingers: {cell}, {fingers} fingers as {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
