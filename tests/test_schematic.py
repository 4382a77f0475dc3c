# Schematic size writer tests
import pathlib
import re

import pytest

from cinch_tone.cells import schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_committed_cells_follow_design(kit):
    paths = sorted((ROOT / "xschem" / kit).glob("*.sch"))
    assert paths, f"xschem/{kit} holds no schematic"
    for path in paths:
        sizes, chains = schematic.cell_sizes(ROOT / "design" / f"{kit}.toml", path.stem)
        text = path.read_text()
        print(f"{kit}: {len(sizes)} sized instances and {len(chains)} resistor chains in {path.name}")
        schematic.check_every_device_sized(text, sizes)
        written = schematic.write_chains(schematic.write_sizes(text, sizes), chains)
        assert written == text, f"run cinch-tone write on the committed {path.name}"


def filter_design(tmp_path, old, new):
    text = (ROOT / "design" / "sky130.toml").read_text()
    assert old in text
    design = tmp_path / "design.toml"
    design.write_text(text.replace(old, new))
    return design


def write_filter(design, output):
    return schematic.main([str(design), str(ROOT / "xschem" / "sky130" / "output_filter.sch"), "--output",
                           str(output)])


@pytest.mark.parametrize("segments, top, bottom", [(1, "lab=VDD}", "lab=OP}"),
                                                   (3, "lab=VDD,r1p[1:0]}", "lab=r1p[1:0],OP}")])
def test_writer_sets_chain_segments(tmp_path, segments, top, bottom):
    design = filter_design(tmp_path, "r1_segments = 2", f"r1_segments = {segments}")
    assert write_filter(design, tmp_path / "filter.sch") == 0
    text = (tmp_path / "filter.sch").read_text()
    assert f"name=R1P[{segments - 1}:0]\n" in text and f"name=R1N[{segments - 1}:0]\n" in text
    assert re.search(rf"name=lR1P_top .*{re.escape(top)}", text)
    assert re.search(rf"name=lR1P_bottom .*{re.escape(bottom)}", text)
    assert "name=R2P[9:0]\n" in text


@pytest.mark.parametrize("old, new, message", [
    ("r1_segments = 2", "r1_segments = 0", "[filter] r1_segments = 0 is not a count from 1 to 1000"),
    ("r1_segments = 2", "r1_segments = 1001", "[filter] r1_segments = 1001 is not a count from 1 to 1000"),
    ("r1_segments = 2", 'r1_segments = "two"', "[filter] r1_segments = 'two' is not a count"),
    ("c1d_count = 4\n", "", "the design file has no [filter] c1d_count"),
    ("c1d_count = 4", "c1d_count = 1", "[filter] c1d_count = 1 cannot be split between C1P and C1N"),
    ("c2s_pf = 0\n", "c2s_pf = 0.1\n", "[filter] c2s_pf = 0.1, but the output filter draws only C1d"),
    ("r2_w_um = 2.85", "r2_w_um = -2.85", "[filter] r2_w_um = -2.85 is not a positive size"),
])
def test_garbled_filter_fails(tmp_path, capsys, old, new, message):
    design = filter_design(tmp_path, old, new)
    assert write_filter(design, tmp_path / "filter.sch") == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "filter.sch").exists()


def test_unsized_device_fails(tmp_path, capsys):
    # Add a resistor that no size names
    source = tmp_path / "output_filter.sch"
    text = (ROOT / "xschem" / "sky130" / "output_filter.sch").read_text()
    extra = "C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RX\nW=1\nL=1\nmodel=res_high_po\nspiceprefix=X\nmult=1\n}\n"
    source.write_text(text + extra)
    assert schematic.main([str(ROOT / "design" / "sky130.toml"), str(source), "--output",
                           str(tmp_path / "o.sch")]) == 1
    assert "sizes no device RX of the schematic" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    source = tmp_path / "mixer.sch"
    source.write_text((ROOT / "xschem" / "sky130" / "output_filter.sch").read_text())
    assert schematic.main([str(ROOT / "design" / "sky130.toml"), str(source), "--output",
                           str(tmp_path / "o.sch")]) == 1
    assert "no sizes are known for cell mixer" in capsys.readouterr().err


def test_folder_write_takes_every_cell(tmp_path):
    sources = sorted((ROOT / "xschem" / "sky130").glob("*.sch"))
    assert schematic.main([str(ROOT / "design" / "sky130.toml")] + [str(path) for path in sources]
                          + ["--folder", str(tmp_path / "out")]) == 0
    for path in sources:
        assert (tmp_path / "out" / path.name).read_text() == path.read_text()
        assert (tmp_path / "out" / path.with_suffix(".sym").name).is_file()


def test_output_with_several_schematics_fails(tmp_path, capsys):
    sources = [str(ROOT / "xschem" / "sky130" / name) for name in ("output_filter.sch", "steering_adder.sch")]
    assert schematic.main([str(ROOT / "design" / "sky130.toml")] + sources + ["--output",
                                                                               str(tmp_path / "o.sch")]) == 1
    assert "--output takes one schematic" in capsys.readouterr().err


def test_failed_cell_writes_nothing(tmp_path, capsys):
    # Refuse the second cell before the first is written
    broken = tmp_path / "steering_adder.sch"
    broken.write_text((ROOT / "xschem" / "sky130" / "steering_adder.sch").read_text().replace("name=MSN3",
                                                                                               "name=MSX3"))
    sources = [str(ROOT / "xschem" / "sky130" / "output_filter.sch"), str(broken)]
    assert schematic.main([str(ROOT / "design" / "sky130.toml")] + sources + ["--folder",
                                                                               str(tmp_path / "out")]) == 1
    assert "lacks instance MSN3" in capsys.readouterr().err
    assert not (tmp_path / "out" / "output_filter.sch").exists()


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
    source = tmp_path / "steering_adder.sch"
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
