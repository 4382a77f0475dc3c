# Area estimate of the generator
from cinch_tone.bias import BIAS_LENGTH_UM
from cinch_tone.mismatch import FLOPS
from cinch_tone.unit_source import adder_size

# Set area allowances
DEVICE_PAD_UM = 1.5
ROUTING_FACTOR = 1.25
DIGITAL_TRANSISTORS = 9 * 24 + 10 + 4 * 8
BIAS_TRANSISTORS = 8


def area_parts(kit_name, allocation, unit, switch_widths, output_filter, bias):
    adder = adder_size(kit_name, allocation, unit.width, unit.length, max(switch_widths))
    nmos, pmos = FLOPS[kit_name]["nmos_min"], FLOPS[kit_name]["pmos_min"]
    transistor = ((nmos[0] + DEVICE_PAD_UM) * (nmos[1] + DEVICE_PAD_UM)
                  + (pmos[0] + DEVICE_PAD_UM) * (pmos[1] + DEVICE_PAD_UM)) / 2
    bias_devices = BIAS_TRANSISTORS * (bias.width + DEVICE_PAD_UM) * (BIAS_LENGTH_UM + DEVICE_PAD_UM)
    bias_devices += bias.units * (unit.width + DEVICE_PAD_UM) * (unit.length + DEVICE_PAD_UM)
    parts = {
        "steering adder": adder[0] * adder[1],
        "load resistors R1": 2 * output_filter.r1.area(),
        "series resistors R2": 2 * output_filter.r2.area(),
        "capacitors C1d": output_filter.c1d.area(),
        "bias resistor": bias.resistor.area(),
        "bias devices": bias_devices,
        "counter, flops, drivers": DIGITAL_TRANSISTORS * transistor,
    }
    parts["routing"] = (ROUTING_FACTOR - 1) * sum(parts.values())
    return parts
