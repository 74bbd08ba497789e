"""Device terminals of a flattened netlist, and the operating-point stress on each device."""

import math
import re
from pathlib import Path

NPN = {"npn13g2": ("c", "b", "e", "s")}
MOS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in the text."""
    found, inside = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = (words[1].lower(), ports, [])
        elif head == ".ends":
            if inside is None:
                raise ValueError(".ends without .subckt")
            found[inside[0]] = (inside[1], inside[2])
            inside = None
        elif inside is not None and not head.startswith("."):
            inside[2].append(line)
    if inside is not None:
        raise ValueError(f".subckt {inside[0]} has no .ends")
    return found


def instances(circuits, elements, prefix, nets):
    """(path, model, nodes) of every x instance in elements and, depth first, of every instance inside each,
    with each node named at the level that the walk started from."""
    for element in elements:
        if element[0].lower() != "x":
            continue
        words = [word.lower() for word in element.split() if "=" not in word]
        name, nodes, model = words[0], words[1:-1], words[-1]
        mapped = [node if node == "0" else nets.get(node, f"{prefix}{node}") for node in nodes]
        path = f"{prefix}{name}"
        cell = model in circuits and model not in NPN and model not in MOS
        if cell and len(circuits[model][0]) != len(mapped):
            raise ValueError(f"{path}: {model} has {len(circuits[model][0])} ports, the instance gives {len(mapped)}")
        yield path, model, mapped
        if cell:
            ports, inner = circuits[model]
            yield from instances(circuits, inner, f"{path}.", dict(zip(ports, mapped)))


def flatten(text, instance_line, every=False):
    """[(path, model, {terminal: node})] for every npn13G2 and sg13_lv device under one top-level instance line.

    With every, each instance of a model that the text does not define (any kit
    device) is listed too, with no terminals.
    """
    circuits = subcircuits(text)
    first = instance_line.split()[0].lower()
    lines = [line for line in logical_lines(text) if line.split()[0].lower() == first]
    if not lines:
        raise ValueError(f"no instance {first} in the netlist")

    devices = []
    for path, model, nodes in instances(circuits, lines[-1:], "", {}):
        if model in NPN or model in MOS:
            terminals = NPN.get(model) or MOS[model]
            if len(nodes) != len(terminals):
                raise ValueError(f"{path}: {model} takes {len(terminals)} nodes, found {len(nodes)}")
            devices.append((path, model, dict(zip(terminals, nodes))))
        elif every and model not in circuits:
            devices.append((path, model, {}))
    if not devices:
        raise ValueError("the netlist holds no npn13G2 or sg13_lv device")
    return devices


def pin_nets(text, top, cell, pin):
    """[(path, net, is_port)] for every instance of subcircuit cell under subcircuit top: the net of top's own
    level that the instance's pin reaches, and whether that net is one of top's ports."""
    circuits = subcircuits(text)
    for name in (top, cell):
        if name.lower() not in circuits:
            raise ValueError(f"no .subckt {name} in the netlist")
    cell, pin = cell.lower(), pin.lower()
    if pin not in circuits[cell][0]:
        raise ValueError(f"{cell} has no pin {pin}")
    top_ports, elements = circuits[top.lower()]

    found = []
    for path, model, nodes in instances(circuits, elements, "", {port: port for port in top_ports}):
        if model == cell:
            net = nodes[circuits[cell][0].index(pin)]
            found.append((path, net, net in top_ports))
    return found


def instance_line(text, name):
    for line in logical_lines(text):
        if line.split()[0].lower() == name.lower():
            return line
    raise ValueError(f"no instance {name}")


def read_print_all(path):
    """Node voltages from ngspice's `print all > file` after an op."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no operating point was written")
    voltages = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match[1]} is {value}")
        voltages[match[1].lower()] = value
    if not voltages:
        raise ValueError(f"{path}: empty operating point")
    return voltages


def stress(devices, voltages):
    """Worst npn13G2 Vce and Vbc and worst sg13_lv terminal difference, with the device of each."""

    def volts(node):
        if node == "0":
            return 0.0
        if node not in voltages:
            raise ValueError(f"no operating-point voltage for node {node}")
        return voltages[node]

    worst = {"vce_max_v": (-math.inf, ""), "vbc_max_v": (-math.inf, ""), "mos_stress_v": (-math.inf, "")}

    def keep(key, value, path):
        if value > worst[key][0]:
            worst[key] = (value, path)

    for path, model, pins in devices:
        level = {pin: volts(node) for pin, node in pins.items()}
        if model in NPN:
            keep("vce_max_v", level["c"] - level["e"], path)
            keep("vbc_max_v", level["b"] - level["c"], path)
        else:
            values = list(level.values())
            keep("mos_stress_v", max(values) - min(values), path)
    result = {key: value for key, (value, _) in worst.items() if math.isfinite(value)}
    result["where"] = {key: path for key, (value, path) in worst.items() if math.isfinite(value)}
    return result
