#!/usr/bin/env python3
# Layout facts and altered layouts for the fault tests

import argparse
import hashlib
import json
import sys
from pathlib import Path

import klayout.db as db

METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
BANK_MARGIN = 5000


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def index(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def shape_text(shape):
    return f"text {shape.text_string} {shape.text_pos}" if shape.is_text() else str(shape.polygon)


def top_labels(layout, top):
    return {shape.text_string: shape.text_pos for shape in top.shapes(index(layout, METAL2_TEXT)).each(db.Shapes.STexts)}


def metal2(layout, top):
    region = db.Region(top.begin_shapes_rec(index(layout, METAL2)))
    region += db.Region(top.begin_shapes_rec(index(layout, METAL2_PIN)))
    return region.merged()


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def facts(path, shapes_of):
    """Cells with their layers' counts and digests, the top cell's Metal2 nets and own Metal2 boxes."""
    layout, top = read(path)
    cells = {}
    for cell in layout.each_cell():
        layers = {}
        for layer in layout.layer_indexes():
            texts = sorted(shape_text(shape) for shape in cell.shapes(layer).each())
            if texts:
                info = layout.get_info(layer)
                key = f"{info.layer}/{info.datatype}"
                layers[key] = {"count": len(texts), "digest": hashlib.sha1("\n".join(texts).encode()).hexdigest()}
                if cell.name in shapes_of:
                    layers[key]["shapes"] = texts
        children = sorted(f"{inst.cell.name} {inst.trans}" for inst in cell.each_inst())
        cells[cell.name] = {"layers": layers, "children": children}

    # Group the top cell's Metal2 labels by the wire under them
    wires = metal2(layout, top)
    groups = {}
    boxes = {}
    for name, place in sorted(top_labels(layout, top).items()):
        hit = wires.interacting(probe(place))
        key = str(hit.bbox()) if not hit.is_empty() else f"none {name}"
        groups.setdefault(key, []).append(name)
        box = hit.bbox()
        boxes[name] = [box.left, box.bottom, box.right, box.top] if not hit.is_empty() else None
    own = sorted([shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top]
                 for shape in top.shapes(index(layout, METAL2)).each())
    placed = {inst.cell.name: [inst.bbox().left, inst.bbox().bottom, inst.bbox().right, inst.bbox().top]
              for inst in top.each_inst()}
    return {"top": top.name, "cells": cells, "metal2_nets": sorted(groups.values()),
            "wires": boxes, "top_metal2": own, "placed": placed}


def unwire(path, name):
    """Delete the top cell's own Metal2 under one label, leaving the label."""
    layout, top = read(path)
    place = top_labels(layout, top)[name]
    for pair in (METAL2, METAL2_PIN):
        shapes = top.shapes(index(layout, pair))
        for shape in list(shapes.each()):
            if shape.bbox().contains(place):
                shape.delete()
    layout.write(str(path))


def unlabel(path, name):
    layout, top = read(path)
    shapes = top.shapes(index(layout, METAL2_TEXT))
    for shape in list(shapes.each(db.Shapes.STexts)):
        if shape.text_string == name:
            shape.delete()
    layout.write(str(path))


def block(path, first, second, gap):
    """Draw a short Metal2 wire of its own between two outputs, gap um left of where the rightmost bridge would lie."""
    layout, top = read(path)
    labels = top_labels(layout, top)
    low, high = sorted(labels[name].y for name in (first, second))
    right = top.bbox().right - round(0.30 / layout.dbu) - round(gap / layout.dbu)
    box = db.Box(right - round(0.20 / layout.dbu), low + 1000, right, high - 1000)
    top.shapes(index(layout, METAL2)).insert(box)
    layout.write(str(path))
    print(f"block: Metal2 from {box.left} to {box.right} nm")


def rename(path, name):
    layout, top = read(path)
    top.name = name
    layout.write(str(path))


def bank(path):
    """Place the top cell in a new top tiq_bank and run every labelled Metal2 output on to its right edge."""
    layout, ring = read(path)
    labels = top_labels(layout, ring)
    wires = metal2(layout, ring)
    bank_cell = layout.create_cell("tiq_bank")
    bank_cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(BANK_MARGIN, BANK_MARGIN)))
    edge = ring.bbox().right + 2 * BANK_MARGIN
    for name, place in labels.items():
        wire = wires.interacting(probe(place)).bbox().moved(BANK_MARGIN, BANK_MARGIN)
        box = db.Box(wire.right - 100, wire.bottom, edge, wire.top)
        bank_cell.shapes(index(layout, METAL2)).insert(box)
        pin = db.Box(edge - 500, wire.bottom, edge, wire.top)
        bank_cell.shapes(index(layout, METAL2_PIN)).insert(pin)
        bank_cell.shapes(index(layout, METAL2_TEXT)).insert(db.Text(name, db.Trans(pin.center().x, pin.center().y)))
    layout.write(str(path))


def twice(path, name):
    """Place a cell a second time in the top cell, beside the first."""
    layout, top = read(path)
    cell = layout.cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(top.bbox().right + BANK_MARGIN, 0)))
    layout.write(str(path))


def main(arguments):
    parser = argparse.ArgumentParser(prog="layout_cases.py", description="Facts and altered copies of a built layout.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("facts")
    command.add_argument("layout", type=Path)
    command.add_argument("--shapes", action="append", default=[], metavar="CELL")
    for name in ("unwire", "unlabel"):
        command = commands.add_parser(name)
        command.add_argument("layout", type=Path)
        command.add_argument("label")
    command = commands.add_parser("block")
    command.add_argument("layout", type=Path)
    command.add_argument("--gap", type=float, required=True)
    command = commands.add_parser("rename")
    command.add_argument("layout", type=Path)
    command.add_argument("name")
    command = commands.add_parser("bank")
    command.add_argument("layout", type=Path)
    command = commands.add_parser("twice")
    command.add_argument("layout", type=Path)
    command.add_argument("cell")
    options = parser.parse_args(arguments)

    if options.command == "facts":
        json.dump(facts(options.layout, set(options.shapes)), sys.stdout)
    elif options.command == "unwire":
        unwire(options.layout, options.label)
    elif options.command == "unlabel":
        unlabel(options.layout, options.label)
    elif options.command == "block":
        block(options.layout, "t31", "t32", options.gap)
    elif options.command == "rename":
        rename(options.layout, options.name)
    elif options.command == "bank":
        bank(options.layout)
    elif options.command == "twice":
        twice(options.layout, options.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
