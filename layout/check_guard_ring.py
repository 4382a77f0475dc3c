#!/usr/bin/env python3
# Guard ring check

import argparse
import os
import sys

import klayout.db as db

KITS = {
    "sky130": {
        "poly": (66, 20), "diff": (65, 20), "tap": (65, 44), "implant": (94, 20),
        "nwell": (64, 20), "local": (67, 20), "metal1": (68, 20),
        "contacts": {"licon1": (66, 44), "mcon": (67, 44)},
        "labels": [(68, 5), (68, 16)], "tap_under_poly": True,
    },
    "ihp-sg13g2": {
        "poly": (5, 0), "diff": (1, 0), "tap": (1, 0), "implant": (14, 0),
        "nwell": (31, 0), "local": None, "metal1": (8, 0),
        "contacts": {"Cont": (6, 0)},
        "labels": [(8, 25), (8, 2)], "tap_under_poly": False,
    },
}

METAL_MARGIN_UM = 0.5
CONTACT_STRETCH_UM = 10.0


class RingFailure(Exception):
    pass


def layer_index(layout, gds_layer):
    return layout.find_layer(db.LayerInfo(*gds_layer)) if gds_layer else None


def shapes(layout, cell, gds_layer):
    index = layer_index(layout, gds_layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, gds_layer):
    index = layer_index(layout, gds_layer)
    return db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))


def size_um(box, dbu):
    return f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um"


def closed_ring(region, gates):
    # pick ring holding most gates
    best = None
    for polygon in region.merged().each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        holes = ring.holes()
        enclosed = gates.inside(holes).not_interacting(ring).count()
        if best is None or enclosed > best[2]:
            best = (ring, holes.interacting(gates), enclosed)
    return best


def side_strips(outer, hole):
    # Corners belong to no side, so a contact there counts for neither.
    return {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }


def check(gds, cell_name, kit_name, net):
    # resolve the kit
    kit = KITS.get(kit_name)
    if kit is None:
        raise RingFailure(f"unknown kit '{kit_name}' (known: {', '.join(KITS)})")

    # read the layout
    if not os.path.isfile(gds):
        raise RingFailure(f"GDS file not found: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RingFailure(f"cannot read GDS {gds}: {str(error).splitlines()[0]}")
    dbu = layout.dbu
    print(f"read {gds}: {layout.cells()} cells, dbu {dbu} um, kit {kit_name}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingFailure(f"cell '{cell_name}' not in {gds}")

    # find the transistors
    def layer(name):
        return shapes(layout, cell, kit[name])

    gates = (layer("poly") & layer("diff")).merged()
    print(f"cell {cell_name} (flattened): {gates.count()} transistors")
    if gates.is_empty():
        raise RingFailure(f"cell '{cell_name}' has no transistors")

    # find the tap ring
    tap = (layer("tap") & layer("implant")) - layer("nwell")
    if not kit["tap_under_poly"]:
        tap -= layer("poly")
    if tap.is_empty():
        raise RingFailure("no guard ring: no p+ tap in the cell")
    found = closed_ring(tap, gates)
    if found is None:
        raise RingFailure("tap ring open: no closed p+ tap ring around the transistors")
    ring, holes, enclosed = found
    outer, hole = ring.bbox(), holes.bbox()
    print(f"p+ tap ring: outer {size_um(outer, dbu)}, hole {size_um(hole, dbu)}, "
          f"{enclosed} of {gates.count()} transistors inside")
    if enclosed < gates.count():
        raise RingFailure(f"{gates.count() - enclosed} of {gates.count()} transistors "
                          "outside the guard ring")

    # find the metal1 ring
    # Only metal1 over the tap ring counts, so straps into the core cannot split its hole.
    band = ring.sized(round(METAL_MARGIN_UM / dbu)) - ring.holes()
    metal_all = layer("metal1").merged()
    metal_band = metal_all & band
    if metal_band.is_empty():
        raise RingFailure("no metal1 on the tap ring")
    metal_found = closed_ring(metal_band, gates)
    if metal_found is None or metal_found[2] < gates.count():
        raise RingFailure("metal1 ring open: metal1 over the tap ring does not "
                          "close around the transistors")
    metal_ring = metal_found[0]
    print(f"metal1 ring: outer {size_um(metal_ring.bbox(), dbu)}")

    # keep contacts tying the ring
    contacts = {name: shapes(layout, cell, gds_layer) for name, gds_layer in kit["contacts"].items()}
    if kit["local"]:
        lower, upper = kit["contacts"]
        lower_cuts = contacts[lower].interacting(ring)
        upper_cuts = contacts[upper].interacting(metal_ring)
        tied = layer("local").merged().interacting(lower_cuts).interacting(upper_cuts)
        contacts = {lower: lower_cuts.interacting(tied), upper: upper_cuts.interacting(tied)}
    else:
        contacts = {name: cuts.interacting(ring).interacting(metal_ring)
                    for name, cuts in contacts.items()}
    counts = ", ".join(f"{name} {cuts.count()}" for name, cuts in contacts.items())
    print(f"ring contacts tying tap to metal1: {counts}")

    # require contacts on every side
    for name, cuts in contacts.items():
        for side, strip in side_strips(outer, hole).items():
            if cuts.overlapping(db.Region(strip) & ring).is_empty():
                raise RingFailure(f"no {name} along the ring's {side} side")

    # Each point of the ring must lie within half the allowed stretch of a contact.
    reach = round(CONTACT_STRETCH_UM / 2 / dbu)
    for name, cuts in contacts.items():
        if not (ring - cuts.sized(reach)).is_empty():
            raise RingFailure(f"ring stretch longer than {CONTACT_STRETCH_UM:g} um "
                              f"without {name}")

    # find the net label
    metal_net = metal_all.interacting(metal_ring)
    labels = db.Texts()
    for gds_layer in kit["labels"]:
        labels += texts(layout, cell, gds_layer).interacting(metal_net)
    named = labels.with_text(net, False)
    if named.is_empty():
        others = sorted({text.string for text in labels.each()})
        listing = f" (labels found: {', '.join(others)})" if others else ""
        raise RingFailure(f"no {net} label on the ring metal1{listing}")
    position = next(named.each()).position()
    print(f"label {net} on the ring metal1 at ({position.x * dbu:.2f}, {position.y * dbu:.2f}) um")


def main():
    parser = argparse.ArgumentParser(description="Check the p+ guard ring around a cell's transistors.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--net", default="VSS")
    arguments = parser.parse_args()

    # run the check
    try:
        check(arguments.gds, arguments.cell, arguments.kit, arguments.net)
    except RingFailure as failure:
        print(f"guard ring: FAIL {failure}")
        return 1
    except Exception as error:
        print(f"guard ring: FAIL check crashed: {type(error).__name__}: {error}")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
