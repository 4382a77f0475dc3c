# Kit set-up of the tool's decks
import os
import pathlib
import shutil

import numpy as np
import pytest

from cinch_tone.kits import corners, ngspice, setup

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"
SG13G2_SPINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# Probe a load resistor segment and the unit source
SEGMENT = (2.85, 27.68)
UNIT = (1.0, 4.9)
UNIT_BIAS = (0.83782, 0.8475)
RAMP_SLOPE = 1e7


def segment_deck(cards):
    # Tie both ends to a ramp, with the m that xschem writes
    width, length = SEGMENT
    lines = ["* resistor segment body", *cards, ".options method=gear interp",
             f"vc cc 0 pwl(0 0 200n {RAMP_SLOPE * 200e-9:g})", "vd0 cc b0 0",
             f"x0 b0 b0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g} mult=1 m=1"]
    return "\n".join(lines + setup.control_lines(["i(vd0)"], "tran 1n 100n 0 1n")) + "\n"


def unit_deck(cards):
    width, length = UNIT
    gate, drain = UNIT_BIAS
    lines = ["* unit source", *cards, f"vg g 0 {gate:g}", f"vdd dd 0 {drain:g}", "vd0 dd d0 0",
             f"x0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1 mult=1 m=1"]
    return "\n".join(lines + setup.control_lines(["i(vd0)"], "op")) + "\n"


def run(folder, deck, startup):
    # Run in a folder whose start-up file the test itself places
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck)
    if startup is not None:
        shutil.copy(startup, folder / ".spiceinit")
    ngspice.run_folder(folder / "run", deck, folder / ".spiceinit" if startup is not None else None, "sky130A")
    _, table = ngspice.read_table(folder / "run" / "out.raw")
    return table


def capacitance(table):
    late = table[:, 0] >= 50e-9
    return float(np.mean(np.abs(table[late, 1]))) / RAMP_SLOPE


def tool_run(folder, deck):
    kit = setup.kit_setup("sky130")
    ngspice.run_kit_deck(kit, folder, deck)
    _, table = ngspice.read_table(pathlib.Path(folder) / "out.raw")
    return table


@pytest.fixture(scope="module")
def ss_hot():
    kit = setup.kit_setup("sky130")
    return corners.read_corners_of_specification(corners.kit_setup("sky130"))["ss_hot"], kit


def test_tool_runs_start_from_the_kit_file():
    kit = setup.kit_setup("sky130")
    print(f"kit set-up: SKY130 start-up file {setup.startup_file(kit)}")
    assert setup.startup_file(kit) == SKY130_SPINIT
    assert setup.startup_file(setup.kit_setup("sg13g2")) == SG13G2_SPINIT


def test_segment_capacitance_matches_the_kit_set_up(tmp_path):
    cards, _ = setup.model_cards(setup.kit_setup("sky130"))
    deck = segment_deck(cards)
    tool = capacitance(tool_run(tmp_path / "tool", deck))
    kit = capacitance(run(tmp_path / "kit", deck, SKY130_SPINIT))
    plain = capacitance(run(tmp_path / "plain", deck, None))
    print(f"kit set-up: segment body {tool * 1e15:.4f} fF tool, {kit * 1e15:.4f} fF kit spinit, "
          f"{plain * 1e15:.4f} fF without a start-up file")
    assert tool == pytest.approx(kit, rel=1e-6)
    assert tool == pytest.approx(8.987e-15, rel=1e-3)
    assert plain / kit == pytest.approx(2.0, rel=1e-3)


def test_unit_current_at_ss_hot_matches_the_kit_set_up(tmp_path, ss_hot):
    corner, kit_values = ss_hot
    deck = unit_deck(setup.header(kit_values, "unit source", corner))
    tool = float(tool_run(tmp_path / "tool", deck)[0, 0])
    kit = float(run(tmp_path / "kit", deck, SKY130_SPINIT)[0, 0])
    plain = float(run(tmp_path / "plain", deck, None)[0, 0])
    print(f"kit set-up: unit at ss_hot {tool * 1e6:.6f} uA tool, {kit * 1e6:.6f} uA kit spinit, "
          f"{plain * 1e6:.6f} uA without a start-up file")
    assert tool == pytest.approx(kit, rel=1e-9)
    assert abs(plain / kit - 1) > 0.003
