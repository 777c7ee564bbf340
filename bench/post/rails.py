#!/usr/bin/env python3
# Supply and input resistance of the extracted bank

import argparse
import math
import re
import sys
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NETS = ("vdd", "vss", "vin")
SLICE = re.compile(r"^xs(\d+)_")
VALUE = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Largest residual current of the solve, per unit injected, that still counts as a reading
RESIDUAL = 1e-9


class RailsError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohm: float
    line: int


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    line: int


@dataclass(frozen=True)
class Reading:
    ohm: float
    node: str
    owner: str
    devices: tuple


def net_of(node):
    return node.split("__", 1)[0]


def parse_value(text, name, line):
    match = VALUE.match(text)
    if not match:
        raise RailsError(f"line {line}: resistor {name} has the value '{text}', which is not a number")
    ohm = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(ohm) or ohm <= 0:
        raise RailsError(f"line {line}: resistor {name} has the value '{text}', which is not a positive resistance")
    return ohm


def logical_lines(text):
    """Join continuation lines, keeping the number of each statement's first line"""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise RailsError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_netlist(text):
    """Ports, resistors and devices of the first subcircuit"""
    ports, resistors, devices = None, [], []
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()

        # find the subcircuit
        if ports is None:
            if keyword == ".subckt":
                if len(fields) < 3:
                    raise RailsError(f"line {number}: .subckt without ports")
                ports = fields[2:]
            continue

        if keyword == ".ends":
            return ports, resistors, devices
        if keyword == ".subckt":
            raise RailsError(f"line {number}: a second .subckt before .ends; a flat netlist is expected")

        # read resistors and devices, skip capacitors
        kind = keyword[0]
        if kind == "r":
            if len(fields) < 4:
                raise RailsError(f"line {number}: resistor {fields[0]} has no value")
            resistors.append(Resistor(fields[0], fields[1], fields[2], parse_value(fields[3], fields[0], number), number))
        elif kind == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2:
                raise RailsError(f"line {number}: device {fields[0]} has no nodes")
            devices.append(Device(fields[0], tuple(plain[:-1]), number))
        elif kind == "c":
            continue
        else:
            raise RailsError(f"line {number}: cannot read '{fields[0]}'; only R, C and X elements are expected")

    if ports is None:
        raise RailsError("no .subckt found")
    raise RailsError("the subcircuit has no .ends; the netlist is cut short")


def slice_of(device):
    found = {int(match.group(1)) for node in device.nodes if (match := SLICE.match(node))}
    if len(found) > 1:
        raise RailsError(f"line {device.line}: device {device.name} joins slices {', '.join(map(str, sorted(found)))}")
    return str(found.pop()) if found else "decoder"


def check_nets(resistors):
    for resistor in resistors:
        if net_of(resistor.a) != net_of(resistor.b):
            raise RailsError(
                f"line {resistor.line}: resistor {resistor.name} joins nets {net_of(resistor.a)} and {net_of(resistor.b)}"
            )


def terminals(devices, net, with_bulk):
    """Devices on each node of the net, in the order of the netlist"""
    found = defaultdict(list)
    for device in devices:
        # The fourth node of a four-node device is its bulk
        count = len(device.nodes)
        for index, node in enumerate(device.nodes):
            if net_of(node) != net:
                continue
            if index == 3 and count == 4 and not with_bulk:
                continue
            found[node].append(device)
    return found


def resistances(net, resistors, nodes):
    """Resistance from the net's port node to each of the given nodes"""
    own = [r for r in resistors if net_of(r.a) == net]
    if not own:
        raise RailsError(f"{net} has no resistor")

    if not any(net in (r.a, r.b) for r in own):
        raise RailsError(f"{net}: no resistor reaches the port node {net}")

    # number the nodes, the port first
    index = {net: 0}
    for resistor in own:
        for node in (resistor.a, resistor.b):
            index.setdefault(node, len(index))

    # check that every node reaches the port
    neighbours = defaultdict(list)
    for resistor in own:
        neighbours[resistor.a].append(resistor.b)
        neighbours[resistor.b].append(resistor.a)
    reached, queue = {net}, deque([net])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    stranded = sorted(set(index) - reached) + sorted(node for node in nodes if node not in index)
    if stranded:
        raise RailsError(
            f"{net}: {len(stranded)} node(s) not connected to the port node {net}, first {stranded[0]}"
        )

    # build the Laplacian
    size = len(index)
    laplacian = np.zeros((size, size))
    for resistor in own:
        a, b, conductance = index[resistor.a], index[resistor.b], 1.0 / resistor.ohm
        # A resistor from a node to itself carries no current
        if a == b:
            continue
        laplacian[a, a] += conductance
        laplacian[b, b] += conductance
        laplacian[a, b] -= conductance
        laplacian[b, a] -= conductance

    # inject a unit current at each node in turn, with the port node grounded
    wanted = [node for node in nodes if node != net]
    result = {net: 0.0} if net in nodes else {}
    if not wanted:
        return result
    reduced = laplacian[1:, 1:]
    columns = [index[node] - 1 for node in wanted]
    injected = np.zeros((size - 1, len(wanted)))
    injected[columns, range(len(wanted))] = 1.0
    voltages = np.linalg.solve(reduced, injected)

    residual = np.abs(reduced @ voltages - injected).max()
    print(f"rails: {net}: {size} nodes, {len(nodes)} terminal nodes, residual {residual:.2g}", file=sys.stderr)
    if not np.all(np.isfinite(voltages)) or residual > RESIDUAL:
        raise RailsError(f"{net}: the solve is inaccurate (residual {residual:.3g})")
    for position, node in enumerate(wanted):
        result[node] = float(voltages[columns[position], position])
    return result


def owner_order(owner):
    first = owner.split(",")[0]
    return (not first.isdigit(), int(first) if first.isdigit() else 0, owner)


def measure(text, nets=NETS, with_bulk=True, each_slice=False):
    """Largest and smallest reading of each net, and optionally the largest of each slice"""
    ports, resistors, devices = read_netlist(text)
    check_nets(resistors)
    print(f"rails: {len(resistors)} resistors, {len(devices)} devices, {len(ports)} ports", file=sys.stderr)

    figures = {}
    for net in nets:
        if net not in ports:
            raise RailsError(f"{net} is not a port of the subcircuit")
        found = terminals(devices, net, with_bulk)
        if not found:
            raise RailsError(f"{net}: no device terminal on the net")
        values = resistances(net, resistors, list(found))

        readings = []
        for node, on in found.items():
            owners = sorted({slice_of(device) for device in on}, key=owner_order)
            readings.append(Reading(values[node], node, ",".join(owners), tuple(d.name for d in on)))

        highest = max(readings, key=lambda r: r.ohm)
        lowest = min(readings, key=lambda r: r.ohm)
        for label, reading in (("max", highest), ("min", lowest)):
            figures[f"{net}_{label}_ohm"] = reading.ohm
            figures[f"{net}_{label}_slice"] = reading.owner
            figures[f"{net}_{label}_node"] = reading.node
            figures[f"{net}_{label}_device"] = reading.devices[0]

        # report the largest of each slice
        if each_slice:
            largest = {}
            for reading in readings:
                for owner in reading.owner.split(","):
                    if owner not in largest or reading.ohm > largest[owner].ohm:
                        largest[owner] = reading
            for owner in sorted(largest, key=owner_order):
                figures[f"{net}_slice_{owner}_max_ohm"] = largest[owner].ohm
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="Resistance from each supply and input port to its device terminals")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--without-bulk", action="store_true", help="leave out the fourth node of four-node devices")
    parser.add_argument("--each-slice", action="store_true", help="print the largest reading of each slice too")
    options = parser.parse_args(arguments)

    try:
        text = options.netlist.read_text(errors="replace")
    except OSError as error:
        print(f"rails: cannot read {options.netlist}: {error.strerror}", file=sys.stderr)
        return 1

    try:
        figures = measure(text, with_bulk=not options.without_bulk, each_slice=options.each_slice)
    except RailsError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
