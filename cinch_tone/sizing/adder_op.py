# Adder operating point
import math
import pathlib

import numpy as np

from cinch_tone import kit as kits
from cinch_tone.cells.bias_cell import LOOP_DEVICES, REFERENCE_DEVICES, probe_name
from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.sizing.device_law import THERMAL
from cinch_tone.sizing.targets import SizingError

# Steer groups 1 and 2 to OP, 3 and 4 to ON
STATE = (True, True, False, False)

def bias_lines(sizes, supply):
    # Bias the adder from the drawn cell
    if "cell" not in sizes:
        raise SizingError("the operating point needs the drawn bias cell's subcircuit")
    return sizes["cell"] + [f"xbias {supply} 0 vbias bias"]


def operating_deck(kit, corner, sizes, load_ohm):
    size = lambda value: ngspice.spice_size(kit, value)
    nmos = kit["nmos"]
    groups = len(sizes["allocation"])
    lines = setup.header(kit, f"cinch-tone size {kit['name']} adder operating point at VDD {corner['vdd']:g} V", corner)
    lines += [f"vsupply supply 0 {corner['vdd']:g}",
                      f"vd{groups} supply vdd 0", f"vd{groups + 1} vdd vddbias 0"]

    lines += bias_lines(sizes, "vddbias")

    # Draw each group and its pair
    for index, (count, width) in enumerate(zip(sizes["allocation"], sizes["switch_widths"])):
        plus, minus = ("vdd", "0") if STATE[index] else ("0", "vdd")
        lines += [f"vd{index} tail{index} drain{index} 0",
                  f"xu{index} drain{index} vbias 0 0 {nmos} w={size(sizes['unit_w'])} l={size(sizes['unit_l'])} "
                  f"m={count}",
                  f"xp{index} op {plus} tail{index} 0 {nmos} w={size(width)} l={size(sizes['switch_l'])}",
                  f"xn{index} on {minus} tail{index} 0 {nmos} w={size(width)} l={size(sizes['switch_l'])}"]
    lines += [f"r1p vdd op {load_ohm:.6g}", f"r1n vdd on {load_ohm:.6g}"]
    saved = [f"i(vd{index})" for index in range(groups + 2)]

    # Print the drawn cell's devices
    probe = kit["probe"]
    lines += setup.control_start() + ["save " + " ".join(saved), "op", "write out.raw"]
    for instance in LOOP_DEVICES:
        name = probe_name(kit["name"], instance, "xbias")
        lines.append(f"print @{name}[{probe['current']}] @{name}[vds] @{name}[gm]")
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def saturation_v(current, gm, temp):
    # Take 2 I/gm as the edge of saturation, never below 4 kT/q
    if not gm > 0:
        return math.inf
    return max(2 * current / gm, 4 * THERMAL * (273.15 + temp))


def device_margins(kit_name, log, temp):
    # Take VDS less the saturation voltage of each loop device
    values = ngspice.printed_values(log)
    current_key = kits.FACTS[kit_name]["probe"]["current"]
    found = {}
    for instance in LOOP_DEVICES:
        name = "@" + probe_name(kit_name, instance, "xbias")
        try:
            current, vds, gm = abs(values[f"{name}[{current_key}]"]), abs(values[f"{name}[vds]"]), values[f"{name}[gm]"]
        except KeyError:
            raise SizingError(f"the operating point log lacks {instance} of the bias cell") from None
        found[instance] = vds - saturation_v(current, gm, temp)
    return found


def operating_points(kit_name, kit_table, work, sizes, reference_currents, load_ohms):
    # Check the request
    if len(sizes["allocation"]) != len(STATE):
        raise SizingError(f"the operating point steers {len(STATE)} groups, not {len(sizes['allocation'])}")

    temperatures = {}

    def write_deck(kit, name, corner):
        corner = dict(corner, vdd=kit_table["corner"][name]["vdd"])
        temperatures[name] = corner["temp"]
        return operating_deck(kit, corner, sizes, load_ohms[name])

    try:
        found, folders = corners.run_corner_decks(kit_name, work, "adder_op", write_deck, len(STATE) // 2 + 1, False,
                                                  "the adder's operating point cannot be simulated")
    except (corners.CornersError, ngspice.SimulationError) as error:
        raise SizingError(str(error)) from None

    # Compare each group with its sized current
    points = {}
    counts = np.array(sizes["allocation"], dtype=float)
    groups = len(counts)
    for name, (_, currents) in found.items():
        unit = reference_currents[name] / sizes["reference"]["units"]
        points[name] = {"group_mv_pct": [float(value) for value in 100 * (currents[0, :groups] / (counts * unit) - 1)],
                        "supply": float(currents[0, groups]), "bias_supply": float(currents[0, groups + 1]),
                        "folder": folders[name]}
        log = (pathlib.Path(folders[name]) / "ngspice.log").read_text(errors="replace")
        margins = device_margins(kit_name, log, temperatures[name])
        points[name]["device_margins"] = margins
        points[name]["reference_margin"] = min(margins[instance] for instance in REFERENCE_DEVICES)
    return points


def design_sizes(design):
    return op_sizes(design.get("adder", {}), design.get("bias", {}))


def op_sizes(adder, bias):
    # Read the adder and reference sizes in the design file's keys
    try:
        allocation = [int(count) for count in adder["allocation"]]
        sizes = {"allocation": allocation, "unit_w": float(adder["unit_w_um"]), "unit_l": float(adder["unit_l_um"]),
                 "switch_widths": [float(width) for width in adder["switch_w_um"]],
                 "switch_l": float(adder["switch_l_um"]),
                 "reference": {"units": int(bias["reference_units"]), "replica_w": float(bias["replica_w_um"]),
                               "replica_l": float(bias["replica_l_um"]), "shifter_w": float(bias["shifter_w_um"]),
                               "shifter_l": float(bias["shifter_l_um"]),
                               "shifter_fingers": int(bias["shifter_fingers"]), "sink_units": int(bias["sink_units"])}}
    except KeyError as error:
        raise SizingError(f"the design file has no {error.args[0]} in [adder] or [bias]") from None
    except (TypeError, ValueError):
        raise SizingError("the design file's [adder] and [bias] sizes are not numbers") from None
    if len(sizes["switch_widths"]) != len(allocation):
        raise SizingError(f"[adder] switch_w_um holds {len(sizes['switch_widths'])} widths for "
                          f"{len(allocation)} groups")
    return sizes
