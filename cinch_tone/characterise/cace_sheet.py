# CACE datasheets and testbenches
import pathlib
import re
import sys

from cinch_tone import arguments, design, paths
from cinch_tone import kit as kits
from cinch_tone.kits import corners, setup

CACE_RELEASE = "2.13.0"
CACE_FORMAT = 5.2
KITS = ("sky130", "sg13g2")
SAMPLES_SHORT = 2
SHORT_CORNERS = ("tt",)

# Name the figures of each bench
# (CACE result, fft.py figure, display, unit, limits); each limit names the sign-off row it is read from, and
# "any" prints the figure and judges nothing. The settled rows are the project's own, in the configuration.
TONE = [("thd", "thd_db", "THD, harmonics 2 to 9", "dB", {"maximum": "thd"})]
TONE += [(f"hd{n}", f"hd{n}_dbc", f"HD{n}", "dBc", {"maximum": "any"}) for n in range(2, 10)]
TONE += [("sfdr", "sfdr_dbc", "SFDR", "dBc", {"minimum": "any"}),
         ("amplitude", "amplitude_vpp", "Differential amplitude, peak to peak", "mV",
          {"minimum": "amplitude", "maximum": "amplitude"}),
         ("supply_current", "idd_ma", "Supply current", "uA", {"maximum": "supply_current"}),
         ("settling", "settling_db", "Window settling", "dB", {"minimum": "tone_settled", "maximum": "tone_settled"})]
STARTUP = [("startup_periods", "startup_periods", "Start-up, periods after enable", "periods",
            {"maximum": "startup"}),
           ("settling", "settling_db", "Window settling", "dB",
            {"minimum": "startup_settled", "maximum": "startup_settled"})]
MC = [("sfdr_pass", "sfdr_pass", "Share of samples with SFDR at the threshold or above", "",
       {"minimum": "sfdr_yield"}),
      ("sfdr", "sfdr_dbc", "SFDR", "dBc", {"minimum": "any"}),
      ("settling", "settling_db", "Window settling", "dB", {"minimum": "mc_settled", "maximum": "mc_settled"})]

BENCHES = {
    "tone": {"figures": TONE, "display": "Tone",
             "description": "Harmonics, amplitude and supply current of the 2 MHz tone, FFT over the last two "
                            "periods of a seven-period run"},
    "startup": {"figures": STARTUP, "display": "Start-up",
                "description": "Output periods from the enable edge until the tone is within 1 dB of its final "
                               "amplitude, over twelve periods"},
    "mc": {"figures": MC, "display": "SFDR yield", "parameter": "sfdr_yield",
           "description": "Share of the Monte Carlo samples (mismatch at the typical process) whose SFDR reaches "
                          "the threshold, at 0.9 times the nominal supply"},
}
# Convert the specification's units into the datasheet's
UNITS = {("Vpp", "mV"): 1e3, ("mA", "uA"): 1e3, ("dB", "dB"): 1.0, ("periods", "periods"): 1.0}
COMMANDS = re.compile(r'^(C \{code_shown\.sym\} [^{]*\{name=commands only_toplevel=false value=")(.*?)("\})$',
                      re.S | re.M)
WRITE = re.compile(r"^write (\S+)\.raw\b")
PINS = [("VDD", "Supply", "power", "inout"), ("CLK", "20 MHz clock", "signal", "input"),
        ("EN", "Enable, active high", "signal", "input"), ("VSS", "Ground", "ground", "inout"),
        ("OUTP", "Positive output", "signal", "output"), ("OUTN", "Negative output", "signal", "output")]


class SheetError(ValueError):
    pass


def limits_file(kit_name, signoff=paths.ROOT / "signoff"):
    return pathlib.Path(signoff) / f"tonegen_{kit_name}.limits.toml"


def specification(kit_name, signoff=paths.ROOT / "signoff"):
    # Read the rows of the locked limits and the project's own rows
    rows = {}
    for path in (limits_file(kit_name, signoff), pathlib.Path(signoff) / f"tonegen_{kit_name}.toml"):
        table = design.read_toml(path, "sign-off file", SheetError)
        for row in table.get("spec", []):
            if "name" not in row:
                raise SheetError(f"{path}: a [[spec]] row has no name")
            rows[row["name"]] = row
        if path.name.endswith(".limits.toml"):
            corner_names = [entry.get("name") for entry in table.get("corner", [])]
        else:
            options = table.get("spice", {}).get("options", "")
    return rows, corner_names, options


def limit_value(rows, row_name, side, kit_name):
    row = rows.get(row_name)
    if row is None:
        raise SheetError(f"the {kit_name} sign-off files have no row {row_name}")
    key = {"minimum": "min", "maximum": "max"}[side]
    if key not in row:
        raise SheetError(f"row {row_name} of {kit_name} has no {key} limit")
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SheetError(f"row {row_name} of {kit_name} has {key} = {value!r}, not a number")
    return value


def unit_scale(rows, row_name, unit, kit_name):
    row_unit = rows[row_name].get("unit", "")
    if row_name == "sfdr_yield":
        return 1.0
    if (row_unit, unit) not in UNITS:
        raise SheetError(f"row {row_name} of {kit_name} is in {row_unit!r}, which the datasheet's {unit!r} does "
                         "not take")
    return UNITS[(row_unit, unit)]


def number(value):
    return f"{value:.6g}"


def spec_lines(kit_name, rows, figures):
    lines = ["    spec:"]
    for result, _, display, unit, limits in figures:
        lines += [f"      {result}:", f"        display: {display}"]
        if unit:
            lines.append(f"        unit: {unit}")
        for side, source in limits.items():
            lines.append(f"        {side}:")
            if source == "any":
                lines.append("          value: any")
                continue
            value = limit_value(rows, source, side, kit_name) * unit_scale(rows, source, unit, kit_name)
            lines.append(f"          value: {number(value)}")
            if source == "sfdr_yield":
                lines.append("          calculation: average")
    return lines


def mc_row(rows, kit_name):
    row = rows.get("sfdr_yield")
    if row is None or "at" not in row or "samples" not in row:
        raise SheetError(f"the {kit_name} row sfdr_yield gives no samples or 'at' table")
    try:
        return float(row["at"]["vdd"]), float(row["at"]["sfdr_min_dbc"]), int(row["samples"])
    except (KeyError, TypeError, ValueError):
        raise SheetError(f"the {kit_name} row sfdr_yield needs vdd and sfdr_min_dbc in 'at'") from None


def datasheet(kit_name, signoff=paths.ROOT / "signoff", corner_names=None, samples=None, root="../.."):
    # Write the datasheet of one kit
    kit = kits.FACTS[kits.check(kit_name, SheetError)]
    rows, locked_corners, _ = specification(kit_name, signoff)
    corner_names = list(locked_corners if corner_names is None else corner_names)
    unknown = [name for name in corner_names if name not in locked_corners]
    if unknown or not corner_names:
        raise SheetError(f"corners {', '.join(unknown) or '(none)'} are not corners of the {kit_name} limits")
    vdd, sfdr_min, locked_samples = mc_row(rows, kit_name)
    samples = locked_samples if samples is None else samples
    lines = [f"# Tone generator datasheet on {kit['title']} for CACE {CACE_RELEASE}",
             f"# Written by python -m cinch_tone.characterise.cace_sheet from the specification's limits; "
             "do not edit.",
             "name: tonegen",
             "description: Harmonic-cancelling 2 MHz sine generator clocked at 20 MHz, with a differential "
             "current-steering output and a second-order filter",
             f"PDK: {kit['directory']}",
             f"cace_format: {CACE_FORMAT}",
             "authorship:",
             "  designer: cinch-tone",
             "  company: cinch-tone",
             "paths:",
             f"  root: {root}",
             f"  schematic: build/{kit_name}/xschem",
             f"  templates: cace/{kit_name}/templates",
             f"  layout: build/{kit_name}",
             f"  netlist: build/cace/{kit_name}/netlist",
             "pins:"]
    for name, description, kind, direction in PINS:
        lines += [f"  {name}:", f"    display: {name}", f"    description: {description}", f"    type: {kind}",
                  f"    direction: {direction}"]
    lines += ["default_conditions: {}", "parameters:"]
    for bench, entry in BENCHES.items():
        figures = entry["figures"]
        lines += [f"  {entry.get('parameter', bench)}:", f"    display: {entry['display']}",
                  f"    description: {entry['description']}"]
        lines += spec_lines(kit_name, rows, figures)
        lines += ["    tool:", "      ngspice:", f"        template: {bench}.sch", "        format: ascii",
                  "        suffix: .data"]
        if bench == "mc":
            lines.append("        collate: iterations")
        lines.append(f"        variables: [{', '.join(result for result, *_ in figures)}]")
        lines.append("    conditions:")
        if bench == "mc":
            lines += ["      vdd:", "        display: Supply", "        unit: V", f"        typical: {number(vdd)}",
                      "      sfdr_min_dbc:", "        display: SFDR threshold", "        unit: dBc",
                      f"        typical: {number(sfdr_min)}",
                      "      iterations:", "        display: Sample, the simulator's seed",
                      f"        enumerate: [{', '.join(str(n) for n in range(1, samples + 1))}]"]
        else:
            lines += ["      corner:", "        display: Corner",
                      "        description: process, supply and temperature of the specification's corner",
                      f"        enumerate: [{', '.join(corner_names)}]"]
    return "\n".join(lines) + "\n"


def bench_columns(bench):
    return [figure for _, figure, *_ in BENCHES[bench]["figures"]]


def template(kit_name, bench, source):
    # Derive the CACE testbench from the plain testbench
    # The devices, sources and control lines stay; the set-up lines and the FFT call are added.
    text = source.read_text()
    found = list(COMMANDS.finditer(text))
    if len(found) != 1:
        raise SheetError(f"{source} has {len(found)} code blocks named commands, not one")
    block = found[0][2].strip("\n").splitlines()
    if ".control" not in block or ".endc" not in block:
        raise SheetError(f"{source}: the commands block has no .control ... .endc")
    start, end = block.index(".control"), block.index(".endc")
    writes = [index for index in range(start, end) if WRITE.match(block[index])]
    if len(writes) != 1:
        raise SheetError(f"{source}: the control block writes {len(writes)} raw files, not one")
    raw = WRITE.match(block[writes[0]])[1]
    if raw != bench:
        raise SheetError(f"{source} writes {raw}.raw, not {bench}.raw")
    folder = f"CACE\\{{root\\}}/build/cace/{kit_name}"
    if bench == "mc":
        setup_lines = [f".include {folder}/corners/mismatch.spice", ".option seed=CACE\\{iterations\\}",
                       ".param vdd=CACE\\{vdd\\}", ".param sfdr_min_dbc=CACE\\{sfdr_min_dbc\\}"]
        threshold = " --sfdr-min CACE\\{sfdr_min_dbc\\}"
    else:
        setup_lines = [f".include {folder}/corners/CACE\\{{corner\\}}.spice"]
        threshold = ""
    setup_lines.append(".include CACE\\{DUT_path\\}")
    call = (f"shell python3 CACE\\{{root\\}}/benches/fft.py {bench} --raw {bench}.raw{threshold} "
            f"--data {bench}_CACE\\{{N\\}}.data --columns {' '.join(bench_columns(bench))}")
    value = setup_lines + block[:writes[0] + 1] + [call] + block[writes[0] + 1:]
    replaced = text[:found[0].start(2)] + "\n" + "\n".join(value) + "\n" + text[found[0].end(2):]
    title = re.compile(r"^T \{([^}]*)\}", re.M)
    if not title.search(replaced):
        raise SheetError(f"{source} has no title text")
    return title.sub(lambda match: "T {CACE form of benches/" + source.name + ", written by "
                     "cinch_tone.characterise.cace_sheet: " + match[1] + "}", replaced, count=1)


def drawn(kit_name, benches=paths.ROOT / "benches", folder=None, signoff=paths.ROOT / "signoff"):
    # List every committed file of one kit with its text
    folder = paths.ROOT / "cace" / kit_name if folder is None else pathlib.Path(folder)
    files = {folder / "tonegen.yaml": datasheet(kit_name, signoff)}
    for bench in BENCHES:
        source = pathlib.Path(benches) / f"{bench}.sch"
        if not source.is_file():
            raise SheetError(f"testbench {source} is missing")
        files[folder / "templates" / f"{bench}.sch"] = template(kit_name, bench, source)
    return files


def corner_files(kit_name, signoff=paths.ROOT / "signoff"):
    # Write each corner's models, options, temperature and supply
    kit = corners.kit_setup(kit_name)
    _, _, options = specification(kit_name, signoff)
    table = corners.read_corners_of_specification(kit, signoff)
    option_lines = [f".option {options}"] if options.strip() else []
    files = {}
    for name in corners.SPEC_CORNERS:
        corner = table[name]
        cards, label = setup.corner_cards(kit, corner)
        files[f"{name}.spice"] = "\n".join(
            [f"* {name} corner of {kit['title']} for the CACE benches ({label}), written by "
             "cinch_tone.characterise.cace_sheet"] + cards + option_lines
            + [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]) + "\n"
    cards, label = mismatch_cards(kit)
    files["mismatch.spice"] = "\n".join(
        [f"* typical process with mismatch on {kit['title']} for the CACE mc bench ({label}), written by "
         "cinch_tone.characterise.cace_sheet"] + cards + option_lines
        + [f".temp {table['tt']['temp']:g}"]) + "\n"
    return files


def mismatch_cards(kit):
    # Draw mismatch in every device kind that the generator holds
    if kit["name"] == "sky130":
        return setup.model_cards(kit, mismatch=True)
    folder = kit["root"] / setup.SG13G2_FOLDER
    sections = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerRES.lib", "res_typ_mismatch"),
                ("cornerCAP.lib", "cap_typ_mismatch")]
    return ([f".lib {folder / file} {section}" for file, section in sections],
            ", ".join(f"{file} {section}" for file, section in sections))


def xschemrc(kit_name):
    # Start xschem with the kit's set-up and this folder's cells
    kit = corners.kit_setup(kit_name)
    return ("# xschem start-up of the sized cells for CACE, written by cinch_tone.characterise.cace_sheet\n"
            f"source {kit['root'] / 'libs.tech/xschem/xschemrc'}\n"
            "append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]\n"
            "# Keep undo in memory, as runs that start together may clash on undo files\n"
            "set undo_type memory\n")


def write_setup(kit_name, build=paths.ROOT / "build"):
    build = pathlib.Path(build)
    written = []
    for name, text in corner_files(kit_name).items():
        path = build / "cace" / kit_name / "corners" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    path = build / kit_name / "xschem" / "xschemrc"
    if not path.parent.is_dir():
        raise SheetError(f"{path.parent} is missing; run make netlist first")
    path.write_text(xschemrc(kit_name))
    written.append(path)
    return written


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.characterise.cace_sheet",
                              description="write the CACE datasheets and testbenches of tonegen from the "
                                          "specification's limits and the plain testbenches")
    parser.add_argument("action", choices=("write", "check", "setup", "short"),
                        help="write or check the committed files, write the corner files and xschemrc under "
                             "build/ (setup), or write the short datasheet (short)")
    parser.add_argument("--kit", action="append", help="a kit (default both)")
    args = parser.parse_args(argv)
    kit_names = args.kit or list(KITS)
    try:
        for kit_name in kit_names:
            kits.check(kit_name, SheetError)
        if args.action == "setup":
            for kit_name in kit_names:
                for path in write_setup(kit_name):
                    print(f"cace_sheet: wrote {path}")
            return 0
        if args.action == "short":
            for kit_name in kit_names:
                path = paths.ROOT / "build" / "cace" / kit_name / "short" / "tonegen.yaml"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(datasheet(kit_name, corner_names=SHORT_CORNERS, samples=SAMPLES_SHORT,
                                          root="../../../.."))
                print(f"cace_sheet: wrote {path}")
            return 0
        files = {}
        for kit_name in kit_names:
            files.update(drawn(kit_name))
    except (SheetError, corners.CornersError, setup.SimulationError, design.DesignError, OSError) as error:
        print(f"cace_sheet: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    stale = [path for path, text in files.items() if not path.is_file() or path.read_text() != text]
    if args.action == "check":
        for path in stale:
            print(f"cace_sheet: {path} differs from what the writer gives", file=sys.stderr)
        print(f"cace_sheet: {len(files) - len(stale)} of {len(files)} files as written")
        return 1 if stale else 0
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(files[path])
        print(f"cace_sheet: wrote {path}")
    print(f"cace_sheet: {len(files)} files, {len(stale)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
