# Output filter layout parameters
import math
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone.cells import schematic

# Name the kit's poly resistor generator of each drawn width
# The kit draws res_high_po in five fixed widths only.
RESISTOR_GENERATORS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Set offsets of the kit's generators, in um
# The layout script stops the build when a generated device drifts from these.
GEOMETRY = {
    "res_height_extra": 4.16,
    "term_low": 0.06, "term_high": 2.105,
    "cap_width_extra": 1.86, "cap_height_extra": 0.4,
    "plate_inset": 0.395, "strip_left": 0.5, "strip_right": 0.02, "strip_inset": 0.06,
    "via1_pad": 0.16, "via2_size": 0.28, "via3_size": 0.32,
    "metal2_pad": 0.38, "metal3_pad": 0.5, "metal4_pad": 0.46,
}

# Set filter pitches and margins, in um
# Each joint between two segments of one chain runs on metal2 over the other chain's segment between
# them, on a track of its own, so the two chains' joints at one end never meet. cap_gap parts the two
# buses between the capacitor rows.
# The top plate's metal4 covers plate_cover percent of its width. Magic counts metal4 over the MiM as
# metal4 over metal3, though the top plate screens it, so full cover would add about 72 fF a square
# between OP and ON to the extracted netlist.
PITCHES = {
    "res_spacing": 0.48,
    "block_gap": 2.0,
    "track_offset": 0.5,
    "track_width": 0.3,
    "lane_offset": 0.6,
    "lane_width": 0.34,
    "tie_width": 1.0,
    "bus_gap": 1.5,
    "bus_pitch": 1.2,
    "bus_width": 0.6,
    "cap_gap": 2.0,
    "cap_spacing": 1.2,
    "cap_bus_width": 1.5,
    "cap_bus_gap": 0.75,
    "plate_strap": 2.0,
    "plate_cover": 20.0,
    "riser_gap": 2.0,
    "riser_pitch": 3.0,
    "riser_width": 0.6,
    "margin": 1.5,
    "ring_width": 0.8,
}


class FilterLayoutError(ValueError):
    pass


def generator(width):
    for drawn, suffix in RESISTOR_GENERATORS.items():
        if math.isclose(width, drawn, abs_tol=1e-9):
            return f"sky130_fd_pr__res_high_po_{suffix}"
    widths = ", ".join(f"{drawn:g}" for drawn in RESISTOR_GENERATORS)
    raise FilterLayoutError(f"the kit draws res_high_po only {widths} um wide, not {width:g} um")


def cap_map(plus, minus):
    # Fill two rows in a checkerboard, so each half sits on both rows and both sides
    columns = math.ceil((plus + minus) / 2)
    left = {"P": plus, "N": minus}
    rows = []
    for row in range(2):
        line = []
        for column in range(columns):
            wanted, other = ("P", "N") if (row + column) % 2 == 0 else ("N", "P")
            pick = wanted if left[wanted] else other if left[other] else "."
            if pick != ".":
                left[pick] -= 1
            line.append(pick)
        rows.append(line)
    return rows


def filter_parts(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    if kit != "sky130":
        raise FilterLayoutError(f"the output filter is laid out on SKY130 only, not on {kit}")
    sizes, chains = schematic.filter_sizes(design_path)
    parts = {}
    for part in ("r1", "r2"):
        width = schematic.filter_value(design, f"{part}_w_um")
        parts[part] = {"width": width, "length": schematic.filter_value(design, f"{part}_segment_l_um"),
                       "segments": chains[f"{part.upper()}P"], "generator": generator(width)}
    parts["c1"] = {"side": schematic.filter_value(design, "c1d_side_um"),
                   "map": cap_map(int(sizes["C1P"]["MF"]), int(sizes["C1N"]["MF"]))}
    return parts


def tcl_number(value):
    # Keep a decimal point, so Tcl never falls into integer arithmetic
    return repr(float(value))


def tcl_text(design_path):
    parts = filter_parts(design_path)
    lines = ["# Output filter parameters, written by cinch_tone.cells.filter_layout from " + str(design_path)]
    for part in ("r1", "r2"):
        lines.append(f"set {part}_w {tcl_number(parts[part]['width'])}")
        lines.append(f"set {part}_l {tcl_number(parts[part]['length'])}")
        lines.append(f"set {part}_segments {parts[part]['segments']}")
        lines.append(f"set {part}_device {parts[part]['generator']}")
    lines.append(f"set c1_side {tcl_number(parts['c1']['side'])}")
    lines.append("set cap_map {" + " ".join("{" + " ".join(row) + "}" for row in parts["c1"]["map"]) + "}")
    pairs = " ".join(f"{name} {tcl_number(value)}" for name, value in GEOMETRY.items())
    lines.append(f"array set geo {{{pairs}}}")
    lines += [f"set {name} {tcl_number(value)}" for name, value in PITCHES.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.cells.filter_layout",
                              description="write the output filter's layout parameters as Tcl")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--tcl", required=True, help="the Tcl file to write, in a folder that exists")
    args = parser.parse_args(argv)
    try:
        output = paths.check_file(args.tcl, "the Tcl file", FilterLayoutError, make_folder=False)
        text = tcl_text(args.design)
        paths.write_text(output, text, "the Tcl file", FilterLayoutError)
    except (FilterLayoutError, schematic.SchematicError, design_file.DesignError) as error:
        print(f"filter_layout: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    parts = filter_parts(args.design)
    for part in ("r1", "r2"):
        print(f"filter_layout: {part.upper()}P and {part.upper()}N in {parts[part]['segments']} segments of "
              f"{parts[part]['width']:g} x {parts[part]['length']:g} um")
    print("filter_layout: C1 squares " + " / ".join(" ".join(row) for row in reversed(parts["c1"]["map"])))
    print(f"filter_layout: wrote {args.tcl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
