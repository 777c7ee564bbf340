#!/usr/bin/env python3
# Floating gates of a netlist

import argparse
import re
import sys
from pathlib import Path

DEFAULT_TOP = "tiq_bank"
MOS_CELL = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
GROUND = ("0", "gnd")
SKIPPED_CARDS = (".param", ".model", ".option", ".options", ".temp")

# Refuse the cards that bring in or rewire nets, because the check would not see those nets
REFUSED_CARDS = (".include", ".inc", ".lib", ".endl", ".global")


class NetlistError(Exception):
    pass


class Cell:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.elements = []


def logical_lines(text):
    """(line number, words) of every line, with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.sub(r"(^|\s)\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation line with no line above it")
            lines[-1][1].append(line[1:])
            continue
        lines.append((number, [line]))

    # Keep a parameter with blanks around its '=' as one word
    return [(number, re.sub(r"\s*=\s*", "=", " ".join(parts)).lower().split()) for number, parts in lines]


def nodes_of(words):
    """The words of an element line before its parameters."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def parse(text):
    """Every .subckt of a netlist as {name: Cell}, in the order of definition."""
    cells = {}
    current = None
    for number, words in logical_lines(text):
        head = words[0]

        # Read a dot card
        if head.startswith("."):
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"line {number}: .subckt inside .subckt {current.name} (no .ends above it)")
                header = nodes_of(words)
                if len(header) < 2:
                    raise NetlistError(f"line {number}: .subckt without a name")
                if header[1] in cells:
                    raise NetlistError(f"line {number}: subcircuit {header[1]} is defined twice")
                current = Cell(header[1], header[2:], number)
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"line {number}: .ends outside a .subckt")
                if len(words) > 1 and words[1] != current.name:
                    raise NetlistError(f"line {number}: .ends {words[1]} closes .subckt {current.name}")
                cells[current.name] = current
                current = None
            elif head == ".end":
                break
            elif head in REFUSED_CARDS:
                raise NetlistError(f"line {number}: {head} is not read by this check; give it one self-contained netlist")
            elif head not in SKIPPED_CARDS:
                raise NetlistError(f"line {number}: unknown card {head}")
            continue

        # Read an element line
        if current is None:
            raise NetlistError(f"line {number}: element {head} outside a .subckt")
        kind = head[0]
        nodes = nodes_of(words)
        if kind == "x":
            if len(nodes) < 2:
                raise NetlistError(f"line {number}: instance {head} names no subcircuit")
            current.elements.append(("x", head, nodes[1:-1], nodes[-1], number))
        elif kind == "m":
            if len(nodes) != 6:
                raise NetlistError(f"line {number}: MOS {head} has {len(nodes) - 2} nodes and model, not d g s b and a model")
            current.elements.append(("m", head, nodes[1:5], nodes[5], number))
        elif kind in "rc":
            if len(nodes) < 3:
                raise NetlistError(f"line {number}: {head} needs two nodes")
            current.elements.append((kind, head, nodes[1:3], None, number))
        else:
            raise NetlistError(f"line {number}: element {head} is of a kind this check does not read (only X, M, R and C)")
    if current is not None:
        raise NetlistError(f".subckt {current.name} on line {current.line} has no .ends")
    if not cells:
        raise NetlistError("no .subckt in the netlist")
    return cells


def is_mos(cells, called):
    return called not in cells and MOS_CELL.match(called) is not None


def validate(cells):
    """Refuse a call of an unknown subcircuit and a call with the wrong node count."""
    for cell in cells.values():
        for kind, name, nodes, called, number in cell.elements:
            if kind != "x":
                continue
            if is_mos(cells, called):
                if len(nodes) != 4:
                    raise NetlistError(f"line {number}: {cell.name}/{name} gives {called} {len(nodes)} nodes, not d g s b")
            elif called not in cells:
                raise NetlistError(f"line {number}: {cell.name}/{name} calls {called}, which the netlist does not define")
            elif len(nodes) != len(cells[called].ports):
                raise NetlistError(f"line {number}: {cell.name}/{name} gives {len(nodes)} nodes to the "
                                   f"{len(cells[called].ports)} ports of {called}")


def choose_top(cells, top):
    if top is not None:
        top = top.lower()
        if top not in cells:
            raise NetlistError(f"top cell {top} is not defined")
        return top
    if DEFAULT_TOP in cells:
        return DEFAULT_TOP
    return list(cells)[-1]


class Nets:
    """Flat nets joined by resistors and channels, each group remembering whether it reaches a port."""

    def __init__(self):
        self.parent = {}
        self.anchored = set()

    def find(self, net):
        self.parent.setdefault(net, net)
        root = net
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[net] != root:
            self.parent[net], net = root, self.parent[net]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first
            if second in self.anchored:
                self.anchored.add(first)

    def anchor(self, net):
        self.anchored.add(self.find(net))

    def is_anchored(self, net):
        return self.find(net) in self.anchored


def flatten(cells, top):
    """(nets, {gate net: first device that it drives}, device count) of the top cell."""
    nets = Nets()
    gates = {}
    devices = 0

    def resolve(net, path, binding):
        if net in binding:
            return binding[net]
        if net in GROUND:
            return "0"
        return path + net

    def expand(cell, path, binding, ancestry):
        nonlocal devices
        for kind, name, nodes, called, _ in cell.elements:
            flat = [resolve(node, path, binding) for node in nodes]
            if kind == "r":
                nets.join(flat[0], flat[1])
            elif kind == "c":
                nets.find(flat[0])
                nets.find(flat[1])
            elif kind == "m" or is_mos(cells, called):
                devices += 1
                # Count every channel as closed, because some mode closes each switch
                drain, gate, source, bulk = flat
                nets.join(drain, source)
                nets.find(bulk)
                gates.setdefault(gate, (path + name, called))
            else:
                if called in ancestry:
                    raise NetlistError(f"{cell.name}/{name} calls {called} inside itself")
                child = cells[called]
                expand(child, f"{path}{name}.", dict(zip(child.ports, flat)), ancestry | {called})

    top_cell = cells[top]
    expand(top_cell, "", {port: port for port in top_cell.ports}, {top})
    for port in top_cell.ports:
        nets.anchor(port)
    nets.anchor("0")
    return nets, gates, devices


def check(text, top=None):
    """(top cell, device count, gate net count, [(net, device, model)] of the floating gates)."""
    cells = parse(text)
    validate(cells)
    top = choose_top(cells, top)
    nets, gates, devices = flatten(cells, top)
    if devices == 0:
        raise NetlistError(f"{top} holds no MOS device")
    floating = [(net, device, model) for net, (device, model) in gates.items() if not nets.is_anchored(net)]
    return top, devices, len(gates), floating


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="floating_gates.py",
        description="Fail on every MOS gate net that does not reach a port of the top cell through resistors "
                    "and MOS channels. Exits 0 when none floats, 1 when one does and 2 when the netlist "
                    "cannot be read.")
    parser.add_argument("netlist", type=Path, metavar="NETLIST", help="SPICE netlist of .subckt definitions")
    parser.add_argument("--top", metavar="CELL",
                        help=f"top cell (default: {DEFAULT_TOP} when the netlist defines it, else the last .subckt)")
    options = parser.parse_args(arguments)

    try:
        text = options.netlist.read_text()
        top, devices, gate_count, floating = check(text, options.top)
    except (OSError, UnicodeDecodeError) as error:
        print(f"floating_gates: cannot read {options.netlist}: {error}", file=sys.stderr)
        return 2
    except (NetlistError, RecursionError) as error:
        print(f"floating_gates: {options.netlist}: {error}", file=sys.stderr)
        return 2

    for net, device, model in floating:
        print(f"floating gate: {net} (gate of {device}, {model})")
    if floating:
        print(f"floating_gates: {options.netlist}: {len(floating)} of {gate_count} gate nets float in {top}")
        return 1
    print(f"floating_gates: {options.netlist}: {top} has {devices} devices, {gate_count} gate nets checked, none floats")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
