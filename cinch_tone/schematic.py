# Schematic size writer
import math
import pathlib
import re
import sys

from cinch_tone import arguments, paths, placement, spectrum
from cinch_tone import design as design_file
from cinch_tone import kit as kits

INSTANCE = re.compile(r"^C \{[^}]*\} [-\d.]+ [-\d.]+ \d \d \{name=(\S+)\n(.*?)^\}", re.S | re.M)


class SchematicError(ValueError):
    pass


# Attribute names and units of each kit's transistor symbol
SYMBOL_ATTRIBUTES = {
    "sky130": {"width": ("W", ""), "length": ("L", ""), "count": ("mult", "")},
    "sg13g2": {"width": ("w", "u"), "length": ("l", "u"), "count": ("m", "")},
}
SYMBOL_LIBRARIES = {"sky130": "sky130_fd_pr", "sg13g2": "sg13g2_pr"}
SYMBOL = re.compile(r"^C \{([^/}]+)/[^}]*\}", re.M)

# Allow the design file's rounding
# The design file keeps four digits of the tt prediction. Many allocations share the fundamental of
# 5/8/8/5 within 0.2%, but their HD3 and HD7 move THD by far more than 0.02 dB.
AMPLITUDE_TOLERANCE = 2e-3
DECIBEL_TOLERANCE = 0.02


def adder_sizes(design_path):
    design = design_file.load(design_path)
    kit = design_file.kit_name(design)
    labels, allocation = placement.from_design(design_path)
    if len(allocation) != 4:
        raise SchematicError(f"the adder schematic has four groups, the design has {len(allocation)}")
    unit = {"width": design_file.size_value(design, "unit_w_um"), "length": design_file.size_value(design, "unit_l_um")}
    switch = {"width": design_file.size_value(design, "switch_w_um"),
              "length": design_file.size_value(design, "switch_l_um")}
    dummies = sum(row.count(placement.DUMMY) for row in labels)
    sizes = {}
    for group, count in enumerate(allocation, start=1):
        sizes[f"MU{group}"] = dict(unit, count=count)
        sizes[f"MSP{group}"] = dict(switch, count=1)
        sizes[f"MSN{group}"] = dict(switch, count=1)
    sizes["MDUM"] = dict(unit, count=dummies)
    attributes = SYMBOL_ATTRIBUTES[kit]
    return {
        name: {attributes[key][0]: number(value) + attributes[key][1] for key, value in size.items()}
        for name, size in sizes.items()
    }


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
        result = spectrum.predict(adder["allocation"], unit_current * 1e-6, spectrum.Ladder(**values))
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
        name, body = match.group(1), match.group(2)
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


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone write", description="write design sizes into a schematic")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("schematic", help="the adder schematic to read")
    parser.add_argument("--output", help="where to write (default build/<kit>/xschem/ with the schematic's name)")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.schematic)
    try:
        # Check every input first
        if not source.is_file():
            raise SchematicError(f"schematic {source} not found")
        sizes = adder_sizes(args.design)
        try:
            text = source.read_text()
        except UnicodeDecodeError:
            raise SchematicError(f"schematic {source} is not text") from None
        kit = check_schematic_kit(args.design, source, text)
        check_follows_allocation(args.design)
        text = write_sizes(text, sizes)
        output = args.output if args.output is not None else paths.ROOT / "build" / kit / "xschem" / source.name
        output = paths.check_file(output, "the output schematic", SchematicError)

        # Write the sized copy
        output.parent.mkdir(parents=True, exist_ok=True)
        paths.write_text(output, text, "the output schematic", SchematicError)
    except (SchematicError, placement.PlacementError, design_file.DesignError, OSError) as error:
        print(f"write: error: {error}", file=sys.stderr)
        return 1
    for name, size in sizes.items():
        print(f"{name:8}  " + "  ".join(f"{key}={value}" for key, value in size.items()))
    print(f"write: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
