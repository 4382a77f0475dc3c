# Digital row cell tests
import pathlib

import klayout.db as db
import pytest

from cinch_tone import design
from cinch_tone.cells import logic_layout

ROOT = pathlib.Path(__file__).resolve().parent.parent
METAL1 = (68, 20)
NWELL = (64, 20)
CELLS = ("switch_driver", "flop", "johnson_counter", "retimer")


def committed():
    return design.load(ROOT / "design" / "sky130.toml")


@pytest.mark.built
@pytest.mark.parametrize("cell", CELLS)
def test_rails_abut(cell):
    # Check that both rails and the n-well edge run across the whole cell at the shared row height
    height = logic_layout.row_height(committed())
    rail = logic_layout.ROW["rail"]
    gds = ROOT / "build" / "sky130" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    unit = layout.dbu
    width = top.dbbox_per_layer(layout.find_layer(*METAL1)).width()
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(*METAL1))).merged()
    for name, low in (("VSS", 0.0), ("VDD", height - rail)):
        band = db.Region(db.DBox(0, low, width, low + rail).to_itype(unit))
        print(f"{cell}: {name} rail at {low:g} to {low + rail:g} um over {width:g} um")
        assert (band - metal1).is_empty(), f"{cell}: the {name} rail has a gap"
    nwell = top.dbbox_per_layer(layout.find_layer(*NWELL))
    expected = height - logic_layout.ROW["diffusion_edge"] - logic_layout.widest(committed())["pmos"] \
        - logic_layout.ROW["nwell_below"]
    print(f"{cell}: n-well from {nwell.bottom:g} to {nwell.top:g} um, row height {height:g} um")
    assert (nwell.bottom, nwell.top, nwell.left, nwell.right) == pytest.approx((expected, height, 0.0, width))
