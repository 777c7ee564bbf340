#!/usr/bin/env python3
# Guard ring around the column

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("guard_ring: the klayout module is missing; run this check with $PYTHON_EXE", file=sys.stderr)
    sys.exit(1)

COLUMN = "tiq_column"
NET = "vss"
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
SIDES = ("bottom", "right", "top", "left")


class LayoutError(Exception):
    pass


def load(path):
    """The layout and its one top cell."""
    if not path.is_file():
        raise LayoutError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} holds {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def column_boxes(layout, top):
    """The box of every placement of the column under the top cell, in the top cell's frame."""
    column = layout.cell(COLUMN)
    if column is None or column.cell_index() == top.cell_index():
        return None, []
    boxes = []
    placements = top.begin_instances_rec()
    placements.targets = [column.cell_index()]
    while not placements.at_end():
        if placements.inst_cell().cell_index() == column.cell_index():
            boxes.append(column.bbox().transformed(placements.trans() * placements.inst_trans()))
        placements.next()
    return column, boxes


def shapes(layout, top, layer, skipped=None):
    """Every shape of a layer under the top cell, flattened, leaving out the skipped cell and what it holds."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    found = top.begin_shapes_rec(index)
    if skipped is not None:
        found.unselect_cells([skipped.cell_index()])
    return db.Region(found)


def texts(layout, top, layer):
    """(string, point) of every text drawn in the top cell itself on a layer."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in top.shapes(index).each(db.Shapes.STexts)]


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def enclosing(region, point):
    """The polygons of a region with a hole around the point."""
    return [polygon for polygon in region.merged().each()
            if any(hole.inside(point) for hole in holes(polygon))]


def side_strips(box, frame):
    """The strips beyond each side of the box, out to the frame, without the corners."""
    return {
        "bottom": db.Box(box.left, frame.bottom, box.right, box.bottom),
        "right": db.Box(box.right, box.bottom, frame.right, box.top),
        "top": db.Box(box.left, box.top, box.right, frame.top),
        "left": db.Box(frame.left, box.bottom, box.left, box.top),
    }


def gaps(region, box):
    """Boxes of the pieces that would close a rectangular band of the region around the box, or None.

    The band runs between the inner and the outer extent of the region beside each side of the box,
    and a side with none of the region takes the widest other side's width. Only the pieces without
    which the band opens again count, so notches in the region's edges are not taken for gaps.
    """
    frame = region.bbox() + box
    inner, outer = {}, {}
    for side, strip in side_strips(box, frame).items():
        part = region & db.Region(strip)
        if part.is_empty():
            continue
        extent = part.bbox()
        inner[side], outer[side] = {
            "bottom": (extent.top, extent.bottom),
            "right": (extent.left, extent.right),
            "top": (extent.bottom, extent.top),
            "left": (extent.right, extent.left),
        }[side]
    if not inner:
        return None

    # Give a bare side the widest band of the others, out to where the region reaches
    width = max(abs(inner[side] - outer[side]) for side in inner)
    reach = region.bbox()
    edges = {
        "bottom": (box.bottom, -1, reach.bottom),
        "right": (box.right, 1, reach.right),
        "top": (box.top, 1, reach.top),
        "left": (box.left, -1, reach.left),
    }
    for side, (edge, outward, far) in edges.items():
        if side not in inner:
            outer[side] = far if (far - edge) * outward > width else edge + outward * width
            inner[side] = outer[side] - outward * width

    # Keep the pieces without which the band opens again
    band = (db.Region(db.Box(outer["left"], outer["bottom"], outer["right"], outer["top"]))
            - db.Region(db.Box(inner["left"], inner["bottom"], inner["right"], inner["top"])))
    pieces = (band - region).merged()
    closed = region + pieces
    if not enclosing(closed, box.center()):
        return None
    return [piece.bbox() for piece in pieces.each() if not enclosing(closed - db.Region(piece), box.center())]


class Report:
    """Progress and problems, printed as they come or held back for one ring of several."""

    def __init__(self, dbu, held=False):
        self.dbu = dbu
        self.held = held
        self.lines = []
        self.problems = []

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def box(self, box):
        return f"{self.point(box.p1)} to {self.point(box.p2)} um"

    def say(self, text):
        if self.held:
            self.lines.append(text)
        else:
            print(text)

    def step(self, text):
        self.say(f"guard_ring: {text}")

    def fail(self, text):
        self.say(text)
        self.problems.append(text)


def describe_activ(report, activ, psd, nwell):
    area = activ.area()
    if area == 0:
        return "no Activ lies outside the column"
    square = report.dbu * report.dbu
    in_well = (activ & nwell).area()
    bare = (activ - psd).area()
    return (f"{area * square:.1f} um2 of Activ lies outside the column, {in_well * square:.1f} um2 of it in NWell "
            f"and {bare * square:.1f} um2 without pSD")


def cause(piece, activ, psd, nwell):
    region = db.Region(piece)
    if not (region - activ).is_empty():
        return "no Activ"
    if not (region & nwell).is_empty():
        return "Activ in NWell"
    return "Activ without pSD"


def check_ring(report, ring, box, layers):
    """Metal1, contacts and the vss label of one closed p-tap ring."""
    centre = box.center()
    ring_region = db.Region(ring)
    opening = [hole for hole in holes(ring) if hole.inside(centre)][0]
    overlap = (db.Region(box) - db.Region(opening)).merged()
    report.step(f"p-tap ring closed around {COLUMN}, outer box {report.box(ring.bbox())}")

    # Hold the ring clear of the column's box
    if not overlap.is_empty():
        area = overlap.area() * report.dbu * report.dbu
        report.fail(f"guard ring overlaps {COLUMN}'s box by {area:.3f} um2: its opening spans "
                    f"{report.box(opening.bbox())}, the box {report.box(box)}")

    # Close Metal1 over the ring
    metal = (layers["metal1"] & ring_region).merged()
    if enclosing(metal, centre):
        report.step("Metal1 closed over the ring")
    else:
        found = gaps(metal, box) if not metal.is_empty() else None
        if metal.is_empty():
            report.fail("guard ring Metal1 missing: no Metal1 lies over the ring")
        elif found is None:
            report.fail(f"guard ring Metal1 open: it lies only diagonally off the corners of {COLUMN}")
        for gap in found or []:
            report.fail(f"guard ring Metal1 open: gap at {report.box(gap)}")

    # Count the contacts on each side
    contacts = layers["cont"].inside(ring_region & layers["metal1"])
    frame = ring.bbox()
    counts = {}
    for side, strip in side_strips(box, frame).items():
        counts[side] = sum(1 for contact in contacts.each() if strip.contains(contact.bbox().center()))
    report.step("contacts between the ring and its Metal1: "
                + ", ".join(f"{side} {counts[side]}" for side in SIDES))
    for side in SIDES:
        if counts[side] == 0:
            report.fail(f"guard ring has no contacts on its {side} side")

    # Follow the ring's Metal1 to the labels of the top cell
    net = layers["metal1_all"].merged().interacting(metal)
    names = {}
    for text, point in layers["labels"]:
        if any(polygon.inside(point) for polygon in net.each()):
            names.setdefault(text.lower(), point)
    others = sorted(name for name in names if name != NET)
    if NET in names and not others:
        report.step(f"ring Metal1 carries {NET} (label at {report.point(names[NET])} um)")
    elif NET in names:
        report.fail(f"guard ring Metal1 carries {NET} and {', '.join(others)}")
    elif others:
        report.fail(f"guard ring not tied to {NET}: its Metal1 carries {', '.join(others)}")
    else:
        report.fail(f"guard ring not tied to {NET}: no label of the top cell lies on its Metal1")


def check(path):
    """True when a closed p-tap ring, tied to vss, encloses the column."""
    print(f"guard_ring: reading {path}")
    layout, top = load(path)
    report = Report(layout.dbu)
    report.step(f"top cell {top.name}, database unit {layout.dbu:g} um")

    # Find the one column
    column, boxes = column_boxes(layout, top)
    if len(boxes) != 1:
        report.fail(f"guard ring check: found {len(boxes)} placements of {COLUMN} under {top.name}, not one")
        return False
    box = boxes[0]
    if box.empty():
        report.fail(f"guard ring check: {COLUMN} is empty")
        return False
    report.step(f"{COLUMN} placed once, box {report.box(box)}")

    # Collect the layers, the ring's own without the column
    activ = shapes(layout, top, ACTIV, column)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    layers = {
        "metal1": shapes(layout, top, METAL1, column),
        "metal1_all": shapes(layout, top, METAL1),
        "cont": shapes(layout, top, CONT, column),
        "labels": texts(layout, top, METAL1_TEXT),
    }
    ptap = (activ & psd - nwell).merged()
    report.step(f"{ptap.count()} p-tap pieces drawn outside the {COLUMN} cell (Activ under pSD, outside NWell)")

    # Find the p-tap around the column. Taps beyond one side alone, such as the decoder's below
    # the column in the bank, make no ring.
    if (ptap - db.Region(box)).is_empty():
        report.fail(f"guard ring missing: no p-tap Activ around {COLUMN}; "
                    + describe_activ(report, activ - db.Region(box), psd, nwell))
        return False
    strips = side_strips(box, ptap.bbox() + box)
    beside = [side for side, strip in strips.items() if not (ptap & db.Region(strip)).is_empty()]
    if len(beside) < 2:
        where = f"only beyond its {beside[0]} side" if beside else "only diagonally off its corners"
        report.fail(f"guard ring missing: p-tap Activ lies {where}")
        return False
    centre = box.center()
    rings = enclosing(ptap, centre)
    if not rings:
        found = gaps(ptap, box)
        if found is None:
            report.fail(f"guard ring open: p-tap lies only diagonally off the corners of {COLUMN}")
        for gap in found or []:
            report.fail(f"guard ring open: gap at {report.box(gap)} ({cause(gap, activ, psd, nwell)})")
        return False

    # Pass on a ring that meets every demand, else list what each one lacks
    if len(rings) == 1:
        check_ring(report, rings[0], box, layers)
        return not report.problems
    report.step(f"{len(rings)} p-tap rings enclose {COLUMN}")
    held = [Report(layout.dbu, held=True) for _ in rings]
    for ring, ring_report in zip(rings, held):
        check_ring(ring_report, ring, box, layers)
    passing = [ring_report for ring_report in held if not ring_report.problems]
    for ring_report in passing[:1] or held:
        for line in ring_report.lines:
            print(line)
    return bool(passing)


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description=f"Pass when a closed p-tap guard ring with Metal1 over it, contacts on every side and a {NET} "
                    f"label on its Metal1 encloses the one {COLUMN} of the layout's top cell. Exits 0 on a pass "
                    "and 1 otherwise.")
    parser.add_argument("layout", type=Path, metavar="LAYOUT", help="GDS file, database unit 1 nm")
    options = parser.parse_args(arguments)

    try:
        passed = check(options.layout)
    except LayoutError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 1
    print(f"guard_ring: {options.layout}: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
