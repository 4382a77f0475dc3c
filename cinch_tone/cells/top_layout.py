# Tone generator floorplan
import itertools
import pathlib
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone.cells.logic_layout import ROW

# Name the placed cells, the driver pairs and the ports
CELLS = ("steering_adder", "bias", "output_filter", "switch_driver", "johnson_counter", "retimer")
PAIRS = (1, 2, 3, 4)
PORTS = ("VDD", "CLK", "EN", "VSS", "OUTP", "OUTN")

# Name the kit's GDS layers, as (layer, datatype)
# Magic writes a label on the metal's label purpose and the shape on its drawing purpose.
METALS = {"metal1": 68, "metal2": 69, "metal3": 70, "metal4": 71}
DRAWING = 20
LABEL = 5

# Set the kit's via sizes and pads, in um
VIAS = {
    "via1": {"size": 0.26, "pad": 0.36},
    "via2": {"size": 0.28, "pad": 0.38},
    "via3": {"size": 0.32, "pad": 0.46},
}
WIRE = {"metal2": 0.3, "metal3": 0.34, "metal4": 0.34}

# Set the floorplan's gaps and pitches, in um
# The digital rows sit under the bias, so its ring clears the bias by analog_gap. The switch gate
# channel runs just under the adder, so every gate wire has the same rise from the drivers.
GAPS = {
    "bias_adder": 1.0,
    "adder_filter": 3.0,
    "analog_gap": 2.0,
    "ring_gap": 1.5,
    "ring_well": 1.4,
    "ring_inset": 0.3,
    "contact_inset": 0.4,
    "contact_half": 0.085,
    "channel_drop": 1.3,
    "channel_pitch": 0.7,
    "driver_track_low": 2.0,
    "driver_track_pitch": 0.8,
    "pin_overlap": 0.3,
    "join_offset": 1.0,
    "stub_length": 0.9,
    "strap_width": 0.6,
    "strap_clear": 0.5,
    "bridge_overlap": 0.2,
    "bridge_height": 10.0,
    "tie_width": 1.0,
    "port_drop": 0.6,
    "metal2_clear": 0.7,
    "pad_shift": 0.08,
    "metal3_length": 0.8,
    "shift_step": 0.05,
    "shift_steps": 200,
    "riser_step": 1.0,
}
GRID_UM = 0.005


class TopLayoutError(ValueError):
    pass


def grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


class Built:
    # Measure a cell's outline and the metal under each of its labels
    def __init__(self, folder, name):
        import klayout.db as db

        path = pathlib.Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise TopLayoutError(f"{path} is missing; build the cell first")
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise TopLayoutError(f"{path} holds no cell {name}")
        box = cell.dbbox()
        self.name = name
        self.box = (box.left, box.bottom, box.right, box.top)
        self.pins = {}
        dbu = layout.dbu
        for metal, number in METALS.items():
            label_index = layout.find_layer(number, LABEL)
            drawing_index = layout.find_layer(number, DRAWING)
            if label_index is None or drawing_index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(drawing_index)).merged()
            for shape in cell.shapes(label_index).each():
                if not shape.is_text():
                    continue
                point = shape.text.position()
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                pieces = [piece.bbox() for piece in region.interacting(spot).each()]
                if not pieces:
                    raise TopLayoutError(f"{name}: label {shape.text.string} lies on no {metal}")
                outline = pieces[0]
                self.pins[shape.text.string] = {
                    "layer": metal, "x": point.x * dbu, "y": point.y * dbu,
                    "box": (outline.left * dbu, outline.bottom * dbu, outline.right * dbu, outline.top * dbu),
                }

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    def pin(self, name):
        if name not in self.pins:
            raise TopLayoutError(f"{self.name} has no label {name}")
        return self.pins[name]


class Placed:
    # Hold a cell's place, with its y mirrored about its outline when flipped
    def __init__(self, built, x, y, flip=False):
        self.built, self.x, self.y, self.flip = built, grid(x), grid(y), flip

    def point(self, x, y):
        if self.flip:
            y = self.built.box[1] + self.built.box[3] - y
        return x + self.x, y + self.y

    def box(self, box=None):
        x1, y1, x2, y2 = box or self.built.box
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def pin_box(self, name):
        return self.box(self.built.pin(name)["box"])

    def pin_point(self, name):
        pin = self.built.pin(name)
        return self.point(pin["x"], pin["y"])


class Floorplan:
    def __init__(self, folder):
        cells = {name: Built(folder, name) for name in CELLS}
        self.cells = cells
        self.paint = []
        self.vias = []
        self.labels = []
        self.instances = {}
        self.lengths = {}
        self.place(cells)
        self.ring()
        self.supplies()
        self.bias_line()
        self.load_lines()
        self.gate_lines()
        self.logic_lines()
        self.name_ports()

    def rect(self, layer, x1, y1, x2, y2):
        self.paint.append((layer, grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def via(self, layer, x, y, low=None, high=None):
        # Pad the via on both metals, or keep it inside a cell's own narrow wire
        pad = VIAS[layer]["pad"]
        self.vias.append((layer, grid(x), grid(y), VIAS[layer]["size"], low or pad, high or pad))

    def wire(self, layer, x1, y1, x2, y2, width=None):
        # Draw a straight wire between two via centres, reaching half a wire past each
        half = (width or WIRE[layer]) / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def place(self, cells):
        # Line the bias and the filter up with the adder's VBIAS and load pins
        adder = Placed(cells["steering_adder"], 0.0, 0.0)
        bias_cell = cells["bias"]
        bias = Placed(bias_cell, adder.box()[0] - GAPS["bias_adder"] - bias_cell.box[2],
                      adder.pin_point("VBIAS")[1] - bias_cell.pin("VBIAS")["y"])
        filter_cell = cells["output_filter"]
        load_y = (adder.pin_point("OP")[1] + adder.pin_point("ON")[1]) / 2
        filter_load_y = (filter_cell.pin("OP")["y"] + filter_cell.pin("ON")["y"]) / 2
        output = Placed(filter_cell, adder.box()[2] + GAPS["adder_filter"] - filter_cell.box[0],
                        load_y - filter_load_y)

        # Order and shift the drivers so that the gate wires' runs across the channel differ least
        # Every gate wire rises the same height, so only these runs set the mismatch.
        driver = cells["switch_driver"]
        gates = {pair: (adder.pin_point(f"D{pair}")[0], adder.pin_point(f"D{pair}B")[0]) for pair in PAIRS}
        outputs = (driver.pin("D")["x"], driver.pin("DB")["x"])
        middle = sum(sum(pair) for pair in gates.values()) / 2 / len(PAIRS) - len(PAIRS) * driver.width / 2
        best = None
        for order in itertools.permutations(PAIRS):
            for step in range(-GAPS["shift_steps"], GAPS["shift_steps"] + 1):
                shift = middle + step * GAPS["shift_step"]
                runs = [abs(gates[pair][side] - (shift + index * driver.width + outputs[side]))
                        for index, pair in enumerate(order) for side in (0, 1)]
                spread = max(runs) - min(runs)
                if best is None or spread < best[0] - 1e-9:
                    best = (spread, order, shift)
        _, self.order, driver_x = best

        # Stack the rows under the bias, the drivers on top, every other row flipped to share a rail
        counter, retimer = cells["johnson_counter"], cells["retimer"]
        height = driver.height
        if abs(counter.height - height) > 1e-6 or abs(retimer.height - height) > 1e-6:
            raise TopLayoutError("the digital cells differ in row height")
        ring = GAPS["ring_gap"] + GAPS["ring_well"]
        top = bias.box()[1] - GAPS["analog_gap"] - ring
        bottom = top - 3 * height
        drivers_right = driver_x + len(PAIRS) * driver.width
        retimer_x = drivers_right - retimer.width
        counter_x = retimer_x - (counter.pin("Q2")["x"] - retimer.pin("D2")["x"])
        if abs(counter.pin("Q3")["x"] - retimer.pin("D3")["x"] + counter_x - retimer_x) > 1e-6:
            raise TopLayoutError("the counter's outputs and the retimer's inputs differ in pitch")
        self.counter = Placed(counter, counter_x, bottom)
        self.retimer = Placed(retimer, retimer_x, bottom + height, flip=True)
        self.drivers = {pair: Placed(driver, driver_x + index * driver.width, bottom + 2 * height)
                        for index, pair in enumerate(self.order)}
        self.adder, self.bias, self.output = adder, bias, output
        self.height = height
        self.instances = {"xadder": adder, "xbias": bias, "xfilter": output, "xcounter": self.counter,
                          "xretimer": self.retimer}
        self.instances.update({f"xdriver{pair}": placed for pair, placed in self.drivers.items()})

    def digital_box(self):
        boxes = [self.counter.box(), self.retimer.box()] + [placed.box() for placed in self.drivers.values()]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def ring(self):
        # Draw the n-well ring around the digital rows, tapped to VDD along its middle
        # Its well stays ring_gap clear of the rows' own wells, wider than the kit's well space.
        x1, y1, x2, y2 = self.digital_box()
        inner = (x1 - GAPS["ring_gap"], y1 - GAPS["ring_gap"], x2 + GAPS["ring_gap"], y2 + GAPS["ring_gap"])
        width = GAPS["ring_well"]
        inset = GAPS["ring_inset"]
        left, bottom, right, top = inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width
        sides = [(left, bottom, right, inner[1]), (left, inner[3], right, top),
                 (left, bottom, inner[0], top), (inner[2], bottom, right, top)]
        for index, (a, b, c, d) in enumerate(sides):
            self.rect("nwell", a, b, c, d)
            tap = (a + inset, b + inset, c - inset, d - inset)
            for layer in ("ntap", "locali", "metal1"):
                self.rect(layer, *tap)
            reach = GAPS["contact_inset"]
            half = GAPS["contact_half"]
            if index < 2:
                middle = (tap[1] + tap[3]) / 2
                strip = (tap[0] + reach, middle - half, tap[2] - reach, middle + half)
            else:
                middle = (tap[0] + tap[2]) / 2
                strip = (middle - half, inner[1] + reach, middle + half, inner[3] - reach)
            for layer in ("ntapc", "viali"):
                self.rect(layer, *strip)
        self.ring_metal = (left + inset, bottom + inset, right - inset, top - inset)
        self.ring_inner = inner

    def supplies(self):
        height = self.height
        rail = ROW["rail"]
        x1, y1, x2, y2 = self.digital_box()
        metal_left, metal_bottom, metal_right, metal_top = self.ring_metal
        band = GAPS["ring_well"] - 2 * GAPS["ring_inset"]
        reach = GAPS["strap_clear"]

        # Tie the VDD rails to the ring's right side
        self.rect("metal1", x2 - reach, y1 + height - rail, metal_right - band / 2, y1 + height + rail)
        self.rect("metal1", x2 - reach - GAPS["bridge_overlap"], y2 - rail, metal_right - band / 2, y2)

        # Gather the VSS rails on a strap inside the ring's left side
        strap = (x1 - reach - GAPS["strap_width"], x1 - reach)
        strap_top = y2 + GAPS["ring_gap"] / 2
        self.rect("metal1", strap[0], y1, strap[1], strap_top)
        self.rect("metal1", strap[0], y1, x1 + GAPS["bridge_overlap"], y1 + rail)
        shared = y1 + 2 * height
        self.rect("metal1", strap[0], shared - rail, self.retimer.box()[0] + GAPS["bridge_overlap"], shared)

        # Rise from the strap to the bias's VSS rail on metal2
        bias_vss = self.bias.pin_box("VSS")
        bias_vdd = self.bias.pin_box("VDD")
        rail_y = self.bias.pin_point("VSS")[1]
        strap_x = (strap[0] + strap[1]) / 2
        if not bias_vss[0] < strap_x < bias_vss[2]:
            raise TopLayoutError("the VSS strap misses the bias's VSS rail")
        self.via("via1", strap_x, strap_top - GAPS["strap_width"] / 2)
        self.via("via1", strap_x, rail_y)
        self.rect("metal2", strap_x - WIRE["metal2"] / 2, strap_top - GAPS["strap_width"] / 2,
                  strap_x + WIRE["metal2"] / 2, rail_y)

        # Run the ring's top side on to the bias's VDD rail
        vdd_x = self.bias.pin_point("VDD")[0]
        self.rect("metal1", vdd_x - GAPS["tie_width"] / 2, metal_top - band, metal_left, metal_top)
        self.rect("metal1", vdd_x - GAPS["tie_width"] / 2, metal_top - band, vdd_x + GAPS["tie_width"] / 2,
                  bias_vdd[1] + GAPS["bridge_overlap"])

        # Bridge the analog cells' VSS rings
        adder = self.adder.box()
        low = max(self.bias.pin_box("VSS")[1], self.adder.pin_box("VSS")[1])
        self.vss_bridge = (self.bias.pin_box("VSS")[2] - GAPS["bridge_overlap"], low,
                           self.adder.pin_box("VSS")[0] + GAPS["bridge_overlap"], low + GAPS["bridge_height"])
        self.rect("metal1", *self.vss_bridge)
        filter_vss = self.output.pin_box("VSS")
        high = min(self.adder.pin_box("VSS")[3], filter_vss[3])
        self.rect("metal1", self.adder.pin_box("VSS")[2] - GAPS["bridge_overlap"], high - GAPS["bridge_height"],
                  filter_vss[0] + GAPS["bridge_overlap"], high)

        # Take the filter's VDD down the gap beside the adder to the ring's top side
        join_x = adder[2] + GAPS["join_offset"]
        vdd = self.output.pin_box("VDD")
        vdd_y = (vdd[1] + vdd[3]) / 2
        self.rect("metal2", join_x - VIAS["via1"]["pad"] / 2, vdd[1], vdd[0] + GAPS["pin_overlap"], vdd[3])
        self.via("via1", join_x, vdd_y)
        half = GAPS["tie_width"] / 2
        self.rect("metal1", join_x - half, metal_top - band, join_x + half, vdd_y)
        self.rect("metal1", metal_right - band, metal_top - band, join_x + half, metal_top)
        self.join_x = join_x

    def bias_line(self):
        # Run VBIAS straight across the gap, at the adder's own lane width
        adder_pin = self.adder.pin_box("VBIAS")
        bias_pin = self.bias.pin_box("VBIAS")
        y = self.adder.pin_point("VBIAS")[1]
        half = WIRE["metal3"] / 2
        self.rect("metal3", bias_pin[2] - GAPS["pin_overlap"], y - half, adder_pin[0] + GAPS["pin_overlap"], y + half)

    def load_lines(self):
        # Change OP and ON from the adder's metal3 to the filter's metal2 at one x, so both lines match
        x = self.join_x
        for net in ("OP", "ON"):
            ours = self.adder.pin_box(net)
            theirs = self.output.pin_box(net)
            low, high = max(ours[1], theirs[1]), min(ours[3], theirs[3])
            if high - low < VIAS["via2"]["size"]:
                raise TopLayoutError(f"{net} of the adder and of the filter do not line up")
            pad = VIAS["via2"]["pad"] / 2
            self.rect("metal3", ours[2] - GAPS["pin_overlap"], ours[1], x + pad, ours[3])
            self.rect("metal2", x - pad, theirs[1], theirs[0] + GAPS["pin_overlap"], theirs[3])
            self.via("via2", x, (low + high) / 2)
            self.labels.append((net, "metal3", ours[2], ours[1], x, ours[3], 0))
            self.lengths[net] = theirs[0] - ours[2]

    def gate_lines(self):
        # Route every gate from its driver up to a channel track under the adder, then across to its pin
        nets = []
        for pair in PAIRS:
            for suffix, own in (("", "D"), ("B", "DB")):
                net = f"D{pair}{suffix}"
                low = self.drivers[pair].pin_box(own)
                high = self.adder.pin_box(net)
                nets.append((net, (low[0] + low[2]) / 2, low[3], (high[0] + high[2]) / 2, high[1], low[2] - low[0]))
        top = min(net[4] for net in nets) - GAPS["channel_drop"]
        levels = [top - index * GAPS["channel_pitch"] for index in range(len(nets))]
        clear = GAPS["metal2_clear"]

        # Find a track order in which no net's riser passes another's via
        def fits(order):
            track = {net[0]: levels[index] for index, net in zip(order, nets)}
            for a in nets:
                for b in nets:
                    if a is not b and abs(a[1] - b[3]) < clear and track[a[0]] >= track[b[0]] - clear:
                        return False
            return True

        order = next((order for order in itertools.permutations(range(len(nets))) if fits(order)), None)
        if order is None:
            raise TopLayoutError("no channel order clears every gate riser")
        for index, (net, low_x, low_y, high_x, high_y, width) in zip(order, nets):
            y = levels[index]
            self.wire("metal2", low_x, low_y - GAPS["pin_overlap"], low_x, y, width)
            self.wire("metal2", high_x, y, high_x, high_y + GAPS["pin_overlap"])
            spare = max(0.0, GAPS["metal3_length"] - WIRE["metal3"] - abs(high_x - low_x)) / 2
            left, right = sorted((low_x, high_x))
            self.wire("metal3", left - spare, y, right + spare, y)
            self.via("via2", low_x, y)
            self.via("via2", high_x, y)
            half = WIRE["metal3"] / 2
            self.labels.append((net, "metal3", min(low_x, high_x) - half, y - half, max(low_x, high_x) + half,
                                y + half, 0))
            self.lengths[net] = (high_y - low_y) + abs(high_x - low_x)

    def riser(self, x, y1, y2, narrow):
        # Join two metal3 tracks by metal4, padding metal3 only where the track is our own
        # The first narrow ends land on a cell's own tracks, which leave no room for a pad.
        self.wire("metal4", x, y1, x, y2)
        for index, y in enumerate((y1, y2)):
            self.via("via3", x, y, low=VIAS["via3"]["size"] if index < narrow else None)

    def logic_lines(self):
        counter, retimer = self.counter, self.retimer
        size = VIAS["via3"]["size"] / 2

        # Join each counter output straight up to its retimer input
        # A retimer input's pad sits next to an output's pad, so each riser keeps to the far side of its own.
        shift = GAPS["pad_shift"]
        taken = []
        for index in range(1, 5):
            pad = retimer.pin_box(f"D{index}")
            x = (pad[0] + pad[2]) / 2 + shift
            track = counter.pin_box(f"Q{index}")
            if not track[0] + size <= x <= track[2] - size:
                raise TopLayoutError(f"counter output Q{index} does not reach above retimer input D{index}")
            self.riser(x, (track[1] + track[3]) / 2, (pad[1] + pad[3]) / 2, narrow=2)
            taken.append(x)
        taken += [(pad[0] + pad[2]) / 2 - shift for pad in (retimer.pin_box(f"P{pair}") for pair in PAIRS)]

        # Join the clock and the enable of both rows where their tracks overlap, clear of every other riser
        # Each then runs down past the ring to its port.
        self.port_ends = {}
        step = GAPS["riser_step"]
        for net, own in (("CLK", "CLK"), ("EN", "RN")):
            low, high = counter.pin_box(own), retimer.pin_box(own)
            x = max(low[0], high[0]) + step
            while any(abs(x - other) < step for other in taken):
                x += step
            if x > min(low[2], high[2]) - size:
                raise TopLayoutError(f"the {net} tracks of the counter and the retimer leave no room for a riser")
            taken.append(x)
            end = self.ring_inner[1] - GAPS["ring_well"] - GAPS["port_drop"]
            self.riser(x, (low[1] + low[3]) / 2, (high[1] + high[3]) / 2, narrow=2)
            half = WIRE["metal4"] / 2
            self.rect("metal4", x - half, end, x + half, (low[1] + low[3]) / 2)
            self.port_ends[net] = (x - half, end, x + half, end + GAPS["port_drop"])

        # Take each retimer output up to a track over the drivers, then across to its driver's input
        for index, pair in enumerate(PAIRS):
            pad = retimer.pin_box(f"P{pair}")
            x = (pad[0] + pad[2]) / 2 - shift
            driver = self.drivers[pair]
            y = driver.y + GAPS["driver_track_low"] + index * GAPS["driver_track_pitch"]
            target = driver.pin_box("IN")
            target_x = (target[0] + target[2]) / 2
            self.riser(x, (pad[1] + pad[3]) / 2, y, narrow=1)
            self.wire("metal3", x, y, target_x, y)
            self.via("via2", target_x, y, low=VIAS["via2"]["size"])

    def name_ports(self):
        # Label the ports in the schematic's order
        metal_left, metal_bottom, metal_right, metal_top = self.ring_metal
        band = GAPS["ring_well"] - 2 * GAPS["ring_inset"]
        boxes = {
            "VDD": ("metal1", metal_left, metal_top - band, metal_right, metal_top),
            "CLK": ("metal4",) + self.port_ends["CLK"],
            "EN": ("metal4",) + self.port_ends["EN"],
            "VSS": ("metal1",) + self.vss_bridge,
        }
        for net in ("OUTP", "OUTN"):
            pin = self.output.pin_box(net)
            stub = (pin[0] - GAPS["stub_length"], pin[1], pin[0] + GAPS["pin_overlap"], pin[3])
            self.rect("metal2", *stub)
            boxes[net] = ("metal2", stub[0], stub[1], pin[0], stub[3])
        for index, port in enumerate(PORTS, start=1):
            layer, *box = boxes[port]
            self.labels.append((port, layer, *box, index))

    def outline(self):
        boxes = [placed.box() for placed in self.instances.values()]
        boxes += [item[1:] for item in self.paint]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


def tcl_word(value):
    return f"{round(value, 4):g}" if isinstance(value, float) else str(value)


def tcl_list(items):
    return "{" + " ".join("{" + " ".join(tcl_word(part) for part in item) + "}" for item in items) + "}"


def tcl_text(design_path, folder):
    design_file.kit_name(design_file.load(design_path))
    plan = Floorplan(folder)
    instances = [(name, placed.built.name, placed.x, placed.y, int(placed.flip))
                 for name, placed in plan.instances.items()]
    lines = [f"# tonegen layout, written by cinch_tone.cells.top_layout from {design_path}",
             "set cell tonegen",
             f"set subcells {{{' '.join(CELLS)}}}",
             f"set instances {tcl_list(instances)}",
             f"set paint {tcl_list(plan.paint)}",
             f"set vias {tcl_list(plan.vias)}",
             f"set labels {tcl_list(plan.labels)}"]
    x1, y1, x2, y2 = plan.outline()
    lengths = " ".join(f"{net} {length:.2f}" for net, length in sorted(plan.lengths.items()))
    return "\n".join(lines) + "\n", (x2 - x1, y2 - y1), lengths


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.cells.top_layout",
                              description="write the tone generator's floorplan as Tcl")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--gds", required=True, help="folder of the built cell GDS files")
    parser.add_argument("--tcl", required=True, help="the Tcl file to write, in a folder that exists")
    args = parser.parse_args(argv)
    try:
        output = paths.check_file(args.tcl, "the Tcl file", TopLayoutError, make_folder=False)
        text, (width, height), lengths = tcl_text(args.design, args.gds)
        paths.write_text(output, text, "the Tcl file", TopLayoutError)
    except (TopLayoutError, design_file.DesignError) as error:
        print(f"top_layout: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    print(f"top_layout: {width:.2f} x {height:.2f} um")
    print(f"top_layout: route lengths in um: {lengths}")
    print(f"top_layout: wrote {args.tcl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
