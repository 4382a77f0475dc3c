# Steering adder geometry tests
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from cinch_tone import design
from cinch_tone.cells import adder_layout, placement

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KITS = {
    "sky130": ("sky130A", PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"),
    "sg13g2": ("ihp-sg13g2", PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"),
}
RING_METAL1 = {"sky130": (68, 20), "sg13g2": (8, 0)}

WHAT_IF = {"adder.allocation": "[8, 13, 13, 8]", "adder.unit_w_um": "2", "adder.unit_l_um": "5",
           "adder.switch_w_um": "[1.85, 3, 3, 1.85]", "adder.switch_l_um": "1"}
SHORT_UNIT = {"adder.unit_l_um": "3.7"}
TOLERANCE_UM = 0.1


def committed_design(kit):
    return ROOT / "design" / f"{kit}.toml"


def design_outline(path):
    loaded = design.load(path)
    adder = loaded["adder"]
    return adder_layout.outline(loaded["kit"], adder["allocation"], adder["unit_w_um"], adder["unit_l_um"],
                                max(adder["switch_w_um"]), adder["dummy_ring"])


def run(command, folder, env=None):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    lines = [line for line in output.splitlines() if line.startswith(("steering_adder:", "placement:"))]
    print("\n".join(lines) if result.returncode == 0 else output[-3000:])
    return result


def build(kit, design_path, folder):
    # Build as the Makefile does
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the adder cannot be built")
    params = folder / "steering_adder_params.tcl"
    result = run([sys.executable, "-m", "cinch_tone.cells.placement", design_path, "--tcl", params], ROOT)
    assert result.returncode == 0, f"placement failed on {design_path}"
    pdk, magicrc = KITS[kit]
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=pdk, CINCH_PARAMS=params.name,
               CINCH_GDS="steering_adder.gds")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, ROOT / "layout" / kit / "steering_adder.tcl"],
               folder, env)


def drawn_sizes(kit, gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    ring = top.dbbox_per_layer(layout.find_layer(*RING_METAL1[kit]))
    cell = top.dbbox()
    return (ring.width(), ring.height()), (cell.width(), cell.height())


def test_outline_by_hand():
    # Work the SKY130 adder out by hand
    # 26 units sit in 5 x 6 slots, 7 x 8 with the dummy ring; pitch 5.7 x 2.6 um. The ring is 0.8 um wide
    # and its p+ implant reaches 0.125 um further.
    width = 7 * 5.7 + 4.7 + 0.58 + 2 * 1.0 + 2 * (0.8 + 0.125)
    switch_y = -6.3 - 2.0 - 0.57
    height = 6 * 2.6 + 1.0 + 1.2 - (switch_y - 2.6) + 2 * (0.8 + 0.125)
    print(f"sky130 by hand: {width:.2f} x {height:.2f} um")
    assert (round(width, 2), round(height, 2)) == (49.03, 31.12)
    drawn = adder_layout.outline("sky130", [5, 8, 8, 5], 1.0, 4.7, 2.0)
    print(f"sky130 outline(): {drawn[0]:.2f} x {drawn[1]:.2f} um, {drawn[0] * drawn[1]:.1f} um2")
    assert drawn == pytest.approx((49.03, 31.12), abs=1e-9)

    # Read the committed SG13G2 design
    drawn = design_outline(committed_design("sg13g2"))
    print(f"sg13g2 outline() of the committed design: {drawn[0]:.2f} x {drawn[1]:.2f} um, "
          f"{drawn[0] * drawn[1]:.1f} um2")
    # 42 units sit in 6 x 7 slots, 8 x 9 with the dummy ring, of pitch (L + 1) x (W + 1.6) um, but the column
    # pitch is held at 5 um; width extra 0.68 um, height extra 0.55 um under the widest switch, ring 0.8 um
    # and implant 0.03 um
    adder = design.load(committed_design("sg13g2"))["adder"]
    assert sum(adder["allocation"]) == 42, "the hand outline below is worked for 42 units"
    pitch = max(adder["unit_l_um"] + 1.0, 5.0)
    width = 8 * pitch + adder["unit_l_um"] + 0.68 + 2 * 1.0 + 2 * (0.8 + 0.03)
    switch_y = -6.3 - max(adder["switch_w_um"]) - 0.55
    height = 7 * (adder["unit_w_um"] + 1.6) + adder["unit_w_um"] + 1.2 - (switch_y - 2.6) + 2 * (0.8 + 0.03)
    assert drawn[0] == pytest.approx(width, abs=1e-9)
    assert drawn[1] == pytest.approx(height, abs=1e-9)


def test_outline_broadcasts():
    lengths, widths = np.meshgrid([3.75, 4.7, 8.0], [1.0, 2.5], indexing="ij")
    width, height = adder_layout.outline("sg13g2", [5, 8, 8, 5], widths, lengths, 2.0)
    print(f"outline() over a {lengths.shape} grid gives widths {np.round(width, 2).tolist()}")
    assert width.shape == height.shape == lengths.shape
    for index in np.ndindex(lengths.shape):
        single = adder_layout.outline("sg13g2", [5, 8, 8, 5], widths[index], lengths[index], 2.0)
        assert (width[index], height[index]) == pytest.approx(single, abs=1e-12)


@pytest.mark.parametrize("case", ["committed", "what_if"])
@pytest.mark.parametrize("kit", KITS)
def test_built_size_matches_outline(tmp_path, design_copy, kit, case):
    design_path = committed_design(kit) if case == "committed" else design_copy(kit, WHAT_IF)
    expected = design_outline(design_path)
    print(f"{kit} {case}: outline() gives {expected[0]:.2f} x {expected[1]:.2f} um")

    # Build and measure the GDS
    result = build(kit, design_path, tmp_path)
    assert result.returncode == 0, f"magic failed on the {kit} {case} adder"
    gds = tmp_path / "steering_adder.gds"
    assert gds.is_file() and gds.stat().st_size > 0, f"magic wrote no {gds}"
    ring, cell = drawn_sizes(kit, gds)
    print(f"{kit} {case}: guard ring drawn {ring[0]:.2f} x {ring[1]:.2f} um, "
          f"GDS bounding box {cell[0]:.2f} x {cell[1]:.2f} um")
    assert cell == pytest.approx(expected, abs=TOLERANCE_UM)
    margin = adder_layout.KITS[kit]["implant_margin"]
    assert ring == pytest.approx(tuple(size - 2 * margin for size in expected), abs=TOLERANCE_UM)


@pytest.mark.parametrize("kit", KITS)
def test_short_unit_is_refused(tmp_path, design_copy, kit):
    # Work the minimum out by hand: the bias lane's gate via at 3.75 um, its pad, one metal1 space, less the
    # drain strip's offset (SKY130 0.16 + 0.14 - 0.32, SG13G2 0.18 + 0.18 - 0.40), on the 0.05 um grid
    shortest = adder_layout.unit_l_min(kit)
    assert shortest == pytest.approx({"sky130": 3.75, "sg13g2": 3.75}[kit])
    message = "unit L of 3.7 um leaves no room for the five tracks"
    print(f"{kit}: unit L 3.7 um against the {shortest:g} um minimum")
    adder_layout.outline(kit, [5, 8, 8, 5], 1.0, shortest, 2.0)
    with pytest.raises(adder_layout.AdderLayoutError) as error:
        adder_layout.outline(kit, [5, 8, 8, 5], 1.0, 3.7, 2.0)
    assert str(error.value) == message

    # Let the layout script refuse it too
    result = build(kit, design_copy(kit, SHORT_UNIT), tmp_path)
    assert result.returncode != 0, "magic drew a unit shorter than the minimum"
    refusals = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("steering_adder:")]
    print(f"{kit}: refused with {refusals}")
    assert refusals == [f"steering_adder: {message}"]
    assert not (tmp_path / "steering_adder.gds").exists()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("unit_l", [3.75, 4.8, 5.0])
def test_lanes_keep_their_spaces(kit, unit_l):
    offsets = adder_layout.KITS[kit]
    lanes = adder_layout.track_lanes(kit, unit_l, 4)
    layers = [adder_layout.lane_layer(index) for index in range(4)]
    print(f"{kit} L {unit_l:g} um: lanes at {lanes} um on {layers}")
    assert layers == ["metal2", "metal3", "metal2", "metal3"]

    # Keep every metal2 pad one space from the next lane, and clear the bias lane's via stack
    nearest = offsets["metal2_pad"] / 2 + offsets["metal2_space"] + offsets["metal2_width"] / 2
    assert all(right - left >= nearest - 1e-9 for left, right in zip(lanes, lanes[1:]))
    assert lanes[2] <= adder_layout.BIAS_VIA_UM - nearest + 1e-9
    stack = offsets["metal3_pad"] / 2 + offsets["metal3_space"] + offsets["metal3_width"] / 2
    assert lanes[3] >= adder_layout.BIAS_VIA_UM + stack - 1e-9

    # Keep the straps' pads clear of the source strip and of the next column
    assert lanes[0] - offsets["via1_pad"] >= offsets["source_right"] + offsets["metal1_space"] - 1e-9
    limit = adder_layout.column_pitch(unit_l) + offsets["source_left"] - offsets["metal1_space"]
    assert lanes[3] + offsets["via1_pad"] <= limit + 1e-9


@pytest.mark.parametrize("kit", KITS)
def test_lane_orders_balance_the_straps(kit):
    loaded = design.load(committed_design(kit))
    adder = loaded["adder"]
    labels, allocation = placement.from_design(committed_design(kit))
    groups = placement.GROUP_LABELS[: len(allocation)]
    orders = adder_layout.lane_orders(kit, labels, groups, adder["unit_w_um"], adder["unit_l_um"])
    print(f"{kit}: lane orders {', '.join(f'{column}:' + ''.join(order) for column, order in orders.items())}")
    assert all(sorted(order) == list(groups) for order in orders.values())
    assert orders == adder_layout.lane_orders(kit, labels, groups, adder["unit_w_um"], adder["unit_l_um"])

    # Hold each group's mean strap length within the tolerance, against the fixed order's spread
    weigh = adder_layout.LaneOrder(kit, labels, groups, adder["unit_w_um"], adder["unit_l_um"])
    balanced = weigh.imbalance([orders[column] for column in weigh.columns])
    fixed = weigh.imbalance([tuple(groups)] * len(weigh.columns))
    print(f"{kit}: strap imbalance {100 * balanced:.2f}% against {100 * fixed:.1f}% in one fixed order")
    assert balanced <= adder_layout.STRAP_IMBALANCE


def test_unknown_kit(tmp_path):
    message = "unknown kit 'nokit'; the kits are sky130, sg13g2"
    for call in (lambda: adder_layout.outline("nokit", [5, 8, 8, 5], 1.0, 4.7, 2.0),
                 lambda: adder_layout.tcl_lines("nokit")):
        with pytest.raises(ValueError) as error:
            call()
        print(f"refused: {error.value}")
        assert isinstance(error.value, adder_layout.AdderLayoutError)
        assert str(error.value) == message

    # Refuse a design file of an unknown kit
    path = tmp_path / "nokit.toml"
    path.write_text(committed_design("sky130").read_text().replace('kit = "sky130"', 'kit = "nokit"', 1))
    result = run([sys.executable, "-m", "cinch_tone.cells.placement", path, "--tcl", tmp_path / "params.tcl"], ROOT)
    assert result.returncode == 1
    assert f"placement: error: {message}" in result.stderr.splitlines()
