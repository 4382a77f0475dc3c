# Schematic size writer
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.cells import bias_cell, logic, placement
from cinch_tone.design import SizingError
from cinch_tone.model import spectrum

INSTANCE = re.compile(r"^C \{[^}]*\} [-\d.]+ [-\d.]+ \d \d \{name=(\S+)\n(.*?)^\}", re.S | re.M)
DEVICE = re.compile(r"^C \{(?:sky130_fd_pr|sg13g2_pr)/([^}.]+)\.sym\} [-\d.]+ [-\d.]+ \d \d \{name=([^\s\[]+)", re.M)
CHAIN = re.compile(r"^(C \{[^}]*\} [-\d.]+ [-\d.]+ \d \d \{name=)(\w+)\[\d+:0\]$", re.M)
CHAIN_LABEL = re.compile(r"^(C \{lab_pin\.sym\} [-\d.]+ [-\d.]+ \d \d \{name=l(\w+)_(top|bottom) "
                         r"sig_type=std_logic lab=)(\S+)\}$", re.M)


class SchematicError(ValueError):
    pass


# Attribute names and units of each kit's device symbols
SYMBOL_ATTRIBUTES = {
    "sky130": {"width": ("W", ""), "length": ("L", ""), "count": ("mult", "")},
    "sg13g2": {"width": ("w", "u"), "length": ("l", "u"), "count": ("m", "")},
}
CAPACITOR_ATTRIBUTES = {
    "sky130": {"width": ("W", ""), "length": ("L", ""), "count": ("MF", "")},
    "sg13g2": {"width": ("w", "u"), "length": ("l", "u"), "count": ("m", "")},
}
SYMBOL_LIBRARIES = {"sky130": "sky130_fd_pr", "sg13g2": "sg13g2_pr"}
SYMBOL = re.compile(r"^C \{([^/}]+)/[^}]*\}", re.M)

# Allow the design file's rounding
# The design file keeps four digits of the tt prediction. Many allocations share the fundamental of
# 5/8/8/5 within 0.2%, but their HD3 and HD7 move THD by far more than 0.02 dB.
AMPLITUDE_TOLERANCE = 2e-3
DECIBEL_TOLERANCE = 0.02
MAX_SEGMENTS = 1000


def adder_sizes(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    labels, allocation = placement.from_design(design_path)
    if len(allocation) != 4:
        raise SchematicError(f"the adder schematic has four groups, the design has {len(allocation)}")
    unit = {"width": design_file.device_size(design, "unit_w_um", "transistor", "width"),
            "length": design_file.device_size(design, "unit_l_um", "transistor", "length")}
    widths = design_file.device_list(design, "switch_w_um", len(allocation), "transistor", "width")
    switch_length = design_file.device_size(design, "switch_l_um", "transistor", "length")
    dummies = sum(row.count(placement.DUMMY) for row in labels)
    sizes = {}
    for group, count in enumerate(allocation, start=1):
        sizes[f"MU{group}"] = dict(unit, count=count)
        switch = {"width": widths[group - 1], "length": switch_length, "count": 1}
        sizes[f"MSP{group}"] = switch
        sizes[f"MSN{group}"] = dict(switch)
    sizes["MDUM"] = dict(unit, count=dummies)
    return named(kit, "steering_adder", sizes)


def named(kit, cell, sizes, capacitors=(), resistors=()):
    # Refuse undrawable devices
    for name, size in sizes.items():
        kind = "capacitor" if name in capacitors else "resistor" if name in resistors else "transistor"
        for dimension, letter in (("width", "W"), ("length", "L")):
            design_file.at_least_minimum(size[dimension], f"{kind} {name} of {cell}: {letter}", kit, kind, dimension)

    # Name sizes as the symbols do
    found = {}
    for name, size in sizes.items():
        attributes = CAPACITOR_ATTRIBUTES[kit] if name in capacitors else SYMBOL_ATTRIBUTES[kit]
        found[name] = {attributes[key][0]: number(value) + attributes[key][1] for key, value in size.items()}
    return found


def filter_value(design, key, kind=float):
    parts = design.get("filter")
    if not isinstance(parts, dict) or key not in parts:
        raise SchematicError(f"the design file has no [filter] {key}")
    value = parts[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= MAX_SEGMENTS:
            raise SchematicError(f"[filter] {key} = {value!r} is not a count from 1 to {MAX_SEGMENTS}")
        return value
    try:
        return design_file.size_value({"adder": {key: value}}, key)
    except design_file.DesignError as error:
        raise SchematicError(str(error).replace("[adder]", "[filter]")) from None


def filter_sizes(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)

    # Refuse parts the cell does not draw
    for key in ("c1s_pf", "c2s_pf", "c2d_pf"):
        value = design.get("filter", {}).get(key, 0)
        if value != 0:
            raise SchematicError(f"[filter] {key} = {value!r}, but the output filter draws only C1d; "
                                 f"{key} must be 0")
    sizes, chains = {}, {}
    for part in ("r1", "r2"):
        size = {"width": filter_value(design, f"{part}_w_um"), "length": filter_value(design, f"{part}_segment_l_um"),
                "count": 1}
        for side in ("P", "N"):
            sizes[f"{part.upper()}{side}"] = dict(size)
            chains[f"{part.upper()}{side}"] = filter_value(design, f"{part}_segments", int)

    # Split C1d into two halves with opposite top plates
    # Each output then sees the same bottom-plate capacitance. An odd count gives C1P the extra square.
    side = filter_value(design, "c1d_side_um")
    count = filter_value(design, "c1d_count", int)
    if count < 2:
        raise SchematicError(f"[filter] c1d_count = {count} cannot be split between C1P and C1N")
    sizes["C1P"] = {"width": side, "length": side, "count": (count + 1) // 2}
    sizes["C1N"] = {"width": side, "length": side, "count": count // 2}
    return named(kit, "output_filter", sizes, capacitors=("C1P", "C1N"), resistors=tuple(chains)), chains


def bias_sizes(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    for key, dimension in (("unit_w_um", "width"), ("unit_l_um", "length")):
        design_file.device_size(design, key, "transistor", dimension)
    try:
        instances = bias_cell.instance_sizes(bias_cell.cell_sizes(design.get("bias", {}), design["adder"]))
    except SizingError as error:
        raise SchematicError(str(error)) from None
    sizes, chains, capacitors = {}, {}, []
    for name, size in instances.items():
        if "segments" in size:
            chains[name] = size["segments"]
        if "MF" in size:
            capacitors.append(name)
        count = size.get("mult", size.get("MF", 1))
        sizes[name] = {"width": size["W"], "length": size["L"], "count": count}
    resistors = [name for name, kind, *_ in bias_cell.DEVICES if kind == "res"]
    return named(kit, "bias", sizes, capacitors, resistors), chains


def logic_sizes(cell):
    def sizes_of(design_path):
        design = design_file.load(design_path)
        kit = design_file.kit_name(design)
        try:
            found = logic.cell_sizes(design, cell)
        except logic.LogicError as error:
            raise SchematicError(str(error)) from None
        return named(kit, cell, {name: {"width": size["W"], "length": size["L"], "count": size["mult"]}
                           for name, size in found.items()}), {}
    return sizes_of


# List the size writer of each cell
CELL_SIZES = {
    "flop": logic_sizes("flop"),
    "johnson_counter": logic_sizes("johnson_counter"),
    "retimer": logic_sizes("retimer"),
    "switch_driver": logic_sizes("switch_driver"),
    "bias": bias_sizes,
    "steering_adder": lambda path: (adder_sizes(path), {}),
    "output_filter": filter_sizes,
    "tonegen": lambda path: ({}, {}),
}


def cell_sizes(design_path, cell):
    if cell not in CELL_SIZES:
        raise SchematicError(f"no sizes are known for cell {cell}; the cells are {', '.join(sorted(CELL_SIZES))}")
    return CELL_SIZES[cell](design_path)


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def check_schematic_kit(design_path, schematic_path, text):
    # Name both kits in words
    kit = design_file.kit_name(design_file.load(design_path))
    used = {name for name, library in SYMBOL_LIBRARIES.items() if library in SYMBOL.findall(text)}
    if used and kit not in used:
        drawn = " and ".join(kits.title(name) for name in sorted(used))
        raise SchematicError(f"{design_path} is sized for {kits.title(kit)}, but {schematic_path} is drawn with "
                             f"{drawn} devices")
    if not used:
        raise SchematicError(f"{schematic_path} holds no {kits.title(kit)} device "
                             f"({SYMBOL_LIBRARIES[kit]} symbols)")
    return kit


def check_follows_allocation(design_path):
    # Recompute the tt figures from the drawn sizes
    design = design_file.load(design_path)
    try:
        adder, parts, expected = design["adder"], design["filter"], design["prediction"]["tt"]
        values = {name: spectrum.check_value(key, parts[key]) * scale
                  for name, key, scale, required, _ in spectrum.LADDER_INPUTS if required or key in parts}
        unit_current = spectrum.check_value("[adder] unit_current_ua", adder["unit_current_ua"], positive=True)
        result = spectrum.predict(adder["allocation"], unit_current * 1e-6, spectrum.Ladder(**values),
                                  mv=adder.get("group_mv_pct"))
        amplitude = spectrum.check_value("[prediction.tt] amplitude_vpp", expected["amplitude_vpp"], positive=True)
        hd9 = finite_number("[prediction.tt] hd9_dbc", expected["hd9_dbc"])
        thd = finite_number("[prediction.tt] thd_db", expected["thd_db"])
    except KeyError as error:
        raise SchematicError(f"{design_path} cannot be checked against its allocation, because it has no "
                             f"{error.args[0]} in [adder], [filter] or [prediction.tt]") from None
    except TypeError:
        raise SchematicError(f"{design_path} cannot be checked against its allocation, because [filter] or "
                             f"[prediction] is not a table") from None
    except spectrum.SpectrumError as error:
        raise SchematicError(f"{design_path}: {error}") from None

    # Refuse a changed allocation
    if (abs(result.amplitude_vpp / amplitude - 1) > AMPLITUDE_TOLERANCE or abs(result.hd(9) - hd9) > DECIBEL_TOLERANCE
            or abs(result.thd_db - thd) > DECIBEL_TOLERANCE):
        label = "/".join(str(count) for count in adder["allocation"])
        raise SchematicError(f"{design_path}: the allocation {label} gives {result.amplitude_vpp:.4f} Vpp, HD9 "
                             f"{result.hd(9):.2f} dBc and THD {result.thd_db:.2f} dB at tt through its filter, where "
                             f"the file predicts {amplitude:.4f} Vpp, {hd9:.2f} dBc and {thd:.2f} dB, so its sizes no "
                             f"longer follow its allocation; run cinch-tone size --kit {design['kit']} "
                             f"--allocation {label}")
    return result


def finite_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spectrum.SpectrumError(f"{name} = {value!r} is not a finite number")
    return float(value)


def write_sizes(text, sizes):
    found = set()

    def replace(match):
        name, body = match.group(1).split("[")[0], match.group(2)
        if name not in sizes:
            return match.group(0)
        found.add(name)
        for key, value in sizes[name].items():
            body, count = re.subn(rf"^{key}=\S+$", f"{key}={value}", body, flags=re.M)
            if count != 1:
                raise SchematicError(f"instance {name} has {count} lines for {key}")
        return match.group(0)[: match.start(2) - match.start(0)] + body + "}"

    text = INSTANCE.sub(replace, text)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SchematicError("the schematic lacks instance " + ", ".join(missing))
    return text


def check_every_device_sized(text, sizes):
    # Keep every size in the design file
    unsized = sorted({name for _, name in DEVICE.findall(text)} - set(sizes))
    if unsized:
        raise SchematicError("the design file sizes no device " + ", ".join(unsized) + " of the schematic")


def write_chains(text, chains):
    # Rewrite each resistor chain's segment count
    found = set()

    def rename(match):
        name = match.group(2)
        if name not in chains:
            raise SchematicError(f"resistor chain {name} has no segment count in the design file")
        found.add(name)
        return f"{match.group(1)}{name}[{chains[name] - 1}:0]"

    def relabel(match):
        name, end, nets = match.group(2), match.group(3), match.group(4).split(",")
        if name not in chains:
            return match.group(0)
        inner = f"{name.lower()}[{chains[name] - 2}:0]"
        if end == "top":
            label = nets[0] if chains[name] == 1 else f"{nets[0]},{inner}"
        else:
            label = nets[-1] if chains[name] == 1 else f"{inner},{nets[-1]}"
        return f"{match.group(1)}{label}}}"

    text = CHAIN.sub(rename, text)
    missing = sorted(set(chains) - found)
    if missing:
        raise SchematicError("the schematic lacks resistor chain " + ", ".join(missing))
    return CHAIN_LABEL.sub(relabel, text)


def sized_cell(design_path, source, output):
    if not source.is_file():
        raise SchematicError(f"schematic {source} not found")
    try:
        text = source.read_text()
    except UnicodeDecodeError:
        raise SchematicError(f"schematic {source} is not text") from None
    sizes, chains = cell_sizes(design_path, source.stem)
    kit = check_schematic_kit(design_path, source, text) if sizes else design_file.kit_name(
        design_file.load(design_path))
    text = write_chains(write_sizes(text, sizes), chains)
    check_every_device_sized(text, sizes)
    if output is None:
        output = paths.ROOT / "build" / kit / "xschem" / source.name
    output = paths.check_file(output, "the output schematic", SchematicError)
    return {"sizes": sizes, "chains": chains, "text": text, "output": output, "symbol": source.with_suffix(".sym")}


def write_cell(cell):
    # Write the sized copy and its symbol
    output = cell["output"]
    output.parent.mkdir(parents=True, exist_ok=True)
    paths.write_text(output, cell["text"], "the output schematic", SchematicError)
    symbol = cell["symbol"]
    if symbol.is_file() and symbol.resolve() != output.with_suffix(".sym").resolve():
        paths.write_text(output.with_suffix(".sym"), symbol.read_text(), "the output symbol", SchematicError)


def simulation_netlist(kit_name, schematic, folder, as_subcircuit=False, library=None):
    # Netlist a cell for simulation
    # Unlike the LVS netlist, this one keeps the ad/as/pd/ps attributes of the kit's device symbols.
    kit = kits.FACTS[kits.check(kit_name, SchematicError)]
    schematic = pathlib.Path(schematic)
    if not schematic.is_file():
        raise SchematicError(f"{schematic} not found")
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH; the cell cannot be netlisted")
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit["directory"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (pathlib.Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK=kit["directory"],
                       XSCHEM_USER_LIBRARY_PATH=str(library if library is not None else schematic.parent))
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(root / "libs.tech/xschem/xschemrc"),
                           "--tcl", f"set undo_type memory; set top_is_subckt {int(as_subcircuit)}", "-o",
                           str(folder), "-N", f"{schematic.stem}.spice", str(schematic)],
                          env=environment, capture_output=True, text=True)
    netlist = folder / f"{schematic.stem}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise SchematicError(f"xschem failed on {schematic} (status {done.returncode}): {done.stderr.strip()[-300:]}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise SchematicError(f"{netlist} misses a symbol: "
                             + next(line for line in text.splitlines() if "IS MISSING" in line).strip("* "))
    return text


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone write", description="write design sizes into the cells' schematics")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("schematic", nargs="+", help="cell schematics to read, named after their cells")
    parser.add_argument("--output", help="where to write one schematic (default build/<kit>/xschem/ with the "
                                         "schematic's name)")
    parser.add_argument("--folder", help="where to write every schematic and its symbol")
    args = parser.parse_args(argv)
    sources = [pathlib.Path(path) for path in args.schematic]
    try:
        if args.output is not None and (len(sources) > 1 or args.folder is not None):
            raise SchematicError("--output takes one schematic and no --folder; give --folder for several")
        if args.folder is not None:
            folder = paths.check_folder(args.folder, "--folder", SchematicError)
        # Check every input first
        cells = [sized_cell(args.design, source, args.output if args.folder is None else folder / source.name)
                 for source in sources]
        check_follows_allocation(args.design)
        for cell in cells:
            write_cell(cell)
    except (SchematicError, placement.PlacementError, design_file.DesignError, OSError) as error:
        print(f"write: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    for cell in cells:
        for name, size in cell["sizes"].items():
            segments = f"  segments={cell['chains'][name]}" if name in cell["chains"] else ""
            print(f"{name:8}  " + "  ".join(f"{key}={value}" for key, value in size.items()) + segments)
        print(f"write: wrote {cell['output']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
