#!/usr/bin/env python3
# Open leg cut

import argparse
import os
import sys

import klayout.db as db

# Name the SKY130 routing stack from local interconnect up, each cut joining its metal to the next
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = ["mcon", "via", "via2", "via3", "via4"]
LAYERS = {
    "li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72,
    "mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71,
}
DRAWING = 20
CUT = 44
LABEL = 5


class CutFailure(Exception):
    pass


def shapes_of(layout, cell, number, datatype):
    index = layout.find_layer(db.LayerInfo(number, datatype))
    return None if index is None else cell.shapes(index)


def region_of(shapes):
    region = db.Region()
    if shapes is not None:
        for shape in shapes.each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                region.insert(shape.polygon)
    return region


def placed_box(top, name):
    boxes = [inst.bbox() for inst in top.each_inst() if inst.cell.name == name]
    if len(boxes) != 1:
        raise CutFailure(f"{top.name} places {name} {len(boxes)} times, not once")
    return db.Region(boxes[0])


def grow(seed_level, seed, metals, cuts):
    # Follow the top cell's own vias from the label's metal until the piece stops growing
    piece = {level: db.Region() for level in range(len(METALS))}
    piece[seed_level] = metals[seed_level].interacting(seed)
    vias = {level: db.Region() for level in range(len(CUTS))}
    size = -1
    while True:
        for level in range(len(CUTS)):
            vias[level] = cuts[level].interacting(piece[level]) + cuts[level].interacting(piece[level + 1])
            vias[level].merge()
        for level in range(len(METALS)):
            touching = piece[level].dup()
            if level > 0:
                touching += vias[level - 1]
            if level < len(CUTS):
                touching += vias[level]
            piece[level] = metals[level].interacting(touching)
        count = sum(region.count() for region in piece.values()) + sum(region.count() for region in vias.values())
        if count == size:
            return piece, vias
        size = count


def find_piece(layout, top, net, source, load):
    metals = [region_of(shapes_of(layout, top, LAYERS[name], DRAWING)).merged() for name in METALS]
    cuts = [region_of(shapes_of(layout, top, LAYERS[name], CUT)) for name in CUTS]
    ends = [placed_box(top, source), placed_box(top, load)]

    # Grow one piece from every label of the net
    labels = 0
    pieces = {}
    for level, name in enumerate(METALS):
        texts = shapes_of(layout, top, LAYERS[name], LABEL)
        if texts is None:
            continue
        for shape in texts.each():
            if not shape.is_text() or shape.text.string != net:
                continue
            labels += 1
            point = shape.text.position()
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece, vias = grow(level, spot, metals, cuts)
            whole = db.Region()
            for region in piece.values():
                whole += region
            if whole.is_empty():
                continue
            if all(not whole.interacting(end).is_empty() for end in ends):
                key = tuple(sorted((step, str(polygon)) for step, region in piece.items() for polygon in region.each()))
                pieces[key] = (piece, vias)
    if labels == 0:
        raise CutFailure(f"no {net} label in the top cell {top.name}")
    if not pieces:
        raise CutFailure(f"no top-cell metal under the {net} label reaches both {source} and {load}, so nothing is cut")
    if len(pieces) > 1:
        raise CutFailure(f"{net} joins {source} and {load} by {len(pieces)} separate pieces, so one cut would not open it")
    return next(iter(pieces.values()))


def erase(layout, top, number, datatype, region, texts=False):
    # Collect first, because erasing while iterating skips shapes
    shapes = shapes_of(layout, top, number, datatype)
    if shapes is None or region.is_empty():
        return 0
    doomed = []
    for shape in shapes.each():
        if texts and shape.is_text():
            point = shape.text.position()
            hit = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        elif not texts and (shape.is_box() or shape.is_polygon() or shape.is_path()):
            hit = db.Region(shape.polygon)
        else:
            continue
        if not hit.interacting(region).is_empty():
            doomed.append(shape)
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def cut(gds, output, net, source, load):
    if not os.path.isfile(gds):
        raise CutFailure(f"{gds} is missing; build the layout first")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CutFailure(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    piece, vias = find_piece(layout, top, net, source, load)

    # Remove the piece, its vias and the labels on it
    removed = []
    for level, name in enumerate(METALS):
        count = erase(layout, top, LAYERS[name], DRAWING, piece[level])
        labels = erase(layout, top, LAYERS[name], LABEL, piece[level], texts=True)
        if count:
            removed.append(f"{count} {name}")
        if labels:
            removed.append(f"{labels} {name} label")
    for level, name in enumerate(CUTS):
        count = erase(layout, top, LAYERS[name], CUT, vias[level])
        if count:
            removed.append(f"{count} {name}")
    print(f"cut_open_leg: {net} of {top.name} joined {source} and {load}; removed {', '.join(removed)}")

    # Write through a temporary file so that a failed write leaves the input whole
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    temporary = output + ".cut"
    layout.write(temporary, options)
    os.replace(temporary, output)
    print(f"cut_open_leg: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="open a net between two placed cells in a built top cell")
    parser.add_argument("gds", help="the built top cell, cut in place unless --out is given")
    parser.add_argument("--out", help="GDS file to write")
    parser.add_argument("--net", default="OP", help="label of the net in the top cell (default OP)")
    parser.add_argument("--source", default="steering_adder", help="cell on one side (default steering_adder)")
    parser.add_argument("--load", default="output_filter", help="cell on the other side (default output_filter)")
    args = parser.parse_args(argv)
    try:
        cut(args.gds, args.out or args.gds, args.net, args.source, args.load)
    except (CutFailure, OSError, RuntimeError) as error:
        print(f"cut_open_leg: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
