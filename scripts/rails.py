"""Rail excursions of saved nodes"""

import os
import re

import numpy as np

from waveform import MeasurementError, column

LIMIT = 0.3
LONGEST = 1e-6
OFF_RAIL = re.compile(r"^\*\s+([\w, ]+?)\s+leaves?\s+the\s+rails\b", re.IGNORECASE)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def subckt_ports(lines, path):
    """Port names of the first subcircuit in a cell file."""
    for line in lines:
        words = line.lower().split()
        if words and words[0] == ".subckt":
            return words[2:]
    raise MeasurementError(f"{path} defines no subcircuit")


def off_rail_nodes(path):
    """Nodes that a cell's own comment says leave the rails, as '* z and mem leave the rails'."""
    nodes = set()
    for line in read_lines(path):
        match = OFF_RAIL.match(line)
        if match:
            for word in re.split(r",|\band\b", match.group(1)):
                if word.strip():
                    nodes.add(word.strip().lower())
    return nodes


def exempt_nodes(cells_folder, instances):
    """Saved names of the off-rail nodes of each instance, a port by the net it is wired to."""
    exempt = set()
    for path, (cell, nets) in instances.items():
        cell_path = os.path.join(cells_folder, f"{cell}.spice")
        ports = subckt_ports(read_lines(cell_path), cell_path)
        wiring = dict(zip(ports, nets))
        for node in off_rail_nodes(cell_path):
            exempt.add(wiring.get(node, f"{path}.{node}"))
    return exempt


def longest_run(time, outside):
    """The longest stretch from the first to the last sample of a run over which outside holds."""
    longest = 0.0
    start = None
    for index, flag in enumerate(outside):
        if flag:
            if start is None:
                start = time[index]
            longest = max(longest, time[index] - start)
        else:
            start = None
    return float(longest)


def excursions(time, signal, supply, limit=LIMIT):
    """Largest distance beyond either rail, and the longest time spent more than limit beyond one."""
    beyond = np.maximum(signal - supply, -signal)
    outside = beyond > limit
    return max(float(np.max(beyond)), 0.0), longest_run(time, outside)


def check_rails(table, nodes, supply=None, exempt=(), limit=LIMIT, longest=LONGEST, report=None):
    """Fail when a saved node lies more than limit beyond a rail for longer than longest.

    nodes maps each column of the table to its node's hierarchical name, so that nodes which a
    cell says leave the rails can be left out. supply is a column name or a fixed supply.
    """
    time = column(table, "time")
    rail = column(table, supply) if isinstance(supply, str) else np.full_like(time, float(supply))
    if not nodes:
        raise MeasurementError("no saved node to check against the rails")
    worst = []
    for name, node in nodes.items():
        signal = column(table, name)
        if node.lower() in exempt:
            if report:
                report(f"{name} ({node}) leaves the rails by its cell's comment, so it is not checked")
            continue
        excess, duration = excursions(time, signal, rail, limit)
        if duration > longest:
            worst.append(f"{name} {1e3 * excess:.0f} mV past a rail, {1e6 * duration:.2f} us beyond {limit:g} V")
        elif report:
            report(f"{name}: at most {1e3 * excess:.0f} mV past a rail")
    if worst:
        raise MeasurementError("saved nodes leave the rails: " + "; ".join(worst))


def receiver_instances(path, prefix="xdut"):
    """Each block of the top subcircuit: its path, its cell and the saved names of its nets.

    The bench wires the top subcircuit's ports to nets of the same names.
    """
    lines = read_lines(path)
    ports = subckt_ports(lines, path)
    instances = {}
    for line in lines:
        words = line.lower().split()
        if len(words) > 2 and words[0].startswith("x") and "=" not in words[-1] \
                and not words[-1].startswith("sky130_"):
            nets = [net if net in ports else f"{prefix}.{net}" for net in words[1:-1]]
            instances[f"{prefix}.{words[0]}"] = (words[-1], nets)
    if not instances:
        raise MeasurementError(f"{path} instantiates no block")
    return instances
