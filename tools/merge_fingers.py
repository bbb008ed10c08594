#!/usr/bin/env python3
"""Merges the fingers of Magic's flat extraction back into their devices.

Usage: merge_fingers.py MAGIC_NETLIST SCHEMATIC_NETLIST OUTPUT

Magic lists every finger of a MOS device as a device of its own. Fingers merge into one device
when their model, length and all four nets agree (drain and source in either order), with their
widths and junction areas added and nf set to their count. The schematic's devices decide how
many devices a group becomes: a group of 500 fingers that matches five schematic devices of 100
fingers comes back as five. Every other line is kept, capacitors included, and the substrate
node is tied to ground. The ports are written in the schematic's order.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"(^|__)[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
OTHER_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def read_lines(path):
    """Lines with continuations joined."""
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuit(lines, path):
    """Name, ports and body of the one .subckt in a file."""
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return words[1], words[2:], lines[index + 1:end]
            raise NetlistError(f"{path}: .subckt {words[1]} has no .ends")
    raise NetlistError(f"{path}: no .subckt")


def parse_mos(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line. Quoted
    expressions (the schematic's junction areas) are skipped; L, W and nf must be plain."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() not in "XM" or not MOS.search(words[5]):
        return None
    parameters = OrderedDict()
    for match in re.finditer(r"(\w+)=('[^']*'|\S+)", " ".join(words[6:])):
        parameters[match.group(1).lower()] = match.group(2)
    if "l" not in parameters:
        raise NetlistError(f"no length in: {line}")
    return words[0], words[1:5], words[5], parameters


def number(text):
    """A SPICE number with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip("'").lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def key_of(nets, model, parameters):
    """Fingers in parallel share this key: model, L, gate, body and the unordered drain/source."""
    drain, gate, source, body = nets
    return (model.split("__")[-1], round(number(parameters["l"]), 6), gate, body,
            frozenset((drain, source)))


def schematic_counts(lines):
    """How many schematic devices stand behind each key, and their nets in schematic order."""
    counts = {}
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            continue
        _, nets, model, parameters = parsed
        key = key_of(nets, model, parameters)
        counts.setdefault(key, []).append(nets)
    return counts


def merge(magic_path, schematic_path):
    magic_lines = read_lines(magic_path)
    name, ports, body = subcircuit(magic_lines, magic_path)
    schematic_name, schematic_ports, schematic_body = subcircuit(read_lines(schematic_path),
                                                                 schematic_path)
    if name != schematic_name:
        raise NetlistError(f"cell {name} against schematic {schematic_name}")
    if sorted(ports) != sorted(schematic_ports):
        raise NetlistError(f"ports {ports} against the schematic's {schematic_ports}")
    counts = schematic_counts(schematic_body)

    groups = OrderedDict()
    kept = []
    for line in body:
        parsed = parse_mos(line)
        if parsed is None:
            if line.strip() and not line.lstrip().startswith("*"):
                kept.append(line)
            continue
        _, nets, model, parameters = parsed
        groups.setdefault(key_of(nets, model, parameters), []).append((nets, model, parameters))

    # A substrate that no port reaches is Magic's VSUBS, or marked as floating
    floating = {line.split()[2] for line in kept if "**FLOATING" in line}
    floating |= {word for line in kept for word in line.split() if word == "VSUBS"}
    floating -= set(ports)
    if len(floating) > 1:
        raise NetlistError(f"more than one floating substrate node: {sorted(floating)}")
    substrate = floating.pop() if floating else None

    devices = []
    for key, fingers in groups.items():
        # the schematic's device count (one if the schematic has no such device, as for a
        # dummy) and its drain/source order
        targets = counts.get(key, [fingers[0][0]])
        share, extra = divmod(len(fingers), len(targets))
        if share == 0:
            raise NetlistError(f"{len(fingers)} fingers for {len(targets)} devices of {key}")
        # Magic books a shared diffusion on whichever finger it meets first, so the group's
        # junction areas are added up and shared out by finger count
        reference = targets[0]
        total = dict.fromkeys(JUNCTION, 0.0)
        for finger_nets, _, parameters in fingers:
            swap = finger_nets[0] != reference[0]
            for quantity in total:
                side = OTHER_SIDE[quantity] if swap else quantity
                total[quantity] += number(parameters.get(side, "0"))
        start = 0
        for index, nets in enumerate(targets):
            size = share + (1 if index < extra else 0)
            part = fingers[start:start + size]
            start += size
            fraction = size / len(fingers)
            swap = nets[0] != reference[0]
            junction = " ".join(
                f"{quantity}={total[OTHER_SIDE[quantity] if swap else quantity] * fraction:.6g}"
                for quantity in JUNCTION)
            width = sum(number(parameters["w"]) for _, _, parameters in part)
            devices.append(f"XF{len(devices)} {' '.join(nets)} {part[0][1]} {junction} "
                           f"w={width:.6g} l={part[0][2]['l']} nf={size}")

    output = [f"* {name}: Magic's extraction with each device's fingers merged "
              "(tools/merge_fingers.py)",
              f".subckt {name} {' '.join(schematic_ports)}"]
    output += devices
    for line in kept:
        line = line.split("$")[0].rstrip()
        if substrate is not None:
            line = " ".join("0" if word == substrate else word for word in line.split())
        output.append(line)
    output.append(".ends")
    return "\n".join(output) + "\n", len(devices), sum(len(f) for f in groups.values())


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        text, merged, fingers = merge(argv[1], argv[2])
    except (NetlistError, KeyError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {merged} devices, {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
