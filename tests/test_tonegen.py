# First tone run of tonegen
import pathlib
import re

import numpy as np
import pytest

from cinch_tone import corners, design, fft, ngspice, schematic, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "sky130"
RAMP_S = 0.2e-6
PERIODS = 5
WINDOW_PERIODS = 2
LOAD_PF = 1.0
CLOCK_EDGE_S = 100e-12

pytestmark = pytest.mark.built


def simulation_netlist(folder):
    # Netlist tonegen with the device parameters that simulation needs
    library = ROOT / "build" / KIT / "xschem"
    if not (library / "tonegen.sch").is_file():
        pytest.fail(f"{library / 'tonegen.sch'} is missing; run make netlist first")
    text = schematic.simulation_netlist(KIT, library / "tonegen.sch", folder, as_subcircuit=True)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    match = re.search(r"^\.subckt tonegen (.*)$", text, re.M)
    assert match, "the netlist holds no .subckt tonegen"
    return corners.kit_setup(KIT), text, match.group(1).split()


def tone_deck(kit, netlist, ports, vdd):
    corner = corners.read_corners_of_specification(kit)["tt"]
    cards, label = corners.model_cards(kit, corner)
    period = spectrum.PERIOD
    clock = period / spectrum.SLOTS
    high = clock / 2 - CLOCK_EDGE_S
    stop = RAMP_S + PERIODS * period
    nets = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "EN": "vdd", "OUTP": "outp", "OUTN": "outn"}
    lines = [f"* cinch-tone first tone run of tonegen, {label}, {corner['temp']:g} C, EN high through the ramp",
             *cards, f".temp {corner['temp']:g}", netlist,
             f"vsupply vdd 0 pwl(0 0 {RAMP_S:g} {vdd:g})",
             f"vclk clk 0 pulse(0 {vdd:g} {clock / 2:g} {CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} {high:g} {clock:g})",
             "xdut " + " ".join(nets[port] for port in ports) + " tonegen",
             f"cloadp outp 0 {LOAD_PF:g}p", f"cloadn outn 0 {LOAD_PF:g}p",
             ".control", "set num_threads=1", "set filetype=ascii", "save v(outp) v(outn) i(vsupply)",
             f"tran 0.1n {stop:g} 0 0.5n", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_first_tone_at_tt(tmp_path):
    folder = tmp_path / "tone"
    folder.mkdir()
    kit, netlist, ports = simulation_netlist(folder)
    vdd = kit["supply"]
    print(f"tonegen: {PERIODS} periods at tt after a {RAMP_S * 1e6:g} us ramp, in {folder}")
    folder = ngspice.run_kit_deck(kit, folder / "run", tone_deck(kit, netlist, ports, vdd), timeout=3000)
    names, table = ngspice.read_table(folder / "out.raw")
    columns = {name.lower(): index for index, name in enumerate(names)}

    # Sample the last two periods
    start = RAMP_S + (PERIODS - WINDOW_PERIODS) * spectrum.PERIOD
    time = table[:, columns["time"]]
    difference = table[:, columns["v(outp)"]] - table[:, columns["v(outn)"]]
    measured = fft.analyse(fft.resample(time, difference, start, WINDOW_PERIODS))
    window = (time >= start) & (time <= start + WINDOW_PERIODS * spectrum.PERIOD)
    supply_ma = -1e3 * np.trapezoid(table[window, columns["i(vsupply)"]], time[window]) / (time[window][-1]
                                                                                           - time[window][0])
    print(fft.table(measured))
    expected = design.load(ROOT / "design" / f"{KIT}.toml")["prediction"]["tt"]
    print(f"tonegen: amplitude {measured.amplitude_vpp:.4f} Vpp (tool {expected['amplitude_vpp']:.4f}), THD "
          f"{measured.thd_db:.2f} dB (tool {expected['thd_db']:.2f}), HD9 {measured.hd(9):.2f} dBc (tool "
          f"{expected['hd9_dbc']:.2f}), supply {supply_ma:.4f} mA (tool {expected['supply_ma']:.4f})")

    # Hold the first look to the specification's rows at tt
    assert measured.thd_db <= -45
    assert 0.2 <= measured.amplitude_vpp <= 0.6
    assert 0 < supply_ma <= 1
