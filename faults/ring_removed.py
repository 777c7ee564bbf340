#!/usr/bin/env python3
# Deliberate test bug: guard ring removed
#
# This is a deliberate test bug, planted by signoff in a copy of the project. It deletes the guard
# ring of a built bank or tiq_column_ring in place: every part of the ring cell's own shapes on Activ,
# pSD, Cont and Metal1 (with their pin and label purposes) that lies outside the tiq_column instance's
# box. The ring cell is the one that places tiq_column.
# make check-ring must then print "guard ring missing".

import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("ring_removed: the klayout module is missing; run this script with $PYTHON_EXE")
    sys.exit(1)

COLUMN = "tiq_column"
LAYERS = ((1, 0), (1, 1), (1, 2), (14, 0), (6, 0), (8, 0), (8, 1), (8, 2), (8, 25))


def fail(text):
    print(f"ring_removed: {text}")
    sys.exit(1)


def column_box(layout, top):
    column = layout.cell(COLUMN)
    placements = [inst for inst in top.each_inst() if column is not None and inst.cell_index == column.cell_index()]
    count = sum(inst.size() for inst in placements)
    if count != 1:
        fail(f"{top.name} places {COLUMN} {count} times, not once")
    return placements[0].bbox()


def clip(cell, index, box):
    """Keep what lies inside the box of the cell's own shapes on one layer; return how many shapes changed."""
    shapes = cell.shapes(index)
    changed = 0
    kept = db.Region()
    for shape in list(shapes.each()):
        if shape.is_text():
            if not box.contains(shape.text_pos):
                shape.delete()
                changed += 1
        elif not box.contains(shape.bbox().p1) or not box.contains(shape.bbox().p2):
            kept += db.Region(shape.polygon) & db.Region(box)
            shape.delete()
            changed += 1
    shapes.insert(kept)
    return changed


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
    if len(arguments) != 1:
        fail("usage: ring_removed.py LAYOUT.gds")
    path = Path(arguments[0])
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
    box = column_box(layout, top)
    corners = box.to_dtype(layout.dbu)
    print(f"ring_removed: {COLUMN} in {top.name} spans ({corners.left:.3f}, {corners.bottom:.3f}) "
          f"to ({corners.right:.3f}, {corners.top:.3f}) um")

    # Clip the ring's layers to the column's box
    removed = 0
    for pair in LAYERS:
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is not None:
            count = clip(top, index, box)
            print(f"ring_removed: layer {pair[0]}/{pair[1]}: shapes cut back to the box: {count}")
            removed += count
    if removed == 0:
        fail(f"no shape of {top.name} lies outside {COLUMN}, so there is no ring to remove")

    layout.write(str(path))
    print(f"ring_removed: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
