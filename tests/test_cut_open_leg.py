# Open leg cut tests
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CUT = ROOT / "layout" / "cut_open_leg.py"
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
MET3_LABEL = (70, 5)


def make_layout(path, wires):
    # Place an adder and a filter 3 um apart and join them by the given top-cell wires
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tonegen")
    for name, x in (("steering_adder", 0), ("output_filter", 13000)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*MET3)).insert(db.Box(0, 0, 10000, 10000))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, 0))))
    for net, y, layers, right in wires:
        for layer in layers:
            top.shapes(layout.layer(*layer)).insert(db.Box(9000, y, right, y + 500))
        top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(net, db.Trans(db.Point(11500, y + 250))))
    layout.write(str(path))
    return path


def run_cut(path):
    done = subprocess.run([sys.executable, str(CUT), str(path)], capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


def top_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("tonegen")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            key = shape.text.string if shape.is_text() else (info.layer, info.datatype)
            found[key] = found.get(key, 0) + 1
    return found


def test_cuts_the_one_wire_and_its_via(tmp_path):
    path = make_layout(tmp_path / "one.gds", [("OP", 2000, [MET2, VIA2, MET3], 14000), ("ON", 5000, [MET3], 14000)])
    done = run_cut(path)
    assert done.returncode == 0
    assert "removed 1 met2, 1 met3, 1 met3 label, 1 via2" in done.stdout
    assert top_shapes(path) == {MET3: 1, "ON": 1}


@pytest.mark.parametrize("wires, message", [
    ([("ON", 5000, [MET3], 14000)], "no OP label in the top cell tonegen"),
    ([("OP", 2000, [MET3], 12000)], "no top-cell metal under the OP label reaches both"),
])
def test_refuses_when_nothing_joins(tmp_path, wires, message):
    path = make_layout(tmp_path / "none.gds", wires)
    before = path.read_bytes()
    done = run_cut(path)
    assert done.returncode == 1
    assert message in done.stderr
    assert path.read_bytes() == before


def test_refuses_two_joining_wires(tmp_path):
    path = make_layout(tmp_path / "two.gds", [("OP", 2000, [MET3], 14000), ("OP", 5000, [MET3], 14000)])
    before = path.read_bytes()
    done = run_cut(path)
    assert done.returncode == 1
    assert "OP joins steering_adder and output_filter by 2 separate pieces" in done.stderr
    assert path.read_bytes() == before
