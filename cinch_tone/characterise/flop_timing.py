# Flop edge spread by Monte Carlo
import dataclasses
import math
import pathlib
import sys
import time

import numpy as np

from cinch_tone import arguments, paths
from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.cells import logic, schematic
from cinch_tone.kits import corners, ngspice, pelgrom, setup
from cinch_tone.kits.ngspice import crossing
from cinch_tone.table import print_table

SAMPLES = 40
SEED = 1
TEMPERATURE = 27

# Set the bench timing
# The clock rises at 1 ns and 5 ns, and D falls between, so every sample gives one rising and one falling Q edge.
CLOCK_PERIOD_NS = 4.0
CLOCK_DELAY_NS = 1.0
CLOCK_EDGE_NS = 0.1
RESET_END_NS = 0.3
DATA_FALL_NS = 2.5
STOP_NS = 6.5
STEP_PS = 1.0

# Give SKY130 devices the drain areas of its xschem symbols
SKY130_AREAS = ("ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' "
                "sa=0 sb=0 sd=0")


class TimingError(ValueError):
    pass


def progress(text):
    print(f"flop-timing: {text}", flush=True)


@dataclasses.dataclass
class EdgeSpread:
    kit_name: str
    vdd: float
    samples: int
    seed: int
    rise_ps: np.ndarray
    fall_ps: np.ndarray
    seconds: float
    folder: str

    @property
    def rise_sigma_ps(self):
        return float(np.std(self.rise_ps, ddof=1))

    @property
    def fall_sigma_ps(self):
        return float(np.std(self.fall_ps, ddof=1))

    @property
    def difference_sigma_ps(self):
        return float(np.std(self.rise_ps - self.fall_ps, ddof=1))

    @property
    def edge_sigma_ps(self):
        # The yield model draws both edges of a flop apart with one sigma, so the figure covers each edge
        # and the rise-fall difference, which alone sets the duty-cycle error.
        return max(self.rise_sigma_ps, self.fall_sigma_ps, self.difference_sigma_ps / math.sqrt(2))


def kit_setup(name):
    return setup.kit_setup(kits.check(name, TimingError), TimingError)


def device_line(kit, name, device, size, nodes):
    # Write one kit device
    bulk = "VSS" if device.polarity == "nmos" else "VDD"
    pins = " ".join(nodes.get(net, net) for net in (device.drain, device.gate, device.source, bulk))
    model = kit[device.polarity]
    width, length = ngspice.spice_size(kit, size["W"]), ngspice.spice_size(kit, size["L"])
    if kit["name"] == "sky130":
        return (f"X{name} {pins} {model} L={length} W={width} nf=1 "
                + SKY130_AREAS.replace("W", width) + f" m={size['mult']}")
    return f"X{name} {pins} {model} w={width} l={length} ng=1 m={size['mult']}"


def subcircuit(kit, cell, ports, design):
    # Derive the digital sizes from the flop and the switches, so that a design file without them serves
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, size in logic.cell_sizes(logic.with_derived(design), cell).items():
        lines.append(device_line(kit, name, logic.CELLS[cell][name], size, {}))
    return lines + [".ends"]


def read_design(kit_name, path=None):
    path = paths.ROOT / "design" / f"{kit_name}.toml" if path is None else path
    design = design_file.read_toml(path, "design file", TimingError)
    if design.get("kit") != kit_name:
        raise TimingError(f"design file {path} is for kit {design.get('kit')!r}, not {kit_name}")
    return design


def spread_deck(kit, design, vdd, samples, seed):
    # Build one deck of many flops
    # Both kits draw mismatch once for each instance, so every flop, its driver and its switch gates are
    # one sample.
    switch_width = min(logic.switch_widths(design))
    switch_length = logic.lookup(design, "adder.switch_l_um")
    lines = setup.header(kit, f"cinch-tone flop edge spread {kit['name']} at {vdd:g} V, {samples} samples, seed {seed}",
                         mismatch=True, temp=TEMPERATURE)
    lines += subcircuit(kit, "flop", logic.FLOP_PORTS, design)
    lines += subcircuit(kit, "switch_driver", logic.DRIVER_PORTS, design)
    rise = fall = CLOCK_EDGE_NS
    high = CLOCK_PERIOD_NS / 2 - CLOCK_EDGE_NS
    lines += [f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
              f"vclk clk 0 pulse(0 {vdd:g} {CLOCK_DELAY_NS:g}n {rise:g}n {fall:g}n {high:g}n {CLOCK_PERIOD_NS:g}n)",
              f"vrn rn 0 pwl(0 0 {RESET_END_NS:g}n 0 {RESET_END_NS + CLOCK_EDGE_NS:g}n {vdd:g})",
              f"vd d 0 pwl(0 {vdd:g} {DATA_FALL_NS:g}n {vdd:g} {DATA_FALL_NS + CLOCK_EDGE_NS:g}n 0)"]
    gate = logic.Device("nmos", "vss", "g", "vss", None, None, None)
    for index in range(samples):
        lines.append(f"xff{index} clk d rn q{index} vdd vss flop")
        lines.append(f"xdr{index} q{index} p{index} n{index} vdd vss switch_driver")
        for side, node in (("p", f"p{index}"), ("n", f"n{index}")):
            lines.append(device_line(kit, f"sw{side}{index}", gate, {"W": switch_width, "L": switch_length, "mult": 1},
                                     {"g": node, "VSS": "vss", "vss": "vss"}))
    saved = " ".join(f"v(q{index})" for index in range(samples))
    lines += setup.control_start(seed) + [f"save {saved}", f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(kit, folder, deck):
    try:
        return ngspice.run_kit_deck(kit, folder, deck) / "out.raw"
    except ngspice.SimulationError as error:
        raise TimingError(str(error)) from None


def netlist_cell(kit_name, cell, folder, as_subcircuit=False):
    # Netlist one cell of the kit's library with xschem
    kits.check(kit_name, TimingError)
    library = paths.ROOT / "xschem" / kit_name
    try:
        text = schematic.simulation_netlist(kit_name, library / f"{cell}.sch", folder, as_subcircuit, library)
    except schematic.SchematicError as error:
        raise TimingError(str(error)) from None
    return [line for line in text.splitlines() if line.strip().lower() != ".end"]


def read_vectors(path, names):
    # Read a transient's time and named vectors
    try:
        found, table = ngspice.read_table(pathlib.Path(path))
    except ngspice.SimulationError as error:
        raise TimingError(str(error)) from None
    if found[0].lower() != "time":
        raise TimingError(f"{path}: the first vector is {found[0]}, not time")
    columns = {name.lower(): column for column, name in enumerate(found)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise TimingError(f"{path} holds no vector {missing[0]}")
    return table[:, 0], {name: table[:, columns[name.lower()]] for name in names}


def clock_delays(time_points, vectors, names, vdd):
    # Measure clock to Q of both edges
    first = (CLOCK_DELAY_NS + CLOCK_EDGE_NS / 2) * 1e-9
    second = first + CLOCK_PERIOD_NS * 1e-9
    rise, fall = [], []
    for name in names:
        up = crossing(time_points, vectors[name], vdd / 2, first, True)
        down = crossing(time_points, vectors[name], vdd / 2, second, False)
        if up is None or up > second or down is None:
            raise TimingError(f"{name} does not rise after the clock edge at {first * 1e9:g} ns and fall after "
                              f"the one at {second * 1e9:g} ns")
        rise.append((up - first) * 1e12)
        fall.append((down - second) * 1e12)
    return np.array(rise), np.array(fall)


def bench_sizes(design):
    # Key the cache by every size the deck holds
    sizes = logic.derived_sizes(design)
    flop = tuple(logic.lookup(design, key) for key in logic.N + logic.P)
    return (flop, tuple(sorted(sizes["driver"].items())), min(logic.switch_widths(design)),
            logic.lookup(design, "adder.switch_l_um"))


CACHE = {}


def edge_spread(kit_name, vdd=None, samples=SAMPLES, seed=SEED, work=None, design_path=None, design=None):
    # Check the inputs
    kit = kit_setup(kit_name)
    if vdd is None:
        try:
            vdd = corners.load(kit_name)["corner"][corners.LOW_SUPPLY]["vdd"]
        except corners.CornersError as error:
            raise TimingError(str(error)) from None
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise TimingError(f"supply {vdd!r} is not a positive voltage")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise TimingError(f"{samples!r} samples cannot give a sigma; give at least 2")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise TimingError(f"seed {seed!r} must be a whole number, 0 or more")
    if design is None:
        design = read_design(kit_name, design_path)
    elif design.get("kit") != kit_name:
        raise TimingError(f"the sizes given are for kit {design.get('kit')!r}, not {kit_name}")
    try:
        key = (kit_name, float(vdd), samples, seed, bench_sizes(design))
        deck = spread_deck(kit, design, float(vdd), samples, seed)
    except logic.LogicError as error:
        raise TimingError(str(error)) from None

    # Reuse a run of the same sizes
    if key in CACHE:
        return CACHE[key]
    work = paths.ROOT / "build" / "flop_timing" if work is None else pathlib.Path(work)
    folder = work / f"{kit_name}_{vdd:g}v_seed{seed}"

    # Simulate and measure
    started = time.monotonic()
    progress(f"{kit['title']}: {samples} flops at {vdd:g} V, tt {TEMPERATURE} C, seed {seed}, in {folder}")
    raw = run_ngspice(kit, folder, deck)
    names = [f"v(q{index})" for index in range(samples)]
    time_points, vectors = read_vectors(raw, names)
    rise, fall = clock_delays(time_points, vectors, names, float(vdd))
    seconds = time.monotonic() - started
    progress(f"{kit['title']}: done in {seconds:.0f} s")
    CACHE[key] = EdgeSpread(kit_name, float(vdd), samples, seed, rise, fall, seconds, str(folder))
    return CACHE[key]


# Set the driver bench
# IN rises at 1 ns and falls at 3 ns with 100 ps edges. Each group's pair and units hang under their own driver.
DRIVER_EDGES_NS = (1.0, 3.0)
DRIVER_STOP_NS = 5.0
DRIVER_WINDOW_NS = 1.0


@dataclasses.dataclass
class DriverEdge:
    width_um: float
    units: int
    rising: bool
    delay_ps: float
    crossing_v: float
    skew_ps: float
    tail_v: float
    tail_dip_mv: float


def driver_deck(kit, design, netlist_lines, vdd):
    allocation = logic.lookup(design, "adder.allocation")
    widths = logic.switch_widths(design)
    groups = sorted({(width, count) for width, count in zip(widths, allocation)})
    unit_current = float(logic.lookup(design, "adder.unit_current_ua")) * 1e-6
    output_v = float(logic.lookup(design, "prediction.tt.lowest_node_v")) - (kit["supply"] - vdd)
    unit = {"W": float(logic.lookup(design, "adder.unit_w_um")), "L": float(logic.lookup(design, "adder.unit_l_um"))}
    switch_length = float(logic.lookup(design, "adder.switch_l_um"))
    first, second = DRIVER_EDGES_NS
    lines = setup.header(kit, f"cinch-tone switch driver crossing on {kit['name']} at {vdd:g} V", temp=TEMPERATURE)
    lines += list(netlist_lines)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"vout out 0 {output_v:g}",
              f"vin in 0 pwl(0 0 {first:g}n 0 {first + 0.1:g}n {vdd:g} {second:g}n {vdd:g} {second + 0.1:g}n 0)"]
    nmos = lambda drain, gate, source: logic.Device("nmos", drain, gate, source, None, None, None)
    for group, (width, count) in enumerate(groups, start=1):
        # Bias each group's units from a reference at their own density
        lines.append(f"ibias{group} vdd bias{group} {count * unit_current:g}")
        lines.append(device_line(kit, f"ref{group}", nmos(f"bias{group}", f"bias{group}", "vss"),
                                 dict(unit, mult=count), {}))
        lines.append(device_line(kit, f"unit{group}", nmos(f"tail{group}", f"bias{group}", "vss"),
                                 dict(unit, mult=count), {}))
        lines.append(f"xdrv{group} in d{group} db{group} vdd vss switch_driver")
        for side, gate in (("p", f"d{group}"), ("n", f"db{group}")):
            lines.append(f"vm{side}{group} out {side}{group} 0")
            lines.append(device_line(kit, f"sw{side}{group}", nmos(f"{side}{group}", gate, f"tail{group}"),
                                     {"W": width, "L": switch_length, "mult": 1}, {}))
    saved = ["v(in)"] + [f"v({node}{group})" for group in range(1, len(groups) + 1) for node in ("d", "db", "tail")]
    lines += setup.control_start() + ["save " + " ".join(saved), f"tran 1p {DRIVER_STOP_NS:g}n 0 1p", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", groups, saved


def driver_edges(time_points, vectors, groups, vdd):
    # Measure delay, crossing and skew of each edge
    found = []
    for group, (width, count) in enumerate(groups, start=1):
        d, db = vectors[f"v(d{group})"], vectors[f"v(db{group})"]
        tail = vectors[f"v(tail{group})"]
        for edge, rising in zip(DRIVER_EDGES_NS, (True, False)):
            start = (edge + 0.05) * 1e-9
            t_in = crossing(time_points, vectors["v(in)"], vdd / 2, start - 0.1e-9, rising)
            t_cross = crossing(time_points, d - db, 0.0, start - 0.1e-9, rising)
            t_d = crossing(time_points, d, vdd / 2, start - 0.1e-9, rising)
            t_db = crossing(time_points, db, vdd / 2, start - 0.1e-9, not rising)
            if None in (t_in, t_cross, t_d, t_db):
                raise TimingError(f"the driver of the {width:g} um pair does not switch after {edge:g} ns")
            window = (time_points >= start - 0.1e-9) & (time_points <= start + DRIVER_WINDOW_NS * 1e-9)
            steady = float(np.interp(start - 0.1e-9, time_points, tail))
            found.append(DriverEdge(width, count, rising, (t_cross - t_in) * 1e12,
                                    float(np.interp(t_cross, time_points, d)), (t_d - t_db) * 1e12, steady,
                                    1e3 * (steady - float(np.min(tail[window])))))
    return found


def driver_timing(kit_name, vdd, work, design_path=None):
    kit = kit_setup(kit_name)
    design = read_design(kit_name, design_path)
    work = pathlib.Path(work)
    netlist = netlist_cell(kit_name, "switch_driver", work / "netlist", as_subcircuit=True)
    deck, groups, saved = driver_deck(kit, design, netlist, vdd)
    raw = run_ngspice(kit, work / f"driver_{vdd:g}v", deck)
    time_points, vectors = read_vectors(raw, saved)
    return driver_edges(time_points, vectors, groups, vdd)


# Hold both switches on through a change
# A crossing at 80% of VDD or higher keeps the rising gate above the switch threshold before the falling gate
# lets go, so the tail, held by its own capacitance, dips by tens of mV and never collapses.
CROSSING_SHARE = 0.8


def driver_failures(edges, vdd):
    if not edges:
        raise TimingError("no driver edges were measured")
    failures = []
    for edge in edges:
        if not edge.crossing_v >= CROSSING_SHARE * vdd:
            failures.append(f"the {edge.width_um:g} um pair's gates cross at {edge.crossing_v:.3f} V on a "
                            f"{'rising' if edge.rising else 'falling'} IN, below {CROSSING_SHARE * vdd:.3f} V")
    return failures


def group_delay_difference(edges):
    # Compare the widest and narrowest pair on each edge
    found = {}
    for rising in (True, False):
        chosen = [edge for edge in edges if edge.rising == rising]
        if len({edge.width_um for edge in chosen}) < 2:
            raise TimingError("a delay difference needs two pair widths on each edge")
        widest = max(chosen, key=lambda edge: edge.width_um)
        narrowest = min(chosen, key=lambda edge: edge.width_um)
        found["rising" if rising else "falling"] = widest.delay_ps - narrowest.delay_ps
    return found


def driver_report(edges_by_supply):
    rows = []
    for vdd, edges in edges_by_supply.items():
        for edge in edges:
            rows.append([f"{vdd:g}", f"{edge.width_um:g}", str(edge.units), "rising" if edge.rising else "falling",
                         f"{edge.delay_ps:.1f}", f"{edge.crossing_v:.3f}", f"{edge.skew_ps:+.1f}", f"{edge.tail_v:.3f}",
                         f"{edge.tail_dip_mv:.1f}"])
    print_table(["VDD V", "switch W um", "units", "IN", "IN to crossing ps", "crossing V", "D-DB skew ps",
                 "tail V", "tail dip mV"], rows)


def report(spreads):
    rows = []
    for spread in spreads:
        rows.append([kits.title(spread.kit_name), f"{spread.vdd:g}", str(spread.samples), str(spread.seed),
                     f"{np.mean(spread.rise_ps):.1f}", f"{np.mean(spread.fall_ps):.1f}", f"{spread.rise_sigma_ps:.2f}",
                     f"{spread.fall_sigma_ps:.2f}", f"{spread.difference_sigma_ps:.2f}", f"{spread.edge_sigma_ps:.2f}",
                     f"{spread.seconds:.0f}"])
    print_table(["kit", "VDD V", "samples", "seed", "rise ps", "fall ps", "sigma rise ps", "sigma fall ps",
                 "sigma rise-fall ps", "edge sigma ps", "run s"], rows)


def kit_text(spread, design):
    # Record the run and the sizes it drew
    flop = design["flop"]
    lines = [f"# Written by python -m cinch_tone.characterise.flop_timing --kit {spread.kit_name} --write", "[run]",
             f'command = "python -m cinch_tone.characterise.flop_timing --kit {spread.kit_name} --write"',
             f"samples = {spread.samples}", f"seed = {spread.seed}", f"vdd = {spread.vdd:g}",
             f"temp = {TEMPERATURE}", "", "[flop]"]
    lines += [f"{key} = {flop[key]:g}" for key in ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um")]
    lines += ["", "[delay]", f"rise_ps = {np.mean(spread.rise_ps):.2f}", f"fall_ps = {np.mean(spread.fall_ps):.2f}",
              f"rise_sigma_ps = {spread.rise_sigma_ps:.3f}", f"fall_sigma_ps = {spread.fall_sigma_ps:.3f}",
              f"difference_sigma_ps = {spread.difference_sigma_ps:.3f}", f"edge_sigma_ps = {spread.edge_sigma_ps:.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = arguments.Parser(prog="python -m cinch_tone.characterise.flop_timing",
                              description="Monte Carlo of the retiming flop's clock-to-Q delay at the low supply, "
                                          "and the switch driver's crossing")
    parser.add_argument("--kit", required=True, action="append", help="sky130 or sg13g2; may be given twice")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="flops drawn")
    parser.add_argument("--seed", type=int, default=SEED, help="ngspice seed")
    parser.add_argument("--work", default=None, help="run folders (default build/flop_timing)")
    parser.add_argument("--write", action="store_true", help="record the figures in cinch_tone/kits/<kit>_flop.toml, "
                                                              "which the sizing step reads")
    parser.add_argument("--driver", action="store_true", help="measure the switch driver at tt and the low supply "
                                                              "instead")
    args = parser.parse_args(argv)
    work = paths.ROOT / "build" / "flop_timing" if args.work is None else pathlib.Path(args.work)
    try:
        if args.driver:
            found = {}
            for name in args.kit:
                for corner in ("tt", corners.LOW_SUPPLY):
                    vdd = corners.load(name)["corner"][corner]["vdd"]
                    progress(f"{kits.title(name)}: switch driver at {vdd:g} V")
                    found[vdd] = driver_timing(name, vdd, work / f"driver_{name}")
            driver_report(found)
            for vdd, edges in found.items():
                for failure in driver_failures(edges, vdd):
                    progress(f"miss: {failure}")
                difference = group_delay_difference(edges)
                progress(f"{vdd:g} V: widest pair later by {difference['rising']:.1f} ps on a rising IN, "
                         f"{difference['falling']:.1f} ps on a falling IN")
            return 0
        spreads = [edge_spread(name, samples=args.samples, seed=args.seed, work=work) for name in args.kit]
        report(spreads)

        # Write the kit files
        if args.write:
            for spread in spreads:
                text = kit_text(spread, read_design(spread.kit_name))
                paths.write_text(pelgrom.flop_file(spread.kit_name), text, "the flop timing file", TimingError)
                progress(f"wrote {pelgrom.flop_file(spread.kit_name)}")
    except (TimingError, corners.CornersError, OSError) as error:
        print(f"flop-timing: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
