# Steering adder geometry
import itertools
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
        "metal2_width": 0.3, "metal3_width": 0.34, "metal4_width": 0.34,
        "metal2_space": 0.14, "metal3_space": 0.3, "metal4_space": 0.3,
        "via2_size": 0.28, "via3_size": 0.32, "metal2_pad": 0.38, "metal3_pad": 0.5, "metal4_pad": 0.46,
        "bus_width": 0.34,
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
        "metal2_width": 0.26, "metal3_width": 0.26, "metal4_width": 0.26,
        "metal2_space": 0.21, "metal3_space": 0.24, "metal4_space": 0.24,
        "via2_size": 0.2, "via3_size": 0.2, "metal2_pad": 0.38, "metal3_pad": 0.38, "metal4_pad": 0.38,
        "bus_width": 0.3,
    },
}

# Set adder pitches and margins, in um
# Depths are measured down from the array origin, except those of the output buses and the ring's
# bottom margin, which are measured down from the switch row. The tail buses start at bus_depth, one
# bus_pitch apart.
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
    "bus_depth": 1.6,
    "bus_pitch": 1.35,
    "bus_op_depth": 0.8,
    "bus_on_depth": 1.8,
}


# Place the bias lane's gate via
# The via sits 3.75 um from the unit's left edge, so a unit shorter than unit_l_min brings its drain
# metal within one metal1 space of that via's pad.
BIAS_VIA_UM = 3.75
LENGTH_GRID_UM = 0.05
LANE_GRID_UM = 0.005

# Weigh lane orders
# A group's straps may cross up to 2% more or less gate than the others' on average; lanes farther apart
# than LANE_REACH_UM are taken not to couple.
STRAP_IMBALANCE = 0.02
LANE_REACH_UM = 6.0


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
    # Clear the bias lane's gate via
    offsets = kit_offsets(kit)
    needed = BIAS_VIA_UM + offsets["via1_pad"] + offsets["metal1_space"] - offsets["drain_left"]
    return math.ceil(round(needed / LENGTH_GRID_UM, 6)) * LENGTH_GRID_UM


def column_pitch(unit_l):
    return max(unit_l + PITCHES["column_gap"], PITCHES["column_pitch_min"])


def lane_layer(index):
    return ("metal2", "metal3")[index % 2]


def track_lanes(kit, unit_l, groups):
    # Alternate the tail lanes between metal2 and metal3, so that no tail runs beside another on one layer
    # All but the last lane sit evenly between the source strip and the bias lane's via stack, which
    # holds a pad on metal2 and metal3; the last sits right of that stack.
    offsets = kit_offsets(kit)

    def clearance(layer):
        metal = layer[-1]
        return offsets[f"metal{metal}_pad"] / 2 + offsets[f"metal{metal}_space"] + offsets[f"metal{metal}_width"] / 2

    def snap(value):
        return math.floor(round(value / LANE_GRID_UM, 6)) * LANE_GRID_UM

    first = offsets["source_right"] + offsets["metal1_space"] + offsets["via1_pad"]
    first = math.ceil(round(first / LENGTH_GRID_UM, 6)) * LENGTH_GRID_UM
    left_count = groups - 1
    before = BIAS_VIA_UM - clearance(lane_layer(left_count - 1))
    step = (before - first) / (left_count - 1) if left_count > 1 else 0.0
    lanes = [snap(first + index * step) for index in range(left_count)]

    # Put the last lane left of the drain strip if it fits there, else as far right as the next column allows
    # Right of the strip its strap runs right, so its pad keeps one metal1 space from the next column.
    earliest = BIAS_VIA_UM + clearance(lane_layer(left_count))
    inside = snap(unit_l + offsets["drain_left"] - offsets[f"metal{lane_layer(left_count)[-1]}_width"] / 2)
    latest = snap(column_pitch(unit_l) + offsets["source_left"] - offsets["metal1_space"] - offsets["via1_pad"])
    last = inside if inside >= earliest - 1e-9 else latest
    if last < earliest - 1e-9:
        raise AdderLayoutError(f"unit L of {unit_l:g} um leaves no room for the last tail lane")
    lanes.append(last)

    # Keep each metal2 pad one metal2 space from the neighbouring lanes
    # Every lane runs on metal2 below the array, where the pads of the bus vias sit.
    nearest = clearance("metal2")
    if any(right - left < nearest - 1e-9 for left, right in zip(lanes, lanes[1:])):
        raise AdderLayoutError(f"{groups} groups leave no room for their tail lanes")
    return [round(lane, 4) for lane in lanes]


def strap_gate(kit, unit_l, lane):
    # Measure the gate under the drain strap that runs from the drain strip to a lane
    offsets = kit_offsets(kit)
    drain = unit_l + offsets["drain_left"]
    return max(0.0, drain - max(lane - offsets["via1_pad"], offsets["gate_left"]))


class LaneOrder:
    # Weigh one choice of lane order for every column of the array
    def __init__(self, kit, labels, groups, unit_w, unit_l):
        self.offsets = kit_offsets(kit)
        self.groups = list(groups)
        self.lanes = track_lanes(kit, unit_l, len(groups))
        self.pitch_x = column_pitch(unit_l)
        self.straps = [strap_gate(kit, unit_l, lane) for lane in self.lanes]
        pitch_y = unit_w + PITCHES["row_gap"]
        self.tops = {}
        self.units = {}
        for row, line in enumerate(labels):
            for column, label in enumerate(line):
                if label in self.groups:
                    tops = self.tops.setdefault(column, {})
                    tops[label] = max(tops.get(label, 0.0), (row + 0.5) * pitch_y)
                    self.units.setdefault(column, dict.fromkeys(self.groups, 0))[label] += 1
        self.columns = sorted(self.tops)
        self.drops = {label: PITCHES["bus_depth"] + index * PITCHES["bus_pitch"]
                      for index, label in enumerate(self.groups)}

    def imbalance(self, orders):
        # Give the spread of the groups' mean strap lengths, as a part of their average
        totals = dict.fromkeys(self.groups, 0.0)
        counts = dict.fromkeys(self.groups, 0)
        for column, order in zip(self.columns, orders):
            for slot, label in enumerate(order):
                totals[label] += self.straps[slot] * self.units[column][label]
                counts[label] += self.units[column][label]
        means = [totals[label] / counts[label] for label in self.groups if counts[label]]
        average = sum(means) / len(means)
        return (max(means) - min(means)) / average if average > 0 else 0.0

    def coupling(self, orders):
        # Sum the shared length over the gap of each pair of tail lanes
        # Lanes on one layer count in full and lanes on neighbouring layers a quarter. Below the array
        # every lane runs on metal2 down to its bus.
        lanes = []
        for column, order in zip(self.columns, orders):
            for slot, label in enumerate(order):
                if label in self.tops[column]:
                    lanes.append((column * self.pitch_x + self.lanes[slot], slot % 2, label,
                                  self.tops[column][label]))
        cost = 0.0
        for (x, layer, label, top), (other_x, other_layer, other, other_top) in itertools.combinations(lanes, 2):
            gap = abs(other_x - x) - self.offsets["metal2_width"]
            if label == other or gap > LANE_REACH_UM:
                continue
            cost += min(top, other_top) / gap * (1.0 if layer == other_layer else 0.25)
            cost += min(self.drops[label], self.drops[other]) / gap
        return cost


def descend(orders, choices, measure, allowed=lambda orders: True, width=1):
    # Change one column, or two, at a time while the measure falls
    value = measure(orders)
    falling = True
    while falling:
        falling = False
        for indices in itertools.combinations(range(len(orders)), width):
            for picks in itertools.product(choices, repeat=width):
                trial = list(orders)
                for index, pick in zip(indices, picks):
                    trial[index] = pick
                trial_value = measure(trial)
                if trial_value < value - 1e-9 and allowed(trial):
                    orders, value, falling = trial, trial_value, True
    return orders


def lane_orders(kit, labels, groups, unit_w, unit_l):
    # Order each column's lanes so that every group's straps cross the same mean length of gate
    weigh = LaneOrder(kit, labels, groups, unit_w, unit_l)
    choices = list(itertools.permutations(groups))
    orders = [tuple(groups)] * len(weigh.columns)
    for width in (1, 2):
        if weigh.imbalance(orders) > STRAP_IMBALANCE:
            orders = descend(orders, choices, weigh.imbalance, width=width)

    # Then part the lanes as far as the balance allows
    limit = max(STRAP_IMBALANCE, weigh.imbalance(orders))
    orders = descend(orders, choices, weigh.coupling, lambda trial: weigh.imbalance(trial) <= limit)
    return dict(zip(weigh.columns, orders))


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
    lines.append(f"set bias_lane {tcl_number(BIAS_VIA_UM)}")
    return lines


def lane_lines(kit, labels, groups, unit_w, unit_l):
    lanes = " ".join(tcl_number(lane) for lane in track_lanes(kit, unit_l, len(groups)))
    layers = " ".join(lane_layer(index) for index in range(len(groups)))
    orders = lane_orders(kit, labels, groups, unit_w, unit_l)
    columns = " ".join("{" + " ".join(orders.get(column, ())) + "}" for column in range(len(labels[0])))
    return [f"set lanes {{{lanes}}}", f"set lane_layers {{{layers}}}", f"set lane_orders {{{columns}}}"]
