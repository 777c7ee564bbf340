#!/usr/bin/env python3
# Guard-ring layouts for the tests

import argparse
import sys
from pathlib import Path

import klayout.db as db

COLUMN = "tiq_column"
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
RING_LAYERS = (ACTIV, PSD, CONT, METAL1, METAL1_PIN)

# Stand-in column, in nm
ROW_WIDTH = 20000
ROW_PITCH = 8000
ROWS = 4
RING_WIDTH = 600
CONTACT = 160
CONTACT_PITCH = 340
CONTACT_INSET = 170
PSD_MARGIN = 90
METAL_INSET = 100


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def add_box(cell, layout, pair, box):
    cell.shapes(layer(layout, pair)).insert(box)


def add_label(cell, layout, name, box):
    add_box(cell, layout, METAL1_PIN, box)
    cell.shapes(layer(layout, METAL1_TEXT)).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def contact_row(cell, layout, bar, single=False):
    """Contacts along the long axis of a bar, or one at its middle."""
    horizontal = bar.width() >= bar.height()
    along = (bar.left, bar.right) if horizontal else (bar.bottom, bar.top)
    across = (bar.bottom + bar.top) // 2 if horizontal else (bar.left + bar.right) // 2
    if single:
        starts = [(along[0] + along[1]) // 2 - CONTACT // 2]
    else:
        starts = range(along[0] + CONTACT_INSET, along[1] - CONTACT_INSET - CONTACT + 1, CONTACT_PITCH)
    for start in starts:
        if horizontal:
            box = db.Box(start, across - CONTACT // 2, start + CONTACT, across + CONTACT // 2)
        else:
            box = db.Box(across - CONTACT // 2, start, across + CONTACT // 2, start + CONTACT)
        add_box(cell, layout, CONT, box)


def row_cell(layout):
    """One slice-like row: vss rail and substrate tap below, nmos, pmos in NWell, vdd rail and well tap above."""
    row = layout.create_cell("stand_in_row")
    add_box(row, layout, METAL1, db.Box(0, 0, ROW_WIDTH, 600))
    add_box(row, layout, ACTIV, db.Box(500, 100, ROW_WIDTH - 500, 500))
    add_box(row, layout, PSD, db.Box(400, 0, ROW_WIDTH - 400, 600))
    add_box(row, layout, ACTIV, db.Box(2000, 1200, ROW_WIDTH - 2000, 3000))
    add_box(row, layout, NSD, db.Box(1900, 1100, ROW_WIDTH - 1900, 3100))
    add_box(row, layout, NWELL, db.Box(0, 4600, ROW_WIDTH, ROW_PITCH))
    add_box(row, layout, ACTIV, db.Box(2000, 5200, ROW_WIDTH - 2000, 7000))
    add_box(row, layout, PSD, db.Box(1900, 5100, ROW_WIDTH - 1900, 7100))
    add_box(row, layout, ACTIV, db.Box(500, 7500, ROW_WIDTH - 500, 7900))
    add_box(row, layout, METAL1, db.Box(0, ROW_PITCH - 600, ROW_WIDTH, ROW_PITCH))
    return row


def column_cell(layout, name=COLUMN):
    """Rows at the pitch, every second one mirrored so that neighbours share a rail."""
    column = layout.create_cell(name)
    row = row_cell(layout)
    for index in range(ROWS):
        if index % 2 == 0:
            trans = db.Trans(0, index * ROW_PITCH)
        else:
            trans = db.Trans(db.Trans.M0, 0, (index + 1) * ROW_PITCH)
        column.insert(db.CellInstArray(row.cell_index(), trans))
    return column


def vss_rails():
    """The y bands of the column's vss rails, which lie at every second row boundary."""
    return [(max(0, y - 600), min(ROWS * ROW_PITCH, y + 600)) for y in range(0, ROWS * ROW_PITCH + 1, 2 * ROW_PITCH)]


def draw_ring(top, layout, inner, kind="p", single_contacts=False, label="vss", ties=True):
    """A ring of four Activ bars around an inner box, with its implant, contacts, Metal1 and label."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    bars = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
    ]
    for bar in bars:
        add_box(top, layout, ACTIV, bar)
        add_box(top, layout, METAL1, bar.enlarged(-METAL_INSET, -METAL_INSET))
        if kind == "p":
            add_box(top, layout, PSD, bar.enlarged(PSD_MARGIN, PSD_MARGIN))
        else:
            add_box(top, layout, NWELL, bar.enlarged(400, 400))

    # Run the left and right rows through the corners, and the bottom and top rows between them
    sides = [
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
        db.Box(inner.left, inner.top, inner.right, outer.top),
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
    ]
    for side in sides:
        contact_row(top, layout, side, single=single_contacts)

    # Tie the ring to the column's vss rails and label it
    if ties:
        for low, high in vss_rails():
            add_box(top, layout, METAL1, db.Box(inner.left - 2 * METAL_INSET, low, 500, high))
    if label:
        middle = (inner.bottom + inner.top) // 2
        pin = db.Box(outer.left + METAL_INSET, middle - 1000, inner.left - METAL_INSET, middle + 1000)
        add_label(top, layout, label, pin)
    return outer


def stand_in(case):
    """The stand-in column inside its ring, or one of its variants."""
    layout = db.Layout()
    layout.dbu = 0.001
    if case == "empty":
        return layout
    top = layout.create_cell("tiq_column_ring")
    column = column_cell(layout, "tiq_column_core" if case == "no_column" else COLUMN)
    top.insert(db.CellInstArray(column.cell_index(), db.Trans()))
    box = column.bbox()

    # Label a vdd rail in the top cell, as every port of the column is
    add_label(top, layout, "vdd", db.Box(9000, ROW_PITCH - 600, 11000, ROW_PITCH + 600))

    clearance = {"ring_on_box": 0, "ring_into_box": -5}.get(case, 1000)
    if case.startswith("two_rings"):
        inner_tied = case == "two_rings_inner_tied"
        outer_tied = case == "two_rings_outer_tied"
        outer = draw_ring(top, layout, box.enlarged(1000, 1000), ties=inner_tied, label="vss" if inner_tied else None)
        draw_ring(top, layout, outer.enlarged(2000, 2000), ties=False, label="vss" if outer_tied else None)
    else:
        draw_ring(top, layout, box.enlarged(clearance, clearance),
                  kind="n" if case == "ntap_ring" else "p",
                  single_contacts=case == "one_contact_per_side")

    # Cut the ring's bottom side by one grid step
    if case in ("gap_5nm", "metal_gap_5nm"):
        cut = db.Box(9000, box.bottom - clearance - RING_WIDTH - 1000, 9005, box.bottom)
        cut_layers(layout, top, cut, RING_LAYERS if case == "gap_5nm" else (METAL1, METAL1_PIN))
        print(f"make_cases: cut {um_box(layout, cut)}")

    # Place a second column, once beside the ring and once as an array
    if case == "two_columns":
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(box.width() + 10000, 0)))
    if case == "column_array":
        top.clear_insts()
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(), db.Vector(box.width() + 2000, 0), db.Vector(), 2, 1))
    if case == "two_tops":
        spare = layout.create_cell("spare")
        add_box(spare, layout, METAL1, db.Box(0, 0, 1000, 1000))
    return layout


def um_box(layout, box):
    scaled = box.to_dtype(layout.dbu)
    return f"({scaled.left:.3f}, {scaled.bottom:.3f}) to ({scaled.right:.3f}, {scaled.top:.3f}) um"


def cut_layers(layout, cell, cut, pairs):
    """Remove a box from the cell's own shapes on the given layers."""
    for pair in pairs:
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is None:
            continue
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - db.Region(cut)
        shapes.clear()
        shapes.insert(kept)


def keep_inside(layout, cell, box, pairs):
    """Clip the cell's own shapes on the given layers to the box."""
    for pair in pairs:
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is None:
            continue
        shapes = cell.shapes(index)
        kept = db.Region(shapes) & db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def drop_texts_outside(layout, cell, box):
    index = layout.find_layer(db.LayerInfo(*METAL1_TEXT))
    for shape in list(cell.shapes(index).each(db.Shapes.STexts)) if index is not None else []:
        if not box.contains(shape.text_pos):
            shape.delete()


def column_box(layout, top):
    column = layout.cell(COLUMN)
    found = [inst for inst in top.each_inst() if inst.cell_index == column.cell_index()]
    if len(found) != 1:
        sys.exit(f"make_cases: {top.name} places {COLUMN} {len(found)} times, not once")
    return found[0].bbox()


def outside(layout, top, box, pairs):
    """The top cell's own shapes on the given layers that lie beyond the box."""
    region = db.Region()
    for pair in pairs:
        index = layout.find_layer(db.LayerInfo(*pair))
        if index is not None:
            region += db.Region(top.shapes(index))
    return region - db.Region(box)


def relabel(layout, top, old, new):
    """Rename, or drop when new is None, every text of a name in the top cell on Metal1's text layer."""
    index = layout.find_layer(db.LayerInfo(*METAL1_TEXT))
    changed = 0
    for shape in list(top.shapes(index).each(db.Shapes.STexts)) if index is not None else []:
        if shape.text_string.lower() != old:
            continue
        changed += 1
        if new is None:
            shape.delete()
        else:
            shape.text_string = new
    return changed


def damage(case, source):
    """A built layout with its ring damaged."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    box = column_box(layout, top)
    ring = outside(layout, top, box, (ACTIV,))
    if ring.is_empty():
        sys.exit(f"make_cases: {source} has no Activ outside {COLUMN}")
    frame = ring.bbox()
    middle = box.center()
    half = 500

    # Cut across one side at its middle, or take away a corner
    cuts = {
        "gap_bottom": db.Box(middle.x - half, frame.bottom - 1000, middle.x + half, box.bottom),
        "gap_top": db.Box(middle.x - half, box.top, middle.x + half, frame.top + 1000),
        "gap_left": db.Box(frame.left - 1000, middle.y - half, box.left, middle.y + half),
        "gap_right": db.Box(box.right, middle.y - half, frame.right + 1000, middle.y + half),
        "gap_corner": db.Box(frame.left - 1000, frame.bottom - 1000, box.left, box.bottom),
        "metal_gap_top": db.Box(middle.x - half, box.top, middle.x + half, frame.top + 1000),
        "left_side_removed": db.Box(frame.left - 1000, box.bottom, box.left, box.top),
        "right_side_removed": db.Box(box.right, box.bottom, frame.right + 1000, box.top),
        "top_side_removed": db.Box(box.left, box.top, box.right, frame.top + 1000),
        "bottom_side_removed": db.Box(box.left, frame.bottom - 1000, box.right, box.bottom),
    }
    sides = {
        "gaps_bottom_top": ("gap_bottom", "gap_top"),
        "left_top_removed": ("left_side_removed", "top_side_removed"),
        "bottom_only": ("left_side_removed", "top_side_removed", "right_side_removed"),
        "corners_only": ("left_side_removed", "top_side_removed", "right_side_removed", "bottom_side_removed"),
    }
    if case in cuts or case in sides:
        pairs = (METAL1, METAL1_PIN) if case.startswith("metal") else RING_LAYERS
        for name in sides.get(case, (case,)):
            cut_layers(layout, top, cuts[name], pairs)
            print(f"make_cases: cut {um_box(layout, cuts[name])}")
    elif case == "ring_removed":
        keep_inside(layout, top, box, RING_LAYERS)
        drop_texts_outside(layout, top, box)
    elif case == "no_contacts_left":
        cut_layers(layout, top, db.Box(frame.left - 1000, box.bottom, box.left, box.top), (CONT,))
    elif case == "no_psd":
        keep_inside(layout, top, box, (PSD,))
    elif case == "ntap_ring":
        keep_inside(layout, top, box, (PSD,))
        top.shapes(layer(layout, NWELL)).insert(ring.sized(400) - db.Region(box))
    elif case == "no_label":
        print(f"make_cases: dropped {relabel(layout, top, 'vss', None)} vss labels")
    elif case == "other_label":
        print(f"make_cases: renamed {relabel(layout, top, 'vss', 'vdd')} vss labels to vdd")
    elif case == "vss_and_vdd":
        index = layout.find_layer(db.LayerInfo(*METAL1_TEXT))
        labels = [shape.text for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text_string.lower() == "vss"]
        for text in labels:
            top.shapes(index).insert(db.Text("vdd", text.trans))
        print(f"make_cases: put vdd beside {len(labels)} vss labels")
    else:
        sys.exit(f"make_cases: unknown damage {case}")
    return layout


def summary(source):
    """Areas of the top cell's own shapes inside and outside the column, the least Activ gap, contacts and labels."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    column = layout.cell(COLUMN)
    placement = [inst for inst in top.each_inst() if inst.cell_index == column.cell_index()][0]
    box = placement.bbox()
    for pair in (ACTIV, PSD, CONT, METAL1, METAL1_PIN, NWELL):
        index = layout.find_layer(db.LayerInfo(*pair))
        own = db.Region(top.shapes(index)) if index is not None else db.Region()
        inner = db.Region(column.begin_shapes_rec(index)) if index is not None else db.Region()
        print(f"layer {pair[0]}/{pair[1]}: column {inner.area()} nm2, top inside {(own & db.Region(box)).area()} nm2, "
              f"top outside {(own - db.Region(box)).area()} nm2")
    activ = layout.find_layer(db.LayerInfo(*ACTIV))
    column_activ = db.Region(column.begin_shapes_rec(activ)).transformed(placement.cplx_trans)
    pairs = db.Region(top.shapes(activ)).separation_check(column_activ, 5000)
    least = min((pair.distance() for pair in pairs.each()), default=None)
    print("activ gap: " + ("none under 5 um" if least is None else f"{least * layout.dbu:.3f} um"))
    contacts = layout.find_layer(db.LayerInfo(*CONT))
    own = db.Region(top.shapes(contacts)) if contacts is not None else db.Region()
    own.merged_semantics = False
    print(f"contacts: {own.count()} shapes, {own.merged().count()} after merging")
    texts = layout.find_layer(db.LayerInfo(*METAL1_TEXT))
    names = sorted(shape.text_string for shape in top.shapes(texts).each(db.Shapes.STexts)) if texts is not None else []
    print(f"labels: {' '.join(names)}")


SYNTHETIC = ("stand_in", "no_column", "two_columns", "column_array", "two_tops", "ntap_ring", "ring_on_box",
             "ring_into_box", "one_contact_per_side", "two_rings_inner_tied", "two_rings_outer_tied",
             "two_rings_untied", "gap_5nm", "metal_gap_5nm", "empty")
DAMAGES = ("ring_removed", "gap_bottom", "gap_top", "gap_left", "gap_right", "gap_corner", "gaps_bottom_top",
           "left_side_removed", "metal_gap_top",
           "no_contacts_left", "no_psd", "ntap_ring", "no_label", "other_label", "vss_and_vdd",
           "bottom_only", "corners_only", "left_top_removed")


def main(arguments):
    parser = argparse.ArgumentParser(prog="make_cases.py", description="Write a guard-ring test layout.")
    commands = parser.add_subparsers(dest="command", required=True)
    synthetic = commands.add_parser("synthetic", help="a stand-in column and ring, or a variant of it")
    synthetic.add_argument("case", choices=SYNTHETIC)
    synthetic.add_argument("out", type=Path)
    damaged = commands.add_parser("damage", help="a built layout with its ring damaged")
    damaged.add_argument("case", choices=DAMAGES)
    damaged.add_argument("source", type=Path)
    damaged.add_argument("out", type=Path)
    summarised = commands.add_parser("summary", help="areas, the least Activ gap and the labels of a layout")
    summarised.add_argument("source", type=Path)
    options = parser.parse_args(arguments)

    if options.command == "summary":
        summary(options.source)
        return 0
    if options.command == "synthetic":
        layout = stand_in(options.case)
    else:
        layout = damage(options.case, options.source)
    layout.write(str(options.out))
    print(f"make_cases: wrote {options.case} to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
