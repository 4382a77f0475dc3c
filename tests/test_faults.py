# Planted fault patches
import pathlib
import shutil
import subprocess
import sys

import pytest

from cinch_tone.cells import schematic

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def applied(tmp_path, patch, files):
    # Apply a patch to copies of the files it touches
    for relative in files:
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, target)
    done = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path, capture_output=True, text=True)
    print(f"faults: git apply {patch}: exit {done.returncode} {done.stderr.strip()}")
    assert done.returncode == 0, done.stderr
    return tmp_path


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_deliberate_bug(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")


def test_third_units_applies_and_the_writer_accepts_it(tmp_path):
    folder = applied(tmp_path, "third_units.patch", ["design/sky130.toml"])
    patched = folder / "design" / "sky130.toml"
    schematic.check_follows_allocation(patched)

    # Refuse the allocation alone, without its prediction
    text = (ROOT / "design" / "sky130.toml").read_text().replace("allocation = [5, 8, 8, 5]", "allocation = [5, 3, 8, 5]")
    alone = tmp_path / "alone.toml"
    alone.write_text(text)
    with pytest.raises(schematic.SchematicError) as error:
        schematic.check_follows_allocation(alone)
    print(error.value)


def test_third_units_follows_the_committed_design(tmp_path):
    # Rewrite the patch into a copy and compare
    copy = tmp_path / "tests" / "faults"
    copy.mkdir(parents=True)
    shutil.copy(FAULTS / "make_third_units.py", copy)
    (tmp_path / "design").mkdir()
    for kit in ("sky130", "sg13g2"):
        shutil.copy(ROOT / "design" / f"{kit}.toml", tmp_path / "design")
    shutil.copytree(ROOT / "cinch_tone", tmp_path / "cinch_tone", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run([sys.executable, str(copy / "make_third_units.py")], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    for patch in ("third_units.patch", "third_units_sg13g2.patch"):
        assert (copy / patch).read_text() == (FAULTS / patch).read_text(), "run python3 tests/faults/make_third_units.py"


def test_sg13g2_third_units_applies_and_the_writer_accepts_it(tmp_path):
    folder = applied(tmp_path, "third_units_sg13g2.patch", ["design/sg13g2.toml"])
    found = schematic.check_follows_allocation(folder / "design" / "sg13g2.toml")
    print(f"faults: SG13G2 8/5/13/8 predicts THD {found.thd_db:.2f} dB")
    assert found.thd_db > -45


def test_sg13g2_skip_retiming_applies(tmp_path):
    folder = applied(tmp_path, "skip_retiming_sg13g2.patch", ["xschem/sg13g2/tonegen.sch"])
    text = (folder / "xschem" / "sg13g2" / "tonegen.sch").read_text()
    assert "name=lxdriver3_IN sig_type=std_logic lab=Q3" in text


def test_skip_retiming_applies(tmp_path):
    folder = applied(tmp_path, "skip_retiming.patch", ["xschem/sky130/tonegen.sch", "cinch_tone/cells/top_layout.py"])
    text = (folder / "xschem" / "sky130" / "tonegen.sch").read_text()
    assert "name=lxdriver3_IN sig_type=std_logic lab=Q3" in text

    # Check the layout half takes driver 3 from the retimer's D3 pin
    layout = (folder / "cinch_tone" / "cells" / "top_layout.py").read_text()
    assert 'pad = retimer.pin_box("D3")' in layout
