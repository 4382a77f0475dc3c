# Tone bench at tt
import csv
import pathlib
import shutil
import subprocess

import pytest

from cinch_tone import design
from cinch_tone.cells import logic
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
AMPLITUDE_TOLERANCE = 0.01
THD_TOLERANCE_DB = 1.0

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
def tone_at_tt(tmp_path_factory):
    # Run the tone bench at tt through signoff
    folder = tmp_path_factory.mktemp("tone") / "sim"
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / KIT / "benches" / "tone.spice").is_file():
        pytest.fail("build/sky130/benches/tone.spice is missing; run make benches first")
    command = ["signoff", "sim", CONFIG, "tone", "--corner", "tt", "--schematic", "--out", str(folder)]
    print("benches: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr[-2000:]

    # Read the rows at tt
    table = folder / "spec" / "values.csv"
    assert table.is_file(), f"signoff sim wrote no {table}"
    with table.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["where"] == "tt"]
    values = {}
    for row in rows:
        assert row["row"] not in values, f"{table} holds {row['row']} twice at tt"
        values[row["row"]] = float(row["value"])
    for name in ("thd", "amplitude", "supply_current"):
        assert name in values, f"{table} holds no {name} row at tt"
    return values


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
    simulated = tone_at_tt["supply_current"]
    print(f"benches: idd_ma {simulated:.4f} simulated, {hand_ma:.4f} by the hand sum "
          f"({100 * (simulated / hand_ma - 1):+.1f}%)")
    assert simulated > 0
    assert abs(simulated / hand_ma - 1) <= HAND_TOLERANCE


# List the miss
# The tool's SKY130 ngspice runs leave out the kit's spinit (set ngbehavior=hsa), which signoff loads.
@pytest.mark.xfail(strict=True, reason="the tool predicts 0.3484 Vpp at tt and the tone bench reads 0.3567 Vpp "
                                       "(+2.4%); the tool's SKY130 runs leave out set ngbehavior=hsa")
def test_amplitude_against_the_tool(tone_at_tt):
    expected = design.load(ROOT / "design" / f"{KIT}.toml")["prediction"]["tt"]
    simulated = tone_at_tt["amplitude"]
    print(f"benches: {simulated:.4f} Vpp simulated, {expected['amplitude_vpp']:.4f} Vpp by the tool "
          f"({100 * (simulated / expected['amplitude_vpp'] - 1):+.2f}%)")
    assert abs(simulated / expected["amplitude_vpp"] - 1) <= AMPLITUDE_TOLERANCE


def test_thd_against_the_tool(tone_at_tt):
    expected = design.load(ROOT / "design" / f"{KIT}.toml")["prediction"]["tt"]
    print(f"benches: THD {tone_at_tt['thd']:.2f} dB simulated, {expected['thd_db']:.2f} dB by the tool")
    assert abs(tone_at_tt["thd"] - expected["thd_db"]) <= THD_TOLERANCE_DB
