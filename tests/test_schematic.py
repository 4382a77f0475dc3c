# Schematic size writer tests
import pathlib
import re

import pytest

from cinch_tone import schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_committed_schematic_follows_design(kit):
    path = ROOT / "xschem" / kit / "steering_adder.sch"
    sizes = schematic.adder_sizes(ROOT / "design" / f"{kit}.toml")
    text = path.read_text()
    print(f"{kit}: {len(sizes)} sized instances in {path.name}")
    assert schematic.write_sizes(text, sizes) == text, "run cinch_tone.schematic on the committed schematic"


def with_allocation(text, allocation):
    return re.sub(r"^allocation = \[.*\]$", f"allocation = {allocation}", text, count=1, flags=re.M)


def test_writer_follows_a_new_allocation(tmp_path):
    # Take a design that cinch-tone size --allocation 8/13/13/8 wrote
    design = ROOT / "tests" / "cases" / "sky130_8_13_13_8.toml"
    source = ROOT / "xschem" / "sky130" / "steering_adder.sch"
    output = tmp_path / "out.sch"
    assert schematic.main([str(design), str(source), "--output", str(output)]) == 0
    text = output.read_text()
    assert re.search(r"name=MU2\n(?:.*\n)*?mult=13\n", text)
    assert re.search(r"name=MU1\n(?:.*\n)*?mult=8\n", text)
    assert re.search(r"name=MDUM\n(?:.*\n)*?mult=30\n", text)


def test_missing_instance_fails(tmp_path, capsys):
    source = tmp_path / "adder.sch"
    text = (ROOT / "xschem" / "sky130" / "steering_adder.sch").read_text()
    source.write_text(text.replace("name=MSN3", "name=MSX3"))
    assert schematic.main([str(ROOT / "design" / "sky130.toml"), str(source), "--output", str(tmp_path / "o.sch")]) == 1
    assert "lacks instance MSN3" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path, capsys):
    assert schematic.main([str(ROOT / "design" / "sky130.toml"), str(tmp_path / "none.sch")]) == 1
    assert "not found" in capsys.readouterr().err


def write_with_design(tmp_path, text):
    design = tmp_path / "design.toml"
    design.write_text(text)
    source = ROOT / "xschem" / "sky130" / "steering_adder.sch"
    return schematic.main([str(design), str(source), "--output", str(tmp_path / "o.sch")])


def sky130_design_with(old, new):
    text = (ROOT / "design" / "sky130.toml").read_text()
    assert old in text
    return text.replace(old, new)


def test_garbled_design_fails(tmp_path, capsys):
    text = "kit = \"sky130\"\n[adder]\nallocation = [8, 13, 13, 8]\nunit_w_um = \"wide\"\ndummy_ring = 1\n"
    assert write_with_design(tmp_path, text) == 1
    assert "not a float" in capsys.readouterr().err


def test_three_groups_fail(tmp_path, capsys):
    text = with_allocation((ROOT / "design" / "sky130.toml").read_text(), [8, 13, 8])
    assert write_with_design(tmp_path, text) == 1
    assert "four groups" in capsys.readouterr().err


def test_sg13g2_sizes_carry_units(tmp_path):
    design = tmp_path / "design.toml"
    text = with_allocation((ROOT / "design" / "sg13g2.toml").read_text(), [8, 13, 13, 8])
    text = re.sub(r"^unit_w_um = .*$", "unit_w_um = 2.0", text, count=1, flags=re.M)
    text = re.sub(r"^unit_l_um = .*$", "unit_l_um = 4.0", text, count=1, flags=re.M)
    text = re.sub(r"^switch_l_um = .*$", "switch_l_um = 0.5", text, count=1, flags=re.M)
    design.write_text(text)
    sizes = schematic.adder_sizes(design)
    assert sizes["MU2"] == {"w": "2u", "l": "4u", "m": "13"}
    assert sizes["MSP1"]["l"] == "0.5u"


def test_unknown_kit_fails(tmp_path, capsys):
    assert write_with_design(tmp_path, sky130_design_with('kit = "sky130"', 'kit = "nokit"')) == 1
    assert "unknown kit 'nokit'; the kits are sky130, sg13g2" in capsys.readouterr().err


def test_default_output_leaves_the_input(tmp_path, capsys):
    # Write into build/ when no output is given
    source = tmp_path / "steering_adder.sch"
    source.write_text((ROOT / "xschem" / "sky130" / "steering_adder.sch").read_text())
    before = source.read_text()
    assert schematic.main([str(ROOT / "design" / "sky130.toml"), str(source)]) == 0
    printed = capsys.readouterr().out
    print(printed.splitlines()[-1])
    written = ROOT / "build" / "sky130" / "xschem" / "steering_adder.sch"
    assert printed.splitlines()[-1] == f"write: wrote {written}"
    assert source.read_text() == before
    assert written.read_text() == before
