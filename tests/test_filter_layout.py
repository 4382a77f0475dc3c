# Output filter layout parameter tests
import pathlib

import pytest

from cinch_tone.cells import filter_layout

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("plus, minus", [(1, 1), (2, 2), (3, 2), (4, 4), (5, 4)])
def test_cap_map_holds_every_square(plus, minus):
    rows = filter_layout.cap_map(plus, minus)
    print(f"C1P {plus}, C1N {minus}: " + " / ".join(" ".join(row) for row in reversed(rows)))
    assert len(rows) == 2 and len(rows[0]) == len(rows[1])
    cells = [label for row in rows for label in row]
    assert cells.count("P") == plus and cells.count("N") == minus
    assert cells.count(".") == len(cells) - plus - minus <= 1


def test_committed_cap_map_is_cross_coupled():
    parts = filter_layout.filter_parts(ROOT / "design" / "sky130.toml")
    print(f"sky130: C1 map {parts['c1']['map']}")
    assert parts["c1"]["map"] == [["P", "N"], ["N", "P"]]


def test_tcl_carries_the_design_sizes():
    # Take every drawn size from the design file
    text = filter_layout.tcl_text(ROOT / "design" / "sky130.toml")
    expected = ["set r1_w 2.85", "set r1_l 27.68", "set r1_segments 2", "set r2_l 45.02", "set r2_segments 10",
                "set c1_side 27.45", "set r1_device sky130_fd_pr__res_high_po_2p85"]
    print("\n".join(line for line in text.splitlines() if line.startswith(("set r", "set c1"))))
    for line in expected:
        assert line in text.splitlines()


def test_undrawn_width_and_kit_are_refused(tmp_path):
    with pytest.raises(filter_layout.FilterLayoutError, match="only 0.35, 0.69, 1.41, 2.85, 5.73 um wide, not 2 um"):
        filter_layout.generator(2.0)
    message = "the output filter is laid out on SKY130 only, not on sg13g2"
    with pytest.raises(filter_layout.FilterLayoutError, match=message):
        filter_layout.filter_parts(ROOT / "design" / "sg13g2.toml")
    status = filter_layout.main([str(ROOT / "design" / "sg13g2.toml"), "--tcl", str(tmp_path / "params.tcl")])
    print(f"sg13g2: status {status}")
    assert status == 1 and not (tmp_path / "params.tcl").exists()
