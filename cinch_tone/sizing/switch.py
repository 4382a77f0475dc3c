# Switch pair operating points
import dataclasses
import math

import numpy as np

from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.kits.corners import CORNER_NAMES
from cinch_tone.sizing.ladder import drop_per_ampere
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, Failure, SizingError

# Size the largest group's pair
# The smaller groups' pairs are narrower in proportion; 1.25 um passes both kits' DRC in the adder layout.
PREFERRED_SWITCH = (2.0, 0.5)
SWITCH_CANDIDATES = [(width, length) for length in (0.5, 1.0) for width in (2.0, 3.0, 4.0)]
SOURCE_STEP_V = 0.002
GRID_UM = 0.01


def switch_deck(kit, corner, candidates, supply):
    lines = setup.header(kit, f"cinch-tone size {kit['name']} switch candidates at VDD {supply:g} V", corner)
    lines += [f"vg dd 0 {supply:g}", "vs s 0 0"]

    # Pair both bulk ties
    index = 0
    for width, length in candidates:
        for bulk in ("0", "s"):
            lines.append(f"vd{index} dd d{index} 0")
            lines.append(f"x{index} d{index} dd s {bulk} {kit['nmos']} w={ngspice.spice_size(kit, width)} "
                         f"l={ngspice.spice_size(kit, length)}")
            index += 1
    saved = [f"i(vd{number})" for number in range(index)]
    return "\n".join(lines + setup.control_lines(saved, f"dc vs 0 {supply - 0.05:g} {SOURCE_STEP_V:g}")) + "\n"


@dataclasses.dataclass
class Curve:
    # Hold ln I against source
    sweep: np.ndarray
    log_current: np.ndarray

    def __post_init__(self):
        self.order = np.argsort(self.log_current)
        self.slope = np.gradient(self.log_current, self.sweep)

    def at_current(self, target):
        level = math.log(target)
        if not self.log_current[-1] < level < self.log_current[0]:
            return None, None
        voltage = float(np.interp(level, self.log_current[self.order], self.sweep[self.order]))
        return voltage, -float(np.interp(voltage, self.sweep, self.slope))


@dataclasses.dataclass
class SwitchCurves:
    # Hold swept switch curves
    sweeps: dict
    candidates: list
    folders: dict

    def __post_init__(self):
        self.curves = {}
        for name, (sweep, currents) in self.sweeps.items():
            for index, switch in enumerate(self.candidates):
                for column, bulk in ((2 * index, "ground"), (2 * index + 1, "source")):
                    self.curves[(name, switch, bulk)] = Curve(sweep, np.log(np.maximum(currents[:, column], 1e-30)))

    def point(self, name, switch, current):
        # Take gm/I without body effect
        # The source voltage needs the body effect, the saturation estimate must leave it out.
        source, _ = self.curves[(name, switch, "ground")].at_current(current)
        _, gm_over_i = self.curves[(name, switch, "source")].at_current(current)
        if source is None or gm_over_i is None:
            raise SizingError(f"switch W {switch[0]:g} um L {switch[1]:g} um at {name} does not carry "
                              f"{current * 1e6:.3f} uA inside the sweep of {self.folders[name]}")
        return source, gm_over_i


def simulate_switches(kit_name, kit_table, work, candidates=None):
    candidates = list(candidates or SWITCH_CANDIDATES)
    def write_deck(kit, name, corner):
        return switch_deck(kit, corner, candidates, kit_table["corner"][name]["vdd"])

    try:
        results, folders = corners.run_corner_decks(kit_name, work, "switch", write_deck, len(candidates), True,
                                                    "the switch operating points cannot be simulated")
    except (corners.CornersError, ngspice.SimulationError) as error:
        raise SizingError(str(error)) from None
    return SwitchCurves(results, candidates, folders)


def group_widths(width, allocation):
    # Scale each pair with its group
    # One width for every group leaves the larger groups' tails lower, a symmetric weight error that shows
    # as HD3, so every switch carries the largest group's current density.
    largest = max(allocation)
    return [round(width * count / largest / GRID_UM) * GRID_UM for count in allocation]


def switch_headroom(output_filter, allocation, unit_currents, kit_table, laws, curves, switch, unit=None):
    # The supply cancels from the switch margin, VGS - Vdsat - drop, so every corner counts.
    found = {}
    for name in CORNER_NAMES:
        corner = kit_table["corner"][name]
        current = unit_currents[name]
        node = corner["vdd"] - current * drop_per_ampere(output_filter, name, corner, tuple(allocation))
        source, gm_over_i = curves.point(name, switch, max(allocation) * current)
        saturation = max(2 / gm_over_i, 4 * laws[name].thermal)
        entry = {"node": node, "source": source, "switch_saturation": saturation,
                 "switch_margin": node - source - saturation}
        if unit is not None:
            entry["unit_saturation"] = float(laws[name].saturation_v(unit.width, unit.length, current))
            entry["unit_margin"] = source - entry["unit_saturation"]
        found[name] = entry
    return found


def worst_margin(headroom):
    return min(min(values["switch_margin"], values.get("unit_margin", math.inf)) for values in headroom.values())


def switch_score(candidate, headroom):
    return (-round(worst_margin(headroom), 4), candidate[1], candidate[0])


def pick_switch(options):
    # Prefer 2/0.5 with margin
    if PREFERRED_SWITCH in options and worst_margin(options[PREFERRED_SWITCH]) >= HEADROOM_MARGIN_V:
        return PREFERRED_SWITCH
    return min(options, key=lambda candidate: switch_score(candidate, options[candidate]))


def judge_headroom(headroom):
    failures = []
    for name, values in headroom.items():
        if not values["switch_margin"] >= HEADROOM_MARGIN_V:
            failures.append(Failure("switch_headroom", f"the switch at {name} stays {values['switch_margin']:.3f} V "
                                                       f"past the edge of saturation, less than "
                                                       f"{HEADROOM_MARGIN_V:g} V"))
        if not values["unit_margin"] >= HEADROOM_MARGIN_V:
            failures.append(Failure("unit_headroom", f"the unit source at {name} stays {values['unit_margin']:.3f} V "
                                                     f"past the edge of saturation, less than {HEADROOM_MARGIN_V:g} V"))
    return failures
