# Kit set-up of every deck
import os
import pathlib
import re

from cinch_tone import kit as kits

QUOTES = "\"'"
TYPICAL_TEMPERATURE = 27.0

# Name each kit's model sections
# SKY130 corners load one section of sky130.lib.spice; SG13G2 corners load one section from each
# of its three corner libraries.
SKY130_LIBRARY = "libs.tech/combined/sky130.lib.spice"
SG13G2_FOLDER = "libs.tech/ngspice/models"
SECTIONS = {
    "sky130": {
        "typical": [(SKY130_LIBRARY, "tt")],
        "mismatch": [(SKY130_LIBRARY, "tt_mm")],
        "mismatch_label": "sky130.lib.spice section tt_mm",
    },
    "sg13g2": {
        "typical": [(f"{SG13G2_FOLDER}/cornerMOSlv.lib", "mos_tt"), (f"{SG13G2_FOLDER}/cornerRES.lib", "res_typ"),
                    (f"{SG13G2_FOLDER}/cornerCAP.lib", "cap_typ")],
        "mismatch": [(f"{SG13G2_FOLDER}/cornerMOSlv.lib", "mos_tt_mismatch"),
                     (f"{SG13G2_FOLDER}/cornerRES.lib", "res_typ_mismatch")],
        "mismatch_label": "cornerMOSlv.lib section mos_tt_mismatch, cornerRES.lib section res_typ_mismatch",
    },
}
PASSIVES = {"sky130": ("typ", "high", "low"), "sg13g2": ("typ", "wcs", "bcs")}


class SimulationError(ValueError):
    pass


def kit_setup(name, error_class=SimulationError):
    # Find the kit and its files
    try:
        kits.check(name, SimulationError)
        kit = dict(kits.FACTS[name], name=name)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set; it must point at the folder that holds the kits")
        kit["root"] = pathlib.Path(pdk_root) / kit["directory"]
        needed = {path for kind in ("typical", "mismatch") for path, _ in SECTIONS[name][kind]}
        needed |= {kit["spiceinit"]} if kit["spiceinit"] else set()
        for relative in sorted(needed):
            if not (kit["root"] / relative).is_file():
                raise SimulationError(f"{kit['root'] / relative} is missing; the {kit['title']} kit is not installed")
    except SimulationError as error:
        raise error_class(str(error)) from None
    return kit


def startup_file(kit):
    return kit["root"] / kit["spiceinit"] if kit["spiceinit"] else None


def section_cards(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimulationError(f"{path} has no section {name}")
    cards = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".include":
            cards.append(f".include {path.parent / words[1].strip(QUOTES)}")
        elif words[0] == ".lib":
            raise SimulationError(f"section {name} of {path} calls another section, which this reader does not follow")
        else:
            cards.append(line)
    return cards


def corner_cards(kit, corner):
    # Load per corner
    #   SKY130 tt and tt_low: section tt of sky130.lib.spice.
    #   SKY130 ss_hot: section ss, with parameters_res_high, parameters_cap_high and res_high__cap_high
    #   in place of its nominal files. ff_cold: section ff with the low files in their place.
    #   SG13G2 tt and tt_low: mos_tt of cornerMOSlv.lib, res_typ of cornerRES.lib, cap_typ of cornerCAP.lib.
    #   SG13G2 ss_hot: mos_ss, res_wcs, cap_wcs. ff_cold: mos_ff, res_bcs, cap_bcs.
    if kit["name"] == "sg13g2":
        folder = kit["root"] / SG13G2_FOLDER
        sections = [("cornerMOSlv.lib", f"mos_{corner['process']}"), ("cornerRES.lib", f"res_{corner['res']}"),
                    ("cornerCAP.lib", f"cap_{corner['cap']}")]
        label = ", ".join(f"{file} {section}" for file, section in sections)
        return [f".lib {folder / file} {section}" for file, section in sections], label

    # Swap the passive files
    # SKY130 pairs its resistor and capacitor corners only with typical transistors (sections hh and ll),
    # and the width of res_high_po follows the transistor corner's poly CD, so the process section is
    # loaded with its passive files swapped, as the project's sign-off does.
    library = kit["root"] / SKY130_LIBRARY
    cards = "\n".join(section_cards(library, corner["process"]))
    label = f"sky130.lib.spice section {corner['process']}"
    if (corner["res"] == "typ") != (corner["cap"] == "typ"):
        raise SimulationError("SKY130 moves the resistor and capacitor corners together; give both or neither")
    if corner["res"] != "typ":
        for nominal, chosen in [("res_nom", f"res_{corner['res']}"), ("cap_nom", f"cap_{corner['cap']}"),
                                ("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")]:
            if nominal not in cards:
                raise SimulationError(f"section {corner['process']} of {library} names no file with {nominal}")
            cards = cards.replace(nominal, chosen)
        label += (f" with parameters_res_{corner['res']}, parameters_cap_{corner['cap']} and "
                  f"res_{corner['res']}__cap_{corner['cap']} in place of the nominal files")
    for line in cards.splitlines():
        if line.startswith(".include ") and not pathlib.Path(line.split(maxsplit=1)[1]).is_file():
            raise SimulationError(f"{line.split(maxsplit=1)[1]} is missing from the {kit['title']} kit")
    return cards.splitlines(), label


def model_cards(kit, corner=None, mismatch=False):
    # Pick the corner, the mismatch or the typical sections
    if corner is not None and mismatch:
        raise SimulationError("a deck takes either a corner or the mismatch sections, not both")
    if corner is not None:
        return corner_cards(kit, corner)
    kind = "mismatch" if mismatch else "typical"
    sections = SECTIONS[kit["name"]][kind]
    if mismatch:
        label = SECTIONS[kit["name"]]["mismatch_label"]
    else:
        label = ", ".join(f"{pathlib.Path(path).name} section {section}" for path, section in sections)
    return [f".lib {kit['root'] / path} {section}" for path, section in sections], label


def header(kit, title, corner=None, mismatch=False, temp=None):
    # Write the title, models and temperature
    cards, label = model_cards(kit, corner, mismatch)
    if temp is None:
        temp = corner["temp"] if corner is not None else TYPICAL_TEMPERATURE
    return [f"* {title}, {label}, {temp:g} C"] + cards + [f".temp {temp:g}"]


def control_start(seed=None):
    # ngspice expands the netlist once under a seed that changes from run to run before this
    # block starts; seeding and then reloading makes the draw repeatable
    seeding = [f"setseed {seed}", "reset"] if seed is not None else []
    return [".control", "set num_threads=1", "set filetype=ascii"] + seeding


def control_lines(saved, analysis, seed=None):
    return control_start(seed) + ["save " + " ".join(saved), analysis, "write out.raw", "quit", ".endc", ".end"]
