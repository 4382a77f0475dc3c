# Bias cell benches
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cinch_tone import arguments, paths
from cinch_tone import kit as kits
from cinch_tone import design as design_file
from cinch_tone.cells import schematic
from cinch_tone.cells.bias_cell import LOOP_DEVICES, START_DEVICES, design_sizes, probe_name, schematic_text
from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.model import loop
from cinch_tone.sizing import adder_op
from cinch_tone.sizing import bias as bias_model
from cinch_tone.sizing.device_law import load_inputs
from cinch_tone.sizing.ladder import Resistor
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, SizingError

BENCH_CORNERS = ("tt", "tt_low", "ss_hot", "ff_cold")
STEP_UA = 0.2
SUPPLY_RAMP_S = 1e-3
REACHED = 0.98
FAST_RAMP_S = 0.2e-6
SETTLE_AFTER_RAMP_S = 1.3e-6
SETTLE_WINDOW_S = 300e-9
SETTLE_TOLERANCE = 0.01
START_OFF_FRACTION = 0.01
SETTLE_WORKERS = 3
PHASE_PERIOD_S = 500e-9
PHASE_SLOT_S = 50e-9
PHASE_EDGE_S = 100e-12
SETTLE_VECTORS = ("x", "st", "vbias", "current", "start")


class BenchError(ValueError):
    pass


def netlist_cell(kit_name, schematic_path, folder):
    try:
        text = schematic.simulation_netlist(kit_name, schematic_path, folder, as_subcircuit=True)
    except schematic.SchematicError as error:
        raise BenchError(str(error)) from None
    if ".subckt bias " not in text:
        raise BenchError(f"the netlist of {schematic_path} holds no .subckt bias")
    return text


def subcircuit(text):
    # Cut the cell out of its netlist
    match = re.search(r"^\.subckt bias .*?^\.ends", text, re.S | re.M)
    if not match:
        raise BenchError("the bias netlist holds no .subckt bias")
    return match[0]


def broken(cell, instance, pin_index, node):
    # Open one gate for the loop gain
    # The gate moves to port LOOP_B and its driving net becomes port LOOP_A, for the probe between them.
    lines = cell.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == f"X{instance}":
            if words[pin_index].upper() != node.upper():
                raise BenchError(f"X{instance} has pin {pin_index} on {words[pin_index]}, not on {node}")
            words[pin_index] = "LOOP_B"
            lines[index] = " ".join(words)
            break
    else:
        raise BenchError(f"the bias netlist has no instance {instance}")
    lines[0] = lines[0] + f" {node} LOOP_B"
    return "\n".join(lines).replace(".subckt bias ", ".subckt bias_open ")


def unit_lines(kit, group, drain, count, sizes):
    size = lambda value: ngspice.spice_size(kit, value)
    return (f"xu{group} {drain} vbias 0 0 {kit['nmos']} w={size(sizes['reference_w_um'])} "
            f"l={size(sizes['reference_l_um'])} m={count}")


def switch_line(kit, name, drain, gate, tail, width, length):
    size = lambda value: ngspice.spice_size(kit, value)
    return f"x{name} {drain} {gate} {tail} 0 {kit['nmos']} w={size(width)} l={size(length)}"


def adder_load(kit, sizes, adder):
    # Load VBIAS with the adder
    # Each group's unit array hangs under one on switch of its own width.
    lines = []
    for group, (count, width) in enumerate(zip(adder["allocation"], adder["switch_w_um"]), start=1):
        lines.append(unit_lines(kit, group, f"t{group}", count, sizes))
        lines.append(switch_line(kit, f"s{group}", "vdd", "vdd", f"t{group}", width, adder["switch_l_um"]))
    return lines


def device_name(kit, instance):
    return probe_name(kit["name"], instance)


def unit_name(kit, group):
    return kits.probe_name(kit["name"], f"xu{group}", "nmos")


def probe_keys(kit):
    probe = kit["probe"]
    return {"id": probe["current"], "vds": "vds", "vdsat": probe["vdsat"], "gm": "gm"}


def deck_head(title, kit, corner, cell):
    return setup.header(kit, title, corner) + [cell]


def operating_deck(kit, corner, cell, sizes, adder):
    lines = deck_head("cinch-tone bias operating point", kit, corner, cell)
    probe = probe_keys(kit)
    lines += [f"vdd vdd 0 {corner['vdd']:g}", "xb vdd 0 vbias bias"] + adder_load(kit, sizes, adder)
    lines += setup.control_start() + ["op"]
    for instance in LOOP_DEVICES + START_DEVICES:
        name = device_name(kit, instance)
        lines.append("print " + " ".join(f"@{name}[{probe[key]}]" for key in ("id", "vds", "vdsat", "gm")))
    lines.append("print " + " ".join(f"@{unit_name(kit, group)}[{probe['id']}]"
                                     for group in range(1, len(adder["allocation"]) + 1)))
    lines += ["print v(xb.x) v(xb.a) v(xb.g) v(xb.dtop) v(xb.tref) v(vbias) v(xb.st) i(vdd)", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(kit, corner, cell, sizes, adder, instance, pin_index, node):
    lines = deck_head(f"cinch-tone bias loop gain at the gate of {instance}", kit, corner,
                      broken(cell, instance, pin_index, node))
    lines += [f"vdd vdd 0 {corner['vdd']:g}", "xb vdd 0 vbias loop_a loop_b bias_open", *loop.probe_lines()]
    lines += adder_load(kit, sizes, adder)
    lines += setup.control_start() + loop.control_lines() + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(kit, corner, cell, sizes, adder):
    # Step the supply by 50 mV
    lines = deck_head("cinch-tone bias supply step", kit, corner, cell)
    low, high = corner["vdd"], corner["vdd"] + 0.05
    lines += [f"vdd vdd 0 pwl(0 {low:g} 20u {low:g} 20.01u {high:g})", "xb vdd 0 vbias bias"]
    lines += adder_load(kit, sizes, adder)
    lines += setup.control_start() + ["tran 5n 60u 0 5n", "set wr_singlescale", "set wr_vecnames",
              "wrdata step.txt v(vbias) v(xb.x)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switching_load(kit, sizes, adder, load_ohm):
    # Switch the adder into its loads
    # Each group's pair is driven by complementary phases that follow the ramping supply rail to rail.
    lines = [f"rp outp vdd {load_ohm:g}", f"rn outn vdd {load_ohm:g}"]
    width = PHASE_PERIOD_S / 2 - PHASE_EDGE_S
    for group, (count, switch_width) in enumerate(zip(adder["allocation"], adder["switch_w_um"]), start=1):
        lines += [unit_lines(kit, group, f"t{group}", count, sizes),
                  switch_line(kit, f"p{group}", "outp", f"d{group}", f"t{group}", switch_width, adder["switch_l_um"]),
                  switch_line(kit, f"n{group}", "outn", f"d{group}b", f"t{group}", switch_width, adder["switch_l_um"]),
                  f"vp{group} p{group} 0 pulse(0 1 {group * PHASE_SLOT_S:g} {PHASE_EDGE_S:g} {PHASE_EDGE_S:g} "
                  f"{width:g} {PHASE_PERIOD_S:g})",
                  f"bd{group} d{group} 0 v=v(vdd)*v(p{group})",
                  f"bdb{group} d{group}b 0 v=v(vdd)*(1-v(p{group}))"]
    return lines


def settle_deck(kit, corner, cell, sizes, adder, ramp, load_ohm=None, from_zero=False):
    # Ramp the supply and keep the tail
    # The step is capped so that a relaxation cycle of a few tens of ns is drawn in the window.
    stop = ramp + SETTLE_AFTER_RAMP_S
    step = max(0.5e-9, ramp / 1e5)
    load = adder_load(kit, sizes, adder) if load_ohm is None else switching_load(kit, sizes, adder, load_ohm)
    lines = deck_head(f"cinch-tone bias settling, supply ramp to {corner['vdd']:g} V in {ramp * 1e6:g} us", kit,
                      corner, cell)
    lines += [f"vdd vdd 0 pwl(0 0 {ramp:g} {corner['vdd']:g})", "xb vdd 0 vbias bias"] + load
    current = kit["probe"]["current"]
    mirror, start = f"@{device_name(kit, 'MP2')}[{current}]", f"@{device_name(kit, 'MSTART1')}[{current}]"
    lines += setup.control_start() + [f"save v(xb.x) v(xb.st) v(vbias) {mirror} {start}",
              f"tran {step:g} {stop:g} 0 {step:g}" + (" uic" if from_zero else ""), "set wr_singlescale",
              "set wr_vecnames", f"wrdata settle.txt v(xb.x) v(xb.st) v(vbias) {mirror} {start}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kit, folder, text):
    # Keep the printed values in the log
    try:
        folder = ngspice.run_kit_deck(kit, folder, text)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    return (folder / "ngspice.log").read_text(errors="replace")


def printed(text):
    return ngspice.printed_values(text)


def margins(kit, values, corner):
    # Take the sizing step's saturation voltage
    # The model's own vdsat is kept beside it.
    found = {}
    probe = probe_keys(kit)
    for instance in LOOP_DEVICES + START_DEVICES:
        name = "@" + device_name(kit, instance)
        try:
            current, vds = abs(values[f"{name}[{probe['id']}]"]), abs(values[f"{name}[{probe['vds']}]"])
            vdsat, gm = abs(values[f"{name}[{probe['vdsat']}]"]), values[f"{name}[{probe['gm']}]"]
        except KeyError:
            raise BenchError(f"the operating point lacks {instance}") from None
        saturation = adder_op.saturation_v(current, gm, corner["temp"])
        found[instance] = {"current": current, "vds": vds, "saturation": saturation, "margin": vds - saturation,
                           "model_margin": vds - vdsat}
    return found


def operating_point(kit, corner, cell, sizes, adder, folder):
    values = printed(run(kit, folder, operating_deck(kit, corner, cell, sizes, adder)))
    devices = margins(kit, values, corner)
    units = [values.get(f"@{unit_name(kit, group)}[{kit['probe']['current']}]") for group in range(1, 5)]
    if None in units:
        raise BenchError(f"the operating point in {folder} lacks a unit group's current")
    unit_currents = [current / count for current, count in zip(units, adder["allocation"])]
    return {"devices": devices, "loop_current": devices["MP2"]["current"],
            "reference_current": devices["MREF"]["current"] / sizes["reference_units"],
            "unit_currents": unit_currents, "vbias": values["v(vbias)"], "x": values["v(xb.x)"],
            "a": values["v(xb.a)"], "dtop": values["v(xb.dtop)"], "tref": values["v(xb.tref)"],
            "supply": abs(values["i(vdd)"])}


def loop_gain(kit, corner, cell, sizes, adder, instance, pin_index, node, folder):
    run(kit, folder, loop_deck(kit, corner, cell, sizes, adder, instance, pin_index, node))
    try:
        found = loop.folder_margins(folder)
    except loop.LoopError as error:
        raise BenchError(f"the loop gain in {folder}: {error}") from None
    return {"unity_hz": found.unity_hz, "dc_gain_db": found.dc_gain_db, "phase_margin": found.phase_margin_deg,
            "gain_margin": found.gain_margin_db}


def read_columns(path):
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 10:
        raise BenchError(f"{path} holds too few points")
    return data


def step_response(kit, corner, cell, sizes, adder, folder):
    run(kit, folder, step_deck(kit, corner, cell, sizes, adder))
    data = read_columns(pathlib.Path(folder) / "step.txt")
    time, vbias = data[:, 0], data[:, 1]
    before = vbias[time < 20e-6][-1]
    final = vbias[-1]
    after = vbias[time > 20.01e-6]
    change = final - before
    excursion = (np.max(after) - final) if change >= 0 else (final - np.min(after))
    settled = time[time > 20.01e-6][np.abs(after - final) > 0.001 + 0.02 * abs(change)]
    return {"before": before, "final": final, "excursion_mv": 1e3 * excursion,
            "settling_us": 1e6 * ((settled[-1] if len(settled) else 20.01e-6) - 20.01e-6)}


def judge_settling(time, traces, operating, stop):
    # Judge the last 300 ns against the operating point
    # X and the loop current must stay within 1%, and the start-up pull-down must carry under 1% of
    # the loop current.
    missing = [name for name in SETTLE_VECTORS if name not in traces]
    if missing:
        raise BenchError(f"the settling run lacks {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    window = time >= stop - SETTLE_WINDOW_S
    if window.sum() < 10 or time[-1] < stop - 1e-12:
        raise BenchError(f"the settling run ends at {time[-1] * 1e9:.1f} ns with {window.sum()} points in its window")
    found = {}
    for name in SETTLE_VECTORS:
        values = np.asarray(traces[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values[window])):
            raise BenchError(f"the settling run's {name} is garbled")
        values = np.abs(values[window]) if name in ("current", "start") else values[window]
        found[name] = (float(values.min()), float(values.max()))
    for name in ("x", "loop_current"):
        if not operating.get(name, 0) > 0:
            raise BenchError(f"the operating point lacks a positive {name}")
    x_error = max(abs(value / operating["x"] - 1) for value in found["x"])
    current_error = max(abs(value / operating["loop_current"] - 1) for value in found["current"])
    start_fraction = found["start"][1] / operating["loop_current"]
    failed = [label for label, bad in (("X", x_error > SETTLE_TOLERANCE),
                                       ("loop current", current_error > SETTLE_TOLERANCE),
                                       ("start-up on", start_fraction > START_OFF_FRACTION)) if bad]
    return {"x": found["x"], "current": found["current"], "st": found["st"], "vbias": found["vbias"],
            "x_error": x_error, "current_error": current_error, "start_fraction": start_fraction,
            "failed": failed, "settled": not failed}


def settle(kit, corner, cell, sizes, adder, ramp, operating, folder, load_ohm=None, from_zero=False):
    run(kit, folder, settle_deck(kit, corner, cell, sizes, adder, ramp, load_ohm, from_zero))
    data = read_columns(pathlib.Path(folder) / "settle.txt")
    if data.shape[1] != 1 + len(SETTLE_VECTORS):
        raise BenchError(f"{folder}/settle.txt holds {data.shape[1]} columns")
    traces = {name: data[:, index] for index, name in enumerate(SETTLE_VECTORS, start=1)}
    found = judge_settling(data[:, 0], traces, operating, ramp + SETTLE_AFTER_RAMP_S)
    found["trace"] = (data[:, 0], np.abs(traces["current"]))
    return found


def start_up(kit, corner, cell, sizes, adder, supply, folder, steady):
    # Ramp over 1 ms and judge the tail
    # Only the final sample was read before, which let a relaxation cycle pass at its upper end.
    found = settle(kit, dict(corner, vdd=supply), cell, sizes, adder, SUPPLY_RAMP_S, steady, folder)
    time, current = found["trace"]
    below = time[current < REACHED * steady["loop_current"]]
    reached = None if not found["settled"] or not len(below) else below[-1]
    return dict(found, final_ua=1e6 * current[-1], expected_ua=1e6 * steady["loop_current"],
                reached_ms=None if reached is None else 1e3 * reached)


def settling_cases(specified, load_ohm):
    # List the ramps, loads and starting states
    cold_slow = dict(specified["tt"], process="ss", temp=-40.0, vdd=specified["tt_low"]["vdd"])
    cases = []
    for name in BENCH_CORNERS:
        cases.append((name, specified[name], FAST_RAMP_S, None, False))
        cases.append((name, specified[name], SUPPLY_RAMP_S, None, False))
    cases.append(("ss -40 C", cold_slow, SUPPLY_RAMP_S, None, False))
    cases.append(("ss -40 C", cold_slow, SUPPLY_RAMP_S, None, True))
    for name in BENCH_CORNERS:
        cases.append((name, specified[name], FAST_RAMP_S, load_ohm, False))
    cases.append(("ss -40 C", cold_slow, FAST_RAMP_S, load_ohm, False))
    return cases


def settling_table(kit, specified, cell, sizes, adder, load_ohm, work):
    # Take each corner's operating point, then run the ramps three at a time
    work = pathlib.Path(work)
    cases = settling_cases(specified, load_ohm)
    points = {}
    for label, corner, _, _, _ in cases:
        if label not in points:
            points[label] = operating_point(kit, corner, cell, sizes, adder,
                                            work / f"settle_{label.replace(' ', '_')}_op")
    def one(case):
        label, corner, ramp, load, from_zero = case
        folder = work / (f"settle_{label.replace(' ', '_')}_{ramp * 1e6:g}us" + ("_switching" if load else "")
                         + ("_zero" if from_zero else ""))
        found = settle(kit, corner, cell, sizes, adder, ramp, points[label], folder, load, from_zero)
        print(f"bench: settling {label} {ramp * 1e6:g} us {'switching' if load else 'static'}"
              f"{' from zero' if from_zero else ''}: {'settled' if found['settled'] else 'failed'}", flush=True)
        return dict(found, label=label, ramp=ramp, switching=load is not None, from_zero=from_zero,
                    operating=points[label])
    with ThreadPoolExecutor(SETTLE_WORKERS) as pool:
        return list(pool.map(one, cases))


def settling_rows(results):
    rows = []
    for found in results:
        point = found["operating"]
        rows.append([found["label"], f"{found['ramp'] * 1e6:g} us",
                     ("switching" if found["switching"] else "static") + (", from 0" if found["from_zero"] else ""),
                     f"{point['x']:.4f}", f"{found['x'][0]:.4f}/{found['x'][1]:.4f}",
                     f"{point['loop_current'] * 1e6:.4f}",
                     f"{found['current'][0] * 1e6:.4f}/{found['current'][1] * 1e6:.4f}",
                     f"{100 * found['current_error']:.3f}", f"{found['st'][1]:.3f}",
                     f"{1e9 * found['start_fraction'] * point['loop_current']:.3g}",
                     "yes" if found["settled"] else "NO " + ", ".join(found["failed"])])
    return rows


SETTLING_HEADER = ["case", "ramp", "load", "X op V", "X min/max V", "I op uA", "I min/max uA", "I error %",
                   "ST max V", "MSTART1 nA", "settled"]


def predict(design_path, work):
    # Rebuild the tool's bias from the design
    design = design_file.load(design_path)
    values = design["bias"]
    kit_name = design_file.kit_name(design)
    _, kit_table, laws = load_inputs(kit_name)
    resistor = Resistor(float(values["r_bias_w_um"]), float(values["r_bias_segment_l_um"]),
                        int(values["r_bias_segments"]))
    width = float(values["device_w_um"])
    currents = bias_model.solve_bias(kit_table["run"], kit_table["corner"], width, resistor)
    if currents is None:
        raise BenchError(f"the bias of {design_path} leaves the corner table")
    bias = bias_model.Bias(width=width, units=int(values["reference_units"]), resistor=resistor, currents=currents,
                           vgs={name: bias_model.bias_vgs(kit_table["run"], kit_table["corner"][name], width,
                                                          currents[name]) for name in currents},
                           unit_currents={}, amplitudes={})
    devices = bias_model.simulate_loop_devices(kit_name, work)
    bias.loop, bias.branches = bias_model.loop_margins(kit_table, laws, bias, devices)
    return bias


def report(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    for row in [header] + rows:
        print("  ".join(str(value).rjust(width) for value, width in zip(row, widths)), flush=True)


def run_all(design_path, work):
    work = pathlib.Path(work)
    sizes = design_sizes(design_path)
    design = design_file.load(design_path)
    adder = design["adder"]
    kit = corners.kit_setup(design_file.kit_name(design))
    specified = corners.read_corners_of_specification(kit)

    # Draw the design's cell
    work.mkdir(parents=True, exist_ok=True)
    schematic = work / "bias.sch"
    schematic.write_text(schematic_text(sizes, kit["name"]))
    cell = subcircuit(netlist_cell(kit["name"], schematic, work))
    print(f"bench: drew {schematic} from {design_path} and netlisted it into {work / 'bias_sim.spice'}", flush=True)

    # Run the operating points
    points = {}
    for name in BENCH_CORNERS:
        points[name] = operating_point(kit, specified[name], cell, sizes, adder, work / f"{name}_op")
        print(f"bench: {name} operating point done", flush=True)
    return kit, specified, cell, sizes, adder, points


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone bias-bench", description="simulate the bias cell of a design")
    parser.add_argument("design", help="design/<kit>.toml")
    parser.add_argument("--work", default=str(paths.ROOT / "build" / "bias_bench"), help="run folders")
    args = parser.parse_args(argv)
    try:
        ngspice.require_ngspice("the bias cell cannot be simulated")
        work = pathlib.Path(args.work)
        kit, specified, cell, sizes, adder, points = run_all(args.design, work)

        # Print margins per device
        rows = []
        for instance in LOOP_DEVICES + START_DEVICES:
            row = [instance]
            for name in BENCH_CORNERS:
                device = points[name]["devices"][instance]
                row += [f"{device['current'] * 1e6:.3f}", f"{device['margin']:.3f}", f"{device['model_margin']:.3f}"]
            rows.append(row)
        report(rows, ["device"] + [f"{name} {label}" for name in BENCH_CORNERS for label in ("uA", "margin", "model")])
        rows = [[name, f"{point['loop_current'] * 1e6:.4f}", f"{point['reference_current'] * 1e6:.4f}",
                 " ".join(f"{current * 1e6:.4f}" for current in point["unit_currents"]), f"{point['vbias']:.4f}",
                 f"{point['x']:.4f}", f"{point['a']:.4f}", f"{point['dtop']:.4f}", f"{point['tref']:.4f}",
                 f"{point['supply'] * 1e6:.2f}"] for name, point in points.items()]
        report(rows, ["corner", "R_bias uA", "reference uA/unit", "adder uA/unit by group", "VBIAS V", "X V", "A V",
                      "DTOP V", "TREF V", "supply uA"])

        # Compare with the tool
        bias = predict(args.design, work / "model")
        rows = []
        for name in BENCH_CORNERS:
            point, branch = points[name], bias.branches[name]
            row = [name, f"{bias.currents[name] * 1e6:.4f}", f"{point['loop_current'] * 1e6:.4f}",
                   f"{100 * (bias.currents[name] / point['loop_current'] - 1):+.2f}"]
            for instance in ("MBIAS", "MAMP", "MP1", "MP2"):
                simulated = point["devices"][instance]["margin"]
                row += [f"{branch[instance]:.3f}/{simulated:.3f}", f"{1e3 * (branch[instance] - simulated):+.1f}"]
            rows.append(row)
        report(rows, ["corner", "tool uA", "sim uA", "diff %"] + [f"{instance} {label}" for instance in
                                                               ("MBIAS", "MAMP", "MP1", "MP2")
                                                               for label in ("tool/sim V", "diff mV")])

        # Check the loops
        rows = []
        for name in ("tt_low", "ss_hot", "ff_cold"):
            main_loop = loop_gain(kit, specified[name], cell, sizes, adder, "MAMP", 2, "A", work / f"{name}_loop_main")
            reference = loop_gain(kit, specified[name], cell, sizes, adder, "MSHIFT", 2, "DTOP",
                                  work / f"{name}_loop_reference")
            step = step_response(kit, specified[name], cell, sizes, adder, work / f"{name}_step")
            rows.append([name, f"{main_loop['dc_gain_db']:.1f}", f"{main_loop['unity_hz'] / 1e6:.2f}",
                         f"{main_loop['phase_margin']:.1f}", f"{main_loop['gain_margin']:.1f}",
                         f"{reference['dc_gain_db']:.1f}", f"{reference['unity_hz'] / 1e6:.2f}",
                         f"{reference['phase_margin']:.1f}", f"{reference['gain_margin']:.1f}",
                         f"{step['excursion_mv']:.2f}", f"{step['settling_us']:.2f}"])
            print(f"bench: {name} loops done", flush=True)
        report(rows, ["corner", "main dc dB", "main unity MHz", "main PM deg", "main GM dB", "ref dc dB",
                      "ref unity MHz", "ref PM deg", "ref GM dB", "VBIAS overshoot mV", "settling us"])

        # Ramp the supply
        rows = []
        cold_slow = dict(specified["tt"], process="ss", temp=-40.0)
        for label, corner, supply in (("ss -40 C", cold_slow, specified["tt_low"]["vdd"]),
                                      ("tt", specified["tt"], specified["tt"]["vdd"]),
                                      ("ff_cold", specified["ff_cold"], specified["ff_cold"]["vdd"])):
            steady = operating_point(kit, dict(corner, vdd=supply), cell, sizes, adder,
                                     work / f"start_{label.split()[0]}_op")
            found = start_up(kit, corner, cell, sizes, adder, supply, work / f"start_{label.split()[0]}", steady)
            rows.append([label, f"{supply:g}", f"{found['expected_ua']:.3f}", f"{found['final_ua']:.3f}",
                         "no" if found["reached_ms"] is None else f"{found['reached_ms']:.3f}",
                         f"{found['x'][0]:.4f}/{found['x'][1]:.4f}", "yes" if found["settled"] else "NO"])
            print(f"bench: start-up {label} done", flush=True)
        report(rows, ["start-up", "VDD V", "operating point uA", "end of run uA", f"{100 * REACHED:g}% reached ms",
                      "X min/max V", "settled"])
        unsettled = [row[0] for row in rows if row[-1] != "yes"]

        # Settle after each ramp
        load_ohm = float(design_file.load(args.design)["filter"]["r1_ohm"])
        results = settling_table(kit, specified, cell, sizes, adder, load_ohm, work)
        report(settling_rows(results), SETTLING_HEADER)
        unsettled += [f"{found['label']} {found['ramp'] * 1e6:g} us" for found in results if not found["settled"]]
        if unsettled:
            print("bench: not settled: " + ", ".join(unsettled), flush=True)
            return 1
        failed = [f"{instance} at {name} ({point['devices'][instance]['margin']:.3f} V)"
                  for name, point in points.items() for instance in LOOP_DEVICES
                  if name != "tt" and point["devices"][instance]["margin"] < HEADROOM_MARGIN_V]
        if failed:
            print("bench: below the headroom margin: " + ", ".join(failed), flush=True)
            return 1
    except (BenchError, SizingError, corners.CornersError, ngspice.SimulationError, design_file.DesignError,
            OSError) as error:
        print(f"bias-bench: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
