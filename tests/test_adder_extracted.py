# Extracted adder against the tool
import pathlib
import re

import pytest

from cinch_tone import design
from cinch_tone.cells import bias_cell
from cinch_tone.kits import corners, ngspice, setup
from cinch_tone.model import fft, spectrum
from cinch_tone.sizing import adder_op
from ladder_deck import segment_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]
PERIODS = 5
WINDOW_PERIODS = 2
EDGE_S = 100e-12
HD3_TOLERANCE_DB = 1.0
AMPLITUDE_TOLERANCE = 0.01

pytestmark = pytest.mark.built


def ports_of(netlist, name):
    match = re.search(rf"^\.subckt {name} (.*)$", netlist, re.M)
    if match is None:
        raise AssertionError(f"the extracted netlist holds no subcircuit {name}")
    return match.group(1).split()


def drive_lines(groups, vdd, period):
    # Drive each pair as the retimed phases would
    # Phase k rises k tenths of a period after the start, and its complement falls at the same instant.
    lines = []
    slot = period / 10
    for group in range(1, groups + 1):
        delay = group * slot
        width = period / 2 - EDGE_S
        lines.append(f"vd{group}p D{group} 0 pulse(0 {vdd:g} {delay:.6g} {EDGE_S:g} {EDGE_S:g} {width:.6g} {period:g})")
        lines.append(f"vd{group}n D{group}B 0 pulse({vdd:g} 0 {delay:.6g} {EDGE_S:g} {EDGE_S:g} {width:.6g} "
                     f"{period:g})")
    return lines


def ladder_lines(parts):
    # Build the ideal ladder of the design file, each resistor segment with its body capacitance
    lines = []
    for side, internal, output in (("p", "OP", "OUTP"), ("n", "ON", "OUTN")):
        lines += segment_lines(f"r1{side}", internal, "vdd", float(parts["r1_ohm"]),
                               float(parts.get("r1_body_ff", 0)) * 1e-15, int(parts.get("r1_segments", 1)))
        lines += segment_lines(f"r2{side}", internal, output, float(parts["r2_ohm"]),
                               float(parts.get("r2_body_ff", 0)) * 1e-15, int(parts.get("r2_segments", 1)))
    one = {"c1s_pf": ("OP", "0"), "c2s_pf": ("OUTP", "0"), "c1_extracted_pf": ("OP", "0"),
           "c2_extracted_pf": ("OUTP", "0"), "cl_pf": ("OUTP", "0")}
    for key, (plus, minus) in one.items():
        if parts.get(key, 0):
            lines.append(f"c{key[:-3]}p {plus} {minus} {parts[key]}p")
            lines.append(f"c{key[:-3]}n {plus.replace('P', 'N')} {minus} {parts[key]}p")
    if parts.get("c1d_pf", 0):
        lines.append(f"c1d OP ON {parts['c1d_pf']}p")
    if parts.get("c2d_pf", 0):
        lines.append(f"c2d OUTP OUTN {parts['c2d_pf']}p")
    return lines


def check_deck(kit_name, loaded, netlist_path):
    kit = corners.kit_setup(kit_name)
    specified = corners.read_corners_of_specification(kit)["tt"]
    vdd = kit["supply"]
    sizes = adder_op.design_sizes(loaded)
    sizes["cell"] = bias_cell.spice_lines(kit, bias_cell.design_sizes(ROOT / "design" / f"{kit_name}.toml"))
    ports = ports_of(netlist_path.read_text(), "steering_adder")
    lines = setup.header(kit, "cinch-tone extracted steering adder, ideal drive and ladder", specified)
    lines += [f".include {netlist_path}", ".options reltol=1e-6 abstol=1e-15 vntol=1e-9", f"vdd vdd 0 {vdd:g}", "vss VSS 0 0"]
    lines += adder_op.bias_lines(sizes, "vdd")
    lines.append("xadder " + " ".join("vbias" if port == "VBIAS" else port for port in ports) + " steering_adder")
    lines += drive_lines(len(sizes["allocation"]), vdd, spectrum.PERIOD)
    lines += ladder_lines(loaded["filter"])
    stop = PERIODS * spectrum.PERIOD
    lines += setup.control_start() + ["save v(OUTP) v(OUTN)",
              f"tran 0.1n {stop:g} 0 0.5n", "write out.raw", "quit", ".endc", ".end"]
    return kit, "\n".join(lines) + "\n"


def run_check(kit_name, folder):
    netlist = ROOT / "build" / kit_name / "steering_adder.pex.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    loaded = design.load(ROOT / "design" / f"{kit_name}.toml")
    kit, text = check_deck(kit_name, loaded, netlist)

    # Run the deck in its own folder
    print(f"{kit_name}: running the extracted adder in {folder}")
    ngspice.run_kit_deck(kit, folder, text, timeout=1800)
    names, table = ngspice.read_table(folder / "out.raw")
    columns = {name.lower(): index for index, name in enumerate(names)}

    # Sample the last periods on the 2 ns grid
    start = (PERIODS - WINDOW_PERIODS) * spectrum.PERIOD
    time = table[:, columns["time"]]
    difference = table[:, columns["v(outp)"]] - table[:, columns["v(outn)"]]
    measured = fft.analyse(fft.resample(time, difference, start, WINDOW_PERIODS))

    # Predict with the tool
    adder, parts = loaded["adder"], loaded["filter"]
    ladder = spectrum.Ladder(**{name: float(parts[key]) * scale for name, key, scale, required, _ in
                                spectrum.LADDER_INPUTS if required or key in parts})
    predicted = spectrum.predict(adder["allocation"], float(adder["unit_current_ua"]) * 1e-6, ladder,
                                 mv=adder.get("group_mv_pct"))
    return measured, predicted


@pytest.mark.parametrize("kit_name", KITS)
def test_extracted_adder_follows_the_tool(kit_name, tmp_path):
    measured, predicted = run_check(kit_name, tmp_path / kit_name)
    hd3_error = measured.hd(3) - predicted.hd(3)
    amplitude_error = measured.amplitude_vpp / predicted.amplitude_vpp - 1
    print(f"{kit_name}: HD3 {measured.hd(3):.2f} dBc simulated, {predicted.hd(3):.2f} dBc predicted; amplitude "
          f"{measured.amplitude_vpp:.4f} Vpp simulated, {predicted.amplitude_vpp:.4f} Vpp predicted "
          f"({100 * amplitude_error:+.2f}%); HD9 {measured.hd(9):.2f} against {predicted.hd(9):.2f} dBc")
    assert abs(hd3_error) <= HD3_TOLERANCE_DB
    assert abs(amplitude_error) <= AMPLITUDE_TOLERANCE
