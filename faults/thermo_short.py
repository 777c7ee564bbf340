#!/usr/bin/env python3
# Deliberate test bug: t31 shorted to t32
#
# This is a deliberate test bug, planted by signoff in a copy of the project. It draws a Metal2
# bridge, in place, between the output wires t31 and t32 of a built layout, so that the two
# thermometer outputs become one net and LVS must fail. The wires are found from their Metal2
# labels in the top cell, and the bridge is drawn in the top cell at the rightmost place where both
# wires run and no other Metal2 comes within M2.b of it. In tiq_column_ring that place is right of
# the column, where the outputs cross the guard ring.

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("thermo_short: the klayout module is missing; run this script with $PYTHON_EXE")
    sys.exit(1)

METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NETS = ("t31", "t32")
WIDTH = 0.30
M2_B = 0.21
STEP = 0.05


def fail(text):
    print(f"thermo_short: {text}")
    sys.exit(1)


def labels(layout, top, names):
    """Position of each named Metal2 text of the top cell's own."""
    index = layout.find_layer(db.LayerInfo(*METAL2_TEXT))
    found = {name: [] for name in names}
    if index is not None:
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string in found:
                found[shape.text_string].append(shape.text_pos)
    for name, places in found.items():
        if not places:
            fail(f"label {name} missing: {top.name} has no {METAL2_TEXT[0]}/{METAL2_TEXT[1]} text {name}")
        if len(places) > 1:
            fail(f"{top.name} labels {name} {len(places)} times, not once")
    return {name: places[0] for name, places in found.items()}


def metal2(layout, top):
    region = db.Region()
    for pair in (METAL2, METAL2_PIN):
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    return region.merged()


def at(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def find_bridge(layout, top, wires, others, places):
    """Rightmost box that overlaps both wires and keeps M2.b from every other Metal2, or None."""
    width = round(WIDTH / layout.dbu)
    space = round(M2_B / layout.dbu)
    step = round(STEP / layout.dbu)
    low, high = sorted(place.y for place in places)
    left = max(wire.bbox().left for wire in wires)
    right = min(min(wire.bbox().right for wire in wires), top.bbox().right)
    x = right - width
    while x >= left:
        bridge = db.Box(x, low, x + width, high)
        if all((wire & db.Region(bridge)).area() > 0 for wire in wires):
            if others.overlapping(db.Region(bridge.enlarged(space, space))).is_empty():
                return bridge
        x -= step
    return None


def main(arguments):
    parser = argparse.ArgumentParser(prog="thermo_short.py", description="Short the t31 and t32 output wires on Metal2.")
    parser.add_argument("layout", type=Path, metavar="LAYOUT")
    path = parser.parse_args(arguments).layout
    if not path.is_file():
        fail(f"cannot read {path}: no such file")

    # Read the built layout
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path} as GDS: {str(error).splitlines()[0]}")
    if len(layout.top_cells()) != 1:
        fail(f"{path} holds {len(layout.top_cells())} top cells, not one")
    top = layout.top_cells()[0]

    # Find both wires from their labels
    places = labels(layout, top, NETS)
    everything = metal2(layout, top)
    wires = []
    for name in NETS:
        wire = everything.interacting(at(places[name]))
        if wire.is_empty():
            fail(f"wire {name} missing: no Metal2 of {top.name} lies under its label at "
                 f"({um(layout, places[name].x)}, {um(layout, places[name].y)}) um")
        wires.append(wire)
        box = wire.bbox()
        print(f"thermo_short: {name} runs on Metal2 from ({um(layout, box.left)}, {um(layout, box.bottom)}) "
              f"to ({um(layout, box.right)}, {um(layout, box.top)}) um")
    if not wires[0].interacting(wires[1]).is_empty():
        fail(f"{NETS[0]} and {NETS[1]} are one Metal2 net already")
    others = everything - wires[0] - wires[1]

    # Bridge them where nothing else lies between
    bridge = find_bridge(layout, top, wires, others, [places[name] for name in NETS])
    if bridge is None:
        fail(f"found no place where {NETS[0]} and {NETS[1]} run side by side with no other Metal2 between them")
    index = layout.layer(db.LayerInfo(*METAL2))
    before = top.shapes(index).size()
    top.shapes(index).insert(bridge)
    print(f"thermo_short: Metal2 bridge from ({um(layout, bridge.left)}, {um(layout, bridge.bottom)}) "
          f"to ({um(layout, bridge.right)}, {um(layout, bridge.top)}) um in {top.name}; "
          f"its own Metal2 shapes {before} -> {top.shapes(index).size()}")

    # Confirm the two labels now share one wire
    joined = metal2(layout, top).interacting(at(places[NETS[0]]))
    if joined.interacting(at(places[NETS[1]])).is_empty():
        fail(f"the bridge does not join {NETS[0]} to {NETS[1]}")
    layout.write(str(path))
    print(f"thermo_short: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
