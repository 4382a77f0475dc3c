# Guard ring check tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_guard_ring.py"
MAKER = ROOT / "tests" / "cases" / "make_ring_layouts.py"
KITS = ["sky130", "ihp-sg13g2"]
CONTACT = {"sky130": "licon1", "ihp-sg13g2": "Cont"}

DAMAGED = {
    "gap_tap": "tap ring open: no closed p+ tap ring around the transistors",
    "gap_metal1": "metal1 ring open: metal1 over the tap ring does not close around the transistors",
    "ring_removed": "no guard ring: no p+ tap in the cell",
    "device_outside": "1 of 8 transistors outside the guard ring",
    "contacts_removed": "no {contact} along the ring's left side",
    "contacts_sparse": "ring stretch longer than 10 um without {contact}",
    "metal1_removed": "no metal1 on the tap ring",
    "label_missing": "no VSS label on the ring metal1",
    "label_renamed": "no VSS label on the ring metal1 (labels found: OP)",
    "split_inside_first": "1 of 2 transistors outside the guard ring",
    "split_outside_first": "1 of 2 transistors outside the guard ring",
    "empty_cell": "cell 'ring_cell' has no transistors",
}


def run_check(gds, kit, *extra, cell="ring_cell"):
    command = [sys.executable, str(CHECK), str(gds), "--cell", cell, "--kit", kit, *extra]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    return result


def final_line(result):
    lines = result.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def assert_fails(result, reason):
    assert result.returncode == 1, f"exit code {result.returncode}, expected 1"
    assert final_line(result) == f"guard ring: FAIL {reason}"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    # write the test layouts
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([sys.executable, str(MAKER), str(folder)],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "writing the test layouts failed"
    return folder


@pytest.mark.parametrize("kit", KITS)
def test_good_ring_passes(cases, kit):
    result = run_check(cases / f"{kit}_good.gds", kit)
    assert result.returncode == 0
    assert final_line(result) == "guard ring: PASS"
    assert "8 transistors" in result.stdout
    assert "p+ tap ring: outer 30.00 x 20.00 um" in result.stdout


@pytest.mark.parametrize("case", DAMAGED)
@pytest.mark.parametrize("kit", KITS)
def test_damaged_ring_fails(cases, kit, case):
    result = run_check(cases / f"{kit}_{case}.gds", kit)
    assert_fails(result, DAMAGED[case].format(contact=CONTACT[kit]))


def test_contacts_need_local_interconnect(cases):
    result = run_check(cases / "sky130_local_removed.gds", "sky130")
    assert_fails(result, "no licon1 along the ring's left side")


@pytest.mark.parametrize("kit", KITS)
def test_other_net_fails(cases, kit):
    result = run_check(cases / f"{kit}_good.gds", kit, "--net", "VDD")
    assert_fails(result, "no VDD label on the ring metal1 (labels found: VSS)")


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    result = run_check(missing, "sky130")
    assert_fails(result, f"GDS file not found: {missing}")


@pytest.mark.parametrize("kit", KITS)
def test_garbled_file_fails(cases, kit):
    result = run_check(cases / "garbled.gds", kit)
    assert result.returncode == 1
    assert final_line(result).startswith("guard ring: FAIL cannot read GDS")


def test_truncated_file_fails(cases, tmp_path):
    # cut the good file short
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((cases / "sky130_good.gds").read_bytes()[:1500])
    result = run_check(truncated, "sky130")
    assert result.returncode == 1
    assert final_line(result).startswith("guard ring: FAIL cannot read GDS")


def test_unknown_kit_fails(cases):
    result = run_check(cases / "sky130_good.gds", "nokit")
    assert_fails(result, "unknown kit 'nokit' (known: sky130, ihp-sg13g2)")


def test_unknown_cell_fails(cases):
    gds = cases / "sky130_good.gds"
    result = run_check(gds, "sky130", cell="absent")
    assert_fails(result, f"cell 'absent' not in {gds}")


def test_other_kit_layers_fail(cases):
    result = run_check(cases / "ihp-sg13g2_good.gds", "sky130")
    assert_fails(result, "cell 'ring_cell' has no transistors")


def test_usage_error_exits_2(cases):
    command = [sys.executable, str(CHECK), str(cases / "sky130_good.gds"), "--kit", "sky130"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 2


def test_damage_command_line(cases, tmp_path):
    # damage through the command line
    command = [sys.executable, str(MAKER), str(tmp_path), "--damage", str(cases / "sky130_good.gds"),
               "--cell", "ring_cell", "--kit", "sky130"]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # check each copy fails
    for case in ("gap_tap", "gap_metal1", "ring_removed", "device_outside",
                 "contacts_removed", "label_missing", "label_renamed"):
        result = run_check(tmp_path / f"ring_cell_{case}.gds", "sky130")
        assert_fails(result, DAMAGED[case].format(contact="licon1"))
