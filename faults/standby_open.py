#!/usr/bin/env python3
# Deliberate test bug: S2 of slice 32 cut off from g
#
# This is a deliberate test bug, planted by signoff in a copy of the project. In a built layout it
# removes, in place, every contact between S2's diffusion on the common node and the Metal1 of
# g_32, in slice 32 alone. S2's diffusion is its own and meets g only through that Metal1, so S2's
# terminal there is left on a net of its own and slice 32 can no longer park its comparator's gate
# at vss. LVS must fail. In the netlist this terminal is S2's source, since the first column drawn
# for S2 is the one on the common node.
#
# The selector cell holds S2 and is shared by every slice, so slice 32 is given its own copy of it
# first, and only the copy is damaged.

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("standby_open: the klayout module is missing; run this script with $PYTHON_EXE")
    sys.exit(1)

SLICE = "tiq_slice32"
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
COMMON = "common"
INPUT = "in_b"
COPY_SUFFIX = "_slice32"


def fail(text):
    print(f"standby_open: {text}")
    sys.exit(1)


def index_of(layout, pair):
    return layout.find_layer(db.LayerInfo(*pair))


def occurrences(layout, cell, top, counted=None):
    """How many times the cell appears in the flattened top cell."""
    counted = {} if counted is None else counted
    if cell.cell_index() == top.cell_index():
        return 1
    if cell.cell_index() not in counted:
        total = 0
        for parent in cell.each_parent_inst():
            placement = parent.inst()
            total += placement.size() * occurrences(layout, layout.cell(parent.parent_cell_index()), top, counted)
        counted[cell.cell_index()] = total
    return counted[cell.cell_index()]


def texts(layout, cell):
    index = index_of(layout, METAL1_TEXT)
    if index is None:
        return {}
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each(db.Shapes.STexts)}


def metal1_net(layout, cell, point):
    region = db.Region()
    for pair in (METAL1, METAL1_PIN):
        index = index_of(layout, pair)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return region.merged().interacting(probe)


def within(shape, region):
    return not db.Region(shape.bbox()).inside(region).is_empty()


def s2_contacts(layout, cell):
    """The cell's own contacts on S2's Activ under the common net's Metal1, and S2's Activ."""
    labels = texts(layout, cell)
    common = metal1_net(layout, cell, labels[COMMON])
    switched = metal1_net(layout, cell, labels[INPUT])
    activ = index_of(layout, ACTIV)
    cont = index_of(layout, CONT)
    if activ is None or cont is None:
        return [], None
    contacts = [shape for shape in cell.shapes(cont).each() if not shape.is_text()]

    # Pick the Activ with contacts on both the common node and in_b
    found = []
    for polygon in db.Region(cell.begin_shapes_rec(activ)).merged().each():
        inside = [shape for shape in contacts if within(shape, db.Region(polygon))]
        on_common = [shape for shape in inside if within(shape, common)]
        if on_common and any(within(shape, switched) for shape in inside):
            found.append((on_common, polygon))
    if len(found) > 1:
        fail(f"{cell.name} has {len(found)} Activ areas with contacts on both {COMMON} and {INPUT}, not one")
    return found[0] if found else ([], None)


def main(arguments):
    parser = argparse.ArgumentParser(prog="standby_open.py", description="Cut S2 of slice 32 off from g.")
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
    slice_cell = layout.cell(SLICE)
    if slice_cell is None:
        fail(f"{path} has no cell {SLICE}")
    count = occurrences(layout, slice_cell, top)
    if count != 1:
        fail(f"{top.name} places {SLICE} {count} times, not once")

    # Find the selector, the child that carries the common and in_b labels
    selectors = [inst for inst in slice_cell.each_inst() if {COMMON, INPUT} <= texts(layout, inst.cell).keys()]
    if len(selectors) != 1:
        fail(f"{SLICE} places {len(selectors)} cells labelled {COMMON} and {INPUT}, not one selector")
    placement = selectors[0]
    selector = placement.cell
    if placement.size() != 1:
        fail(f"{SLICE} places {selector.name} as an array")
    contacts, activ = s2_contacts(layout, selector)
    if not contacts:
        fail(f"found no S2 contacts: {selector.name} has no Activ with contacts on both {COMMON} and {INPUT}")
    box = activ.bbox()
    print(f"standby_open: S2 in {selector.name} has its Activ from ({box.left * layout.dbu:.3f}, "
          f"{box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um "
          f"and {len(contacts)} contacts on {COMMON}")

    # Give slice 32 its own selector when others share it
    users = occurrences(layout, selector, top)
    if users > 1:
        name = selector.name + COPY_SUFFIX
        if layout.cell(name) is not None:
            fail(f"{path} has a cell {name} already")
        copy = selector.dup()
        copy.name = name
        placement.cell_index = copy.cell_index()
        print(f"standby_open: {selector.name} is placed {users} times, so {SLICE} now places its own copy {copy.name}")
        contacts, _ = s2_contacts(layout, copy)
        target = copy
    else:
        target = selector

    # Remove S2's contacts on the common node
    cont = index_of(layout, CONT)
    before = target.shapes(cont).size()
    for shape in contacts:
        shape.delete()
    print(f"standby_open: Cont shapes of {target.name} {before} -> {target.shapes(cont).size()}")
    layout.write(str(path))
    print(f"standby_open: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
