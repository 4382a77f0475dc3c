# Sizing of the tone generator
import dataclasses
import math
import pathlib
import re
import shutil
import sys
import time

import numpy as np

from cinch_tone import arguments, design, paths
from cinch_tone import kit as kits
from cinch_tone.cells import bias_cell, placement
from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.kits.corners import CORNER_NAMES, LOW_SUPPLY, SPEC_CORNERS
from cinch_tone.model import spectrum, weights
from cinch_tone.sizing import adder_op, report, yield_model
from cinch_tone.sizing.area import area_parts
from cinch_tone.sizing.bias import BIAS_LENGTH_UM, Bias, choose_bias, design_keys
from cinch_tone.sizing.device_law import load_inputs
from cinch_tone.sizing.ladder import Filter, build_filter, judge_ladder, low_rc_corner
from cinch_tone.sizing.mismatch import (FLOPS, SAMPLES, SEED, MismatchBench, Screen, edge_sigma_estimate, flop_figures,
                                        mismatch_failures, required_unit_sigma, screen, square_sets,
                                        tolerated_edge_sigma)
from cinch_tone.sizing.switch import (SWITCH_CANDIDATES, group_widths, judge_headroom, pick_switch, simulate_switches,
                                      switch_headroom)
from cinch_tone.sizing.targets import (AREA_TARGET_MM2, HEADROOM_MARGIN_V, TIMING_MARGIN, Failure, SizingError, Targets,
                                       progress)
from cinch_tone.sizing.unit_source import UNIT_LENGTHS, UNIT_WIDTHS, Unit, choose_unit

CLOCK = spectrum.SLOTS / spectrum.PERIOD
FIBONACCI_UNITS = (26, 42, 68, 110)

# Set digital current
SWITCHED_PF = 1.0
OPERATING_PASSES = 3
OFFSET_SETTLED_PCT = 0.002


@dataclasses.dataclass
class Design:
    kit_name: str
    allocation: tuple
    targets: Targets
    output_filter: Filter = None
    shape: dict = None
    bias: Bias = None
    unit: Unit = None
    sigma_limit: float = 0.0
    switch: tuple = None
    switch_widths: list = None
    bias_keys: dict = None
    bias_cell: dict = None
    operating: dict = None
    edge_sigma_ps: float = 0.0
    edge_relative: float = 0.0
    edge_estimate_ps: float = 0.0
    flop_run: dict = None
    tolerated_ps: float = 0.0
    load_sigma_pct: float = 0.0
    corners: dict = None
    yield_result: object = None
    screen: Screen = None
    area: dict = None
    headroom: dict = None
    failures: list = None


def corner_figures(sized, kit_table):
    table = kit_table["corner"]
    figures = {}
    for name in CORNER_NAMES:
        corner = table[name]
        ladder = sized.output_filter.ladder(corner)
        unit_current = sized.bias.unit_currents[name]
        point = sized.operating[name]
        counts = np.array(sized.allocation, dtype=float)
        total = float(np.sum(counts * (1 + np.array(point["group_mv_pct"]) / 100))) * unit_current
        supply = point["supply"] + SWITCHED_PF * 1e-12 * corner["vdd"] * CLOCK
        schematic = sized.output_filter.ladder(corner, extracted=False)
        figures[name] = {"vdd": corner["vdd"], "temp": corner["temp"], "ladder": ladder,
                         "result": spectrum.predict(sized.allocation, unit_current, ladder, mv=point["group_mv_pct"]),
                         "schematic": spectrum.predict(sized.allocation, unit_current, schematic,
                                                       mv=point["group_mv_pct"]),
                         "unit_current": unit_current, "total": total, "supply": supply}
    return figures


def judge(sized, targets, amplitude_window):
    # Collect missed targets
    failures = list(judge_ladder({name: values["ladder"] for name, values in sized.corners.items()},
                                 sized.allocation, targets))
    low, high = amplitude_window
    amplitudes = {name: values["result"].amplitude_vpp for name, values in sized.corners.items()}
    for name in SPEC_CORNERS:
        if not low < amplitudes[name] < high:
            failures.append(Failure("amplitude", f"the amplitude at {name} is {amplitudes[name]:.4f} Vpp, outside "
                                                 f"{low:g} to {high:g} Vpp"))
        spread = abs(20 * math.log10(amplitudes[name] / amplitudes["tt"]))
        if not spread <= targets.spread_db:
            failures.append(Failure("amplitude_spread", f"the amplitude at {name} lies {spread:.2f} dB from tt, "
                                                        f"beyond {targets.spread_db:g} dB"))
    supply = sized.corners["ff_cold"]["supply"] * 1e3
    if not supply <= targets.supply_ma:
        failures.append(Failure("supply", f"the supply current at ff_cold is {supply:.3f} mA, above "
                                          f"{targets.supply_ma:g} mA"))
    if not sized.load_sigma_pct <= targets.load_sigma_pct:
        failures.append(Failure("load_mismatch", f"sigma(dR/R) of the loads is {sized.load_sigma_pct:.3f}%, above "
                                                 f"{targets.load_sigma_pct:g}%"))
    failures += judge_headroom(sized.headroom)
    for name, margin in sized.bias.loop.items():
        if not margin >= HEADROOM_MARGIN_V:
            failures.append(Failure("bias_headroom", f"the bias loop at {name} leaves {margin:.3f} V, less than "
                                                     f"{HEADROOM_MARGIN_V:g} V"))
    area = sum(sized.area.values()) * 1e-6
    if not area <= targets.area_mm2:
        failures.append(Failure("area", f"the area estimate is {area:.4f} mm2, above the limit of "
                                        f"{targets.area_mm2:g} mm2"))
    return failures


def size_unit(sized, kit, kit_table, laws, curves, judged, budget, offset):
    allocation, targets, bias, label = sized.allocation, sized.targets, sized.bias, weights.label(sized.allocation)

    # Find the allowed unit sigma
    bench = MismatchBench(allocation, judged, (sized.edge_sigma_ps, budget), targets, offset)
    sized.sigma_limit, failures = required_unit_sigma(bench)
    if failures:
        return failures
    progress(f"{label}: the mismatch targets allow a unit sigma(dI/I) of {sized.sigma_limit:.3f}% "
             f"with flop edges of {budget:.2f} ps ({TIMING_MARGIN:g} times the smallest flop's simulated spread)")

    # Size the unit source
    sized.unit = choose_unit(sized.kit_name, kit, laws["tt"], allocation, bias.unit_currents["tt"], bench,
                             sized.sigma_limit, max(group_widths(bias.switch[0], allocation)))
    if sized.unit is None:
        return [Failure("mismatch", f"no unit source up to W {UNIT_WIDTHS[-1]:g} um L {UNIT_LENGTHS[-1]:g} um "
                                    f"reaches sigma(dI/I) {sized.sigma_limit:.3f}%")]
    unit = sized.unit
    progress(f"{label}: unit W {unit.width:g} um L {unit.length:g} um, gm/I {unit.gm_over_i:.2f} 1/V, "
             f"sigma(dI/I) {unit.sigma_pct:.3f}%")

    # Compare with tolerated timing
    sized.tolerated_ps = tolerated_edge_sigma(allocation, judged, unit.sigma_pct, budget, targets, offset)
    if sized.tolerated_ps is None:
        return [Failure("mismatch", f"the unit of sigma {unit.sigma_pct:.3f}% misses the mismatch targets "
                                    f"with flop edges of {budget:.2f} ps")]
    progress(f"{label}: flop edges {sized.edge_sigma_ps:.2f} ps against {sized.tolerated_ps:.1f} ps tolerated")

    # Choose the switch
    options = {switch: switch_headroom(sized.output_filter, allocation, bias.unit_currents, kit_table, laws, curves,
                                       switch, unit) for switch in SWITCH_CANDIDATES}
    sized.switch = pick_switch(options)
    sized.switch_widths = group_widths(sized.switch[0], allocation)
    sized.headroom = options[sized.switch]

    # Simulate the operating point
    sized.bias_keys = design_keys(sized.kit_name, bias.units, allocation, sized.switch_widths, sized.switch[1])
    values = dict(sized.bias_keys, device_w_um=bias.width, device_l_um=BIAS_LENGTH_UM, reference_units=bias.units,
                  r_bias_w_um=bias.resistor.width, r_bias_segment_l_um=bias.resistor.segment,
                  r_bias_segments=bias.resistor.segments)
    sized.bias_cell = bias_cell.cell_sizes(values, {"unit_w_um": unit.width, "unit_l_um": unit.length})
    sized.operating = operating_points(sized, kit_table, pathlib.Path(next(iter(curves.folders.values()))).parent)
    tt = sized.operating["tt"]["group_mv_pct"]
    progress(f"{label}: group currents at the tt operating point " + " ".join(f"{value:+.3f}%" for value in tt)
             + " from their sized values")
    return []


def size_allocation(kit_name, kit, kit_table, laws, curves, allocation, targets, amplitude_window):
    table = kit_table["corner"]
    sized = Design(kit_name=kit_name, allocation=tuple(allocation), targets=targets)
    label = weights.label(allocation)

    # Shape the ladder
    sized.output_filter, sized.shape = build_filter(kit_table, allocation, targets)
    ladders = {name: sized.output_filter.ladder(table[name]) for name in CORNER_NAMES}
    judged = (ladders[low_rc_corner(ladders)], ladders[LOW_SUPPLY])

    # Budget the flop edges
    vdd_low = table[LOW_SUPPLY]["vdd"]
    sized.edge_estimate_ps, sized.edge_relative = edge_sigma_estimate(kit, FLOPS[kit_name], laws[LOW_SUPPLY],
                                                                       vdd_low)
    sized.flop_run = flop_figures(kit_name)
    if sized.flop_run["vdd"] != vdd_low:
        raise SizingError(f"{sized.flop_run['path']} was simulated at {sized.flop_run['vdd']} V, not at the "
                          f"low supply of {vdd_low:g} V")
    sized.edge_sigma_ps = sized.flop_run["edge_sigma_ps"]
    budget = TIMING_MARGIN * sized.edge_sigma_ps

    # Refuse a split that misses the mismatch targets at any unit sigma
    _, failures = required_unit_sigma(MismatchBench(allocation, judged, (sized.edge_sigma_ps, budget), targets))
    if failures:
        sized.failures = failures
        return sized

    # Choose the bias
    sized.bias = choose_bias(kit_table, sized.output_filter, allocation, amplitude_window, laws, curves)
    bias = sized.bias
    progress(f"{label}: bias NMOS W {bias.width:g} um L {BIAS_LENGTH_UM:g} um at {bias.currents['tt'] * 1e6:.3f} uA, "
             f"R_bias {bias.resistor.ohm(table['tt']):.0f} ohm, mirror 1:{bias.units}, unit current "
             f"{bias.unit_currents['tt'] * 1e6:.4f} uA at tt, {bias.amplitude_margin_db:.2f} dB inside the "
             f"amplitude limits, switch margin {bias.headroom_v:.3f} V")

    # Size the unit against the simulated group errors
    # The operating point depends on the unit, and the unit on the symmetric part of the group errors,
    # so the two are sized again until the errors settle.
    offset = np.zeros(len(allocation))
    for _ in range(OPERATING_PASSES):
        failures = size_unit(sized, kit, kit_table, laws, curves, judged, budget, offset)
        if failures:
            sized.failures = failures
            return sized
        found = np.array(sized.operating["tt"]["group_mv_pct"])
        if np.max(np.abs((found - found.mean()) - (offset - offset.mean()))) < OFFSET_SETTLED_PCT:
            break
        offset = found
    else:
        raise SizingError(f"{label}: the group errors of the operating point did not settle in "
                          f"{OPERATING_PASSES} passes")
    unit = sized.unit

    # Predict corners and area
    sized.corners = corner_figures(sized, kit_table)
    sized.load_sigma_pct = yield_model.load_sigma_pct(kit, sized.output_filter.r1.width, sized.output_filter.r1.length)
    sized.area = area_parts(kit_name, allocation, unit, sized.switch_widths, sized.output_filter, bias,
                            sized.bias_cell)
    sized.failures = judge(sized, targets, amplitude_window)
    if sized.failures:
        return sized

    # Confirm with the yield model
    ladder_low = sized.corners[LOW_SUPPLY]["ladder"]
    offset = np.array(sized.operating["tt"]["group_mv_pct"])
    sized.yield_result = yield_model.monte_carlo(list(allocation), sized.corners[LOW_SUPPLY]["unit_current"],
                                                   ladder_low, unit.sigma_pct, sized.edge_sigma_ps,
                                                   sized.load_sigma_pct, SAMPLES, SEED, targets.thd_max_db,
                                                   targets.sfdr_min_dbc, mv_offset_pct=offset)
    errors = sized.yield_result.errors
    sized.screen = screen(allocation, judged, errors.mv_pct + offset, square_sets(errors, len(allocation)))
    difference = float(np.max(np.abs(sized.screen.thd_db() - sized.yield_result.thd_db)))
    if difference > 1e-6:
        raise SizingError(f"the screening and the yield model differ by {difference:.3g} dB in THD")
    sized.failures = mismatch_failures(sized.screen, targets)
    if not sized.failures:
        progress(f"{label}: yield confirmed by the yield model on {SAMPLES} samples, seed {SEED}")
    return sized


def operating_points(sized, kit_table, work):
    # Describe the adder and its reference
    bias, unit = sized.bias, sized.unit
    adder = {"allocation": list(sized.allocation), "unit_w_um": unit.width, "unit_l_um": unit.length,
             "switch_w_um": sized.switch_widths, "switch_l_um": sized.switch[1]}
    sizes = adder_op.op_sizes(adder, sized.bias_cell)
    kit = setup.kit_setup(sized.kit_name, SizingError)
    sizes["cell"] = bias_cell.spice_lines(kit, sized.bias_cell)
    loads = {name: sized.output_filter.r1.ohm(kit_table["corner"][name]) for name in CORNER_NAMES}
    return adder_op.operating_points(sized.kit_name, kit_table, work / "operating_point", sizes, bias.currents, loads)


def read_specification(kit_name):
    path = paths.ROOT / "signoff" / f"tonegen_{kit_name}.limits.toml"
    table = design.read_toml(path, "specification", SizingError)
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        specification = {"thd_max_db": float(rows["thd"]["max"]),
                         "amplitude": (float(rows["amplitude"]["min"]), float(rows["amplitude"]["max"])),
                         "supply_max_ma": float(rows["supply_current"]["max"]),
                         "area_max_um2": float(rows["area"]["max"]),
                         "yield_min": float(rows["sfdr_yield"]["min"]),
                         "yield_sfdr_dbc": float(rows["sfdr_yield"]["at"]["sfdr_min_dbc"]),
                         "yield_vdd": float(rows["sfdr_yield"]["at"]["vdd"])}
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{path} lacks one of the rows thd, amplitude, supply_current, area, sfdr_yield") from None
    return specification


def fibonacci_splits():
    solved = weights.solve(10, [3, 5, 7])
    return [weights.allocate(solved, units).groups for units in FIBONACCI_UNITS]


def binding_failure(tried):
    # Take the closest split
    ranked = sorted(tried, key=lambda entry: (len(entry.failures), sum(entry.allocation)))
    return ranked[0]


def allocation_argument(text):
    # Read A/B/B/A
    parts = text.split("/")
    if len(parts) == 4 and all(re.fullmatch(r"-?[0-9]+", part) for part in parts) and "-" in text:
        raise SizingError(f"--allocation {text} holds a negative unit count; every group needs at least one unit, "
                          "written A/B/B/A, e.g. 8/13/13/8")
    if len(parts) != 4 or not all(re.fullmatch(r"[0-9]+", part) for part in parts):
        raise SizingError(f"--allocation {text!r} is not four whole unit counts written A/B/B/A, e.g. 8/13/13/8")
    counts = [int(part) for part in parts]
    if min(counts) < 1:
        raise SizingError(f"--allocation {text} gives a group no units; every group needs at least one")
    if counts != counts[::-1]:
        raise SizingError(f"--allocation {text} is not symmetric; the split is A/B/B/A, so that HD5 cancels")
    if sum(counts) > placement.MAX_UNITS:
        raise SizingError(f"--allocation {text} holds {sum(counts)} units, more than {placement.MAX_UNITS}")
    return counts


def size(kit_name, targets=None, work=None, allocation=None):
    targets = targets or Targets()
    kit, kit_table, laws = load_inputs(kit_name)
    specification = read_specification(kit_name)
    window = specification["amplitude"]
    progress(f"{kits.title(kit_name)}: corner table and Pelgrom fit read; the device law fits VGS within "
             f"{max(law.worst_mv for law in laws.values()):.1f} mV")

    # Simulate switches once
    work = pathlib.Path(work) if work else paths.ROOT / "build" / "sizing" / kit_name
    curves = simulate_switches(kit_name, kit_table, work)
    progress(f"{len(curves.candidates)} switch sizes simulated at {len(CORNER_NAMES)} corners in {work}")

    # Size a given split
    if allocation is not None:
        label = weights.label(allocation)
        progress(f"what-if: sizing {label} ({sum(allocation)} units) without a search")
        found = size_allocation(kit_name, kit, kit_table, laws, curves, allocation, targets, window)
        if found.failures:
            # The mismatch screen runs at two edge spreads, so keep the first miss of each quantity
            first = {}
            for failure in found.failures:
                first.setdefault((failure.target, failure.text.split(" is ")[0]), failure)
            missed = "; ".join(f"{failure.target}: {failure.text}" for failure in first.values())
            raise SizingError(f"{label} misses the design targets: {missed}")
        return found, kit_table, specification

    # Try splits from the smallest
    tried = []
    for allocation in fibonacci_splits():
        progress(f"trying {weights.label(allocation)} ({sum(allocation)} units)")
        found = size_allocation(kit_name, kit, kit_table, laws, curves, allocation, targets, window)
        if not found.failures:
            return found, kit_table, specification
        progress(f"{weights.label(allocation)} misses: {found.failures[0].text}")
        tried.append(found)
    closest = binding_failure(tried)
    first = closest.failures[0]
    raise SizingError(f"no Fibonacci split meets the design targets; the binding constraint is {first.target}: "
                      f"{first.text} (split {weights.label(closest.allocation)})")


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone size",
                                     description="size the unit sources, bias, retiming flops and RC ladder of the "
                                                 "tone generator against the design targets")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--area-mm2", type=float, default=AREA_TARGET_MM2,
                        help=f"area target in mm2 (default {AREA_TARGET_MM2:g})")
    parser.add_argument("--allocation", help="size this split A/B/B/A instead of searching the Fibonacci splits "
                                             "(default output build/sizing/<kit>/design_A_B_B_A.toml)")
    parser.add_argument("--output", help="design file to write (default design/<kit>.toml)")
    parser.add_argument("--work", help="ngspice run folders (default build/sizing/<kit>)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        # Check every input first
        kits.check(args.kit, SizingError)
        if not math.isfinite(args.area_mm2) or args.area_mm2 <= 0:
            raise SizingError(f"the area target {args.area_mm2!r} mm2 is not a positive number")
        command = f"cinch-tone size --kit {args.kit}"
        if args.area_mm2 != AREA_TARGET_MM2:
            command += f" --area-mm2 {args.area_mm2:g}"
        output = paths.ROOT / "design" / f"{args.kit}.toml"
        allocation = None
        if args.allocation is not None:
            allocation = allocation_argument(args.allocation)
            command += f" --allocation {weights.label(allocation)}"
            name = "_".join(str(count) for count in allocation)
            output = paths.ROOT / "build" / "sizing" / args.kit / f"design_{name}.toml"
        output = paths.check_file(output if args.output is None else args.output, "--output", SizingError)
        work = paths.ROOT / "build" / "sizing" / args.kit if args.work is None else args.work
        work = paths.check_folder(work, "--work", SizingError)

        # Size and report
        # A refused run takes away the work folder that it made, so that it leaves nothing behind.
        made = [folder for folder in [work, *work.parents] if not folder.exists()]
        try:
            targets = Targets(area_mm2=args.area_mm2)
            found, kit_table, specification = size(args.kit, targets, work, allocation)
            report.report(found, kit_table, specification, targets)

            # Write the design file
            output.parent.mkdir(parents=True, exist_ok=True)
            paths.write_text(output, report.design_text(found, kit_table, command, specification, targets),
                             "--output", SizingError)
        except (SizingError, OSError):
            if made:
                shutil.rmtree(made[-1], ignore_errors=True)
            raise
        progress(f"wrote {output}")
    except (SizingError, OSError) as error:
        print(f"size: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
