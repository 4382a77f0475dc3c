# Digital cell rows
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone.cells import logic

# Set the offsets of the kit's fet generators, in um
# Every offset is taken from the lower left corner of the device's diffusion. check_size in the layout
# script stops the build when a generator drifts from origin or extra.
GENERATOR = {
    "nmos": {"origin": (0.0, -0.13), "extra": (0.58, 0.57)},
    "pmos": {"origin": (-0.18, -0.5), "extra": (0.94, 0.81)},
}
STRIP_CENTRE = 0.145
STRIP_HALF = 0.115
DRAIN_CENTRE = 0.435
GATE_CENTRE = 0.29
GATE_HALF = 0.145

# Place the gate pad above an NMOS diffusion and below a PMOS one
# The pad's via sits 0.275 um past the diffusion edge, in a pad 0.32 um tall.
GATE_BAND = (0.16, 0.385)
GATE_VIA = 0.275

# Set row pitches, in um
# A slot holds one vertical metal2 wire and a track one horizontal metal1 wire. Upper tracks are metal3
# wires of the cells that place the flop, joined to its link wires by via2.
ROW = {
    "slot": 0.44,
    "track": 0.48,
    "wire": 0.28,
    "via1": 0.26,
    "via_reach": 0.16,
    "metal1_space": 0.14,
    "rail": 0.6,
    "tap_low": 0.18,
    "tap_high": 0.55,
    "tap_inset": 0.3,
    "diffusion_edge": 0.9,
    "edge": 0.3,
    "link_inset": 0.2,
    "upper_inset": 0.4,
    "upper_track": 0.64,
    "upper_width": 0.34,
    "upper_reach": 0.25,
    "upper_space": 0.3,
    "via2": 0.28,
    "pin_half": 0.4,
    "nwell_below": 0.5,
}
GRID_UM = 0.005
RAILS = ("VDD", "VSS")

# List each cell's columns from left to right
# A pair shares its column, the NMOS below and the PMOS above. A link is a metal2 wire from rail to rail,
# where the cell's port or a metal3 wire of the cell above lands.
COLUMNS = {
    "switch_driver": [("link", "IN"), ("pair", "MINN", "MINP"), ("pair", "MPGN", "MPGP"), ("pair", "MDN", "MDP"),
                      ("link", "D"), ("pair", "MDBN", "MDBP"), ("link", "DB")],
    "flop": [("link", "D"), ("link", "CLK"), ("pair", "MCKN1", "MCKP1"), ("pair", "MCKN2", "MCKP2"),
             ("pair", "MTIN", "MTIP"), ("pair", "MMNA", "MMPA"), ("pair", "MMNR", "MMPR"), ("link", "RN"),
             ("pair", "MMFN", "MMFP"), ("pair", "MTMN", "MTMP"), ("pair", "MTSN", "MTSP"),
             ("pair", "MSIN", "MSIP"), ("pair", "MSNA", "MSPA"), ("pair", "MSNR", "MSPR"),
             ("pair", "MTFN", "MTFP"), ("pair", "MQN", "MQP"), ("link", "Q")],
    "johnson_counter": [("link", "Q1"), ("pair", "MQ1BN", "MQ1BP"), ("pair", "MGN1", "MGP1"),
                        ("pair", "MGN4", "MGP4"), ("link", "Q4"), ("pair", "MGN5", "MGP5"), ("link", "Q5"),
                        ("link", "D1")],
    "retimer": [],
}
PORTS = {"switch_driver": logic.DRIVER_PORTS, "flop": logic.FLOP_PORTS, "johnson_counter": logic.COUNTER_PORTS,
         "retimer": logic.RETIMER_PORTS}
FLOPS = {"switch_driver": {}, "flop": {}, "johnson_counter": logic.COUNTER_FLOPS, "retimer": logic.RETIMER_FLOPS}


class LogicLayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def device_nets(cell, name):
    device = logic.CELLS[cell][name]
    return device.polarity, device.gate, (device.source, device.drain)


def widest(design):
    # Find the widest NMOS and PMOS of every row cell
    widths = {"nmos": 0.0, "pmos": 0.0}
    for cell, columns in COLUMNS.items():
        sizes = logic.cell_sizes(design, cell) if columns else {}
        for column in columns:
            for name in column[1:] if column[0] == "pair" else ():
                polarity = logic.CELLS[cell][name].polarity
                widths[polarity] = max(widths[polarity], sizes[name]["W"])
    return widths


def channel_floor(widths):
    # Clear the NMOS gate pads by one metal1 space
    return snap(ROW["diffusion_edge"] + widths["nmos"] + GATE_VIA + 2 * ROW["via_reach"] + ROW["metal1_space"])


def height_above(widths):
    # Keep the top track one metal1 space below the PMOS gate pads
    return snap(ROW["diffusion_edge"] + widths["pmos"] + GATE_VIA + 2 * ROW["via_reach"] + ROW["metal1_space"])


class Block:
    # Place one row's columns from x0 and find the nets of every slot
    def __init__(self, design, cell, x0=0.0):
        self.cell = cell
        self.sizes = logic.cell_sizes(design, cell)
        self.x0 = x0
        self.devices = []
        self.gates = []
        self.terminals = {}
        self.links = {}
        x = x0 + ROW["edge"]
        for column in COLUMNS[cell]:
            if column[0] == "link":
                self.links[column[1]] = snap(x)
                x += ROW["slot"]
                continue
            x = self.pair(column[1], column[2], x)
        self.width = snap(x - ROW["slot"] + ROW["edge"] - x0)

    def pair(self, nmos, pmos, x):
        # Give the two gates one slot when they share a net, else the NMOS gate left and the PMOS gate right
        _, n_gate, n_diff = device_nets(self.cell, nmos)
        _, p_gate, p_diff = device_nets(self.cell, pmos)
        length = self.sizes[nmos]["L"]
        if abs(self.sizes[pmos]["L"] - length) > 1e-9:
            raise LogicLayoutError(f"{nmos} and {pmos} share a column but not a length")
        left = snap(x)
        source = snap(left + ROW["slot"])
        drain = snap(source + max(ROW["slot"], length + DRAIN_CENTRE - STRIP_CENTRE))
        right = snap(drain + ROW["slot"]) if n_gate != p_gate else None
        xd = snap(source - STRIP_CENTRE)

        # Face each device so that its diffusion nets meet the other's where they can
        def score(n_order, p_order):
            penalty = 0
            for n_net, p_net in zip(n_order, p_order):
                if n_net in RAILS or p_net in RAILS:
                    continue
                penalty += 0 if n_net == p_net else 1
            return penalty

        orders = [(n_order, p_order) for n_order in (n_diff, n_diff[::-1]) for p_order in (p_diff, p_diff[::-1])]
        n_order, p_order = min(orders, key=lambda pair: score(*pair))
        for name, order, gate, gate_x in ((nmos, n_order, n_gate, left), (pmos, p_order, p_gate, right or left)):
            polarity = logic.CELLS[self.cell][name].polarity
            self.devices.append((name, polarity, xd, self.sizes[name]["W"], length))
            for slot_x, net in zip((source, drain), order):
                self.terminal(slot_x, polarity, net, "diffusion", name)
            self.terminal(gate_x, polarity, gate, "gate", name)
            self.gates.append((name, polarity, xd, self.sizes[name]["W"], length, gate_x))
        return (right or drain) + ROW["slot"]

    def terminal(self, x, polarity, net, kind, name):
        slot = self.terminals.setdefault(x, {})
        if polarity in slot:
            raise LogicLayoutError(f"{name} lands on a taken slot at x = {x:g} um")
        slot[polarity] = (net, kind, name)

    def wired(self):
        # Keep the terminals that need metal2, leaving diffusions on their own side's rail to metal1
        near = {"nmos": "VSS", "pmos": "VDD"}
        return {slot_x: {polarity: entry for polarity, entry in slot.items()
                         if not (entry[0] == near[polarity] and entry[1] == "diffusion")}
                for slot_x, slot in self.terminals.items()}

    def tracks(self):
        # Order the tracks so that no NMOS wire meets a PMOS wire in one slot
        reach, below = {}, {}
        far = {"nmos": "VDD", "pmos": "VSS"}
        for slot_x, slot in self.wired().items():
            nets = {polarity: entry[0] for polarity, entry in slot.items()}
            for net in nets.values():
                if net not in RAILS:
                    reach.setdefault(net, set()).add(slot_x)
            n_net, p_net = nets.get("nmos"), nets.get("pmos")
            for polarity, other in (("nmos", p_net), ("pmos", n_net)):
                if nets.get(polarity) == far[polarity] and other is not None and other != nets[polarity]:
                    raise LogicLayoutError(f"{self.cell}: the wire from {nets[polarity]} at x = {slot_x:g} um "
                                           f"crosses {other}")
            if n_net and p_net and n_net != p_net and n_net not in RAILS and p_net not in RAILS:
                below.setdefault(p_net, set()).add(n_net)
        for net, link_x in self.links.items():
            reach.setdefault(net, set()).add(link_x)
        intervals = {net: (min(xs) - ROW["via_reach"], max(xs) + ROW["via_reach"], net)
                     for net, xs in reach.items() if len(xs) > 1}
        return intervals, pack(intervals, below, ROW["metal1_space"])


def pack(intervals, below, space):
    # Fill rows from the bottom, leftmost first, once every net that must lie below has a row
    rows = {}
    level = 0
    while len(rows) < len(intervals):
        ready = sorted((interval for net, interval in intervals.items()
                        if net not in rows and all(rows.get(other, level) < level
                                                   for other in below.get(net, ()) if other in intervals)),
                       key=lambda item: item[0])
        if not ready:
            waiting = sorted(net for net in intervals if net not in rows)
            raise LogicLayoutError(f"the tracks of {', '.join(waiting)} must lie below one another in a loop")
        end = None
        for low, high, net in ready:
            if end is None or low >= end + space - 1e-9:
                rows[net] = level
                end = high
        level += 1
    return rows


class Cell:
    # Draw a cell's own row, then place its flops to the right and join them on metal3
    def __init__(self, design, cell):
        self.cell = cell
        widths = widest(design)
        self.floor = channel_floor(widths)
        self.height = row_height(design)
        self.ceiling = snap(self.height - height_above(widths))
        self.link_span = (ROW["rail"] + ROW["link_inset"], snap(self.height - ROW["rail"] - ROW["link_inset"]))
        self.nwell_bottom = snap(self.height - ROW["diffusion_edge"] - widths["pmos"] - ROW["nwell_below"])
        self.metal1, self.metal2, self.metal3, self.via1, self.via2 = [], [], [], [], []
        self.devices, self.rows, self.taps, self.pins, self.flops = [], [], [], [], []
        self.links, self.upper = {}, {}
        self.blocks = [Block(design, cell)] if COLUMNS[cell] else []
        x = self.blocks[0].width if self.blocks else 0.0
        flop = Block(design, "flop")
        for instance, connections in FLOPS[cell].items():
            self.flops.append((instance, snap(x)))
            for port, net in connections.items():
                self.upper.setdefault(net, []).append(snap(x + flop.links[port]))
            x += flop.width
        self.width = snap(x)
        for block in self.blocks:
            self.draw(block)
            for net, link_x in block.links.items():
                if FLOPS[cell]:
                    self.upper.setdefault(net, []).append(link_x)
        self.route_upper()
        self.label()

        # Pad every via1 on metal1, because a device strip is narrower than the via
        half = ROW["via1"] / 2
        for x, y in self.via1:
            self.rect("metal1", x - half, y - ROW["via_reach"], x + half, y + ROW["via_reach"])

    def rect(self, layer, x1, y1, x2, y2):
        getattr(self, layer).append(tuple(snap(value) for value in (x1, y1, x2, y2)))

    def wire(self, layer, x, y1, y2):
        half = ROW["wire"] / 2
        self.rect(layer, x - half, min(y1, y2) - ROW["via_reach"], x + half, max(y1, y2) + ROW["via_reach"])

    def draw(self, block):
        height = self.height
        rail = ROW["rail"]
        self.rows.append((block.x0, block.x0 + block.width))
        self.taps.append(("ptap", block.x0 + ROW["tap_inset"], ROW["tap_low"],
                          block.x0 + block.width - ROW["tap_inset"], ROW["tap_high"]))
        self.taps.append(("ntap", block.x0 + ROW["tap_inset"], height - ROW["tap_high"],
                          block.x0 + block.width - ROW["tap_inset"], height - ROW["tap_low"]))
        rail_y = {"VSS": rail / 2, "VDD": height - rail / 2}

        # Place the devices against their rails
        diffusion_y = {}
        for name, polarity, xd, width, length in block.devices:
            y = ROW["diffusion_edge"] if polarity == "nmos" else height - ROW["diffusion_edge"] - width
            diffusion_y[name] = y
            self.devices.append((name, polarity, xd, snap(y), width, length))

        # Take each gate pad to its slot
        gate_y = {}
        for name, polarity, xd, width, length, slot_x in block.gates:
            y = diffusion_y[name]
            if polarity == "nmos":
                band = (y + width + GATE_BAND[0], y + width + GATE_BAND[1])
                via_y = y + width + GATE_VIA
            else:
                band = (y - GATE_BAND[1], y - GATE_BAND[0])
                via_y = y - GATE_VIA
            pad_left = xd + GATE_CENTRE + length / 2 - GATE_HALF
            pad_right = xd + GATE_CENTRE + length / 2 + GATE_HALF
            half = ROW["via1"] / 2
            self.rect("metal1", min(slot_x - half, pad_left), band[0], max(slot_x + half, pad_right), band[1])
            self.rect("metal1", slot_x - half, via_y - ROW["via_reach"], slot_x + half, via_y + ROW["via_reach"])
            gate_y[name] = via_y

        # Join diffusions to the rail on their own side with metal1
        for slot_x, slot in block.terminals.items():
            for polarity, (net, kind, name) in slot.items():
                if kind == "diffusion" and net == ("VSS" if polarity == "nmos" else "VDD"):
                    edge = diffusion_y[name] + (0 if polarity == "nmos" else block.sizes[name]["W"])
                    low, high = sorted((edge, rail_y[net]))
                    self.rect("metal1", slot_x - STRIP_HALF, low, slot_x + STRIP_HALF, high)

        # Find the height of every other terminal
        spots = {}
        for slot_x, slot in block.wired().items():
            for polarity, (net, kind, name) in slot.items():
                y = gate_y[name] if kind == "gate" else diffusion_y[name] + block.sizes[name]["W"] / 2
                spots.setdefault(slot_x, {})[polarity] = (net, y)

        # Lay the tracks across the channel
        intervals, rows = block.tracks()
        track_y = {net: snap(self.floor + row * ROW["track"]) for net, row in rows.items()}
        if track_y and max(track_y.values()) > self.ceiling + 1e-9:
            raise LogicLayoutError(f"{block.cell} needs {max(rows.values()) + 1} tracks, more than the row holds")
        for net, (low, high, _) in intervals.items():
            self.rect("metal1", low, track_y[net] - ROW["wire"] / 2, high, track_y[net] + ROW["wire"] / 2)

        # Run each slot's wires to their tracks or rails
        for slot_x, slot in spots.items():
            nets = {polarity: net for polarity, (net, _) in slot.items()}
            if len(slot) == 2 and nets["nmos"] == nets["pmos"] and nets["nmos"] not in RAILS:
                net = nets["nmos"]
                ends = [y for _, y in slot.values()]
                self.wire("metal2", slot_x, min(ends), max(ends))
                self.via1.extend((slot_x, y) for y in ends)
                if net in track_y:
                    self.via1.append((slot_x, track_y[net]))
                continue
            for polarity, (net, y) in slot.items():
                end = rail_y[net] if net in RAILS else track_y.get(net)
                if end is None:
                    raise LogicLayoutError(f"{block.cell}: net {net} has a single terminal")
                self.wire("metal2", slot_x, y, end)
                self.via1.extend([(slot_x, y), (slot_x, end)])

        # Run the links across the channel
        for net, link_x in block.links.items():
            half = ROW["wire"] / 2
            self.rect("metal2", link_x - half, self.link_span[0], link_x + half, self.link_span[1])
            self.via1.append((link_x, track_y[net]))
        self.links.update(block.links)

    def route_upper(self):
        # Join the flops' links on metal3 tracks, one a net, packed from the bottom
        if not self.upper:
            return
        reach = ROW["upper_reach"]
        intervals = {}
        for net, xs in self.upper.items():
            low, high = min(xs), max(xs)
            if low == high:
                low = min(max(low - ROW["pin_half"], 0.0), self.width - 2 * ROW["pin_half"]) + reach
                high = low + 2 * ROW["pin_half"] - 2 * reach
            intervals[net] = (low - reach, high + reach, net)
        rows = pack(intervals, {}, ROW["upper_space"])
        base = ROW["rail"] + ROW["upper_inset"]
        self.upper_y = {net: snap(base + row * ROW["upper_track"]) for net, row in rows.items()}
        if max(self.upper_y.values()) > self.height - base + 1e-9:
            raise LogicLayoutError(f"{self.cell} needs {max(rows.values()) + 1} metal3 tracks, more than the row holds")
        half = ROW["upper_width"] / 2
        for net, (low, high, _) in intervals.items():
            y = self.upper_y[net]
            self.rect("metal3", low, y - half, high, y + half)
            self.via2.extend((x, y) for x in self.upper[net])
        self.upper_span = intervals

    def label(self):
        half = ROW["rail"]
        for port in PORTS[self.cell]:
            if port == "VSS":
                self.pins.append((port, "metal1", 0.0, 0.0, self.width, half))
            elif port == "VDD":
                self.pins.append((port, "metal1", 0.0, snap(self.height - half), self.width, self.height))
            elif self.upper:
                low, high, _ = self.upper_span[port]
                y = self.upper_y[port]
                self.pins.append((port, "metal3", snap(low), snap(y - ROW["upper_width"] / 2), snap(high),
                                  snap(y + ROW["upper_width"] / 2)))
            else:
                x = self.links[port]
                self.pins.append((port, "metal2", snap(x - ROW["wire"] / 2), self.link_span[0],
                                  snap(x + ROW["wire"] / 2), self.link_span[1]))


def row_height(design):
    # Fit the most tracks that any row cell needs, so that every cell of the row abuts every other
    widths = widest(design)
    tracks = 1
    for cell in COLUMNS:
        if COLUMNS[cell]:
            _, rows = Block(design, cell).tracks()
            tracks = max([tracks] + [row + 1 for row in rows.values()])
    return snap(channel_floor(widths) + (tracks - 1) * ROW["track"] + height_above(widths))


def tcl_word(value):
    return f"{round(value, 4):g}" if isinstance(value, float) else str(value)


def tcl_list(items):
    return "{" + " ".join("{" + " ".join(tcl_word(part) for part in item) + "}" for item in items) + "}"


def tcl_text(design_path, cell):
    design = design_file.load(design_path)
    design_file.kit_name(design)
    try:
        layout = Cell(design, cell)
    except logic.LogicError as error:
        raise LogicLayoutError(str(error)) from None
    generator = " ".join(f"{polarity}_{key} {{{' '.join(str(value) for value in values)}}}"
                         for polarity, entry in GENERATOR.items() for key, values in entry.items())
    lines = [f"# {cell} layout, written by cinch_tone.cells.logic_layout from {design_path}",
             f"set cell {cell}",
             f"set row_height {layout.height}",
             f"set cell_width {layout.width}",
             f"array set generator {{{generator}}}",
             f"set rail {ROW['rail']}",
             f"set devices {tcl_list(layout.devices)}",
             f"set rows {tcl_list(layout.rows)}",
             f"set taps {tcl_list(layout.taps)}",
             f"set nwell_bottom {layout.nwell_bottom}",
             f"set flops {tcl_list(layout.flops)}"]
    for layer in ("metal1", "metal2", "metal3", "via1", "via2"):
        lines.append(f"set {layer} {tcl_list(sorted(set(getattr(layout, layer))))}")
    lines.append(f"set via_sizes {{via1 {ROW['via1']} via2 {ROW['via2']}}}")
    lines.append(f"set pins {tcl_list(layout.pins)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone logic-layout", description="row layout of a digital cell")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--cell", required=True, choices=sorted(COLUMNS))
    parser.add_argument("--tcl", required=True, help="write the layout as Tcl for the layout script")
    args = parser.parse_args(argv)
    try:
        paths.check_file(args.tcl, "the Tcl file", LogicLayoutError, make_folder=False)
        text = tcl_text(args.design, args.cell)
        paths.write_text(args.tcl, text, "the Tcl file", LogicLayoutError)
        print(f"logic_layout: wrote {args.tcl}")
    except (LogicLayoutError, logic.LogicError, design_file.DesignError) as error:
        print(f"logic_layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
