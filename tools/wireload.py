#!/usr/bin/env python3
"""Add the estimated wire load {wire_c} to every internal net of each subcircuit, and junction areas to every fin device."""
import re
import sys

FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 34e-9

GROUND = {"0", "gnd", "vss", "vdd"}
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "n": 4, "m": 4, "s": 4}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def element_nodes(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        nodes = []
        for token in tokens[1:]:
            if "=" in token:
                break
            nodes.append(token)
        return nodes[:-1]
    if kind in NODES:
        return tokens[1:1 + NODES[kind]]
    raise ValueError(f"element kind not known to the wire-load pass: {line}")


def junction_areas(line):
    """Source and drain junctions of one finger, nfin fin pitches wide and one gate spacing long."""
    found = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", line)
    if not found or re.search(r"(?i)\b(asej|adej)\s*=", line):
        return line
    width = float(found.group(1)) * FIN_PITCH
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return f"{line} asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def add_wire_load(text):
    out = []
    ports, nets = None, []
    for line in logical_lines(text):
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".subckt"):
            ports = {token.lower() for token in stripped.split()[2:] if "=" not in token}
            nets = []
        elif low.startswith(".ends"):
            if ports is None:
                raise ValueError(".ends without .subckt")
            for net in nets:
                out.append(f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} 0 {{wire_c}}")
            ports = None
        elif ports is not None and stripped and stripped[0] not in "*.":
            for net in element_nodes(stripped):
                key = net.lower()
                if key not in ports and key not in GROUND and net not in nets:
                    nets.append(net)
            if stripped[0] in "nN":
                line = junction_areas(line)
        out.append(line)
    if ports is not None:
        raise ValueError(".subckt without .ends")
    return "\n".join(out) + "\n"


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(add_wire_load(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
