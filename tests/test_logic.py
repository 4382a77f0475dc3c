# Digital cell size and drawing tests
import pathlib
import re

import pytest

from cinch_tone import design as design_file
from cinch_tone.cells import logic
from cinch_tone.characterise import flop_timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "xschem" / "sky130"
DESIGN = ROOT / "design" / "sky130.toml"
INSTANCE = re.compile(r"^C \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) \d \d \{name=([^\s}]+)(.*?)\}\s*$", re.S | re.M)
LABEL = re.compile(r"^C \{(?:lab_pin|ipin|opin|iopin)\.sym\} \S+ \S+ \d \d \{name=(\S+)[^}]*lab=(\S+)\}", re.M)
SUBCELLS = {"johnson_counter": logic.COUNTER_FLOPS, "retimer": logic.RETIMER_FLOPS}
PORTS = {"flop": logic.FLOP_PORTS, "johnson_counter": logic.COUNTER_PORTS, "retimer": logic.RETIMER_PORTS,
         "switch_driver": logic.DRIVER_PORTS}


def design():
    return design_file.read_toml(DESIGN, "design file", ValueError)


def drawn(cell):
    # Read devices, sizes and labels of one schematic
    text = (LIBRARY / f"{cell}.sch").read_text()
    devices, instances = {}, {}
    for symbol, _, _, name, body in INSTANCE.findall(text):
        attributes = dict(re.findall(r"^(W|L|mult)=(\S+)$", body, re.M))
        if symbol.startswith("sky130_fd_pr/"):
            devices[name] = {"symbol": symbol, "W": float(attributes["W"]), "L": float(attributes["L"]),
                             "mult": int(attributes["mult"])}
        elif symbol.endswith(".sym") and not symbol.startswith(("lab_pin", "ipin", "opin", "iopin")):
            instances[name] = symbol
    labels = dict(LABEL.findall(text))
    ports = [net for name, net in labels.items() if re.fullmatch(r"p\d+", name)]
    return devices, instances, labels, ports


def test_driver_skew_follows_the_kit():
    sky130 = logic.derived_sizes(design())["driver"]
    sg13g2 = logic.derived_sizes(dict(design(), kit="sg13g2"))["driver"]
    print(f"output stage PMOS/NMOS: SKY130 {sky130['output_pmos_w_um']}/{sky130['output_nmos_w_um']}, "
          f"SG13G2 {sg13g2['output_pmos_w_um']}/{sg13g2['output_nmos_w_um']}")
    assert sky130["output_pmos_w_um"] == pytest.approx(4 * sky130["output_nmos_w_um"])
    assert sg13g2["output_pmos_w_um"] == pytest.approx(5 * sg13g2["output_nmos_w_um"])
    with pytest.raises(logic.LogicError, match="unknown kit 'nokit'"):
        logic.derived_sizes(dict(design(), kit="nokit"))
    without = dict(design())
    del without["kit"]
    with pytest.raises(logic.LogicError, match="no kit is given"):
        logic.derived_sizes(without)


def test_derived_sizes_of_sky130():
    sizes = logic.derived_sizes(design())
    print(sizes)
    assert logic.switch_widths(design()) == [1.25, 2.0, 2.0, 1.25]

    # Drive 2 x 0.5 um of gate at fanout 4 from L 0.15 um, split 1:4 between NMOS and PMOS
    # The NMOS share, 0.33 um, lies below the kit's smallest 0.42 um, so the flop's NMOS sets it.
    output_total = 2.0 * 0.5 / 4 / 0.15
    assert output_total / 5 == pytest.approx(0.333, abs=0.001)
    assert sizes["driver"] == {"inverter_nmos_w_um": 0.84, "inverter_pmos_w_um": 0.84, "pass_nmos_w_um": 0.42,
                               "pass_pmos_w_um": 0.84, "output_nmos_w_um": 0.42, "output_pmos_w_um": 1.68,
                               "l_um": 0.15}
    assert sizes["counter"] == {"stack_nmos_w_um": 0.84, "stack_pmos_w_um": 1.68}


@pytest.mark.parametrize("cell", list(logic.CELLS))
def test_drawn_sizes_follow_the_design(cell):
    devices, _, _, _ = drawn(cell)
    expected = logic.cell_sizes(design(), cell)
    print(f"{cell}: {len(devices)} devices, " + ", ".join(f"{name} {size['W']:g}/{size['L']:g}"
                                                             for name, size in devices.items()))
    assert set(devices) == set(expected)
    for name, size in devices.items():
        polarity = logic.CELLS[cell][name].polarity
        assert size["symbol"] == ("sky130_fd_pr/nfet_01v8.sym" if polarity == "nmos" else "sky130_fd_pr/pfet_01v8.sym")
        assert (size["W"], size["L"], size["mult"]) == (expected[name]["W"], expected[name]["L"],
                                                        expected[name]["mult"]), name


@pytest.mark.parametrize("cell", list(logic.CELLS))
def test_drawn_connections_follow_the_topology(cell):
    devices, instances, labels, ports = drawn(cell)
    assert ports == list(PORTS[cell]) and {"VDD", "VSS"} <= set(ports)
    for name in devices:
        device = logic.CELLS[cell][name]
        bulk = "VSS" if device.polarity == "nmos" else "VDD"
        found = [labels[f"l{name}_{pin}"] for pin in range(1, 5)]
        assert found == [device.drain, device.gate, device.source, bulk], name
    for name, connections in SUBCELLS.get(cell, {}).items():
        assert instances[name] == "flop.sym"
        pins = [labels[f"l{name}_{pin}"] for pin in range(1, 7)]
        assert pins == [connections["CLK"], connections["D"], connections["RN"], connections["Q"], "VDD", "VSS"]
    assert set(instances) == set(SUBCELLS.get(cell, {}))


def test_size_keys_name_design_keys():
    keys = logic.size_keys("switch_driver")
    print(keys)
    assert keys["MDP"] == {"W": "driver.output_pmos_w_um", "L": "driver.l_um", "mult": None}
    assert logic.size_keys("flop")["MQN"]["W"] == "flop.nmos_w_um"
    with pytest.raises(logic.LogicError, match="unknown cell"):
        logic.size_keys("nocell")


def test_widest_group_sets_the_driver_in_either_order():
    forward = design()
    backward = dict(forward, adder=dict(forward["adder"], allocation=[8, 5, 5, 8],
                                        switch_w_um=[2.0, 1.25, 1.25, 2.0]))
    assert logic.switch_widths(backward) == [2.0, 1.25, 1.25, 2.0]
    assert logic.derived_sizes(forward) == logic.derived_sizes(backward)


def test_input_stage_never_below_the_flop():
    small = design()
    large = dict(small, adder=dict(small["adder"], switch_w_um=[12.5, 20.0, 20.0, 12.5]))
    narrow = logic.derived_sizes(small)["driver"]
    wide = logic.derived_sizes(large)["driver"]
    print(f"2 um switch: pass gate {narrow['pass_nmos_w_um']}/{narrow['pass_pmos_w_um']}; "
          f"20 um switch: {wide['pass_nmos_w_um']}/{wide['pass_pmos_w_um']}")
    assert (narrow["pass_nmos_w_um"], narrow["pass_pmos_w_um"]) == (0.42, 0.84)
    assert wide["pass_nmos_w_um"] > 0.42 and wide["pass_pmos_w_um"] > 0.84
    # 20 x 0.5 um of gate at fanout 4 from L 0.15 um, a fifth to the NMOS on the 0.01 um grid
    assert wide["output_nmos_w_um"] == pytest.approx(3.34)
    assert wide["output_pmos_w_um"] == pytest.approx(4 * 3.34)


def test_missing_flop_size_fails():
    broken = design()
    broken["flop"] = {key: value for key, value in broken["flop"].items() if key != "pmos_w_um"}
    with pytest.raises(logic.LogicError, match=r"\[flop\] has no pmos_w_um") as error:
        logic.cell_sizes(broken, "flop")
    print(error.value)


@pytest.mark.parametrize("change, message", [
    ({"flop": {"nmos_w_um": -0.42, "nmos_l_um": 0.15, "pmos_w_um": 0.84, "pmos_l_um": 0.15}}, "not a positive size"),
    ({"flop": {"nmos_w_um": "wide", "nmos_l_um": 0.15, "pmos_w_um": 0.84, "pmos_l_um": 0.15}}, "not a positive size"),
    ({"adder": {"allocation": "5/8/8/5", "switch_w_um": [1.25, 2, 2, 1.25], "switch_l_um": 0.5}},
     "not a list of positive unit"),
    ({"adder": {"allocation": [5, 8, 8, 5], "switch_w_um": 2, "switch_l_um": 0.5}}, "not a list of one width a group"),
    ({"adder": 3}, "has no \\[adder\\] table"),
])
def test_garbled_design_fails(change, message):
    with pytest.raises(logic.LogicError, match=message) as error:
        logic.derived_sizes(dict(design(), **change))
    print(error.value)


@pytest.mark.built
@pytest.mark.parametrize("cell", ["flop", "switch_driver"])
def test_xschem_netlist_matches_the_bench_subcircuit(tmp_path, cell):
    # Compare the kit netlist with the Monte Carlo's own subcircuit
    netlist = flop_timing.netlist_cell("sky130", cell, tmp_path, as_subcircuit=True)
    kit = flop_timing.kit_setup("sky130")
    ports = logic.FLOP_PORTS if cell == "flop" else logic.DRIVER_PORTS
    bench = flop_timing.subcircuit(kit, cell, ports, design())

    def devices(lines):
        joined = "\n".join(lines).replace("\n+", " ")
        found = {}
        for line in joined.splitlines():
            words = line.split()
            if words and words[0].startswith("XM"):
                sizes = dict(word.split("=", 1) for word in words[6:] if word.split("=")[0] in ("L", "W"))
                found[words[0]] = (tuple(words[1:6]), float(sizes["W"]), float(sizes["L"]))
        return found

    drawn_devices, bench_devices = devices(netlist), devices(bench)
    print(f"{cell}: {len(drawn_devices)} devices in the xschem netlist")
    assert f".subckt {cell} {' '.join(ports)}" in "\n".join(netlist)
    assert drawn_devices == bench_devices
