# SG13G2 cell schematics
import pathlib
import re
import sys

from cinch_tone import arguments, paths
from cinch_tone.cells import bias_cell, schematic
from cinch_tone.cells.placement import PlacementError
from cinch_tone.design import DesignError, SizingError

# List the cells drawn from the SKY130 schematics
# The steering adder has its own SG13G2 schematic, and the bias cell comes from its device table.
PORTED = ("flop", "johnson_counter", "retimer", "switch_driver", "output_filter", "tonegen")
SOURCE_KIT, TARGET_KIT = "sky130", "sg13g2"

DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} ([-\d.]+) ([-\d.]+) (\d) (\d) \{(.*?)\n\}$", re.S | re.M)
BULK_LABEL = re.compile(r"^C \{lab_pin\.sym\} [-\d.]+ [-\d.]+ \d \d \{name=l(\S+)_bulk sig_type=std_logic "
                        r"lab=(\S+)\}\n", re.M)
KINDS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "res_high_po": "res", "cap_mim_m3_1": "cap"}


class PortError(ValueError):
    pass


def attributes(body):
    # Read name=value pairs, one or more a line
    found = {}
    for line in body.splitlines():
        for key, value in re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", line):
            found[key] = value
    return found


def device_text(symbol, body, bulk):
    # Draw the twin with the bias cell's attribute text
    # Its sizes are placeholders, which the schematic writer replaces.
    values = attributes(body)
    name = values.get("name")
    if name is None:
        raise PortError(f"a {symbol} instance has no name")
    kind = KINDS[symbol]
    if kind in ("nfet", "pfet"):
        return bias_cell.transistor_text(name, kind, {"W": 0.15, "L": 0.13, "mult": values.get("mult", "1")}, TARGET_KIT)
    if kind == "res":
        if name.split("[")[0] not in bulk:
            raise PortError(f"resistor {name} has no labelled bulk pin")
        return bias_cell.resistor_text(name, {"W": 0.5, "L": 0.5}, bulk[name.split("[")[0]], TARGET_KIT)
    return bias_cell.capacitor_text(name, {"W": 2.0, "L": 2.0, "MF": 1}, TARGET_KIT)


def port_text(text):
    # Swap each SKY130 device for its SG13G2 twin on the same pins
    # The SG13G2 resistor has no bulk pin, so its bulk label becomes the body attribute.
    bulk = {name: net for name, net in BULK_LABEL.findall(text)}
    text = BULK_LABEL.sub("", text)
    unknown = sorted({symbol for symbol, *_ in DEVICE.findall(text)} - set(KINDS))
    if unknown:
        raise PortError(f"no SG13G2 device stands for {', '.join(unknown)}")

    def swap(match):
        symbol, x, y, rotation, flip, body = match.groups()
        path = bias_cell.SYMBOLS[TARGET_KIT][KINDS[symbol]]
        return f"C {{{path}}} {x} {y} {rotation} {flip} {{{device_text(symbol, body, bulk)}}}"

    text = DEVICE.sub(swap, text)
    if "sky130" in text:
        raise PortError("a SKY130 name is left after the port")
    return text


def cell_text(design_path, cell, source_folder):
    # Draw one cell and write its sizes
    if cell == "bias":
        sizes = bias_cell.design_sizes(design_path)
        text = bias_cell.schematic_text(sizes, TARGET_KIT)
    else:
        text = port_text((source_folder / f"{cell}.sch").read_text())
    sizes, chains = schematic.cell_sizes(design_path, cell)
    text = schematic.write_chains(schematic.write_sizes(text, sizes), chains)
    schematic.check_every_device_sized(text, sizes)
    return text


def drawn(design_path, source_folder, target_folder):
    # List every file and its text
    files = {}
    for cell in PORTED + ("bias",):
        files[target_folder / f"{cell}.sch"] = cell_text(design_path, cell, source_folder)
        if cell != "bias":
            files[target_folder / f"{cell}.sym"] = (source_folder / f"{cell}.sym").read_text()
    files[target_folder / "bias.sym"] = (source_folder / "bias.sym").read_text()
    return files


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.cells.ported",
                                     description="draw the SG13G2 cells from the SKY130 schematics and the bias "
                                                 "cell's device table, with the sizes of design/sg13g2.toml")
    parser.add_argument("--design", default=str(paths.ROOT / "design" / "sg13g2.toml"))
    parser.add_argument("--folder", default=str(paths.ROOT / "xschem" / TARGET_KIT), help="where the cells go")
    parser.add_argument("--check", action="store_true", help="compare with the folder's files and write nothing")
    args = parser.parse_args(argv)
    try:
        files = drawn(args.design, paths.ROOT / "xschem" / SOURCE_KIT, pathlib.Path(args.folder))
    except (PortError, schematic.SchematicError, SizingError, DesignError, PlacementError, OSError) as error:
        print(f"ported: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    stale = [path for path, text in files.items() if not path.is_file() or path.read_text() != text]
    if args.check:
        for path in stale:
            print(f"ported: {path} differs from what the port draws", file=sys.stderr)
        print(f"ported: {len(files) - len(stale)} of {len(files)} files as drawn")
        return 1 if stale else 0
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(files[path])
        print(f"ported: wrote {path}")
    print(f"ported: {len(files)} files, {len(stale)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
