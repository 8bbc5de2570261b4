"""MOS devices on given nets of a hierarchical netlist"""

import os
import re

from waveform import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, lower case."""
    try:
        with open(path) as handle:
            raw = handle.read().lower().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """Each .subckt of a file as name: (ports, instances), an instance being (name, nodes, model)."""
    result = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"{path}: unclosed or unnamed .subckt")
            current = words[1]
            result[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends with no .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasurementError(f"{path}: instance {words[0]} names no subcircuit")
            result[current][1].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    return result


def load_cells(folder, top):
    """The top cell and every cell that it instantiates, from FOLDER/NAME.spice, one file a cell."""
    cells = {}
    wanted = [top]
    while wanted:
        name = wanted.pop()
        if name in cells:
            continue
        found = read_subcircuits(os.path.join(folder, f"{name}.spice"))
        if name not in found:
            raise MeasurementError(f"{folder}/{name}.spice holds no .subckt {name}")
        cells.update(found)
        for _, _, model in found[name][1]:
            if not model.startswith(KIT_PREFIX) and model not in cells:
                wanted.append(model)
    return cells


def mos_on_nets(cells, top, top_nodes, prefix, nets):
    """MOS devices with any terminal on one of nets, as device path: (drain, gate, source, body).

    top_nodes are the nets that the bench wires to the top cell's ports, and prefix is the
    top instance's name. Inner nets are named as ngspice names them (xdut.xlimiter.nb).
    """
    nets = {net.lower() for net in nets}
    found = {}

    def walk(cell, mapping, path):
        ports, instances = cells[cell]

        def net_of(node):
            return mapping.get(node, f"{path}.{node}")

        for name, nodes, model in instances:
            here = [net_of(node) for node in nodes]
            if MOS_MODEL.match(model):
                if len(here) != 4:
                    raise MeasurementError(f"{path}.{name} has {len(here)} terminals, not 4")
                if nets.intersection(here):
                    found[f"{path}.{name}"] = tuple(here)
            elif not model.startswith(KIT_PREFIX):
                if model not in cells:
                    raise MeasurementError(f"{path}.{name} instantiates unknown cell {model}")
                inner_ports = cells[model][0]
                if len(inner_ports) != len(here):
                    raise MeasurementError(f"{path}.{name} wires {len(here)} nets to {len(inner_ports)} ports of {model}")
                walk(model, dict(zip(inner_ports, here)), f"{path}.{name}")

    top_ports = cells[top][0]
    if len(top_ports) != len(top_nodes):
        raise MeasurementError(f"the bench wires {len(top_nodes)} nets to {len(top_ports)} ports of {top}")
    walk(top, dict(zip(top_ports, [node.lower() for node in top_nodes])), prefix.lower())
    return found


def terminal_nodes(devices):
    """Every node of the devices other than ground, sorted."""
    return sorted({node for nodes in devices.values() for node in nodes if node != "0"})
