# CACE runs and their agreement with signoff
import importlib.util
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

from cinch_tone import arguments, paths
from cinch_tone.characterise import cace_sheet

SUMMARY_COLUMNS = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target", "Typ Value", "Max Limit",
                   "Max Value", "Status"]
ENTRIES = {"minimum": ("Min Limit", "Min Value"), "typical": ("Typ Target", "Typ Value"),
           "maximum": ("Max Limit", "Max Value")}
NUMBER = re.compile(r"^(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?: (\S+))?$")
BLANK = {"", "\u200b"}
# Tolerances of the agreement with signoff
# dB figures within 0.1 dB; currents and amplitude within 0.5%; counts and shares exactly.
DB_TOLERANCE = 0.1
RELATIVE_TOLERANCE = 0.005
RELATIVE_UNITS = {"mV", "uA"}
EXACT_UNITS = {"periods", ""}
# Scale signoff's figures into the datasheet's units
SIGNOFF_SCALE = {"mV": 1e3, "uA": 1e3}
CALCULATIONS = {"minimum": "minimum", "typical": "median", "maximum": "maximum"}


class CaceError(ValueError):
    pass


def load_yaml(path):
    try:
        import yaml
    except ImportError:
        raise CaceError("PyYAML is not installed; install the project with its cace extra") from None
    path = pathlib.Path(path)
    if not path.is_file():
        raise CaceError(f"datasheet {path} not found")
    try:
        return yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise CaceError(f"datasheet {path} is not valid YAML: {str(error).splitlines()[0]}") from None


def mapping(value, where):
    if not isinstance(value, dict) or not value:
        raise CaceError(f"{where} is not a table of entries")
    return value


def read_datasheet(path):
    # Check the datasheet before CACE reads it
    # CACE 2.13.0 exits 0 on a datasheet that it cannot read, so the checks come first.
    path = pathlib.Path(path)
    sheet = load_yaml(path)
    if not isinstance(sheet, dict):
        raise CaceError(f"datasheet {path} is not a table of keys")
    for key in ("name", "description", "PDK", "cace_format", "paths", "parameters"):
        if key not in sheet:
            raise CaceError(f"datasheet {path} has no {key}")
    if sheet["cace_format"] != cace_sheet.CACE_FORMAT:
        raise CaceError(f"datasheet {path} is in CACE format {sheet['cace_format']}, not {cace_sheet.CACE_FORMAT}")
    folders = mapping(sheet["paths"], f"{path}: paths")
    root = (path.parent / str(folders.get("root", "."))).resolve()
    templates = root / str(folders.get("templates", "templates"))
    schematic = root / str(folders.get("schematic", "xschem"))
    for suffix in (".sch", ".sym"):
        if not (schematic / f"{sheet['name']}{suffix}").is_file():
            raise CaceError(f"{schematic / sheet['name']}{suffix} is missing; run make netlist first")
    parameters = []
    for name, parameter in mapping(sheet["parameters"], f"{path}: parameters").items():
        where = f"{path}: parameter {name}"
        parameter = mapping(parameter, where)
        spec = mapping(parameter.get("spec"), f"{where}: spec")
        tool = mapping(parameter.get("tool"), f"{where}: tool")
        if list(tool) != ["ngspice"]:
            raise CaceError(f"{where} names the tool {', '.join(map(str, tool))}, not ngspice")
        settings = mapping(tool["ngspice"], f"{where}: ngspice")
        bench = settings.get("template")
        if not isinstance(bench, str) or not (templates / bench).is_file():
            raise CaceError(f"{where}: testbench {templates / str(bench)} is missing")
        variables = settings.get("variables")
        if not isinstance(variables, list) or not variables:
            raise CaceError(f"{where} lists no variables")
        for result, entries in spec.items():
            if result not in variables:
                raise CaceError(f"{where}: result {result} is none of its variables")
            entries = mapping(entries, f"{where}: result {result}")
            sides = [side for side in ENTRIES if side in entries]
            if not sides:
                raise CaceError(f"{where}: result {result} has no minimum, typical or maximum")
            for side in sides:
                value = mapping(entries[side], f"{where}: {result} {side}").get("value")
                if value != "any" and (isinstance(value, bool) or not isinstance(value, (int, float))):
                    raise CaceError(f"{where}: {result} {side} value {value!r} is neither a number nor any")
            parameters.append({"parameter": name, "result": result, "unit": str(entries.get("unit", "")),
                               "sides": sides, "bench": pathlib.Path(bench).stem,
                               "conditions": parameter.get("conditions", {}),
                               "calculation": {side: entries[side].get("calculation", CALCULATIONS[side])
                                               for side in sides}})
    return sheet, parameters


def summary_rows(text, source):
    # Read CACE's summary table
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CaceError(f"{source} holds no summary table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != SUMMARY_COLUMNS:
        raise CaceError(f"{source}: the summary table has the columns {header}, not {SUMMARY_COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise CaceError(f"{source}: a summary row has {len(cells)} cells, not {len(header)}: {line.strip()}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise CaceError(f"{source}: the summary table has no rows")
    return rows


def cell_number(text, unit, where):
    if text in BLANK:
        raise CaceError(f"{where} is empty")
    match = NUMBER.match(text)
    if not match or (match[2] or "") != unit:
        raise CaceError(f"{where} reads {text!r}, not a number in {unit or 'no unit'}")
    return float(match[1])


def reported(parameters, rows, source):
    # Pair each summary row with the datasheet's result, in order
    if len(rows) != len(parameters):
        raise CaceError(f"{source} has {len(rows)} rows; the datasheet has {len(parameters)} results")
    figures = []
    for item, row in zip(parameters, rows):
        where = f"{source}: {item['parameter']} {item['result']}"
        if row["Result"] != item["result"]:
            raise CaceError(f"{where}: the summary row is for {row['Result']!r}")
        status = row["Status"].split()[0] if row["Status"].split() else ""
        if status not in ("Pass", "Fail"):
            raise CaceError(f"{where}: CACE gives the status {row['Status']!r}")
        values = {side: cell_number(row[ENTRIES[side][1]], item["unit"], f"{where} {side}")
                  for side in item["sides"]}
        figures.append(dict(item, values=values, status=status))
    return figures


def netlist_source(kit_name, signoff=paths.ROOT / "signoff"):
    # Take the extracted netlist once the configuration names tonegen's layout
    path = pathlib.Path(signoff) / f"tonegen_{kit_name}.toml"
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaceError(f"sign-off configuration {path} cannot be read: {error}") from None
    cells = [cell for cell in table.get("cell", []) if cell.get("name") == "tonegen"]
    if len(cells) != 1:
        raise CaceError(f"{path} names tonegen {len(cells)} times, not once")
    return "pex" if cells[0].get("layout") else "schematic"


def place_extracted(kit_name, runs):
    # Hand CACE signoff's extracted netlist, newer than the layout, so that CACE extracts nothing itself
    # CACE's own Magic extraction differs from signoff's, whose netlist the sign-off simulates.
    source = pathlib.Path(runs) / "netlists" / "tonegen.spice"
    layout = paths.ROOT / "build" / kit_name / "tonegen.gds"
    if not source.is_file():
        raise CaceError(f"{source} is missing; run signoff run signoff/tonegen_{kit_name}.toml first, whose "
                        "extracted netlist CACE simulates")
    if not layout.is_file() or layout.stat().st_mtime > source.stat().st_mtime:
        raise CaceError(f"{layout} is missing or newer than {source}; run signoff again after the build")
    target = paths.ROOT / "build" / "cace" / kit_name / "netlist" / "pex" / "tonegen.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)
    return source, target


def run_cace(datasheet, run_path, jobs, log, source="schematic"):
    # Run CACE under this Python, which holds the project's cace extra
    if importlib.util.find_spec("cace") is None:
        raise CaceError(f"CACE is not installed for {sys.executable}; install CACE {cace_sheet.CACE_RELEASE} "
                        "with make setup-cace")
    version = subprocess.run([sys.executable, "-m", "cace", "--version"], capture_output=True, text=True)
    if cace_sheet.CACE_RELEASE not in version.stdout + version.stderr:
        raise CaceError(f"cace --version gives {(version.stdout + version.stderr).strip()!r}, not "
                        f"{cace_sheet.CACE_RELEASE}")
    sheet, parameters = read_datasheet(datasheet)
    run_path = pathlib.Path(run_path)
    if run_path.exists():
        shutil.rmtree(run_path)
    run_path.mkdir(parents=True)
    environment = dict(os.environ, PDK=sheet["PDK"])
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = [sys.executable, "-m", "cace", str(datasheet), "--source", source, "--run-path", str(run_path),
               "--no-progress-bar", "--no-plot", "-j", str(jobs), "--parallel-parameters",
               str(len(sheet["parameters"]))]
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                              cwd=paths.ROOT)
    seconds = time.monotonic() - start
    runs = sorted(run_path.glob("RUN_*/summary.md"))
    if len(runs) != 1:
        raise CaceError(f"CACE exited {done.returncode} and left {len(runs)} summaries in {run_path}; see {log}")
    figures = reported(parameters, summary_rows(runs[0].read_text(), runs[0]), runs[0])
    if done.returncode not in (0, 2):
        raise CaceError(f"CACE exited {done.returncode} (an error); see {log}")
    return runs[0], figures, done.returncode, seconds


def netlist_lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CaceError(f"netlist {path} is missing")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def same_netlist(theirs, ours):
    # Hold CACE's netlist of tonegen to the one that signoff simulates, comments aside
    cace_lines, own_lines = netlist_lines(theirs), netlist_lines(ours)
    for index, (cace_line, own_line) in enumerate(zip(cace_lines, own_lines)):
        if cace_line != own_line:
            raise CaceError(f"CACE's netlist {theirs} differs from {ours} at its line {index + 1} of devices: "
                            f"{cace_line!r} against {own_line!r}")
    if len(cace_lines) != len(own_lines):
        raise CaceError(f"CACE's netlist {theirs} has {len(cace_lines)} lines, {ours} {len(own_lines)}")
    return len(own_lines)


def post_values(path):
    # Read the figures that signoff took from fft.py
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("fft:"):
            continue
        parts = line.split(" = ")
        if len(parts) != 2:
            raise CaceError(f"{path}: unreadable line {line!r}")
        try:
            values[parts[0]] = float(parts[1])
        except ValueError:
            raise CaceError(f"{path}: {parts[0]} = {parts[1]!r} is not a number") from None
    if not values:
        raise CaceError(f"{path} holds no figures")
    return values


def signoff_runs(folder, bench, conditions):
    # Find signoff's runs under the datasheet's conditions
    base = pathlib.Path(folder) / "spec" / bench
    if "iterations" in conditions:
        samples = [int(sample) for sample in conditions["iterations"]["enumerate"]]
        found = {}
        for path in base.glob("*_sample_*/post.log"):
            sample = int(path.parent.name.rsplit("_sample_", 1)[1])
            if sample in samples:
                if sample in found:
                    raise CaceError(f"{base} holds sample {sample} twice")
                found[sample] = path
        wanted = samples
    else:
        wanted = list(conditions["corner"]["enumerate"])
        found = {name: base / name / "post.log" for name in wanted if (base / name / "post.log").is_file()}
    missing = [str(name) for name in wanted if name not in found]
    if missing:
        raise CaceError(f"{base} has no signoff run for {', '.join(missing)}")
    return [post_values(found[name]) for name in wanted]


def aggregate(values, calculation):
    if calculation == "minimum":
        return min(values)
    if calculation == "maximum":
        return max(values)
    if calculation == "median":
        return statistics.median(values)
    if calculation == "average":
        return statistics.fmean(values)
    raise CaceError(f"unknown calculation {calculation!r}")


def within(cace_value, signoff_value, unit):
    # Judge one figure against signoff's
    if unit in EXACT_UNITS:
        return cace_value == signoff_value, abs(cace_value - signoff_value)
    if unit in RELATIVE_UNITS:
        if signoff_value == 0:
            return cace_value == 0, abs(cace_value)
        share = abs(cace_value - signoff_value) / abs(signoff_value)
        return share <= RELATIVE_TOLERANCE, share
    difference = abs(cace_value - signoff_value)
    return difference <= DB_TOLERANCE, difference


def agreement(figures, folder):
    # Compare each reported figure with the same calculation over signoff's runs
    columns = {(bench, result): figure for bench, entry in cace_sheet.BENCHES.items()
               for result, figure, *_ in entry["figures"]}
    lines, misses = [], 0
    runs = {}
    for item in figures:
        key = (item["bench"], item["result"])
        if key not in columns:
            raise CaceError(f"the datasheet's result {item['result']} of {item['bench']} is no figure of fft.py")
        if item["bench"] not in runs:
            runs[item["bench"]] = signoff_runs(folder, item["bench"], item["conditions"])
        name = columns[key]
        try:
            series = [run[name] * SIGNOFF_SCALE.get(item["unit"], 1.0) for run in runs[item["bench"]]]
        except KeyError:
            raise CaceError(f"a signoff run of {item['bench']} has no figure {name}") from None
        for side in item["sides"]:
            theirs = aggregate(series, item["calculation"][side])
            ours = item["values"][side]
            agrees, difference = within(ours, theirs, item["unit"])
            misses += not agrees
            shown = f"{100 * difference:.3f}%" if item["unit"] in RELATIVE_UNITS else f"{difference:.4g}"
            lines.append(f"{item['parameter']:11} {item['result']:16} {side:8} {ours:12.6g} {theirs:12.6g} "
                         f"{shown:>10}  {'agrees' if agrees else 'DISAGREES'}")
    return lines, misses


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.characterise.cace_run",
                              description="run CACE on the tonegen datasheets and compare its figures with "
                                          "signoff's runs of the same benches")
    parser.add_argument("--kit", action="append", help="a kit (default both)")
    parser.add_argument("--short", action="store_true", help="run the short datasheet under build/cace/KIT/short")
    parser.add_argument("--signoff", metavar="FOLDER",
                        help="compare with signoff's runs in FOLDER/KIT (such as build/signoff, whose runs are "
                             "in tonegen_KIT)")
    parser.add_argument("-j", "--jobs", default="4", help="simulations at once (default 4)")
    args = parser.parse_args(argv)
    kit_names = args.kit or list(cace_sheet.KITS)
    failed = False
    try:
        jobs = int(args.jobs)
        if jobs < 1:
            raise ValueError
    except ValueError:
        print(f"cace_run: error: -j {args.jobs!r} is not a positive whole number", file=sys.stderr)
        return 2
    for kit_name in kit_names:
        try:
            if kit_name not in cace_sheet.KITS:
                raise CaceError(f"unknown kit {kit_name!r}; the kits are {', '.join(cace_sheet.KITS)}")
            folder = paths.ROOT / "build" / "cace" / kit_name / ("short" if args.short else "full")
            datasheet = (folder / "tonegen.yaml" if args.short
                         else paths.ROOT / "cace" / kit_name / "tonegen.yaml")
            folder.mkdir(parents=True, exist_ok=True)
            source = netlist_source(kit_name)
            runs = pathlib.Path(args.signoff) / f"tonegen_{kit_name}" if args.signoff is not None else None
            if source == "pex":
                if runs is None:
                    raise CaceError("tonegen has a layout, so CACE simulates signoff's extracted netlist; give "
                                    "--signoff")
                own, copied = place_extracted(kit_name, runs)
            else:
                own = paths.ROOT / "build" / kit_name / "sim" / "tonegen.spice"
            summary, figures, code, seconds = run_cace(datasheet.resolve(), folder / "runs", jobs,
                                                       folder / "cace.log", source)
            shutil.copyfile(summary, folder / "summary.md")
            count = same_netlist(paths.ROOT / "build" / "cace" / kit_name / "netlist" / source / "tonegen.spice",
                                 own)
            print(f"cace_run: {kit_name}: CACE simulated the {source} netlist of tonegen, equal to {own}, "
                  f"{count} lines without comments")
            print(f"cace_run: {kit_name}: CACE ran {datasheet} in {seconds:.0f} s; summary in "
                  f"{folder / 'summary.md'}")
            failing = [f"{item['parameter']} {item['result']}" for item in figures if item["status"] != "Pass"]
            if code != 0 or failing:
                print(f"cace_run: {kit_name}: CACE finds the specification missed: {', '.join(failing)}",
                      file=sys.stderr)
                failed = True
            if args.signoff is None:
                print(f"cace_run: {kit_name}: not compared with signoff; give --signoff to compare")
            else:
                lines, misses = agreement(figures, runs)
                print(f"{'parameter':11} {'result':16} {'entry':8} {'CACE':>12} {'signoff':>12} "
                      f"{'difference':>10}")
                for line in lines:
                    print(line)
                print(f"cace_run: {kit_name}: {len(lines) - misses} of {len(lines)} figures agree with "
                      f"signoff's runs in {runs}")
                failed |= misses > 0
        except (CaceError, cace_sheet.SheetError, OSError) as error:
            print(f"cace_run: {kit_name}: error: {paths.plain(error)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
