# Bias of the unit sources
import dataclasses
import math
import pathlib

import numpy as np
from scipy.optimize import brentq

from cinch_tone.cells.bias_cell import CELL_PARTS, SHIFTER_LENGTH_UM, cell_parts
from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.kits.corners import CORNER_NAMES, SPEC_CORNERS
from cinch_tone.sizing.device_law import THERMAL, bias_vgs
from cinch_tone.sizing.ladder import Resistor, amplitude_per_ampere, resistor_for
from cinch_tone.sizing.switch import SWITCH_CANDIDATES, pick_switch, switch_headroom, worst_margin
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, SizingError

# Set bias parts
BIAS_LENGTH_UM = 4.0
MIRROR_UNITS = range(1, 41)

# Keep to the proven bias width
# The cell has been simulated only around W 8 um. At W 1 um (VGS 1.1 V) ngspice settles the
# drawn loop with X near the supply and the mirror in triode, so narrower rows stay out until proven.
PROVEN_WIDTHS_UM = (8.0,)
LOOP_SWEEP_STEP_V = 0.002
LOOP_WORKERS = 3

@dataclasses.dataclass
class Bias:
    width: float
    units: int
    resistor: Resistor
    currents: dict
    vgs: dict
    unit_currents: dict
    amplitudes: dict
    amplitude_margin_db: float = 0.0
    headroom_v: float = 0.0
    loop: dict = None
    branches: dict = None
    switch: tuple = None

    @property
    def loop_margin_v(self):
        return min(self.loop.values())

    @property
    def ratio(self):
        return 1 / self.units


def solve_bias(run, table, width, resistor):
    # Solve I = VGS(I) / R
    found = {}
    currents = np.array(run["bias_currents_ua"]) * 1e-6
    for name in CORNER_NAMES:
        corner = table[name]
        ohm = resistor.ohm(corner)

        def excess(current):
            return bias_vgs(run, corner, width, current) / ohm - current

        if excess(currents[0]) * excess(currents[-1]) > 0:
            return None
        found[name] = brentq(excess, currents[0], currents[-1], xtol=1e-15)
    return found


def bias_candidate(kit_table, output_filter, allocation, width, units, amplitude_window):
    run, table = kit_table["run"], kit_table["corner"]
    per_ampere = {name: amplitude_per_ampere(output_filter.ladder(table[name]), allocation) for name in CORNER_NAMES}
    low, high = amplitude_window
    centre = math.sqrt(low * high)

    # Centre the amplitude window
    unit_current = centre / per_ampere["tt"]
    for _ in range(8):
        bias_current = units * unit_current
        vgs = bias_vgs(run, table["tt"], width, bias_current)
        if vgs is None:
            return None
        resistor = resistor_for(vgs / bias_current, run["resistor_width_um"], table["tt"])
        currents = solve_bias(run, table, width, resistor)
        if currents is None:
            return None
        amplitudes = {name: per_ampere[name] * currents[name] / units for name in SPEC_CORNERS}
        shift = centre / math.sqrt(min(amplitudes.values()) * max(amplitudes.values()))
        unit_current *= shift
        if abs(shift - 1) < 1e-7:
            break

    # Keep the drawn resistor's currents
    amplitudes = {name: per_ampere[name] * currents[name] / units for name in CORNER_NAMES}
    margin = min(20 * math.log10(min(amplitudes[name] for name in SPEC_CORNERS) / low),
                 20 * math.log10(high / max(amplitudes[name] for name in SPEC_CORNERS)))
    return Bias(width=width, units=units, resistor=resistor, currents=currents,
                vgs={name: bias_vgs(run, table[name], width, currents[name]) for name in CORNER_NAMES},
                unit_currents={name: currents[name] / units for name in CORNER_NAMES}, amplitudes=amplitudes,
                amplitude_margin_db=margin)


def bias_score(bias):
    # Rank headroom, then amplitude
    # Among biases with headroom the widest amplitude margin wins, below it the most headroom.
    headroom = min(bias.headroom_v, bias.loop_margin_v)
    if headroom >= HEADROOM_MARGIN_V:
        return (0, -round(bias.amplitude_margin_db, 2), round(bias.currents["tt"] * 1e9), bias.width, bias.units)
    return (1, -round(headroom, 4), round(bias.currents["tt"] * 1e9), bias.width, bias.units)


def loop_deck(kit, corner):
    # Sweep the mirror PMOS and the amplifier as diodes
    lines = setup.header(kit, f"cinch-tone size {kit['name']} bias loop devices", corner)
    lines += ["vg g 0 0", "vd0 d0 0 0", "vd1 g d1 0"]
    lines.append(f"x0 d0 d0 g g {kit['pmos']} w={ngspice.spice_size(kit, CELL_PARTS['mirror_w_um'])} "
                 f"l={ngspice.spice_size(kit, CELL_PARTS['mirror_l_um'])}")
    lines.append(f"x1 d1 d1 0 0 {kit['nmos']} w={ngspice.spice_size(kit, CELL_PARTS['amplifier_w_um'])} "
                 f"l={ngspice.spice_size(kit, CELL_PARTS['amplifier_l_um'])}")
    sweep = f"dc vg 0 {1.2 * kit['supply']:g} {LOOP_SWEEP_STEP_V:g}"
    return "\n".join(lines + setup.control_lines(["i(vd0)", "i(vd1)"], sweep)) + "\n"


@dataclasses.dataclass
class DiodeCurve:
    # Hold ln I of a diode against its voltage
    voltage: np.ndarray
    log_current: np.ndarray
    thermal: float
    where: str

    def at(self, current):
        level = math.log(current)
        rising = np.maximum.accumulate(self.log_current)
        if not rising[0] < level < rising[-1]:
            raise SizingError(f"{self.where} does not carry {current * 1e6:.3f} uA inside its sweep")
        voltage = float(np.interp(level, rising, self.voltage))
        slope = float(np.interp(voltage, self.voltage, np.gradient(self.log_current, self.voltage)))
        return voltage, max(2 / slope, 4 * self.thermal)


def simulate_loop_devices(kit_name, work):
    temperatures = {}

    def write_deck(kit, name, corner):
        temperatures[name] = corner["temp"]
        return loop_deck(kit, corner)

    try:
        found, _ = corners.run_corner_decks(kit_name, work, "bias_loop", write_deck, 1, True,
                                            "the bias loop devices cannot be simulated", LOOP_WORKERS)
    except (corners.CornersError, ngspice.SimulationError) as error:
        raise SizingError(str(error)) from None

    # Keep both diodes a corner
    curves = {}
    for name, (sweep, currents) in found.items():
        thermal = THERMAL * (273.15 + temperatures[name])
        logs = np.log(np.maximum(currents, 1e-30))
        curves[name] = {"pmos": DiodeCurve(sweep, logs[:, 0], thermal, f"the mirror PMOS at {name}"),
                        "amplifier": DiodeCurve(sweep, logs[:, 1], thermal, f"the amplifier NMOS at {name}")}
    return curves


def loop_margins(kit_table, laws, bias, devices):
    # Stack each branch under the supply
    # MP1 sits over the amplifier's gate (node A), MP2 over R_bias (node X), the amplifier under
    # the mirror's gate (node G); all currents equal the loop current.
    found, branches = {}, {}
    for name in CORNER_NAMES:
        vdd = kit_table["corner"][name]["vdd"]
        current = bias.currents[name]
        source_gate, pmos_saturation = devices[name]["pmos"].at(current)
        node_a, amplifier_saturation = devices[name]["amplifier"].at(current)
        node_g = vdd - source_gate
        node_x = bias.vgs[name]
        bias_saturation = float(laws[name].saturation_v(bias.width, BIAS_LENGTH_UM, current))
        margins = {"MBIAS": node_a - bias_saturation, "MAMP": node_g - amplifier_saturation,
                   "MP1": vdd - node_a - pmos_saturation, "MP2": vdd - node_x - pmos_saturation}
        branches[name] = dict(margins, A=node_a, G=node_g, X=node_x)
        found[name] = min(margins.values())
    return found, branches


def pick_bias(candidates):
    candidates = [candidate for candidate in candidates if candidate is not None]
    if not candidates:
        raise SizingError("no bias device of the corner table keeps its current inside the table at every corner")
    return min(candidates, key=bias_score)


def choose_bias(kit_table, output_filter, allocation, amplitude_window, laws, curves):
    # Simulate the loop devices beside the switches
    work = pathlib.Path(next(iter(curves.folders.values()))).parent
    devices = simulate_loop_devices(kit_table["kit"], work)
    candidates = []
    for width in [width for width in kit_table["run"]["bias_widths_um"] if width in PROVEN_WIDTHS_UM]:
        for units in MIRROR_UNITS:
            bias = bias_candidate(kit_table, output_filter, allocation, width, units, amplitude_window)
            if bias is None:
                continue

            # Find its best switch
            options = {switch: switch_headroom(output_filter, allocation, bias.unit_currents, kit_table, laws, curves,
                                               switch) for switch in SWITCH_CANDIDATES}
            bias.switch = pick_switch(options)
            bias.headroom_v = worst_margin(options[bias.switch])
            try:
                bias.loop, bias.branches = loop_margins(kit_table, laws, bias, devices)
            except SizingError:
                continue
            candidates.append(bias)
    return pick_bias(candidates)


def replica_width(units, allocation, switch_widths):
    # Match the switches' current density
    # Each group's pair is scaled with its unit count, so the replica carries the reference units at
    # the density of the largest group's switch.
    return round(units / max(allocation) * max(switch_widths), 2)


def design_keys(kit_name, units, allocation, switch_widths, switch_length):
    # List the cell's sizes for [bias]
    keys = cell_parts(kit_name)
    keys["shifter_l_um"] = SHIFTER_LENGTH_UM[kit_name]
    keys["replica_w_um"] = replica_width(units, allocation, switch_widths)
    keys["replica_l_um"] = switch_length
    return keys
