# Bias cell layout tests
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from cinch_tone.cells import bias_layout

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
DIFF = (65, 20)
WHAT_IF = {"bias.mirror_w_um": "24", "bias.r_bias_segments": "14", "adder.unit_l_um": "4"}


def test_writer_follows_the_design(design_copy):
    text = bias_layout.tcl_text(design_copy("sky130", WHAT_IF))
    shown = [line.strip() for line in text.splitlines() if line.strip().startswith(("MP0", "RBIAS", "MREF"))]
    print("bias_layout: " + " ".join(shown))
    assert "MP0 {kind pfet w 24.0 l 1.0 count 1" in text
    assert "RBIAS {kind res w 2.85 l 49.2 count 14" in text
    assert "MREF {kind nfet w 1.0 l 4.0 count 4" in text


def test_other_kit_is_refused(design_copy):
    with pytest.raises(bias_layout.BiasLayoutError, match="no layout on sg13g2"):
        bias_layout.tcl_text(design_copy("sg13g2"))


def device_cells(gds):
    # Give each generated cell's name, origin and diffusion height
    layout = db.Layout()
    layout.read(str(gds))
    diff = layout.find_layer(*DIFF)
    found = []
    for instance in layout.top_cell().each_inst():
        cell = layout.cell(instance.cell_index)
        box = cell.dbbox_per_layer(diff) if diff is not None else db.DBox()
        found.append((cell.name, instance.dcplx_trans.disp, round(box.height(), 3)))
    return found


@pytest.mark.built
def test_built_cell_follows_the_design(tmp_path, design_copy):
    # Build a changed design as the Makefile does
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the bias cell cannot be built")
    params = tmp_path / "bias_params.tcl"
    subprocess.run([sys.executable, "-m", "cinch_tone.cells.bias_layout", design_copy("sky130", WHAT_IF),
                    "--tcl", params], cwd=ROOT, check=True)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="sky130A", CINCH_PARAMS=params.name, CINCH_GDS="bias.gds")
    script = ROOT / "layout" / "sky130" / "bias.tcl"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=tmp_path, env=env, capture_output=True, text=True)
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("bias:")))
    assert result.returncode == 0 and (tmp_path / "bias.gds").is_file(), result.stderr[-2000:]

    # Find the mirror row, its dummies and the resistor segments
    cells = device_cells(tmp_path / "bias.gds")
    mirror = sorted((origin.x, origin.y) for name, origin, height in cells if "pfet" in name and height == 24.0)
    segments = [name for name, _, _ in cells if "res_high_po_2p85" in name]
    print(f"bias: {len(mirror)} mirror pfets at x {[round(x, 2) for x, _ in mirror]}, "
          f"{len(segments)} resistor segments")
    assert len(mirror) == 4 + 2 * bias_layout.PITCHES["mirror_dummies"]
    assert len({y for _, y in mirror}) == 1, "the mirror pfets are not in one row"
    steps = {round(second[0] - first[0], 3) for first, second in zip(mirror, mirror[1:])}
    assert len(steps) == 1, f"the mirror pfets are not at one pitch: {steps}"
    assert len(segments) == 14
