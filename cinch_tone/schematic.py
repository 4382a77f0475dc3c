# Schematic size writer
import argparse
import pathlib
import re
import sys

from cinch_tone import design as design_file
from cinch_tone import placement

INSTANCE = re.compile(r"^C \{[^}]*\} [-\d.]+ [-\d.]+ \d \d \{name=(\S+)\n(.*?)^\}", re.S | re.M)


class SchematicError(ValueError):
    pass


# Attribute names and units of each kit's transistor symbol
SYMBOL_ATTRIBUTES = {
    "sky130": {"width": ("W", ""), "length": ("L", ""), "count": ("mult", "")},
    "sg13g2": {"width": ("w", "u"), "length": ("l", "u"), "count": ("m", "")},
}


def adder_sizes(design_path):
    design = design_file.load(design_path)
    kit = design.get("kit")
    if kit not in SYMBOL_ATTRIBUTES:
        raise SchematicError(f"kit {kit!r} has no schematic (known: {', '.join(SYMBOL_ATTRIBUTES)})")
    labels, allocation = placement.from_design(design_path)
    if len(allocation) != 4:
        raise SchematicError(f"the adder schematic has four groups, the design has {len(allocation)}")
    unit = {"width": design_file.adder_value(design, "unit_w_um"), "length": design_file.adder_value(design, "unit_l_um")}
    switch = {"width": design_file.adder_value(design, "switch_w_um"), "length": design_file.adder_value(design, "switch_l_um")}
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
    parser = argparse.ArgumentParser(prog="cinch-tone write", description="write design sizes into a schematic")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("schematic", help="the adder schematic to read")
    parser.add_argument("--output", help="where to write (default: in place)")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.schematic)
    try:
        if not source.is_file():
            raise SchematicError(f"schematic {source} not found")
        sizes = adder_sizes(args.design)
        text = write_sizes(source.read_text(), sizes)
    except (SchematicError, placement.PlacementError, design_file.DesignError) as error:
        print(f"write: error: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(args.output or args.schematic)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    for name, size in sizes.items():
        print(f"{name:8}  " + "  ".join(f"{key}={value}" for key, value in size.items()))
    print(f"write: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
