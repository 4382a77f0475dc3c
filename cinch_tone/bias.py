# Bias of the unit sources
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from cinch_tone.corners import CORNER_NAMES, SPEC_CORNERS
from cinch_tone.device_law import bias_vgs
from cinch_tone.ladder import Resistor, amplitude_per_ampere, resistor_for
from cinch_tone.switch import SWITCH_CANDIDATES, pick_switch, switch_headroom, worst_margin
from cinch_tone.targets import HEADROOM_MARGIN_V, SizingError

# Set bias parts
BIAS_BRANCHES = 3
BIAS_LENGTH_UM = 4.0
FOLLOWER_WIDTH_UM = 16.0
PMOS_SATURATION_V = 0.2
MIRROR_UNITS = range(1, 41)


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


def loop_margins(kit_table, laws, bias):
    # The loop stacks the bias VGS, a follower VGS and a saturated PMOS under the supply.
    found = {}
    for name in CORNER_NAMES:
        follower = float(laws[name].vgs(FOLLOWER_WIDTH_UM, BIAS_LENGTH_UM, bias.currents[name]))
        found[name] = kit_table["corner"][name]["vdd"] - bias.vgs[name] - follower - PMOS_SATURATION_V
    return found


def pick_bias(candidates):
    candidates = [candidate for candidate in candidates if candidate is not None]
    if not candidates:
        raise SizingError("no bias device of the corner table keeps its current inside the table at every corner")
    return min(candidates, key=bias_score)


def choose_bias(kit_table, output_filter, allocation, amplitude_window, laws, curves):
    candidates = []
    for width in kit_table["run"]["bias_widths_um"]:
        for units in MIRROR_UNITS:
            bias = bias_candidate(kit_table, output_filter, allocation, width, units, amplitude_window)
            if bias is None:
                continue

            # Find its best switch
            options = {switch: switch_headroom(output_filter, allocation, bias.unit_currents, kit_table, laws, curves,
                                               switch) for switch in SWITCH_CANDIDATES}
            bias.switch = pick_switch(options)
            bias.headroom_v = worst_margin(options[bias.switch])
            bias.loop = loop_margins(kit_table, laws, bias)
            candidates.append(bias)
    return pick_bias(candidates)
