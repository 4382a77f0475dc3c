# Guard ring check on the built layout

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_guard_ring.py"
MAKER = ROOT / "tests" / "cases" / "make_ring_layouts.py"
CELL = "steering_adder"

KITS = {"sky130": ("sky130", "licon1"), "sg13g2": ("ihp-sg13g2", "Cont")}

# Inner taps of the real layout may hold some transistors once the outer ring is cut.
REASONS = {
    "gap_tap": ("tap ring open", "outside the guard ring"),
    "gap_metal1": ("metal1 ring open",),
    "ring_removed": ("no guard ring", "tap ring open", "outside the guard ring"),
    "device_outside": ("outside the guard ring",),
    "contacts_removed": ("no {contact} along the ring's left side",),
    "label_missing": ("no VSS label on the ring metal1",),
    "label_renamed": ("no VSS label on the ring metal1",),
}

pytestmark = pytest.mark.built


def built_gds(folder):
    path = ROOT / "build" / folder / f"{CELL}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make layout` first")
    return path


def run(command):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=1200)
    print(result.stdout + result.stderr)
    return result


def run_check(gds, kit):
    return run([sys.executable, CHECK, gds, "--cell", CELL, "--kit", kit])


@pytest.mark.parametrize("folder", KITS)
def test_built_layout(folder):
    result = run_check(built_gds(folder), KITS[folder][0])
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "guard ring: PASS"


@pytest.mark.parametrize("folder", KITS)
def test_built_layout_damaged(tmp_path, folder):
    kit, contact = KITS[folder]

    # damage the built cell
    result = run([sys.executable, MAKER, tmp_path, "--damage", built_gds(folder), "--cell", CELL, "--kit", kit])
    assert result.returncode == 0, "writing damaged copies of the built layout failed"

    # check each copy fails
    for case, reasons in REASONS.items():
        reasons = [reason.format(contact=contact) for reason in reasons]
        result = run_check(tmp_path / f"{CELL}_{case}.gds", kit)
        final = result.stdout.strip().splitlines()[-1]
        assert result.returncode == 1, f"{case}: exit code {result.returncode}"
        assert final.startswith("guard ring: FAIL "), f"{case}: {final}"
        assert any(reason in final for reason in reasons), f"{case}: {final}"


def test_unit_array_inside_tonegen():
    # Check the adder's ring where the top cell places it
    path = ROOT / "build" / "sky130" / "tonegen.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make layout` first")
    result = run_check(path, "sky130")
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "guard ring: PASS"
