# Characterisation tables of a sign-off run
import json
import math
import pathlib
import re
import sys

import numpy as np

from cinch_tone import arguments, design as design_file, paths
from cinch_tone import kit as kits
from cinch_tone.sizing import yield_model

CORNERS = ("tt", "ss_hot", "ff_cold")
BENCHES = ("tone", "startup", "mc", "bias_startup")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
PROGRESS_PREFIX = "fft: "
STOP_TIME = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.M)
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
CONFIGURATION = re.compile(r"tonegen_([A-Za-z0-9]+)")
YIELD_ROW = "sfdr_yield"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?$")

# Read ngspice's own run time
# ngspice prints no time after a .control section, so each bench ends its section with rusage. The
# elapsed time counts from ngspice's start, and a copied run folder keeps it where file times are lost.
ELAPSED_TIME = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.M)

# Compare each tone figure with the design file's corner prediction
# The spectrum figures come from [prediction.<corner>.schematic] for a run on the schematic, which has
# no wiring, and from [prediction.<corner>] for an extracted one. A row without a key has no prediction.
TONE_ROWS = (
    ("HD2", "dBc", "hd2_dbc", None, "{:.2f}"),
    ("HD3", "dBc", "hd3_dbc", "hd3_dbc", "{:.2f}"),
    ("HD5", "dBc", "hd5_dbc", "hd5_dbc", "{:.2f}"),
    ("HD7", "dBc", "hd7_dbc", "hd7_dbc", "{:.2f}"),
    ("HD9", "dBc", "hd9_dbc", "hd9_dbc", "{:.2f}"),
    ("THD", "dB", "thd_db", "thd_db", "{:.2f}"),
    ("amplitude", "Vpp", "amplitude_vpp", "amplitude_vpp", "{:.4f}"),
    ("supply current", "mA", "idd_ma", "supply_ma", "{:.4f}"),
    ("settling of the window", "dB", "settling_db", None, "{:+.5f}"),
)
SPECTRUM_KEYS = ("hd3_dbc", "hd5_dbc", "hd7_dbc", "hd9_dbc", "thd_db", "amplitude_vpp")
NETLISTS = ("schematic", "extracted")
FLOOR_DBC = -200.0


class CharacteriseError(ValueError):
    pass


def read_figures(path):
    # Read the name = value lines of a post script's log
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith(PROGRESS_PREFIX):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{path} line {number}: {line.strip()!r} is not a figure")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{path} line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path} line {number}: {match.group(1)} is not finite")
        if match.group(1) in values:
            raise CharacteriseError(f"{path} line {number}: {match.group(1)} is printed twice")
        values[match.group(1)] = value
    if not values:
        raise CharacteriseError(f"{path} holds no figure")
    return values


def figure(values, name, path):
    if name not in values:
        raise CharacteriseError(f"{path} has no {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteriseError(f"{path}: {name} = {value!r} is not a finite number")
    return value


def spice_number(text):
    match = SPICE_NUMBER.match(text.lower())
    if not match:
        raise CharacteriseError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def simulated_seconds(folder):
    # Read the stop time of the deck's transient
    deck = pathlib.Path(folder) / "run.sp"
    if not deck.is_file():
        raise CharacteriseError(f"{deck} not found")
    stops = STOP_TIME.findall(deck.read_text())
    if len(stops) != 1:
        raise CharacteriseError(f"{deck} holds {len(stops)} tran lines, not one")
    return spice_number(stops[0][1])


def wall_seconds(folder):
    # Read the run's elapsed time
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise CharacteriseError(f"{log} not found")
    found = ELAPSED_TIME.findall(log.read_text(errors="replace"))
    if not found:
        raise CharacteriseError(f"{log} holds no elapsed time of ngspice, so the run time is unknown; end the "
                                "bench's .control section with rusage and run signoff again")
    if len(found) > 1:
        raise CharacteriseError(f"{log} holds {len(found)} elapsed times of ngspice, not one; call rusage once, "
                                "at the end of the bench's .control section")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CharacteriseError(f"{log}: the elapsed time {found[0]!r} is not a number") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise CharacteriseError(f"{log}: the elapsed time {found[0]} is not a time in seconds")
    return seconds


def read_report(folder):
    # Read the signoff report
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise CharacteriseError(f"{path} not found, so the run has no verdict; copy the whole run folder, or run "
                                "signoff run on the configuration until it prints its verdict")
    try:
        report = json.loads(path.read_text())
    except (ValueError, RecursionError):
        raise CharacteriseError(f"{path} is not a signoff report in JSON; run signoff run on the configuration "
                                "again") from None
    if not isinstance(report, dict):
        raise CharacteriseError(f"{path} is not a signoff report, which is a JSON object")
    if not isinstance(report.get("name"), str):
        raise CharacteriseError(f"{path} names no configuration")
    if report.get("verdict") not in VERDICTS:
        raise CharacteriseError(f"{path}: the verdict {report.get('verdict')!r} is not one of {', '.join(VERDICTS)}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict) \
            or not isinstance(checks["spec"].get("status"), str):
        raise CharacteriseError(f"{path} holds no result of the spec check; run signoff run on the configuration "
                                "with --only spec or without --only")
    return {"path": path, "name": report["name"], "verdict": report["verdict"], "spec": checks["spec"]["status"]}


def configuration_kit(name, where):
    # Take the kit from tonegen_<kit>
    match = CONFIGURATION.fullmatch(name)
    if not match:
        raise CharacteriseError(f"{where} names the configuration {name!r}, which is no tonegen_<kit>; the kits are "
                                f"{', '.join(kits.NAMES)}")
    if match.group(1) not in kits.NAMES:
        raise CharacteriseError(f"{where} names the configuration {name}, of unknown kit {match.group(1)!r}; the kits "
                                f"are {', '.join(kits.NAMES)}")
    return match.group(1)


def run_kit(folder, report):
    # Match folder name and report
    # signoff names the run folder after the configuration. A copy under another name keeps only the report's.
    kit = configuration_kit(report["name"], report["path"])
    name = pathlib.Path(folder).resolve().name
    if name.startswith("tonegen_"):
        named = configuration_kit(name.split(".")[0], f"the run folder {folder}")
        if named != kit:
            raise CharacteriseError(f"the run folder {folder} is named for {kits.title(named)}, but its report.json "
                                    f"is of {report['name']} on {kits.title(kit)}; the folder holds another kit's run")
    return kit


def check_design_kit(design, design_path, folder, kit):
    design_kit = design_file.kit_name(design)
    if design_kit != kit:
        raise CharacteriseError(f"the design file {design_path} is sized for {kits.title(design_kit)}, but {folder} "
                                f"holds a {kits.title(kit)} run; give design/{kit}.toml or its copy")
    return design_kit


def yield_samples(kit):
    # Read the yield row's samples
    path = paths.ROOT / "signoff" / f"tonegen_{kit}.limits.toml"
    limits = design_file.read_toml(path, "limits file", CharacteriseError)
    rows = limits.get("spec")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == YIELD_ROW] \
        if isinstance(rows, list) else []
    if len(found) != 1:
        raise CharacteriseError(f"{path} holds {len(found)} {YIELD_ROW} rows, not one")
    samples = found[0].get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise CharacteriseError(f"{path}: the {YIELD_ROW} row's samples = {samples!r} is not a count of 2 or more")
    return path, samples


def run_folders(spec, bench):
    folder = pathlib.Path(spec) / bench
    if not folder.is_dir():
        raise CharacteriseError(f"{folder} not found; run signoff first")
    folders = sorted(path for path in folder.iterdir() if path.is_dir())
    if not folders:
        raise CharacteriseError(f"{folder} holds no run")
    return folders


def netlist_of(spec):
    # Read which netlist the rows were judged on
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        raise CharacteriseError(f"{path} not found, so the netlist of the run is unknown; copy the whole run folder")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[-1] != "netlist":
        raise CharacteriseError(f"{path} has no netlist column")
    found = {line.split(",")[-1] for line in lines[1:] if line.strip()}
    if len(found) != 1 or not found <= set(NETLISTS):
        raise CharacteriseError(f"{path} names the netlists {sorted(found)}, not one of {', '.join(NETLISTS)}")
    return found.pop()


def prediction_tables(design, netlist):
    # Pick each corner's table for the netlist
    predictions = design.get("prediction")
    if not isinstance(predictions, dict):
        raise CharacteriseError("the design file has no [prediction] table")
    tables = {}
    for corner in CORNERS:
        table = predictions.get(corner)
        if not isinstance(table, dict):
            raise CharacteriseError(f"the design file has no [prediction.{corner}] table")
        spectrum, where = table, f"[prediction.{corner}]"
        if netlist == "schematic":
            spectrum, where = table.get("schematic"), f"[prediction.{corner}.schematic]"
            if not isinstance(spectrum, dict):
                raise CharacteriseError(f"the design file has no {where} table for a run on the schematic; run "
                                        "cinch-tone size again")
        tables[corner] = {key: (spectrum if key in SPECTRUM_KEYS else table, where if key in SPECTRUM_KEYS
                                else f"[prediction.{corner}]") for key in SPECTRUM_KEYS + ("supply_ma",)}
    return tables


def shown(value, style):
    return "floor" if style.endswith(".2f}") and value <= FLOOR_DBC else style.format(value)


def corner_rows(spec, design, netlist):
    # Set simulation beside prediction at each corner
    tables = prediction_tables(design, netlist)
    rows = []
    tone = {corner: pathlib.Path(spec) / "tone" / corner / "post.log" for corner in CORNERS}
    startup = {corner: pathlib.Path(spec) / "startup" / corner / "post.log" for corner in CORNERS}
    for label, unit, simulated, predicted, style in TONE_ROWS:
        row = [label, unit]
        for corner in CORNERS:
            value = figure(read_figures(tone[corner]), simulated, tone[corner])
            expected = ""
            if predicted is not None:
                table, where = tables[corner][predicted]
                expected = shown(figure(table, predicted, where), style)
            row += [shown(value, style), expected]
        rows.append(row)
    for label, unit, name, style in (("start-up", "periods", "startup_periods", "{:g}"),
                                     ("settling of the start-up window", "dB", "settling_db", "{:+.5f}")):
        row = [label, unit]
        for corner in CORNERS:
            row += [style.format(figure(read_figures(startup[corner]), name, startup[corner])), ""]
        rows.append(row)
    return rows


def check_sample_count(spec, kit):
    # Refuse a wrong run count
    path, samples = yield_samples(kit)
    count = len(run_folders(spec, "mc"))
    limits = path.relative_to(paths.ROOT)
    if count != samples:
        raise CharacteriseError(f"{pathlib.Path(spec) / 'mc'} holds {count} Monte Carlo run"
                                f"{'' if count == 1 else 's'}, but the {YIELD_ROW} row of {limits} asks for "
                                f"{samples}; copy the whole run folder, or run signoff run on the configuration again")
    return limits, samples


def yield_rows(spec, design):
    # Count the Monte Carlo samples that pass
    passes = []
    sfdr = []
    settling = []
    for folder in run_folders(spec, "mc"):
        path = folder / "post.log"
        values = read_figures(path)
        value = figure(values, "sfdr_pass", path)
        if value not in (0.0, 1.0):
            raise CharacteriseError(f"{path}: sfdr_pass = {value:g} is neither 0 nor 1")
        passes.append(value == 1.0)
        sfdr.append(figure(values, "sfdr_dbc", path))
        settling.append(figure(values, "settling_db", path))
    share = yield_model.share_of(passes)
    prediction = design.get("prediction", {})
    try:
        predicted = figure(prediction, "spec_yield_share", "[prediction]")
        low, high = (figure({"bound": value}, "bound", "[prediction] spec_yield_interval")
                     for value in prediction["spec_yield_interval"])
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError("the design file's [prediction] lacks spec_yield_share or spec_yield_interval") \
            from None
    if not 0 <= low <= predicted <= high <= 1:
        raise CharacteriseError(f"the design file's yield {predicted:g} and interval {low:g} to {high:g} are not "
                                "shares in order")
    return [
        ["simulated", f"{share.passed}/{share.samples}", f"{100 * share.share:.1f}",
         f"{100 * share.low:.1f} to {100 * share.high:.1f}", f"{np.mean(sfdr):.2f}", f"{np.std(sfdr, ddof=1):.3f}"
         if len(sfdr) > 1 else "", f"{min(sfdr):.2f}", f"{max(settling, key=abs):+.5f}"],
        ["tool", "", f"{100 * predicted:.1f}", f"{100 * low:.1f} to {100 * high:.1f}", "", "", "", ""],
    ]


def time_rows(spec):
    # Sum each bench's runs
    rows = []
    for bench in BENCHES:
        folders = run_folders(spec, bench)
        walls = [wall_seconds(folder) for folder in folders]
        stops = {simulated_seconds(folder) for folder in folders}
        if len(stops) != 1:
            raise CharacteriseError(f"the runs of {bench} stop at different times: {sorted(stops)}")
        stop = stops.pop()
        simulated = f"{stop * 1e6:g} us" if stop < 1e-4 else f"{stop * 1e3:g} ms"
        rows.append([bench, str(len(folders)), simulated, f"{np.mean(walls):.0f}", f"{max(walls):.0f}",
                     f"{sum(walls):.0f}"])
    return rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(folder, design_path):
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise CharacteriseError(f"{spec} not found; run signoff run on the configuration first")

    # Check kits of run and design
    signoff = read_report(folder)
    kit = run_kit(folder, signoff)
    design = design_file.load(design_path)
    check_design_kit(design, design_path, folder, kit)
    limits, samples = check_sample_count(spec, kit)
    netlist = netlist_of(spec)
    named = pathlib.Path(folder).resolve().name.startswith("tonegen_")
    read_rows = [["configuration", "report.json", signoff["name"]],
                 ["kit", f"{'run folder name, ' if named else ''}report.json and design file", kits.title(kit)],
                 ["verdict", "report.json", f"SIGNOFF {signoff['verdict']}"],
                 ["spec check", "report.json", signoff["spec"]],
                 ["Monte Carlo runs", f"spec/mc against {YIELD_ROW} in {limits}", f"{samples} of {samples}"],
                 ["run times", "run.log of each run", "ngspice's total elapsed time"],
                 ["netlist", "spec/values.csv", netlist]]
    corner_header = ["quantity", "unit"] + [f"{corner} {source}" for corner in CORNERS for source in ("sim", "tool")]
    yield_header = ["source", "passed", "yield %", "95% interval %", "SFDR mean dBc", "SFDR sigma dB",
                    "SFDR least dBc", "settling farthest dB"]
    time_header = ["bench", "runs", "simulated", "wall s, mean", "wall s, longest", "core-s"]
    return "\n\n".join([markdown(["read", "from", "value"], read_rows),
                        markdown(corner_header, corner_rows(spec, design, netlist)),
                        markdown(yield_header, yield_rows(spec, design)),
                        markdown(time_header, time_rows(spec))])


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.characterise.tables",
                              description="Print the corner, yield and time tables of a signoff run.")
    parser.add_argument("folder", help="the run's folder, for example build/signoff/tonegen_sky130")
    parser.add_argument("design", help="the design file whose predictions stand beside the figures")
    args = parser.parse_args(argv)
    try:
        text = report(args.folder, args.design)
    except (CharacteriseError, design_file.DesignError, yield_model.YieldError, OSError) as error:
        print(f"characterise: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    print(f"characterise: read {args.folder} and {args.design}", file=sys.stderr)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
