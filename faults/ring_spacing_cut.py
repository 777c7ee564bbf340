#!/usr/bin/env python3
# Deliberate test bug: guard ring too close
#
# This is a deliberate test bug, planted by signoff in a copy of the project. It moves the bottom
# side of the guard ring of a built bank or tiq_column_ring up, in place, until its Activ lies 0.10 um
# from the column's nearest Activ, under Act.b (0.21 um), so that signoff's drc must fail. The bottom
# side is the ring cell's own Activ, pSD, Cont and Metal1 (pin and label included) that lies wholly below
# the tiq_column instance's box, less what lies within the width of the left or right side. The
# ring's generator refuses such a gap, so the fault is planted in the built GDS.

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("ring_spacing_cut: the klayout module is missing; run this script with $PYTHON_EXE")
    sys.exit(1)

COLUMN = "tiq_column"
ACTIV = (1, 0)
MOVED = ((1, 0), (14, 0), (6, 0), (8, 0), (8, 2), (8, 25))
ACT_B = 0.21


def fail(text):
    print(f"ring_spacing_cut: {text}")
    sys.exit(1)


def column_placement(layout, top):
    column = layout.cell(COLUMN)
    placements = [inst for inst in top.each_inst() if column is not None and inst.cell_index == column.cell_index()]
    count = sum(inst.size() for inst in placements)
    if count != 1:
        fail(f"{top.name} places {COLUMN} {count} times, not once")
    return column, placements[0]


def least_gap(moved, column_activ, limit):
    """Least distance in database units between two regions, or None when none comes within the limit."""
    if not moved.interacting(column_activ).is_empty():
        return 0
    pairs = moved.separation_check(column_activ, limit)
    return min((pair.distance() for pair in pairs.each()), default=None)


def ring_cell(layout, top):
    """The one cell that places tiq_column: the ring's own cell, which the bank places in turn."""
    column = layout.cell(COLUMN)
    if column is None:
        return top
    parents = [layout.cell(index) for index in column.each_parent_cell()]
    if len(parents) != 1:
        fail(f"{len(parents)} cells place {COLUMN}, not one")
    return parents[0]


def main(arguments):
    parser = argparse.ArgumentParser(prog="ring_spacing_cut.py",
                                     description="Move the guard ring's bottom side up to a gap under Act.b.")
    parser.add_argument("layout", type=Path, metavar="LAYOUT")
    parser.add_argument("--gap", type=float, default=0.10, metavar="UM",
                        help="gap between the ring's Activ and the column's nearest Activ (default 0.10 um)")
    options = parser.parse_args(arguments)
    path = options.layout
    if not 0 < options.gap < ACT_B:
        fail(f"a gap of {options.gap:.3f} um does not lie between 0 and Act.b ({ACT_B} um)")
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
    top = ring_cell(layout, layout.top_cells()[0])
    column, placement = column_placement(layout, top)
    box = placement.bbox()
    activ = layout.find_layer(db.LayerInfo(*ACTIV))
    if activ is None:
        fail(f"{path} has no Activ")
    column_activ = db.Region(column.begin_shapes_rec(activ)).transformed(placement.cplx_trans)
    if column_activ.is_empty():
        fail(f"{COLUMN} holds no Activ")

    # Pick the ring's bottom side. Leave what lies within the width of a side that rises past the
    # column's bottom edge, so that the side's own contacts in the corner stay on its Activ.
    sides = [shape.bbox() for shape in top.shapes(activ).each() if shape.bbox().bottom < box.bottom < shape.bbox().top]

    def below(shape):
        extent = shape.bbox()
        beside = any(side.left <= extent.left and extent.right <= side.right for side in sides)
        return extent.top <= box.bottom and not beside

    bottom = {}
    for pair in MOVED:
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is not None:
            bottom[index] = [shape for shape in top.shapes(index).each() if below(shape)]
    ring_activ = db.Region([shape.polygon for shape in bottom.get(activ, [])])
    if ring_activ.is_empty():
        fail(f"found no ring: {top.name} has no Activ of its own below {COLUMN}")

    # Move it up to the gap from the lowest column Activ above it
    span = ring_activ.bbox()
    above = [polygon.bbox().bottom for polygon in column_activ.each()
             if polygon.bbox().right > span.left and polygon.bbox().left < span.right]
    if not above:
        fail(f"no Activ of {COLUMN} lies above the ring's bottom side")
    target = round(options.gap / layout.dbu)
    shift = min(above) - target - span.top
    if shift <= 0:
        fail(f"the ring's bottom side lies within {options.gap:.3f} um of {COLUMN}'s Activ already")
    moved = ring_activ.moved(0, shift)
    gap = least_gap(moved, column_activ, round(ACT_B / layout.dbu))
    if gap is None or not 0 < gap < round(ACT_B / layout.dbu):
        made = "no gap under Act.b" if gap is None else f"a gap of {gap * layout.dbu:.3f} um"
        fail(f"moving the bottom side up by {shift * layout.dbu:.3f} um would leave {made}, not one between 0 and {ACT_B} um")

    for index, shapes in bottom.items():
        for shape in shapes:
            shape.transform(db.Trans(0, shift))
        info = layout.get_info(index)
        print(f"ring_spacing_cut: layer {info.layer}/{info.datatype}: shapes moved: {len(shapes)}")
    layout.write(str(path))
    print(f"ring_spacing_cut: moved the ring's bottom side up by {shift * layout.dbu:.3f} um, "
          f"its Activ now {gap * layout.dbu:.3f} um from {COLUMN}'s Activ (Act.b {ACT_B} um)")
    print(f"ring_spacing_cut: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
