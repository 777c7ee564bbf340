#!/usr/bin/env python3
# Extracted-slice bank

import argparse
import re
import sys
from pathlib import Path

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TOP = "tiq_bank"
COLUMN = "tiq_column"
KEEP = ("tiq_decoder",)


class JoinError(Exception):
    pass


def logical_lines(text, name):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise JoinError(f"{name} line {number}: a continuation with no line above it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def subcircuits(text, name):
    """Every .subckt of a netlist as {cell: (ports, body lines)}."""
    cells = {}
    current = None
    for number, line in logical_lines(text, name):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise JoinError(f"{name} line {number}: .subckt {words[1:2]} inside .subckt {current[0]}")
            if len(words) < 2:
                raise JoinError(f"{name} line {number}: .subckt without a name")
            current = (words[1].lower(), [word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise JoinError(f"{name} line {number}: .ends outside a .subckt")
            if current[0] in cells:
                raise JoinError(f"{name}: subcircuit {current[0]} is defined twice")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif keyword != ".end":
            raise JoinError(f"{name} line {number}: '{words[0]}' outside a .subckt")
    if current is not None:
        raise JoinError(f"{name}: .subckt {current[0]} has no .ends")
    return cells


def instances(body):
    """(instance, nets, cell) of every X line of a subcircuit body."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            if len(words) < 3:
                raise JoinError(f"instance line '{line}' names no cell")
            found.append((words[0], [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def check_flat(cell, body):
    """Refuse an extracted cell that calls anything but the kit's hv devices."""
    for instance, nets, called in instances(body):
        if called not in DEVICES:
            raise JoinError(f"extracted {cell}: {instance} calls {called}, not a device of the kit")
        if len(nets) != 4:
            raise JoinError(f"extracted {cell}: {instance} has {len(nets)} nodes, not 4")


def join(schematic_text, extracted, top=TOP):
    """The bank's netlist: the schematic's top cell over the extracted cells it instances."""
    schematic = subcircuits(schematic_text, "schematic")
    if top not in schematic:
        raise JoinError(f"the schematic has no subcircuit {top}")
    top_ports, top_body = schematic[top]
    used = []
    for instance, nets, called in instances(top_body):
        if called not in schematic:
            raise JoinError(f"{top}: {instance} calls {called}, which the schematic does not define")
        if len(nets) != len(schematic[called][0]):
            raise JoinError(f"{top}: {instance} binds {len(nets)} nets to the {len(schematic[called][0])} ports of {called}")
        if called not in used:
            used.append(called)

    # Take each instanced cell from its extraction, with the schematic's ports in order
    parts = []
    for cell in used:
        if cell not in extracted:
            raise JoinError(f"no extracted netlist of {cell}")
        cells = subcircuits(extracted[cell], f"extracted {cell}")
        if list(cells) != [cell]:
            raise JoinError(f"extracted {cell} holds {sorted(cells)}, not the one subcircuit {cell}")
        ports, body = cells[cell]
        if ports != schematic[cell][0]:
            raise JoinError(f"extracted {cell} has ports {' '.join(ports)}, the schematic {' '.join(schematic[cell][0])}")
        check_flat(cell, body)
        parts.append((cell, ports, body))
    unused = sorted(set(extracted) - set(used))
    if unused:
        raise JoinError(f"extracted cells that {top} does not instance: {', '.join(unused)}")

    lines = []
    for cell, ports, body in parts:
        lines += [f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""]
    lines += [f".subckt {top} {' '.join(top_ports)}", *top_body, f".ends {top}"]
    return lines, parts


def column_top(schematic_text, column_text, top=TOP, column=COLUMN, keep=KEEP):
    """The schematic with the top's slice instances replaced by one instance of the column. The
    column must hold exactly the top's slices on the same nets, its ports are nets of the top, and
    only instances of the cells in `keep` stay beside it."""
    schematic = subcircuits(schematic_text, "schematic")
    if top not in schematic:
        raise JoinError(f"the schematic has no subcircuit {top}")
    cells = subcircuits(column_text, "column")
    if column not in cells:
        raise JoinError(f"the column netlist has no subcircuit {column}")
    column_ports, column_body = cells[column]
    column_slices = instances(column_body)
    if not column_slices:
        raise JoinError(f"{column} instances no slice")
    called = {cell for _, _, cell in column_slices}

    # split the top into the slices that the column replaces and the rest
    top_ports, top_body = schematic[top]
    kept, replaced = [], []
    for line in top_body:
        found = instances([line])
        if found and found[0][2] in called:
            replaced.append(found[0])
        elif found and found[0][2] not in keep:
            raise JoinError(f"{top}: {found[0][0]} of {found[0][2]} is neither in {column} nor kept beside it")
        else:
            kept.append(line)

    def connections(found):
        return sorted((cell, tuple(nets)) for _, nets, cell in found)

    ours, theirs = connections(replaced), connections(column_slices)
    if ours != theirs:
        missing = sorted(set(ours) - set(theirs)) or sorted(set(theirs) - set(ours))
        first = missing[0] if missing else ours[0]
        raise JoinError(f"{column} and {top} differ in their slices, first at {first[0]} on {' '.join(first[1])}")

    nets = set(top_ports)
    for _, instance_nets, _ in instances(top_body):
        nets.update(instance_nets)
    strange = [port for port in column_ports if port not in nets]
    if strange:
        raise JoinError(f"{column} ports {' '.join(strange)} are no nets of {top}")

    lines = []
    for cell, (ports, body) in schematic.items():
        if cell == top:
            body = kept + [f"Xcol {' '.join(column_ports)} {column}"]
        lines += [f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""]
    lines += [f".subckt {column} {' '.join(column_ports)}", *column_body, f".ends {column}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Join the extracted slices and decoder by the bank's top cell.")
    parser.add_argument("--schematic", required=True, type=Path, help="the bank's schematic netlist")
    parser.add_argument("--extracted", required=True, type=Path, help="folder of CELL.spice written by signoff extract")
    parser.add_argument("--column", type=Path, help="the column's schematic: join its extraction in place of the slices'")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(arguments)

    try:
        schematic_text = options.schematic.read_text()
        if options.column is not None:
            schematic_text = column_top(schematic_text, options.column.read_text())
        top_cells = subcircuits(schematic_text, "schematic")
        if TOP not in top_cells:
            raise JoinError(f"the schematic has no subcircuit {TOP}")
        extracted = {}
        for _, _, cell in instances(top_cells[TOP][1]):
            path = options.extracted / f"{cell}.spice"
            if cell not in extracted:
                if not path.is_file():
                    raise JoinError(f"no extracted netlist {path}")
                extracted[cell] = path.read_text()
        lines, parts = join(schematic_text, extracted)
    except (OSError, JoinError) as error:
        print(f"join: {error}", file=sys.stderr)
        return 1

    devices = sum(len(instances(body)) for _, _, body in parts)
    elements = sum(1 for _, _, body in parts for line in body if re.match(r"[rc]", line, re.I))
    if options.column is None:
        header = [f"* {TOP}, extracted-slice bank: generated by bench/xslices/join.py from {options.schematic}",
                  f"* and signoff extract's netlists in {options.extracted}; no wiring between the slices; do not edit", ""]
    else:
        header = [f"* {TOP}, extracted-column bank: generated by bench/xslices/join.py from {options.schematic},",
                  f"* {options.column} and signoff extract's netlists in {options.extracted}; no wiring between the",
                  "* column and the decoder; do not edit", ""]
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text("\n".join(header + lines) + "\n")
    print(f"join: wrote {options.out}: {len(parts)} extracted cells, {devices} devices, {elements} R and C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
