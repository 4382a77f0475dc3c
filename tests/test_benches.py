# Tone bench at tt
import csv
import pathlib
import shutil
import subprocess

import pytest

from cinch_tone import design
from cinch_tone.cells import logic
from cinch_tone.characterise import tables
from cinch_tone.model import spectrum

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
AMPLITUDE_TOLERANCE = 0.005
THD_TOLERANCE_DB = 1.0
HD3_TOLERANCE_DB = 6.0
CORNERS = ("tt", "ss_hot", "ff_cold")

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


@pytest.fixture(scope="module")
def tone_runs(tmp_path_factory):
    # Run the tone bench at every corner through signoff
    folder = tmp_path_factory.mktemp("tone") / "sim"
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / KIT / "benches" / "tone.spice").is_file():
        pytest.fail("build/sky130/benches/tone.spice is missing; run make benches first")
    command = ["signoff", "sim", CONFIG, "tone", "--schematic", "--out", str(folder)]
    print("benches: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr[-2000:]

    # Read every figure of each corner
    runs = {}
    for corner in CORNERS:
        log = folder / "spec" / "tone" / corner / "post.log"
        runs[corner] = tables.read_figures(log)
        for name in ("thd_db", "amplitude_vpp", "idd_ma", "hd3_dbc", "hd9_dbc"):
            assert name in runs[corner], f"{log} holds no {name}"
    return runs


@pytest.fixture(scope="module")
def tone_at_tt(tone_runs):
    return tone_runs["tt"]


def test_hand_sum_counts_every_branch():
    values = design.load(ROOT / "design" / f"{KIT}.toml")
    parts = hand_sum_ua(values)
    print("benches: hand sum " + ", ".join(f"{name} {current:.2f} uA" for name, current in parts.items()))
    assert parts["steered"] == pytest.approx(26 * values["adder"]["unit_current_ua"])
    assert 0 < parts["digital"] < parts["loop"] < parts["steered"]


def test_supply_current_against_hand_sum(tone_at_tt):
    values = design.load(ROOT / "design" / f"{KIT}.toml")
    parts = hand_sum_ua(values)
    hand_ma = sum(parts.values()) * 1e-3
    simulated = tone_at_tt["idd_ma"]
    print(f"benches: idd_ma {simulated:.4f} simulated, {hand_ma:.4f} by the hand sum "
          f"({100 * (simulated / hand_ma - 1):+.1f}%)")
    assert simulated > 0
    assert abs(simulated / hand_ma - 1) <= HAND_TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_amplitude_against_the_tool(tone_runs, corner):
    # Hold the bench to the tool's schematic prediction, which leaves out the wiring allowances
    expected = design.load(ROOT / "design" / f"{KIT}.toml")["prediction"][corner]["schematic"]
    simulated = tone_runs[corner]["amplitude_vpp"]
    print(f"benches: {corner} {simulated:.4f} Vpp simulated, {expected['amplitude_vpp']:.4f} Vpp by the tool "
          f"({100 * (simulated / expected['amplitude_vpp'] - 1):+.2f}%)")
    assert abs(simulated / expected["amplitude_vpp"] - 1) <= AMPLITUDE_TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_harmonics_against_the_tool(tone_runs, corner):
    expected = design.load(ROOT / "design" / f"{KIT}.toml")["prediction"][corner]["schematic"]
    for name, tolerance in (("thd_db", THD_TOLERANCE_DB), ("hd9_dbc", THD_TOLERANCE_DB), ("hd3_dbc", HD3_TOLERANCE_DB)):
        print(f"benches: {corner} {name} {tone_runs[corner][name]:.2f} simulated, {expected[name]:.2f} by the tool")
        assert abs(tone_runs[corner][name] - expected[name]) <= tolerance
