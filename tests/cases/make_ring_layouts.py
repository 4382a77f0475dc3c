#!/usr/bin/env python3
# Guard ring test layouts

import argparse
import os
import random
import sys

import klayout.db as db

LAYERS = {
    "sky130": {
        "poly": (66, 20), "diff": (65, 20), "tap": (65, 44), "implant": (94, 20),
        "nwell": (64, 20), "local": (67, 20), "metal1": (68, 20),
        "contacts": [(66, 44), (67, 44)], "labels": [(68, 5), (68, 16)],
        "contact_size": 0.17, "tap_under_poly": True,
    },
    "ihp-sg13g2": {
        "poly": (5, 0), "diff": (1, 0), "tap": (1, 0), "implant": (14, 0),
        "nwell": (31, 0), "local": None, "metal1": (8, 0),
        "contacts": [(6, 0)], "labels": [(8, 25), (8, 2)],
        "contact_size": 0.16, "tap_under_poly": False,
    },
}

CELL = "ring_cell"
OUTER = (0.0, 0.0, 30.0, 20.0)
WIDTH = 1.0
UNIT_PLACES = [(5, 4), (10, 4), (15, 4), (20, 4), (5, 10), (10, 10), (15, 14), (20, 14)]


class FlatCell:
    def __init__(self, gds, cell_name, kit):
        self.layout = db.Layout()
        self.layout.read(gds)
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise ValueError(f"cell '{cell_name}' not in {gds}")
        self.cell.flatten(True)
        self.layers = LAYERS[kit]

    def um(self, value):
        return round(value / self.layout.dbu)

    def shapes(self, gds_layer):
        return self.cell.shapes(self.layout.layer(*gds_layer))

    def region(self, layer):
        gds_layer = self.layers[layer] if isinstance(layer, str) else layer
        return db.Region(self.shapes(gds_layer)) if gds_layer else db.Region()

    def replace(self, layer, region):
        # keep the texts of the layer
        gds_layer = self.layers[layer] if isinstance(layer, str) else layer
        shapes = self.shapes(gds_layer)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)

    def gates(self):
        return (self.region("poly") & self.region("diff")).merged()

    def ring(self):
        # pick ring holding most gates
        tap = (self.region("tap") & self.region("implant")) - self.region("nwell")
        if not self.layers["tap_under_poly"]:
            tap -= self.region("poly")
        gates, best = self.gates(), None
        for polygon in tap.merged().each():
            ring = db.Region(polygon)
            enclosed = gates.inside(ring.holes()).count()
            if polygon.holes() and (best is None or enclosed > best[1]):
                best = (ring, enclosed)
        if best is None:
            raise ValueError("no closed p+ tap ring in the cell")
        ring = best[0]
        return ring, ring.holes().interacting(gates)

    def slot(self):
        # Cut from outside the ring to the hole's leftmost edge, so any loop around the hole is broken.
        ring, holes = self.ring()
        hole = max(holes.each(), key=lambda polygon: polygon.area())
        left = hole.bbox().left
        edges = [edge for edge in hole.each_edge() if edge.p1.x == left and edge.p2.x == left]
        edge = max(edges, key=lambda edge: edge.length())
        middle = (edge.p1.y + edge.p2.y) // 2
        return db.Region(db.Box(ring.bbox().left - self.um(1), middle - self.um(0.5),
                                left, middle + self.um(0.5)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.cell.cell_index())
        self.layout.write(path, options)


def cut_tap(flat, net):
    flat.replace("tap", flat.region("tap") - flat.slot())


def cut_metal1(flat, net):
    flat.replace("metal1", flat.region("metal1") - flat.slot())


def remove_ring(flat, net):
    ring, _ = flat.ring()
    band = ring.sized(flat.um(0.5)) - ring.holes()
    flat.replace("tap", flat.region("tap") - ring)
    for gds_layer in flat.layers["contacts"]:
        flat.replace(gds_layer, flat.region(gds_layer).not_interacting(band))
    for name in ("local", "metal1"):
        if flat.layers[name]:
            flat.replace(name, flat.region(name) - band)


def move_device(flat, net):
    # move one device outside
    ring, _ = flat.ring()
    gate = db.Region(next(flat.gates().each()))
    poly = flat.region("poly").merged().interacting(gate)
    diff = flat.region("diff").merged().interacting(gate)
    shift = ring.bbox().right + flat.um(2) - (poly + diff).bbox().left
    for name, piece in (("poly", poly), ("diff", diff)):
        flat.replace(name, flat.region(name) - piece + piece.moved(shift, 0))


def remove_side_contacts(flat, net):
    ring, holes = flat.ring()
    outer, hole = ring.bbox(), holes.bbox()
    strip = db.Region(db.Box(outer.left - flat.um(1), hole.bottom, hole.left, hole.top))
    for gds_layer in flat.layers["contacts"]:
        flat.replace(gds_layer, flat.region(gds_layer).not_interacting(strip))


def net_labels(flat, net):
    labels = [shape for gds_layer in flat.layers["labels"] for shape in flat.shapes(gds_layer).each()
              if shape.is_text() and shape.text_string == net]
    if not labels:
        raise ValueError(f"no {net} label in the cell")
    return labels


def remove_label(flat, net):
    for shape in net_labels(flat, net):
        shape.shapes().erase(shape)


def rename_label(flat, net):
    for shape in net_labels(flat, net):
        shape.text_string = "OP"


DAMAGES = {
    "gap_tap": cut_tap,
    "gap_metal1": cut_metal1,
    "ring_removed": remove_ring,
    "device_outside": move_device,
    "contacts_removed": remove_side_contacts,
    "label_missing": remove_label,
    "label_renamed": rename_label,
}


def write_damaged_copies(gds, cell_name, folder, kit="sky130", net="VSS", prefix=None):
    os.makedirs(folder, exist_ok=True)
    written = {}
    for case, damage in DAMAGES.items():
        flat = FlatCell(gds, cell_name, kit)
        damage(flat, net)
        path = os.path.join(folder, f"{prefix or cell_name}_{case}.gds")
        flat.write(path)
        print(f"wrote {path} ({case} copy of {cell_name})")
        written[case] = path
    return written


def box(layout, x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)


def draw_device(layout, cell, layers, x, y):
    cell.shapes(layout.layer(*layers["diff"])).insert(box(layout, x, y, x + 2, y + 1))
    cell.shapes(layout.layer(*layers["poly"])).insert(box(layout, x + 0.75, y - 0.3, x + 1.25, y + 1.3))


def draw_ring(layout, cell, layers, label, pitch=2):
    left, bottom, right, top = OUTER
    ring = db.Region(box(layout, *OUTER)) - db.Region(
        box(layout, left + WIDTH, bottom + WIDTH, right - WIDTH, top - WIDTH))

    def layer(name):
        return cell.shapes(layout.layer(*layers[name]))

    # Draw the tap as abutting pieces, one in a sub-cell, as Magic does.
    for y in range(int(bottom), int(top), 5):
        layer("tap").insert(box(layout, left, y, left + WIDTH, y + 5))
    layer("tap").insert(box(layout, right - WIDTH, bottom, right, top))
    layer("tap").insert(box(layout, left + WIDTH, top - WIDTH, 15.5, top))
    layer("tap").insert(box(layout, 15, top - WIDTH, right - WIDTH, top))
    piece = layout.create_cell("ring_piece")
    piece.shapes(layout.layer(*layers["tap"])).insert(box(layout, left + WIDTH, bottom, right - WIDTH, bottom + WIDTH))
    cell.insert(db.CellInstArray(piece.cell_index(), db.Trans()))

    # cover the ring
    layer("implant").insert(ring.sized(round(0.125 / layout.dbu)))
    for name in ("local", "metal1"):
        if layers[name]:
            layer(name).insert(ring)

    # place contacts on all sides
    size = layers["contact_size"]
    centers = [(left + WIDTH / 2, y) for y in range(2, int(top), pitch)]
    centers += [(right - WIDTH / 2, y) for y in range(2, int(top), pitch)]
    centers += [(x, bottom + WIDTH / 2) for x in range(2, int(right), pitch)]
    centers += [(x, top - WIDTH / 2) for x in range(2, int(right), pitch)]
    for gds_layer in layers["contacts"]:
        for x, y in centers:
            square = box(layout, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            cell.shapes(layout.layer(*gds_layer)).insert(square)

    # label the ring metal1
    text = db.DText(label, db.DTrans(db.DVector(left + WIDTH / 2, top / 2)))
    cell.shapes(layout.layer(*layers["labels"][0])).insert(text)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(CELL)


def good_layout(kit, pitch=2):
    layers = LAYERS[kit]
    layout, cell = new_layout()
    draw_ring(layout, cell, layers, "VSS", pitch)

    # place the unit devices
    unit = layout.create_cell("unit_device")
    draw_device(layout, unit, layers, 0, 0)
    for x, y in UNIT_PLACES:
        cell.insert(db.CellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y)).to_itype(layout.dbu)))
    return layout


def split_layout(kit, inside_first):
    layers = LAYERS[kit]
    layout, cell = new_layout()
    draw_ring(layout, cell, layers, "VSS")
    places = [(10, 8), (OUTER[2] + 5, 8)]
    for x, y in places if inside_first else places[::-1]:
        draw_device(layout, cell, layers, x, y)
    return layout


def write_synthetic(folder):
    os.makedirs(folder, exist_ok=True)
    written = {}
    for kit in LAYERS:
        # write good and damaged cells
        good = os.path.join(folder, f"{kit}_good.gds")
        good_layout(kit).write(good)
        print(f"wrote {good}")
        written[(kit, "good")] = good
        for case, path in write_damaged_copies(good, CELL, folder, kit, prefix=kit).items():
            written[(kit, case)] = path

        # Contacts 12 um apart leave stretches with none, though every side has some.
        path = os.path.join(folder, f"{kit}_contacts_sparse.gds")
        good_layout(kit, pitch=12).write(path)
        print(f"wrote {path}")
        written[(kit, "contacts_sparse")] = path

        # drop a whole interconnect layer
        for name in ("local", "metal1"):
            if LAYERS[kit][name]:
                layout = good_layout(kit)
                layout.clear_layer(layout.layer(*LAYERS[kit][name]))
                path = os.path.join(folder, f"{kit}_{name}_removed.gds")
                layout.write(path)
                print(f"wrote {path}")
                written[(kit, f"{name}_removed")] = path

        # split devices across the ring
        for case, inside_first in (("split_inside_first", True), ("split_outside_first", False)):
            path = os.path.join(folder, f"{kit}_{case}.gds")
            split_layout(kit, inside_first).write(path)
            print(f"wrote {path}")
            written[(kit, case)] = path

        # write an empty cell
        path = os.path.join(folder, f"{kit}_empty_cell.gds")
        new_layout()[0].write(path)
        print(f"wrote {path}")
        written[(kit, "empty_cell")] = path

    # write random bytes
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(random.Random(7).randbytes(4096))
    print(f"wrote {path}")
    written[("any", "garbled")] = path
    return written


def main():
    parser = argparse.ArgumentParser(description="Write guard ring test layouts.")
    parser.add_argument("folder")
    parser.add_argument("--damage", metavar="GDS", help="write damaged copies of this GDS instead")
    parser.add_argument("--cell")
    parser.add_argument("--kit", default="sky130", choices=sorted(LAYERS))
    parser.add_argument("--net", default="VSS")
    arguments = parser.parse_args()
    if arguments.damage:
        if not arguments.cell:
            parser.error("--damage needs --cell")
        write_damaged_copies(arguments.damage, arguments.cell, arguments.folder, arguments.kit, arguments.net)
    else:
        write_synthetic(arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
