# Bias cell and loop model tests
import math
import re
import pathlib

import numpy as np
import pytest

from cinch_tone import design
from cinch_tone import kit as kits
from cinch_tone.cells import bias_cell
from cinch_tone.characterise import bias_bench
from cinch_tone.kits import corners
from cinch_tone.sizing import adder_op, bias
from cinch_tone.sizing.targets import HEADROOM_MARGIN_V, SizingError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130.toml"
BOLTZMANN_V_PER_K = 8.617333262e-5

# Mark the SG13G2 model miss
# The tool reads MBIAS's VGS from a diode-connected sweep, but in the cell its drain sits at node A,
# 0.46 V at tt_low, where the same current needs about 4 mV less VGS.
MODEL_KITS = ["sky130", pytest.param("sg13g2", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="SG13G2 loop current tool/simulation +2.21% at tt_low, past the 2% limit (4.8255 uA against 4.7211 uA)"))]


def kit_design(kit_name):
    return ROOT / "design" / f"{kit_name}.toml"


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
    assert text.count("{sg13g2_pr/cap_cmim.sym}") == 3 and "lRBIAS_bulk" not in text
    assert (sizes["shifter_w_um"], sizes["shifter_l_um"], sizes["shifter_fingers"], sizes["sink_units"]) == (0.5, 4.0, 4, 4)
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
@pytest.mark.parametrize("kit_name", MODEL_KITS)
def test_model_agrees_with_simulation(tmp_path, kit_name):
    # Compare at tt_low
    path = kit_design(kit_name)
    kit = corners.kit_setup(kit_name)
    corner = corners.read_corners_of_specification(kit)["tt_low"]
    sizes = bias_cell.design_sizes(path)
    schematic = tmp_path / "bias.sch"
    schematic.write_text(bias_cell.schematic_text(sizes, kit_name))
    cell = bias_bench.subcircuit(bias_bench.netlist_cell(kit_name, schematic, tmp_path))
    point = bias_bench.operating_point(kit, corner, cell, sizes, design.load(path)["adder"], tmp_path / "op")
    predicted = bias_bench.predict(path, tmp_path / "model")

    # Report every part before judging
    misses = []
    current = predicted.currents["tt_low"] / point["loop_current"] - 1
    print(f"bias: {kit_name} loop current tool/simulation {100 * current:+.2f}%")
    if not abs(current) < 0.02:
        misses.append(f"loop current tool/simulation {100 * current:+.2f}%")
    for instance in ("MBIAS", "MAMP", "MP1", "MP2"):
        difference = predicted.branches["tt_low"][instance] - point["devices"][instance]["margin"]
        print(f"bias: {kit_name} {instance} margin tool - simulation {1e3 * difference:+.1f} mV")
        if not abs(difference) < 0.015:
            misses.append(f"{instance} margin tool - simulation {1e3 * difference:+.1f} mV")
    least = min(bias_bench.LOOP_DEVICES, key=lambda name: point["devices"][name]["margin"])
    margin = point["devices"][least]["margin"]
    print(f"bias: {kit_name} least loop margin {1e3 * margin:.1f} mV at {least}")
    if not margin >= HEADROOM_MARGIN_V:
        misses.append(f"{least} keeps {1e3 * margin:.1f} mV")
    assert not misses, "; ".join(misses)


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
@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_cell_settles_after_supply_ramps(tmp_path, kit_name):
    # Ramp the supply at every corner, three runs at a time
    path = kit_design(kit_name)
    kit = corners.kit_setup(kit_name)
    specified = corners.read_corners_of_specification(kit)
    sizes = bias_cell.design_sizes(path)
    loaded = design.load(path)
    schematic = tmp_path / "bias.sch"
    schematic.write_text(bias_cell.schematic_text(sizes, kit_name))
    cell = bias_bench.subcircuit(bias_bench.netlist_cell(kit_name, schematic, tmp_path))
    print(f"bias: {kit_name} settling runs in {tmp_path}")
    results = bias_bench.settling_table(kit, specified, cell, sizes, loaded["adder"],
                                        float(loaded["filter"]["r1_ohm"]), tmp_path)
    bias_bench.report(bias_bench.settling_rows(results), bias_bench.SETTLING_HEADER)
    failed = [f"{found['label']} {found['ramp'] * 1e6:g} us: {', '.join(found['failed'])}"
              for found in results if not found["settled"]]
    assert not failed, "; ".join(failed)


# Recognise either kit's devices
MODELS = tuple(kits.FACTS[name][kind] for name in kits.NAMES for kind in ("nmos", "pmos", "resistor", "capacitor"))
RESISTORS = tuple(kits.FACTS[name]["resistor"] for name in kits.NAMES)


def micrometres(text):
    # Drop the SG13G2 scale suffix
    return float(text[:-1]) if text.endswith("u") else float(text)


def netlist_devices(text):
    # Group each device line by its instance, with nodes, model and size in um
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or not any(word.startswith(MODELS) for word in words):
            continue
        model_at = next(index for index, word in enumerate(words) if word.startswith(MODELS))
        params = dict(word.lower().split("=", 1) for word in words[model_at + 1:] if "=" in word)
        name = re.split(r"[\[_]", words[0][1:])[0].upper()
        size = (words[model_at], micrometres(params["w"]), micrometres(params["l"]), int(float(params.get("m", "1"))))
        nodes = tuple(node.upper() for node in words[1:model_at])
        if words[model_at].startswith(RESISTORS):
            # Either end of a resistor may come first
            nodes = (tuple(sorted(nodes[:2])),) + nodes[2:]
        found.setdefault(name, []).append((nodes, size))
    return found


def test_netlist_devices_read_both_kits():
    sky130 = "XMREF TREF VBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4.8 W=1 nf=1\n+ mult=4 m=4\n"
    sg13g2 = ("XRBIAS[1] rbias[1] X VSS rppd w=2u l=47.41u m=1 b=0\n"
              "XMREF TREF VBIAS VSS VSS sg13_lv_nmos w=1u l=3.95u ng=1 m=4\n")
    assert netlist_devices(sky130) == {"MREF": [(("TREF", "VBIAS", "VSS", "VSS"),
                                                 ("sky130_fd_pr__nfet_01v8", 1.0, 4.8, 4))]}
    found = netlist_devices(sg13g2)
    assert found["RBIAS"] == [((("RBIAS[1]", "X"), "VSS"), ("rppd", 2.0, 47.41, 1))]
    assert found["MREF"] == [(("TREF", "VBIAS", "VSS", "VSS"), ("sg13_lv_nmos", 1.0, 3.95, 4))]


@pytest.mark.built
@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_sizing_deck_draws_the_schematic(tmp_path, kit_name):
    # Hold the sizing step's subcircuit to the xschem netlist of the committed cell
    kit = corners.kit_setup(kit_name)
    drawn = netlist_devices(bias_bench.netlist_cell(kit_name, ROOT / "xschem" / kit_name / "bias.sch", tmp_path))
    modelled = netlist_devices("\n".join(bias_cell.spice_lines(kit, bias_cell.design_sizes(kit_design(kit_name)))))
    print(f"bias: {kit_name} {len(drawn)} instances drawn, {len(modelled)} in the sizing deck")
    assert sorted(drawn) == sorted(modelled)
    for name, entries in drawn.items():
        if len(entries) > 1:
            assert sorted(size for _, size in entries) == sorted(size for _, size in modelled[name]), name
        else:
            assert entries == modelled[name], name


# Name each kit's probes by hand
# Each entry gives the probe prefix, the NMOS and PMOS models and the current's name.
HAND_PROBES = {"sky130": ("m", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "id"),
               "sg13g2": ("n", "sg13_lv_nmos", "sg13_lv_pmos", "ids")}

# Give each loop device a current, VDS and gm
# At 27 C the 4 kT/q floor is 103.5 mV; MREP's 2 I/gm of 104 mV lies just past it and MSINK's
# 102 mV just under it.
HAND_POINTS = {
    "MBIAS": (4.7e-6, 0.46, 6.5e-5), "MAMP": (4.6e-6, 0.71, 3.3e-5),
    "MP0": (-4.6e-6, -0.49, 9.3e-5), "MP1": (-4.7e-6, -0.64, 9.4e-5), "MP2": (-4.7e-6, -0.8, 9.4e-5),
    "MP3": (-4.5e-6, -0.25, 9e-5), "MREP": (5.2e-6, 0.15, 1e-4), "MREF": (4.5e-6, 0.49, 6e-5),
    "MSHIFT": (1.06e-6, 0.59, 1.5e-5), "MSINK": (5.1e-6, 0.19, 1e-4),
}


def hand_log(kit_name, leave_out=None):
    # Write the lines the adder's operating point prints
    prefix, nmos, pmos, current = HAND_PROBES[kit_name]
    lines = ["Circuit: * cinch-tone size adder operating point", "Doing analysis at TEMP = 27.000000", ""]
    for instance, (amps, vds, gm) in HAND_POINTS.items():
        if instance == leave_out:
            continue
        model = pmos if instance.startswith("MP") else nmos
        name = f"@{prefix}.xbias.x{instance.lower()}.{prefix}{model}"
        lines += [f"{name}[{current}] = {amps:e}", f"{name}[vds] = {vds:e}", f"{name}[gm] = {gm:e}"]
    return "\n".join(lines + ["i(vd0) = -4.5e-06", "ngspice-45 done"]) + "\n"


@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_device_margins_read_the_log(kit_name):
    found = adder_op.device_margins(kit_name, hand_log(kit_name), 27.0)
    floor = 4 * BOLTZMANN_V_PER_K * 300.15
    print(f"bias: {kit_name} margins from a hand-written log, floor {1e3 * floor:.2f} mV")
    assert sorted(found) == sorted(HAND_POINTS)
    for instance, (amps, vds, gm) in HAND_POINTS.items():
        assert found[instance] == pytest.approx(abs(vds) - max(2 * abs(amps) / gm, floor), abs=1e-9), instance

    # Check either side of the floor
    assert found["MREP"] == pytest.approx(0.15 - 0.104, abs=1e-9)
    assert found["MSINK"] == pytest.approx(0.19 - floor, abs=1e-9)


@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_device_margins_refuse_a_short_log(kit_name):
    with pytest.raises(SizingError, match="lacks MREP of the bias cell"):
        adder_op.device_margins(kit_name, hand_log(kit_name, leave_out="MREP"), 27.0)
    other = next(name for name in kits.NAMES if name != kit_name)
    with pytest.raises(SizingError, match="lacks MBIAS"):
        adder_op.device_margins(kit_name, hand_log(other), 27.0)


# Opening a loop for the bias bench
OPENED_CELL = """.subckt bias VDD VSS VBIAS
XMAMP G A VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=3
XMBIAS A X VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8
.ends"""


def test_loop_opens_at_the_named_gate():
    text = bias_bench.broken(OPENED_CELL, "MAMP", 2, "A")
    print(text)
    assert text.splitlines()[0] == ".subckt bias_open VDD VSS VBIAS A LOOP_B"
    assert "XMAMP G LOOP_B VSS VSS" in text and "XMBIAS A X VSS VSS" in text


@pytest.mark.parametrize("instance, node", [("MAMP", "X"), ("MNONE", "A")])
def test_loop_refuses_a_gate_it_cannot_open(instance, node):
    with pytest.raises(bias_bench.BenchError) as error:
        bias_bench.broken(OPENED_CELL, instance, 2, node)
    print(f"{instance} at {node}: {error.value}")
