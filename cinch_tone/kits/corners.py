# Corner behaviour of the amplitude and filter parts
import math
import os
import pathlib
import sys
import time

import numpy as np

from cinch_tone import arguments, design, paths
from cinch_tone import kit as kits
from cinch_tone.kits import ngspice, pelgrom, setup
from cinch_tone.table import print_table

SIGNOFF_DIRECTORY = paths.ROOT / "signoff"
CORNER_NAMES = ("tt", "tt_low", "ss_hot", "ff_cold")
SPEC_CORNERS = ("tt", "ss_hot", "ff_cold")
LOW_SUPPLY = "tt_low"
PARTS = ("resistor", "body", "capacitor", "bias")

BIAS_WIDTHS = (1.0, 2.0, 4.0, 8.0)
BIAS_LENGTH = 4.0
BIAS_CURRENTS = (2.5e-6, 5e-6, 10e-6)
SWEEP_STEP = 0.001
CAPACITOR_SIDES = (5.0, 10.0, 20.0, 40.0)
REFERENCE_SIDE = 20.0
RAMP_SLOPE = 1e7
TRANSIENT_STEP = 1e-9
TRANSIENT_STOP = 100e-9

KITS = {
    "sky130": {
        "limits": "tonegen_sky130.limits.toml",
        "passives": ("typ", "high", "low"),
        "capacitor": kits.FACTS["sky130"]["capacitor"],
        "resistor_width": 2.85,
        "resistor_lengths": (5.0, 10.0, 20.0, 40.0),
        "reference_length": 20.0,
    },
    "sg13g2": {
        "limits": "tonegen_sg13g2.limits.toml",
        "passives": ("typ", "wcs", "bcs"),
        "capacitor": kits.FACTS["sg13g2"]["capacitor"],
        "resistor_width": 2.0,
        "resistor_lengths": (4.0, 8.0, 16.0, 32.0),
        "reference_length": 16.0,
    },
}

RESISTOR_KEYS = ("ohm_per_square", "end_ohm", "reference_ohm")
CAPACITOR_KEYS = ("ff_per_um2", "ff_per_um", "reference_ff")
BODY_KEYS = ("ff_per_um", "end_ff", "reference_ff")


class CornersError(ValueError):
    pass


def progress(text):
    print(f"corners: {text}", flush=True)


def kit_setup(name):
    kits.check(name, CornersError)
    kit = dict(setup.kit_setup(name, CornersError), **KITS[name])
    if name == "sky130":
        library = kit["root"] / setup.SKY130_LIBRARY
    else:
        library = kit["root"] / setup.SG13G2_FOLDER / "cornerCAP.lib"
    if not library.is_file():
        raise CornersError(f"{library} is missing; the {kit['title']} kit is not installed")
    return kit


def read_corners_of_specification(kit, directory=SIGNOFF_DIRECTORY):
    path = pathlib.Path(directory) / kit["limits"]
    specification = design.read_toml(path, "specification", CornersError)

    # Take the three corners
    found = {}
    for entry in specification.get("corner", []):
        name = entry.get("name")
        if name not in SPEC_CORNERS:
            continue
        try:
            corner = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                      "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        except (KeyError, TypeError, ValueError):
            raise CornersError(f"{path}: corner {name} needs process, vdd and temp") from None
        for part in ("res", "cap"):
            if corner[part] not in kit["passives"]:
                raise CornersError(f"{path}: corner {name} has {part} {corner[part]!r}; on {kit['title']} it is "
                                   f"one of {', '.join(kit['passives'])}")
        found[name] = corner
    missing = [name for name in SPEC_CORNERS if name not in found]
    if missing:
        raise CornersError(f"{path} has no corner {', '.join(missing)}")

    # Add the low-supply point
    rows = [entry for entry in specification.get("spec", []) if entry.get("name") == "sfdr_yield"]
    try:
        low = float(rows[0]["at"]["vdd"])
    except (IndexError, KeyError, TypeError, ValueError):
        raise CornersError(f"{path}: the sfdr_yield row gives no supply in its 'at' table") from None
    found[LOW_SUPPLY] = dict(found["tt"], vdd=low)
    return {name: found[name] for name in CORNER_NAMES}


# The deck runner reads only currents through sources named vd or vr, in an even count, so
# every deck here measures currents through such sources, four devices a deck
def resistor_deck(kit, corner):
    width = kit["resistor_width"]
    lines = setup.header(kit, f"cinch-tone corners {kit['name']} {kit['resistor']} W {width:g} um", corner)
    lines += [f"vr rr 0 {pelgrom.RESISTOR_VOLTAGE:g}"]
    for index, length in enumerate(kit["resistor_lengths"]):
        lines.append(f"vr{index} rr r{index} 0")
        lines.append(f"x{index} r{index} 0 0 {kit['resistor']} w={ngspice.spice_size(kit, width)} "
                     f"l={ngspice.spice_size(kit, length)}")
    saved = [f"i(vr{index})" for index in range(len(kit["resistor_lengths"]))]
    return "\n".join(lines + setup.control_lines(saved, "op")) + "\n"


def capacitor_deck(kit, corner):
    lines = setup.header(kit, f"cinch-tone corners {kit['name']} {kit['capacitor']} squares", corner)
    lines += [".options method=gear interp"]

    # Ramp past the window
    ramp_end = 2 * TRANSIENT_STOP
    lines.append(f"vc cc 0 pwl(0 0 {ramp_end:g} {RAMP_SLOPE * ramp_end:g})")
    for index, side in enumerate(CAPACITOR_SIDES):
        size = ngspice.spice_size(kit, side)
        lines.append(f"vd{index} cc c{index} 0")
        lines.append(f"x{index} c{index} 0 {kit['capacitor']} w={size} l={size}")
    saved = [f"i(vd{index})" for index in range(len(CAPACITOR_SIDES))]
    analysis = f"tran {TRANSIENT_STEP:g} {TRANSIENT_STOP:g} 0 {TRANSIENT_STEP:g}"
    return "\n".join(lines + setup.control_lines(saved, analysis)) + "\n"


def body_deck(kit, corner):
    # Ramp both ends of each segment together, so only its body capacitance draws current
    width = kit["resistor_width"]
    lines = setup.header(kit, f"cinch-tone corners {kit['name']} {kit['resistor']} body, W {width:g} um", corner)
    lines += [".options method=gear interp"]
    ramp_end = 2 * TRANSIENT_STOP
    lines.append(f"vc cc 0 pwl(0 0 {ramp_end:g} {RAMP_SLOPE * ramp_end:g})")
    for index, length in enumerate(kit["resistor_lengths"]):
        lines.append(f"vd{index} cc b{index} 0")
        lines.append(f"x{index} b{index} b{index} 0 {kit['resistor']} w={ngspice.spice_size(kit, width)} "
                     f"l={ngspice.spice_size(kit, length)}")
    saved = [f"i(vd{index})" for index in range(len(kit["resistor_lengths"]))]
    analysis = f"tran {TRANSIENT_STEP:g} {TRANSIENT_STOP:g} 0 {TRANSIENT_STEP:g}"
    return "\n".join(lines + setup.control_lines(saved, analysis)) + "\n"


def bias_deck(kit, corner):
    lines = setup.header(kit, f"cinch-tone corners {kit['name']} diode-connected {kit['nmos']} L {BIAS_LENGTH:g} um",
                         corner)
    lines += ["vg g 0 0"]
    for index, width in enumerate(BIAS_WIDTHS):
        lines.append(f"vd{index} g d{index} 0")
        lines.append(f"x{index} d{index} d{index} 0 0 {kit['nmos']} w={ngspice.spice_size(kit, width)} "
                     f"l={ngspice.spice_size(kit, BIAS_LENGTH)}")
    saved = [f"i(vd{index})" for index in range(len(BIAS_WIDTHS))]
    return "\n".join(lines + setup.control_lines(saved, f"dc vg 0 {kit['supply']:g} {SWEEP_STEP:g}")) + "\n"


DECKS = {"resistor": (resistor_deck, False), "body": (body_deck, True), "capacitor": (capacitor_deck, True),
         "bias": (bias_deck, True)}


def run_corner_decks(kit_name, work, suffix, write_deck, pairs, swept, purpose, workers=None):
    # Run one deck a sizing corner
    # write_deck(kit, name, corner) gives each deck; the run folders are work/<corner>_<suffix>.
    ngspice.require_ngspice(purpose)
    kit = kit_setup(kit_name)
    specified = read_corners_of_specification(kit)
    jobs = {}
    for name in CORNER_NAMES:
        text = write_deck(kit, name, specified[name])
        jobs[name] = ngspice.deck_job(kit, pathlib.Path(work) / f"{name}_{suffix}", text, pairs, None, swept)
    found = ngspice.run_jobs(list(jobs.values()), min(len(jobs), workers or os.cpu_count() or 1))
    ngspice.refuse_logged_errors(jobs.values())
    return {name: found[job["folder"]] for name, job in jobs.items()}, {name: job["folder"] for name, job in jobs.items()}


def device_count(kit, part):
    return {"resistor": len(kit["resistor_lengths"]), "body": len(kit["resistor_lengths"]),
            "capacitor": len(CAPACITOR_SIDES), "bias": len(BIAS_WIDTHS)}[part]


def plan_jobs(kit, corners, parts, work):
    # Share identical decks
    # The low-supply point thus shares every deck of tt, since no deck here draws from VDD.
    jobs, uses = {}, {}
    for name, corner in corners.items():
        try:
            corner["models"] = setup.model_cards(kit, corner)[1]
        except setup.SimulationError as error:
            raise CornersError(str(error)) from None
        for part in parts:
            writer, swept = DECKS[part]
            text = writer(kit, corner)
            count = device_count(kit, part)
            if count % 2:
                raise CornersError(f"the {part} deck holds {count} devices; the runner takes an even count")
            if text not in jobs:
                folder = pathlib.Path(work) / f"{name}_{part}"
                jobs[text] = ngspice.deck_job(kit, folder, text, count // 2, None, swept)
            uses[(name, part)] = jobs[text]
    return list(jobs.values()), uses


def resistor_values(kit, currents):
    width = kit["resistor_width"]
    lengths = np.array(kit["resistor_lengths"])
    resistance = pelgrom.RESISTOR_VOLTAGE / currents[0]

    # Fit squares and end resistance
    squares = lengths / width
    slope, end = np.polyfit(squares, resistance, 1)
    reference = float(resistance[list(lengths).index(kit["reference_length"])])
    worst = float(np.max(np.abs((slope * squares + end) / resistance - 1)))
    return {"ohm_per_square": float(slope), "end_ohm": float(end), "reference_ohm": reference}, worst


def ramp_capacitance(time_points, currents, part):
    late = time_points >= TRANSIENT_STOP / 2
    if np.count_nonzero(late) < 10:
        raise CornersError(f"the {part} ramp holds {np.count_nonzero(late)} samples in its second half")
    return 1e15 * np.mean(currents[late], axis=0) / RAMP_SLOPE


def body_values(kit, time_points, currents):
    capacitance = ramp_capacitance(time_points, currents, "body")
    lengths = np.array(kit["resistor_lengths"])

    # Fit length and heads
    slope, end = np.polyfit(lengths, capacitance, 1)
    worst = float(np.max(np.abs((slope * lengths + end) / capacitance - 1)))
    reference = float(capacitance[list(lengths).index(kit["reference_length"])])
    return {"ff_per_um": float(slope), "end_ff": float(end), "reference_ff": reference}, worst


def capacitor_values(time_points, currents):
    capacitance = ramp_capacitance(time_points, currents, "capacitor")
    sides = np.array(CAPACITOR_SIDES)

    # Fit area and perimeter
    basis = np.column_stack([sides ** 2, 4 * sides]) / capacitance[:, None]
    (area, perimeter), *_ = np.linalg.lstsq(basis, np.ones(len(sides)), rcond=None)
    worst = float(np.max(np.abs(basis @ np.array([area, perimeter]) - 1)))
    reference = float(capacitance[CAPACITOR_SIDES.index(REFERENCE_SIDE)])
    return {"ff_per_um2": float(area), "ff_per_um": float(perimeter), "reference_ff": reference}, worst


def bias_values(kit, gate, currents, label):
    log_current = np.log(np.maximum(currents, 1e-30))
    columns = [pelgrom.gate_at_current(gate, log_current, math.log(current), label) for current in BIAS_CURRENTS]
    return {"vgs_v": np.column_stack(columns).tolist()}, None


def extract(kit, part, result, label):
    sweep, currents = result
    if part == "resistor":
        return resistor_values(kit, currents)
    if part == "capacitor":
        return capacitor_values(sweep, currents)
    if part == "body":
        return body_values(kit, sweep, currents)
    return bias_values(kit, sweep, currents, label)


def measure(kit_name, work, corner_names=CORNER_NAMES, parts=PARTS, workers=1, limits=SIGNOFF_DIRECTORY):
    kit = kit_setup(kit_name)
    corners = read_corners_of_specification(kit, limits)
    corners = {name: corners[name] for name in corner_names}
    jobs, uses = plan_jobs(kit, corners, parts, work)
    progress(f"{kit['title']}: {len(jobs)} ngspice runs for {len(corners)} corners, {workers} workers, "
             f"run folders under {work}")

    # Run the decks
    try:
        ngspice.require_ngspice("the corners cannot be simulated")
        results = ngspice.run_jobs(jobs, workers, progress)
        ngspice.refuse_logged_errors(jobs)
    except ngspice.SimulationError as error:
        raise CornersError(str(error)) from None

    # Extract each corner's values
    worst = {}
    for name, corner in corners.items():
        for part in parts:
            label = f"{name} {part}"
            try:
                corner[part], residual = extract(kit, part, results[uses[(name, part)]["folder"]], label)
            except pelgrom.PelgromError as error:
                raise CornersError(str(error)) from None
            if residual is not None:
                worst[part] = max(worst.get(part, 0.0), residual)
    return kit, corners, worst


def number(value):
    return f"{value:.6g}"


def corners_text(kit, command, corners, worst):
    width = kit["resistor_width"]
    lines = [f"# Written by {command}", f'kit = "{kit["name"]}"', "", "[run]", f'command = "{command}"',
             f'resistor = "{kit["resistor"]}, W {width:g} um, L '
             f'{" ".join(f"{length:g}" for length in kit["resistor_lengths"])} um at {pelgrom.RESISTOR_VOLTAGE:g} V; '
             f'R = ohm_per_square x L / W + end_ohm"',
             f"resistor_width_um = {width:g}", f"reference_length_um = {kit['reference_length']:g}",
             f"resistor_worst_fit_pct = {100 * worst.get('resistor', 0):.4f}",
             f'capacitor = "{kit["capacitor"]}, squares of {" ".join(f"{side:g}" for side in CAPACITOR_SIDES)} um, '
             f'ramp of {RAMP_SLOPE * 1e-6:g} V/us; C = ff_per_um2 x area + ff_per_um x perimeter"',
             f"reference_side_um = {REFERENCE_SIDE:g}",
             f"capacitor_worst_fit_pct = {100 * worst.get('capacitor', 0):.4f}",
             f'body = "{kit["resistor"]}, W {width:g} um, both ends on the same ramp; '
             f'C = ff_per_um x L + end_ff, half at each end"',
             f"body_worst_fit_pct = {100 * worst.get('body', 0):.4f}",
             f'bias = "diode-connected {kit["nmos"]}, source and bulk at ground; vgs_v holds a row for each '
             f'width and a column for each current"',
             f"bias_widths_um = [{', '.join(f'{width:g}' for width in BIAS_WIDTHS)}]",
             f"bias_length_um = {BIAS_LENGTH:g}",
             f"bias_currents_ua = [{', '.join(f'{1e6 * current:g}' for current in BIAS_CURRENTS)}]"]
    for name, corner in corners.items():
        lines += ["", f"[corner.{name}]", f'process = "{corner["process"]}"', f'res = "{corner["res"]}"',
                  f'cap = "{corner["cap"]}"', f"vdd = {corner['vdd']:g}", f"temp = {corner['temp']:g}",
                  f'models = "{corner["models"]}"']
        if "resistor" in corner:
            lines += ["", f"[corner.{name}.resistor]"] + [f"{key} = {number(corner['resistor'][key])}"
                                                          for key in RESISTOR_KEYS]
        if "body" in corner:
            lines += ["", f"[corner.{name}.body]"] + [f"{key} = {number(corner['body'][key])}" for key in BODY_KEYS]
        if "capacitor" in corner:
            lines += ["", f"[corner.{name}.capacitor]"] + [f"{key} = {number(corner['capacitor'][key])}"
                                                           for key in CAPACITOR_KEYS]
        if "bias" in corner:
            rows = ", ".join("[" + ", ".join(number(value) for value in row) + "]" for row in corner["bias"]["vgs_v"])
            lines += ["", f"[corner.{name}.bias]", f"vgs_v = [{rows}]"]
    return "\n".join(lines) + "\n"


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CornersError(f"{where} = {value!r} is not a finite positive number")
    return float(value)


def read_corners(path):
    path = pathlib.Path(path)
    table = design.read_toml(path, "corner file", CornersError)
    run = table.get("run")
    if not isinstance(run, dict):
        raise CornersError(f"corner file {path} has no [run] table")
    for key in ("bias_widths_um", "bias_currents_ua"):
        if not isinstance(run.get(key), list) or not run[key]:
            raise CornersError(f"corner file {path}: [run] has no list {key}")
        run[key] = [positive(value, f"[run] {key}") for value in run[key]]
    for key in ("resistor_width_um", "reference_length_um", "reference_side_um", "bias_length_um"):
        run[key] = positive(run.get(key), f"[run] {key}")

    # Check every corner
    corners = table.get("corner")
    if not isinstance(corners, dict):
        raise CornersError(f"corner file {path} has no [corner] tables")
    for name in CORNER_NAMES:
        corner = corners.get(name)
        if not isinstance(corner, dict):
            raise CornersError(f"corner file {path} has no corner {name}")
        for key in ("vdd", "temp"):
            if isinstance(corner.get(key), bool) or not isinstance(corner.get(key), (int, float)):
                raise CornersError(f"corner file {path}: corner {name} has no number {key}")
        positive(corner["vdd"], f"[corner.{name}] vdd")
        for part, keys in (("resistor", RESISTOR_KEYS), ("body", BODY_KEYS), ("capacitor", CAPACITOR_KEYS)):
            values = corner.get(part)
            if not isinstance(values, dict):
                raise CornersError(f"corner file {path}: corner {name} has no {part} table")
            for key in keys:
                values[key] = positive(values.get(key), f"[corner.{name}.{part}] {key}")
        rows = corner.get("bias", {}).get("vgs_v") if isinstance(corner.get("bias"), dict) else None
        if (not isinstance(rows, list) or len(rows) != len(run["bias_widths_um"])
                or any(not isinstance(row, list) or len(row) != len(run["bias_currents_ua"]) for row in rows)):
            raise CornersError(f"corner file {path}: corner {name} has no vgs_v of {len(run['bias_widths_um'])} "
                               f"rows of {len(run['bias_currents_ua'])}")
        corner["bias"]["vgs_v"] = [[positive(value, f"[corner.{name}.bias] vgs_v") for value in row] for row in rows]
    return table


def load(kit_name, directory=pelgrom.KITS_DIRECTORY):
    kits.check(kit_name, CornersError)
    return read_corners(pathlib.Path(directory) / f"{kit_name}_corners.toml")


def report(table):
    run = table["run"]
    rows = []
    for name, corner in table["corner"].items():
        resistor, body, capacitor = corner["resistor"], corner["body"], corner["capacitor"]
        rows.append([name, corner["process"], corner["res"], corner["cap"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", f"{resistor['ohm_per_square']:.2f}", f"{resistor['end_ohm']:.1f}",
                     f"{resistor['reference_ohm']:.1f}", f"{body['ff_per_um']:.4f}", f"{body['end_ff']:.3f}",
                     f"{capacitor['ff_per_um2']:.4f}",
                     f"{capacitor['ff_per_um']:.4f}", f"{capacitor['reference_ff']:.2f}"])
    print_table(["corner", "process", "res", "cap", "vdd V", "temp C", "ohm/sq", "end ohm",
                         f"R {run['resistor_width_um']:g}x{run['reference_length_um']:g} ohm", "body fF/um",
                         "body end fF", "fF/um2", "fF/um",
                         f"C {run['reference_side_um']:g}x{run['reference_side_um']:g} fF"], rows)
    header = ["corner"] + [f"W{width:g}/L{run['bias_length_um']:g} {current:g}uA"
                           for width in run["bias_widths_um"] for current in run["bias_currents_ua"]]
    rows = [[name] + [f"{value:.4f}" for row in corner["bias"]["vgs_v"] for value in row]
            for name, corner in table["corner"].items()]
    print("VGS of the diode-connected NMOS, V", flush=True)
    print_table(header, rows)


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone corners",
                                     description="resistor, capacitor and bias VGS at the specification's corners")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--work", default=None, help="run folders (default build/corners/<kit>)")
    parser.add_argument("--kits-dir", default=str(pelgrom.KITS_DIRECTORY), help="where <kit>_corners.toml is written")
    args = parser.parse_args(argv)
    try:
        # Check every input first
        kit_setup(args.kit)
        pelgrom.check_counts(args.jobs, None, CornersError)
        work = paths.ROOT / "build" / "corners" / args.kit if args.work is None else args.work
        work = paths.check_folder(work, "--work", CornersError)
        paths.check_folder(args.kits_dir, "--kits-dir", CornersError)
        workers = min(args.jobs, os.cpu_count() or 1)
        command = f"cinch-tone corners --kit {args.kit}"
        started = time.monotonic()

        # Simulate the corners
        kit, corners, worst = measure(args.kit, work, workers=workers)
        seconds = time.monotonic() - started
        progress(f"worst fit residual: resistor {100 * worst['resistor']:.4f}%, body {100 * worst['body']:.4f}%, "
                 f"capacitor {100 * worst['capacitor']:.4f}%")

        # Write and reread the table
        path = pathlib.Path(args.kits_dir) / f"{args.kit}_corners.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(corners_text(kit, command, corners, worst))
        progress(f"wrote {path}")
        report(read_corners(path))
    except (CornersError, pelgrom.PelgromError, OSError) as error:
        print(f"corners: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    progress(f"done in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
