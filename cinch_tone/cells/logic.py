# Digital cell sizes and counter logic
import collections
import math

import numpy as np

from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.kits import setup

FANOUT = 4.0
GRID_UM = 0.01

# Skew the driver's output stage
# A PMOS four times the NMOS width rises faster than it falls, so D and DB cross high and both switches
# of a pair conduct while the phase changes. A pair that is off on both sides lets its tail collapse.
# On SG13G2 at 1.2 V four times crossed at 0.952 V, under 80% of the supply, so it takes five.
OUTPUT_SKEW = {"sky130": 4.0, "sg13g2": 5.0}

STAGES = 5
LEGAL = tuple(tuple(1 if slot < count else 0 for slot in range(STAGES)) for count in range(STAGES + 1)) + tuple(
    tuple(0 if slot < count else 1 for slot in range(STAGES)) for count in range(1, STAGES))
RECOVERY_CLOCKS = 10


class LogicError(ValueError):
    pass


Device = collections.namedtuple("Device", "polarity drain gate source width length count")

# Name the flop's sizes
N = ("flop.nmos_w_um", "flop.nmos_l_um")
P = ("flop.pmos_w_um", "flop.pmos_l_um")


def flop_device(polarity, drain, gate, source):
    width, length = N if polarity == "nmos" else P
    return Device(polarity, drain, gate, source, width, length, None)


# Draw the flop
# The master holds A (D while CLK is low) and B = not A, the slave C = B once CLK rises, and Q = not C.
# RN low forces B high in the master and the feedback CF high in the slave, so Q is low on either clock level.
FLOP = {
    "MCKN1": flop_device("nmos", "CKB", "CLK", "VSS"),
    "MCKP1": flop_device("pmos", "CKB", "CLK", "VDD"),
    "MCKN2": flop_device("nmos", "CKI", "CKB", "VSS"),
    "MCKP2": flop_device("pmos", "CKI", "CKB", "VDD"),
    "MTIN": flop_device("nmos", "A", "CKB", "D"),
    "MTIP": flop_device("pmos", "A", "CKI", "D"),
    "MMNA": flop_device("nmos", "B", "A", "NM"),
    "MMNR": flop_device("nmos", "NM", "RN", "VSS"),
    "MMPA": flop_device("pmos", "B", "A", "VDD"),
    "MMPR": flop_device("pmos", "B", "RN", "VDD"),
    "MMFN": flop_device("nmos", "AF", "B", "VSS"),
    "MMFP": flop_device("pmos", "AF", "B", "VDD"),
    "MTMN": flop_device("nmos", "A", "CKI", "AF"),
    "MTMP": flop_device("pmos", "A", "CKB", "AF"),
    "MTSN": flop_device("nmos", "C", "CKI", "B"),
    "MTSP": flop_device("pmos", "C", "CKB", "B"),
    "MSIN": flop_device("nmos", "E", "C", "VSS"),
    "MSIP": flop_device("pmos", "E", "C", "VDD"),
    "MSNA": flop_device("nmos", "CF", "E", "NS"),
    "MSNR": flop_device("nmos", "NS", "RN", "VSS"),
    "MSPA": flop_device("pmos", "CF", "E", "VDD"),
    "MSPR": flop_device("pmos", "CF", "RN", "VDD"),
    "MTFN": flop_device("nmos", "C", "CKB", "CF"),
    "MTFP": flop_device("pmos", "C", "CKI", "CF"),
    "MQN": flop_device("nmos", "Q", "C", "VSS"),
    "MQP": flop_device("pmos", "Q", "C", "VDD"),
}
FLOP_PORTS = ("CLK", "D", "RN", "Q", "VDD", "VSS")
FLOP_STORAGE = ("A", "B", "AF", "C", "E", "CF")

# Draw the switch driver
# D takes two inverters and DB a pass gate and one inverter, so both outputs leave equal output stages.
DRIVER = {
    "MINN": Device("nmos", "X", "IN", "VSS", "driver.inverter_nmos_w_um", "driver.l_um", None),
    "MINP": Device("pmos", "X", "IN", "VDD", "driver.inverter_pmos_w_um", "driver.l_um", None),
    "MPGN": Device("nmos", "Y", "VDD", "IN", "driver.pass_nmos_w_um", "driver.l_um", None),
    "MPGP": Device("pmos", "Y", "VSS", "IN", "driver.pass_pmos_w_um", "driver.l_um", None),
    "MDN": Device("nmos", "D", "X", "VSS", "driver.output_nmos_w_um", "driver.l_um", None),
    "MDP": Device("pmos", "D", "X", "VDD", "driver.output_pmos_w_um", "driver.l_um", None),
    "MDBN": Device("nmos", "DB", "Y", "VSS", "driver.output_nmos_w_um", "driver.l_um", None),
    "MDBP": Device("pmos", "DB", "Y", "VDD", "driver.output_pmos_w_um", "driver.l_um", None),
}
DRIVER_PORTS = ("IN", "D", "DB", "VDD", "VSS")

# Draw the first stage's logic
# D1 = not (Q5 or (Q4 and not Q1)), one AOI21 gate and an inverter for not Q1.
COUNTER = {
    "MQ1BN": flop_device("nmos", "Q1B", "Q1", "VSS"),
    "MQ1BP": flop_device("pmos", "Q1B", "Q1", "VDD"),
    "MGN4": Device("nmos", "D1", "Q4", "NG", "counter.stack_nmos_w_um", "flop.nmos_l_um", None),
    "MGN1": Device("nmos", "NG", "Q1B", "VSS", "counter.stack_nmos_w_um", "flop.nmos_l_um", None),
    "MGN5": Device("nmos", "D1", "Q5", "VSS", "flop.nmos_w_um", "flop.nmos_l_um", None),
    "MGP4": Device("pmos", "PG", "Q4", "VDD", "counter.stack_pmos_w_um", "flop.pmos_l_um", None),
    "MGP1": Device("pmos", "PG", "Q1B", "VDD", "counter.stack_pmos_w_um", "flop.pmos_l_um", None),
    "MGP5": Device("pmos", "D1", "Q5", "PG", "counter.stack_pmos_w_um", "flop.pmos_l_um", None),
}
COUNTER_FLOPS = {f"XFF{stage}": {"CLK": "CLK", "D": "D1" if stage == 1 else f"Q{stage - 1}", "RN": "RN",
                                 "Q": f"Q{stage}"} for stage in range(1, STAGES + 1)}
COUNTER_PORTS = ("CLK", "RN", "Q1", "Q2", "Q3", "Q4", "Q5", "VDD", "VSS")

RETIMER_FLOPS = {f"XRT{phase}": {"CLK": "CLK", "D": f"D{phase}", "RN": "RN", "Q": f"P{phase}"}
                 for phase in range(1, 5)}
RETIMER_PORTS = ("CLK", "RN", "D1", "D2", "D3", "D4", "P1", "P2", "P3", "P4", "VDD", "VSS")

CELLS = {"flop": FLOP, "johnson_counter": COUNTER, "retimer": {}, "switch_driver": DRIVER}


def size_keys(cell):
    # Name the design keys of each device
    if cell not in CELLS:
        raise LogicError(f"unknown cell {cell!r}; the cells are {', '.join(CELLS)}")
    return {name: {"W": device.width, "L": device.length, "mult": device.count}
            for name, device in CELLS[cell].items()}


def positive(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LogicError(f"{key} = {value!r} is not a positive size")
    if not design_file.SMALLEST_UM <= value <= design_file.LARGEST_UM:
        raise LogicError(f"{key} = {value:g} um is not a drawable size")
    return float(value)


def lookup(design, key):
    *sections, name = key.split(".")
    table = design
    for depth in range(len(sections)):
        table = table.get(sections[depth]) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise LogicError(f"the design has no [{'.'.join(sections[:depth + 1])}] table, which {key} needs")
    if name not in table:
        raise LogicError(f"[{'.'.join(sections)}] has no {name}")
    return table[name]


def on_grid(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 6)


def switch_widths(design):
    # Read each group's switch width
    allocation = lookup(design, "adder.allocation")
    if not isinstance(allocation, list) or not allocation or not all(
            isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in allocation):
        raise LogicError(f"[adder] allocation = {allocation!r} is not a list of positive unit counts")
    widths = lookup(design, "adder.switch_w_um")
    if not isinstance(widths, list) or len(widths) != len(allocation):
        raise LogicError(f"[adder] switch_w_um = {widths!r} is not a list of one width a group")
    return [positive(width, "adder.switch_w_um") for width in widths]


def derived_sizes(design):
    # Read the flop devices
    flop = {key: positive(lookup(design, key), key) for key in N + P}
    switch_length = positive(lookup(design, "adder.switch_l_um"), "adder.switch_l_um")
    length = flop["flop.nmos_l_um"]

    # Size the driver from the widest switch gate
    # The output stage sees one switch gate at a fanout of four, and no stage is smaller than the flop's
    # own devices, which are the kit's smallest.
    gate_area = max(switch_widths(design)) * switch_length
    output_total = gate_area / FANOUT / length
    skew = OUTPUT_SKEW[kits.check(design.get("kit"), LogicError)]
    output_nmos = max(flop["flop.nmos_w_um"], on_grid(output_total / (1 + skew)))
    output_pmos = on_grid(skew * output_nmos)
    input_total = output_total / FANOUT
    pass_nmos = max(flop["flop.nmos_w_um"], on_grid(input_total / 3))
    pass_pmos = max(flop["flop.pmos_w_um"], on_grid(2 * input_total / 3))

    # Widen the input inverter's NMOS to its PMOS
    # X then falls as early as the pass gate lifts Y, so D rises before DB falls and the crossing of a rising
    # IN sits near that of a falling one.
    return {
        "driver": {"inverter_nmos_w_um": pass_pmos, "inverter_pmos_w_um": pass_pmos, "pass_nmos_w_um": pass_nmos,
                   "pass_pmos_w_um": pass_pmos, "output_nmos_w_um": output_nmos, "output_pmos_w_um": output_pmos,
                   "l_um": length},
        # Give a series pair twice the width, so the counter's AOI21 drives like the flop's inverters
        "counter": {"stack_nmos_w_um": on_grid(2 * flop["flop.nmos_w_um"]),
                    "stack_pmos_w_um": on_grid(2 * flop["flop.pmos_w_um"])},
    }


def with_derived(design):
    merged = dict(design)
    for section, values in derived_sizes(design).items():
        merged[section] = dict(design.get(section, {}), **values)
    return merged


def cell_sizes(design, cell):
    # Resolve each device's size from the design file
    sizes = {}
    for name, keys in size_keys(cell).items():
        sizes[name] = {"W": positive(lookup(design, keys["W"]), keys["W"]),
                       "L": positive(lookup(design, keys["L"]), keys["L"]),
                       "mult": 1 if keys["mult"] is None else lookup(design, keys["mult"])}
    return sizes


def load_sizes(path, cell):
    return cell_sizes(design_file.read_toml(path, "design file", LogicError), cell)


def first_stage(state):
    q1, _, _, q4, q5 = state
    return int(not q5 and (q1 or not q4))


def plain_first_stage(state):
    return int(not state[4])


def next_state(state, first=first_stage):
    if len(state) != STAGES or any(bit not in (0, 1) for bit in state):
        raise LogicError(f"state {state!r} is not {STAGES} bits")
    return (first(state),) + tuple(state[:-1])


def clocks_to_legal(state, first=first_stage, limit=32):
    # Count clocks until the ten-state loop
    for clocks in range(limit + 1):
        if tuple(state) in LEGAL:
            return clocks
        state = next_state(state, first)
    return None


def all_states():
    return [tuple((value >> (STAGES - 1 - bit)) & 1 for bit in range(STAGES)) for value in range(2 ** STAGES)]


def illegal_states():
    return [state for state in all_states() if state not in LEGAL]


def state_text(state):
    return "".join(str(bit) for bit in state)


# Set the recovery bench
# The clock starts low, so each master is open and each slave holds the state that .ic sets.
CLOCK_NS = 50.0
FIRST_EDGE_NS = 25.0
EDGE_NS = 0.1
SAMPLE_AFTER_NS = 40.0
RUN_CLOCKS = RECOVERY_CLOCKS + 2
LEVEL_SHARE = 0.1


def storage_voltages(state, vdd):
    # Set each flop's nodes from its state
    if len(state) != STAGES or any(bit not in (0, 1) for bit in state):
        raise LogicError(f"state {state!r} is not {STAGES} bits")
    inputs = next_state(state)
    voltages = {}
    for stage in range(1, STAGES + 1):
        q, d = state[stage - 1], inputs[stage - 1]
        flop = f"xff{stage}"
        for node, level in ((f"q{stage}", q), (f"{flop}.a", d), (f"{flop}.b", 1 - d), (f"{flop}.af", d),
                            (f"{flop}.c", 1 - q), (f"{flop}.e", q), (f"{flop}.cf", 1 - q)):
            voltages[node] = level * vdd
    return voltages


def counter_deck(kit, netlist_lines, state, vdd, clocks=RUN_CLOCKS, reset_ns=None):
    high = CLOCK_NS / 2 - EDGE_NS
    stop = FIRST_EDGE_NS + CLOCK_NS * clocks
    lines = setup.header(kit, f"cinch-tone counter recovery from {state_text(state)} at {vdd:g} V, {clocks} clocks")
    lines += list(netlist_lines)
    reset = f"{vdd:g}" if reset_ns is None else f"pwl(0 0 {reset_ns:g}n 0 {reset_ns + EDGE_NS:g}n {vdd:g})"
    lines += [f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vrn RN 0 {reset}",
              f"vclk CLK 0 pulse(0 {vdd:g} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {high:g}n {CLOCK_NS:g}n)"]
    lines.append(".ic " + " ".join(f"v({node})={value:g}" for node, value in storage_voltages(state, vdd).items()))
    saved = " ".join(f"v(q{stage})" for stage in range(1, STAGES + 1))
    lines += setup.control_start() + [f"save {saved}",
              f"tran 0.1n {stop:g}n 0 0.2n", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_times_ns(clocks=RUN_CLOCKS):
    # Sample before the first edge, then late in each clock
    return [FIRST_EDGE_NS - 5] + [FIRST_EDGE_NS + CLOCK_NS * (count - 1) + SAMPLE_AFTER_NS
                                  for count in range(1, clocks + 1)]


def sampled_states(time_points, vectors, vdd, clocks=RUN_CLOCKS):
    # Read the five outputs as bits
    states = []
    for at in sample_times_ns(clocks):
        if not time_points[0] <= at * 1e-9 <= time_points[-1]:
            raise LogicError(f"the run ends before {at:g} ns")
        bits = []
        for stage in range(1, STAGES + 1):
            value = float(np.interp(at * 1e-9, time_points, vectors[f"v(q{stage})"]))
            if value <= LEVEL_SHARE * vdd:
                bits.append(0)
            elif value >= (1 - LEVEL_SHARE) * vdd:
                bits.append(1)
            else:
                raise LogicError(f"Q{stage} is {value:.3f} V at {at:g} ns, neither low nor high")
        states.append(tuple(bits))
    return states


def recovery_clocks(states):
    # Find the clock after which the count is legal and stays in order
    if len(states) < 2:
        raise LogicError(f"{len(states)} sampled states cannot show a count")
    for state in states:
        if len(state) != STAGES or any(bit not in (0, 1) for bit in state):
            raise LogicError(f"sampled state {state!r} is not {STAGES} bits")
    for clocks, state in enumerate(states):
        if state not in LEGAL:
            continue
        rest = states[clocks:]
        if all(later == next_state(earlier) for earlier, later in zip(rest, rest[1:])):
            return clocks
        return None
    return None
