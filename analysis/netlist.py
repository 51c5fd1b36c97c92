"""Flattens a SPICE deck down to the kit's MOS devices, with hierarchical node names."""

import os
import re

KIT_MOS = re.compile(r"^sky130_fd_pr__(n|p)fet_\w+$")


def _logical_lines(path, seen=None, title=False):
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    with open(path, encoding="latin-1") as handle:
        raw = handle.read().splitlines()
    lines = []
    for index, text in enumerate(raw):
        if index == 0 and title:
            continue
        text = re.split(r"\s\$\s|;", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        if stripped.lower().startswith(".include"):
            target = stripped.split(None, 1)[1].strip().strip("'\"")
            lines.extend(_logical_lines(os.path.join(os.path.dirname(path), target), seen))
            continue
        lines.append(stripped)
    return lines


def parse(path):
    """Subcircuit definitions and top-level instances of a deck."""
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in _logical_lines(path, title=True):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".subckt"):
            fields = line.split()
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            current = {"ports": ports, "body": []}
            subckts[fields[1].lower()] = current
            continue
        if lower.startswith(".ends"):
            current = None
            continue
        if lower[0] == "x":
            (current["body"] if current is not None else top).append(line)
    return subckts, top


def _instance(line):
    fields = [f for f in line.split() if "=" not in f]
    return fields[0].lower(), [f.lower() for f in fields[1:-1]], fields[-1].lower()


def mos_devices(path):
    """List of (path, kind, drain, gate, source, bulk) for every kit MOS of the deck."""
    return [device for device, _ in mos_devices_in_cells(path)]


def mos_devices_in_cells(path):
    """Each kit MOS of the deck with the subcircuit names on its path."""
    subckts, top = parse(path)
    devices = []

    def walk(lines, prefix, mapping, cells=()):
        for line in lines:
            name, nodes, model = _instance(line)
            full = prefix + name
            resolved = [mapping.get(n, _local(prefix, n)) for n in nodes]
            match = KIT_MOS.match(model)
            if match:
                if len(resolved) != 4:
                    raise ValueError(f"{full}: MOS with {len(resolved)} terminals")
                devices.append(((full, match.group(1), *resolved), cells))
            elif model.startswith("sky130_fd_pr__"):
                # the kit's resistors and capacitors are subcircuits of its models
                continue
            elif model in subckts:
                definition = subckts[model]
                if len(definition["ports"]) != len(resolved):
                    raise ValueError(f"{full}: {len(resolved)} nodes for {model}")
                walk(definition["body"], full + ".", dict(zip(definition["ports"], resolved)),
                     cells + (model,))
            else:
                raise ValueError(f"{full}: unknown subcircuit {model}")

    walk(top, "", {})
    if not devices:
        raise ValueError(f"{path}: no MOS device found")
    return devices


def _local(prefix, node):
    if node in ("0", "gnd"):
        return "0"
    return prefix + node
