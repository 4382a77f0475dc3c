# Bias cell layout parameters
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone.cells import bias_cell
from cinch_tone.design import SizingError

# Set the cell's pitches and margins, in um
# The mirror row takes one dummy at each end. Tracks are counted up from the top of the tap ring.
PITCHES = {
    "ring_width": 0.8,
    "ring_gap": 1.2,
    "device_gap": 1.5,
    "resistor_gap": 1.0,
    "cap_gap": 1.5,
    "group_gap": 3.0,
    "well_gap": 2.0,
    "mirror_pitch_extra": 1.5,
    "mirror_dummies": 1,
    "track_pitch": 1.2,
    "track_width": 0.5,
    "channel_margin": 1.2,
    "lane_pitch_min": 0.56,
}

LAYOUT_KITS = ("sky130",)


class BiasLayoutError(ValueError):
    pass


def tcl_number(value):
    # Keep a decimal point, so Tcl never falls into integer arithmetic
    return repr(float(value))


def device_lines(sizes):
    instances = bias_cell.instance_sizes(sizes)
    lines = []
    for name, kind, _, _, nets in bias_cell.DEVICES:
        found = instances[name]
        count = found.get("mult", found.get("segments", found.get("MF", 1)))
        lines.append(f"    {name} {{kind {kind} w {tcl_number(found['W'])} l {tcl_number(found['L'])} "
                     f"count {int(count)} nets {{{' '.join(nets)}}}}}")
    return ["set devices {"] + lines + ["}"]


def tcl_text(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    if kit not in LAYOUT_KITS:
        raise BiasLayoutError(f"the bias cell has no layout on {kit}")
    sizes = bias_cell.design_sizes(design_path)
    lines = ["# Bias cell parameters, written by cinch_tone.cells.bias_layout from " + str(design_path)]
    lines += device_lines(sizes)
    lines.append("set ports {" + " ".join(net for _, net in bias_cell.PORTS) + "}")
    lines += [f"set {name} {tcl_number(value) if isinstance(value, float) else value}"
              for name, value in PITCHES.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone bias-layout", description="sizes and pitches of the bias cell layout")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--tcl", required=True, help="write the parameters as Tcl, into a folder that exists")
    args = parser.parse_args(argv)
    try:
        paths.check_file(args.tcl, "the Tcl file", BiasLayoutError, make_folder=False)
        text = tcl_text(args.design)
        paths.write_text(args.tcl, text, "the Tcl file", BiasLayoutError)
        print(f"bias_layout: wrote {args.tcl}")
    except (BiasLayoutError, SizingError, design_file.DesignError) as error:
        print(f"bias_layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
