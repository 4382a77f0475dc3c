# Bias cell and loop model tests
import math
import pathlib

import numpy as np
import pytest

from cinch_tone import bias, bias_bench, bias_cell, corners, design
from cinch_tone.targets import HEADROOM_MARGIN_V, SizingError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130.toml"


def test_committed_schematic_follows_design():
    sizes = bias_cell.design_sizes(DESIGN)
    text = (ROOT / "xschem" / "sky130" / "bias.sch").read_text()
    print(f"bias: {len(bias.instance_sizes(sizes))} sized instances")
    assert bias_cell.schematic_text(sizes) == text, "run cinch_tone.bias_cell on design/sky130.toml"


def test_replica_takes_the_switch_density():
    # Four reference units at the 8-unit group's density, 2 um for 8 units
    assert bias.replica_width(4, [5, 8, 8, 5], [1.25, 2, 2, 1.25]) == pytest.approx(1.0)
    assert bias.replica_width(4, [8, 5, 5, 8], [2, 1.25, 1.25, 2]) == pytest.approx(1.0)
    sizes = bias_cell.design_sizes(DESIGN)
    loaded = design.load(DESIGN)
    expected = bias.replica_width(loaded["bias"]["reference_units"], loaded["adder"]["allocation"],
                                  loaded["adder"]["switch_w_um"])
    assert bias.instance_sizes(sizes)["MREP"]["W"] == pytest.approx(expected)


def test_missing_reference_units_fails():
    values = dict(design.load(DESIGN)["bias"])
    del values["reference_units"]
    with pytest.raises(SizingError, match="reference_units"):
        bias.cell_sizes(values, design.load(DESIGN)["adder"])


def test_schematic_refuses_another_kit():
    with pytest.raises(SizingError, match="not a SKY130 design"):
        bias_cell.design_sizes(ROOT / "design" / "sg13g2.toml")


def test_missing_cell_size_fails():
    values = dict(design.load(DESIGN)["bias"])
    del values["shifter_l_um"]
    with pytest.raises(SizingError, match="shifter_l_um"):
        bias.cell_sizes(values, design.load(DESIGN)["adder"])


def test_negative_cell_size_fails():
    values = dict(design.load(DESIGN)["bias"], mirror_w_um=-32.0)
    with pytest.raises(SizingError, match="mirror_w_um = -32.0 is not a positive size"):
        bias.cell_sizes(values, design.load(DESIGN)["adder"])


def curve(threshold, where="test diode"):
    # Draw an exponential diode of slope 1/(1.5 kT/q)
    voltage = np.linspace(0.0, 2.0, 1001)
    thermal = 0.02585
    log_current = math.log(1e-6) + (voltage - threshold) / (1.5 * thermal)
    return bias.DiodeCurve(voltage, log_current, thermal, where)


def loop_case(supply):
    table = {"corner": {name: {"vdd": supply} for name in corners.CORNER_NAMES}}

    class Law:
        def saturation_v(self, width, length, current):
            return 0.1

    laws = {name: Law() for name in corners.CORNER_NAMES}
    sample = bias.Bias(width=8.0, units=4, resistor=None, currents={name: 1e-6 for name in corners.CORNER_NAMES},
                       vgs={name: 0.7 for name in corners.CORNER_NAMES}, unit_currents={}, amplitudes={})
    devices = {name: {"pmos": curve(0.5), "amplifier": curve(0.9)} for name in corners.CORNER_NAMES}
    return bias.loop_margins(table, laws, sample, devices)


def test_margins_follow_the_stack():
    # At 1 uA both diodes sit at their thresholds and 2 I/gm = 3 kT/q falls below 4 kT/q
    found, branches = loop_case(1.62)
    saturation = 4 * 0.02585
    assert branches["tt"]["MP1"] == pytest.approx(1.62 - 0.9 - saturation, abs=1e-3)
    assert branches["tt"]["MAMP"] == pytest.approx(1.62 - 0.5 - saturation, abs=1e-3)
    assert branches["tt"]["MP2"] == pytest.approx(1.62 - 0.7 - saturation, abs=1e-3)
    assert found["tt"] == pytest.approx(min(branches["tt"][key] for key in ("MBIAS", "MAMP", "MP1", "MP2")))


def test_margin_just_past_the_limit_fails():
    # Lower the supply until MP1 keeps 49 mV
    supply = 0.9 + 4 * 0.02585 + HEADROOM_MARGIN_V - 0.001
    found, branches = loop_case(supply)
    print(f"bias: MP1 margin {branches['tt']['MP1']:.4f} V at VDD {supply:.4f} V")
    assert found["tt"] < HEADROOM_MARGIN_V
    found, _ = loop_case(supply + 0.002)
    assert found["tt"] >= HEADROOM_MARGIN_V


def test_current_outside_the_sweep_fails():
    with pytest.raises(SizingError, match="does not carry"):
        curve(1.0).at(1e9)


@pytest.mark.built
def test_model_agrees_with_simulation(tmp_path):
    # Compare at tt_low
    kit = corners.kit_setup("sky130")
    corner = corners.read_corners_of_specification(kit)["tt_low"]
    sizes = bias_cell.design_sizes(DESIGN)
    schematic = tmp_path / "bias.sch"
    schematic.write_text(bias_cell.schematic_text(sizes))
    cell = bias_bench.subcircuit(bias_bench.netlist_cell(schematic, tmp_path))
    point = bias_bench.operating_point(kit, corner, cell, sizes, design.load(DESIGN)["adder"], tmp_path / "op")
    predicted = bias_bench.predict(DESIGN, tmp_path / "model")
    current = predicted.currents["tt_low"] / point["loop_current"] - 1
    print(f"bias: loop current tool/simulation {100 * current:+.2f}%")
    assert abs(current) < 0.02
    for instance in ("MBIAS", "MAMP", "MP1", "MP2"):
        difference = predicted.branches["tt_low"][instance] - point["devices"][instance]["margin"]
        print(f"bias: {instance} margin tool - simulation {1e3 * difference:+.1f} mV")
        assert abs(difference) < 0.015
    assert min(point["devices"][name]["margin"] for name in bias_bench.LOOP_DEVICES) >= HEADROOM_MARGIN_V
