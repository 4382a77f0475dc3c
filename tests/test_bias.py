# Bias cell and loop model tests
import math
import re
import pathlib

import numpy as np
import pytest

from cinch_tone import design
from cinch_tone.cells import bias_cell
from cinch_tone.characterise import bias_bench
from cinch_tone.kits import corners
from cinch_tone.sizing import bias
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, SizingError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130.toml"


def test_committed_schematic_follows_design():
    sizes = bias_cell.design_sizes(DESIGN)
    text = (ROOT / "xschem" / "sky130" / "bias.sch").read_text()
    print(f"bias: {len(bias_cell.instance_sizes(sizes))} sized instances")
    assert bias_cell.schematic_text(sizes) == text, "run cinch_tone.cells.bias_cell on design/sky130.toml"


def test_replica_takes_the_switch_density():
    # Four reference units at the 8-unit group's density, 2 um for 8 units
    assert bias.replica_width(4, [5, 8, 8, 5], [1.25, 2, 2, 1.25]) == pytest.approx(1.0)
    assert bias.replica_width(4, [8, 5, 5, 8], [2, 1.25, 1.25, 2]) == pytest.approx(1.0)
    sizes = bias_cell.design_sizes(DESIGN)
    loaded = design.load(DESIGN)
    expected = bias.replica_width(loaded["bias"]["reference_units"], loaded["adder"]["allocation"],
                                  loaded["adder"]["switch_w_um"])
    assert bias_cell.instance_sizes(sizes)["MREP"]["W"] == pytest.approx(expected)


def test_sg13g2_cell_takes_its_kit_devices():
    sizes = bias_cell.design_sizes(ROOT / "design" / "sg13g2.toml")
    text = bias_cell.schematic_text(sizes, "sg13g2")
    print(f"bias: {text.count('sg13g2_pr/')} SG13G2 devices, shifter {sizes['shifter_w_um']:g}/{sizes['shifter_l_um']:g} um")
    assert "sky130" not in text and text.count("{sg13g2_pr/rppd.sym}") == 2 and "body=VSS" in text
    assert text.count("{sg13g2_pr/cap_cmim.sym}") == 2 and "lRBIAS_bulk" not in text
    assert (sizes["shifter_w_um"], sizes["shifter_l_um"], sizes["shifter_fingers"]) == (0.5, 4.0, 1)
    assert bias_cell.cell_parts("sky130")["shifter_w_um"] == 20.0


def test_schematic_refuses_an_unknown_kit():
    with pytest.raises(SizingError, match="unknown kit 'nokit'"):
        bias_cell.schematic_text(bias_cell.design_sizes(DESIGN), "nokit")


@pytest.mark.parametrize("key", ["reference_units", "shifter_l_um"])
def test_missing_cell_size_fails(key):
    values = dict(design.load(DESIGN)["bias"])
    del values[key]
    with pytest.raises(SizingError, match=key):
        bias_cell.cell_sizes(values, design.load(DESIGN)["adder"])


def test_negative_cell_size_fails():
    values = dict(design.load(DESIGN)["bias"], mirror_w_um=-32.0)
    with pytest.raises(SizingError, match="mirror_w_um = -32.0 is not a positive size"):
        bias_cell.cell_sizes(values, design.load(DESIGN)["adder"])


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
    cell = bias_bench.subcircuit(bias_bench.netlist_cell("sky130", schematic, tmp_path))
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


def settling_case(x_scale=1.0, current_scale=1.0, start=1e-12, low_first=True):
    # Draw a settled tail with one excursion inside the window
    stop = 1.5e-6
    time = np.linspace(0.0, stop, 1501)
    operating = {"x": 0.708, "loop_current": 7.5e-6}
    x = np.full_like(time, operating["x"])
    current = np.full_like(time, -operating["loop_current"])
    late = time > stop - 100e-9
    spread = [1 / x_scale, x_scale] if low_first else [x_scale, 1 / x_scale]
    x[late] = operating["x"] * np.where(np.arange(late.sum()) % 2, *spread)
    current[late] *= current_scale
    traces = {"x": x, "st": np.zeros_like(time), "vbias": np.full_like(time, 0.84), "current": current,
              "start": np.full_like(time, start)}
    return time, traces, operating, stop


def test_settled_tail_passes():
    found = bias_bench.judge_settling(*settling_case(x_scale=1.0099, current_scale=0.991))
    print(f"bias: X error {100 * found['x_error']:.3f}%, current error {100 * found['current_error']:.3f}%")
    assert found["settled"]


def test_tail_just_past_one_percent_fails():
    for low_first in (True, False):
        found = bias_bench.judge_settling(*settling_case(x_scale=1.0102, low_first=low_first))
        assert found["failed"] == ["X"]
    found = bias_bench.judge_settling(*settling_case(current_scale=1.0101))
    assert found["failed"] == ["loop current"]
    found = bias_bench.judge_settling(*settling_case(current_scale=0.9899))
    assert found["failed"] == ["loop current"]


def test_start_up_left_on_fails():
    # Leave 1.1% of the loop current in the pull-down
    assert bias_bench.judge_settling(*settling_case(start=-0.011 * 7.5e-6))["failed"] == ["start-up on"]
    assert bias_bench.judge_settling(*settling_case(start=0.009 * 7.5e-6))["settled"]


def test_missing_settling_vector_fails():
    time, traces, operating, stop = settling_case()
    del traces["start"]
    with pytest.raises(bias_bench.BenchError, match="lacks start"):
        bias_bench.judge_settling(time, traces, operating, stop)


def test_garbled_or_short_settling_run_fails():
    time, traces, operating, stop = settling_case()
    traces["x"][-5] = np.nan
    with pytest.raises(bias_bench.BenchError, match="x is garbled"):
        bias_bench.judge_settling(time, traces, operating, stop)
    time, traces, operating, stop = settling_case()
    with pytest.raises(bias_bench.BenchError, match="ends at"):
        bias_bench.judge_settling(time, traces, operating, stop + 100e-9)
    with pytest.raises(bias_bench.BenchError, match="positive x"):
        bias_bench.judge_settling(*settling_case()[:2], {"loop_current": 7.5e-6}, stop)


def test_settling_cases_cover_every_corner():
    kit = corners.kit_setup("sky130")
    specified = corners.read_corners_of_specification(kit)
    cases = bias_bench.settling_cases(specified, 6592.0)
    labels = {(label, ramp, load is not None, from_zero) for label, _, ramp, load, from_zero in cases}
    for name in ("tt", "tt_low", "ss_hot", "ff_cold"):
        assert {(name, 0.2e-6, False, False), (name, 1e-3, False, False), (name, 0.2e-6, True, False)} <= labels
    assert ("ss -40 C", 1e-3, False, True) in labels
    cold = [corner for label, corner, *_ in cases if label == "ss -40 C"][0]
    assert (cold["process"], cold["temp"], cold["vdd"]) == ("ss", -40.0, 1.62)


@pytest.mark.built
def test_cell_settles_after_supply_ramps(tmp_path):
    # Ramp the supply at every corner, three runs at a time
    kit = corners.kit_setup("sky130")
    specified = corners.read_corners_of_specification(kit)
    sizes = bias_cell.design_sizes(DESIGN)
    loaded = design.load(DESIGN)
    schematic = tmp_path / "bias.sch"
    schematic.write_text(bias_cell.schematic_text(sizes))
    cell = bias_bench.subcircuit(bias_bench.netlist_cell("sky130", schematic, tmp_path))
    results = bias_bench.settling_table(kit, specified, cell, sizes, loaded["adder"],
                                        float(loaded["filter"]["r1_ohm"]), tmp_path)
    bias_bench.report(bias_bench.settling_rows(results), bias_bench.SETTLING_HEADER)
    failed = [f"{found['label']} {found['ramp'] * 1e6:g} us: {', '.join(found['failed'])}"
              for found in results if not found["settled"]]
    assert not failed, "; ".join(failed)


def netlist_devices(text):
    # Group each device line by its instance, with nodes, model and size
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or not any(word.startswith("sky130_fd_pr__") for word in words):
            continue
        model_at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        params = dict(word.lower().split("=", 1) for word in words[model_at + 1:] if "=" in word)
        name = re.split(r"[\[_]", words[0][1:])[0].upper()
        size = (words[model_at], float(params["w"]), float(params["l"]), int(float(params.get("m", "1"))))
        nodes = tuple(node.upper() for node in words[1:model_at])
        if "res_" in words[model_at]:
            # Either end of a resistor may come first
            nodes = (tuple(sorted(nodes[:2])),) + nodes[2:]
        found.setdefault(name, []).append((nodes, size))
    return found


@pytest.mark.built
def test_sizing_deck_draws_the_schematic(tmp_path):
    # Hold the sizing step's subcircuit to the xschem netlist of the committed cell
    kit = corners.kit_setup("sky130")
    drawn = netlist_devices(bias_bench.netlist_cell("sky130", ROOT / "xschem" / "sky130" / "bias.sch", tmp_path))
    modelled = netlist_devices("\n".join(bias_cell.spice_lines(kit, bias_cell.design_sizes(DESIGN))))
    print(f"bias: {len(drawn)} instances drawn, {len(modelled)} in the sizing deck")
    assert sorted(drawn) == sorted(modelled)
    for name, entries in drawn.items():
        if len(entries) > 1:
            assert sorted(size for _, size in entries) == sorted(size for _, size in modelled[name]), name
        else:
            assert entries == modelled[name], name
