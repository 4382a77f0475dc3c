# Area estimate of the generator
from cinch_tone.cells import logic
from cinch_tone.cells.bias_cell import instance_sizes
from cinch_tone.sizing.ladder import CAPACITOR_GAP_UM
from cinch_tone.sizing.mismatch import FLOPS
from cinch_tone.sizing.unit_source import adder_size

# Set area allowances
DEVICE_PAD_UM = 1.5
ROUTING_FACTOR = 1.25
FLOPS_DRAWN = 9
DRIVERS_DRAWN = 4


def digital_transistors():
    # Count the drawn digital devices
    return FLOPS_DRAWN * len(logic.FLOP) + len(logic.COUNTER) + DRIVERS_DRAWN * len(logic.DRIVER)


def bias_areas(cell_sizes):
    # Pad every device of the bias cell but its chained resistor
    devices = capacitors = 0.0
    for name, size in instance_sizes(cell_sizes).items():
        if "segments" in size:
            continue
        if "MF" in size:
            capacitors += size["MF"] * (size["W"] + CAPACITOR_GAP_UM) * (size["L"] + CAPACITOR_GAP_UM)
        else:
            devices += size["mult"] * (size["W"] + DEVICE_PAD_UM) * (size["L"] + DEVICE_PAD_UM)
    return devices, capacitors


def area_parts(kit_name, allocation, unit, switch_widths, output_filter, bias, cell_sizes):
    adder = adder_size(kit_name, allocation, unit.width, unit.length, max(switch_widths))
    nmos, pmos = FLOPS[kit_name]["nmos_min"], FLOPS[kit_name]["pmos_min"]
    transistor = ((nmos[0] + DEVICE_PAD_UM) * (nmos[1] + DEVICE_PAD_UM)
                  + (pmos[0] + DEVICE_PAD_UM) * (pmos[1] + DEVICE_PAD_UM)) / 2
    bias_devices, bias_capacitors = bias_areas(cell_sizes)
    parts = {
        "steering adder": adder[0] * adder[1],
        "load resistors R1": 2 * output_filter.r1.area(),
        "series resistors R2": 2 * output_filter.r2.area(),
        "capacitors C1d": output_filter.c1d.area(),
        "bias resistor": bias.resistor.area(),
        "bias devices": bias_devices,
        "bias capacitors": bias_capacitors,
        "counter, flops, drivers": digital_transistors() * transistor,
    }
    parts["routing"] = (ROUTING_FACTOR - 1) * sum(parts.values())
    return parts
