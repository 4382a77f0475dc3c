# Steering adder geometry
import math

import numpy as np

from cinch_tone import kit as kits

# Set device offsets of each kit's nfet generator, in um
# check_size in the layout script stops the build when a generator drifts from width_extra or height_extra.
# The tap implant reaches implant_margin past the guard ring's diffusion, so it sets the cell's edge.
KITS = {
    "sky130": {
        "implant_margin": 0.125,
        "width_extra": 0.58, "height_extra": 0.57,
        "diff_low": 0.13, "strip_low": 0.13, "switch_diff_low": 0.44,
        "source_left": 0.03, "source_right": 0.26,
        "drain_left": 0.32, "drain_right": 0.55,
        "gate_low": 0.29, "gate_high": 0.52, "gate_left": 0.31, "gate_right": 0.27,
        "gate_pad_x": 0.29, "gate_pad_y": 0.165,
        "via1_pad": 0.16,
        "metal1_space": 0.14,
    },
    "sg13g2": {
        "implant_margin": 0.03,
        "width_extra": 0.68, "height_extra": 0.55,
        "diff_low": 0.18, "strip_low": 0.25, "switch_diff_low": 0.37,
        "source_left": 0.02, "source_right": 0.28,
        "drain_left": 0.40, "drain_right": 0.66,
        "gate_low": 0.32, "gate_high": 0.48, "gate_left": 0.36, "gate_right": 0.32,
        "gate_pad_x": 0.34, "gate_pad_y": 0.10,
        "via1_pad": 0.18,
        "metal1_space": 0.18,
    },
}

# Set adder pitches and margins, in um
# Depths are measured down from the array origin, except those of the output buses and the ring's
# bottom margin, which are measured down from the switch row.
PITCHES = {
    "column_gap": 1.0,
    "column_pitch_min": 5.0,
    "row_gap": 1.6,
    "ring_width": 0.8,
    "margin_left": 1.0,
    "margin_right": 1.0,
    "margin_top": 1.2,
    "margin_bottom": 2.6,
    "switch_row_depth": 6.3,
    "switch_gap": 1.8,
    "bus_vbias_depth": 1.6,
    "bus_pitch": 1.0,
    "bus_op_depth": 0.8,
    "bus_on_depth": 1.8,
}


# Place the five tracks over each unit
# The gate via of the last track sits at 3.75 um from the unit's left edge, so a unit shorter than
# unit_l_min brings its drain metal within one metal1 space of that via's pad.
TRACK_FIRST_UM = 0.95
TRACK_PITCH_UM = 0.7
TRACKS = 5
LENGTH_GRID_UM = 0.05


class AdderLayoutError(ValueError):
    pass


def kit_offsets(kit):
    return KITS[kits.check(kit, AdderLayoutError)]


def array_shape(total):
    # Pick few empty slots and a near-square array; an empty slot becomes a dummy
    best = None
    for rows in range(1, total + 1):
        columns = math.ceil(total / rows)
        if columns < rows:
            break
        cost = rows * columns - total + 2 * (columns - rows)
        if best is None or cost < best[0]:
            best = (cost, rows, columns)
    return best[1], best[2]


def outline(kit, allocation, unit_w, unit_l, switch_w, dummy_ring=1):
    # Take switch_w as the widest pair
    offsets = kit_offsets(kit)
    shortest = np.min(unit_l)
    if shortest < unit_l_min(kit):
        raise AdderLayoutError(f"unit L of {shortest:g} um leaves no room for the five tracks")

    # Count slots with the dummy ring
    rows, columns = array_shape(sum(allocation))
    rows, columns = rows + 2 * dummy_ring, columns + 2 * dummy_ring

    # Follow the layout script's outline
    ring = 2 * (PITCHES["ring_width"] + offsets["implant_margin"])
    pitch_x = np.maximum(unit_l + PITCHES["column_gap"], PITCHES["column_pitch_min"])
    pitch_y = unit_w + PITCHES["row_gap"]
    width = ((columns - 1) * pitch_x + unit_l + offsets["width_extra"]
             + PITCHES["margin_left"] + PITCHES["margin_right"] + ring)
    switch_y = -PITCHES["switch_row_depth"] - switch_w - offsets["height_extra"]
    height = ((rows - 1) * pitch_y + unit_w + PITCHES["margin_top"]
              - (switch_y - PITCHES["margin_bottom"]) + ring)
    return width, height


def unit_l_min(kit):
    # Clear the last track's gate via
    offsets = kit_offsets(kit)
    last = TRACK_FIRST_UM + TRACK_PITCH_UM * (TRACKS - 1)
    needed = last + offsets["via1_pad"] + offsets["metal1_space"] - offsets["drain_left"]
    return math.ceil(round(needed / LENGTH_GRID_UM, 6)) * LENGTH_GRID_UM


def tcl_number(value):
    # Keep a decimal point, so Tcl never falls into integer arithmetic
    return repr(float(value))


def tcl_lines(kit):
    offsets = kit_offsets(kit)
    pairs = " ".join(f"{name} {tcl_number(value)}" for name, value in offsets.items())
    lines = [f"# Steering adder geometry of {kit}, written from cinch_tone.cells.adder_layout",
             f"array set geo {{{pairs}}}"]
    lines += [f"set {name} {tcl_number(value)}" for name, value in PITCHES.items()]
    lines.append(f"set unit_l_min {tcl_number(unit_l_min(kit))}")
    return lines
