# Tone bench supply current
import csv
import pathlib
import shutil
import subprocess

import pytest

from cinch_tone import design, logic, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "sky130"
CONFIG = "signoff/tonegen_sky130.toml"
VDD = 1.8
CLOCK_HZ = spectrum.SLOTS / spectrum.PERIOD
FLOPS = 9

# Thin-oxide gate capacitance, epsilon_ox / 4.148 nm
OXIDE_FF_PER_UM2 = 8.32
CLOCK_PHASES = ("CKB", "CKI")
HAND_TOLERANCE = 0.25

pytestmark = pytest.mark.built


def hand_sum_ua(values):
    # Sum the analog branches
    adder = values["adder"]
    bias = values["bias"]
    unit = adder["unit_current_ua"]
    steered = sum(adder["allocation"]) * unit
    loop = 4 * bias["current_ua"]
    sink = bias["sink_units"] * unit

    # Charge each flop's clock phases once a clock period
    clocked_ff = 0.0
    for device in logic.FLOP.values():
        if device.gate in CLOCK_PHASES:
            clocked_ff += OXIDE_FF_PER_UM2 * logic.lookup(values, device.width) * logic.lookup(values, device.length)
    digital = FLOPS * clocked_ff * 1e-15 * VDD * CLOCK_HZ * 1e6
    return {"steered": steered, "loop": loop, "sink": sink, "digital": digital}


def simulated_supply_ma(folder):
    # Run the tone bench at tt through signoff
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / KIT / "benches" / "tone.spice").is_file():
        pytest.fail("build/sky130/benches/tone.spice is missing; run make benches first")
    command = ["signoff", "sim", CONFIG, "tone", "--corner", "tt", "--schematic", "--out", str(folder)]
    print("benches: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr[-2000:]

    # Read the supply row
    table = folder / "spec" / "values.csv"
    assert table.is_file(), f"signoff sim wrote no {table}"
    with table.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "supply_current" and row["where"] == "tt"]
    assert len(rows) == 1, f"{table} holds {len(rows)} supply_current rows at tt"
    return float(rows[0]["value"])


def test_hand_sum_counts_every_branch():
    values = design.load(ROOT / "design" / f"{KIT}.toml")
    parts = hand_sum_ua(values)
    print("benches: hand sum " + ", ".join(f"{name} {current:.2f} uA" for name, current in parts.items()))
    assert parts["steered"] == pytest.approx(26 * values["adder"]["unit_current_ua"])
    assert 0 < parts["digital"] < parts["loop"] < parts["steered"]


def test_supply_current_against_hand_sum(tmp_path):
    values = design.load(ROOT / "design" / f"{KIT}.toml")
    parts = hand_sum_ua(values)
    hand_ma = sum(parts.values()) * 1e-3
    simulated = simulated_supply_ma(tmp_path / "sim")
    print(f"benches: idd_ma {simulated:.4f} simulated, {hand_ma:.4f} by the hand sum "
          f"({100 * (simulated / hand_ma - 1):+.1f}%)")
    assert simulated > 0
    assert abs(simulated / hand_ma - 1) <= HAND_TOLERANCE
