# Corner table tests
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from cinch_tone.kits import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
KITS = ROOT / "cinch_tone" / "kits"
SIGNOFF = ROOT / "signoff"

# Model file, section and parameter of each kit's nominal sheet resistance and area capacitance
SHEET = {
    "sky130": ("libs.tech/combined/continuous/parameters_res_nom.spice", None,
               r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{\s*([0-9.eE+-]+)\s*\+"),
    "sg13g2": ("libs.tech/ngspice/models/cornerRES.lib", "res_typ", r"rsh_rppd\s*=\s*([0-9.eE+-]+)"),
}
AREA = {
    "sky130": ("libs.tech/combined/continuous/parameters_cap_nom.spice", None,
               r"sw_cap_mim_ca\s*=\s*\{\s*([0-9.eE+-]+)\s*\+"),
    "sg13g2": ("libs.tech/ngspice/models/cornerCAP.lib", "cap_typ", r"cap_carea\s*=\s*([0-9.eE+-]+)"),
}


def model_parameter(kit, entry):
    relative, section, pattern = entry
    path = corners.kit_setup(kit)["root"] / relative
    text = path.read_text()

    # Narrow to the typical section
    if section:
        found = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.S | re.M | re.I)
        assert found, f"{path} has no section {section}"
        text = found[1]
    match = re.search(pattern, text)
    assert match, f"{path} holds no value for {pattern}"
    print(f"{kit}: {match[0]} in {path.name}")
    return float(match[1])


def committed(kit):
    return corners.load(kit, KITS)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_table_holds_every_corner(kit):
    path = KITS / f"{kit}_corners.toml"
    first = path.read_text().splitlines()[0]
    print(f"{kit}: {first}")
    assert first == f"# Written by cinch-tone corners --kit {kit}"
    table = committed(kit)
    assert sorted(table["corner"]) == sorted(corners.CORNER_NAMES)

    # Compare supplies with the specification
    specification = tomllib.loads((SIGNOFF / f"tonegen_{kit}.limits.toml").read_text())
    rows = {entry["name"]: entry for entry in specification["corner"]}
    low = [entry for entry in specification["spec"] if entry["name"] == "sfdr_yield"][0]["at"]["vdd"]
    for name in ("tt", "ss_hot", "ff_cold"):
        assert table["corner"][name]["vdd"] == rows[name]["vdd"]
        assert table["corner"][name]["temp"] == rows[name]["temp"]
        assert table["corner"][name]["process"] == rows[name]["process"]
    assert table["corner"]["tt_low"]["vdd"] == low

    # Check every value
    for name, corner in table["corner"].items():
        values = list(corner["resistor"].values()) + list(corner["capacitor"].values())
        values += [value for row in corner["bias"]["vgs_v"] for value in row]
        print(f"{kit} {name}: vdd {corner['vdd']} V, {corner['temp']} C, {len(values)} values, {corner['models']}")
        assert all(math.isfinite(value) and value > 0 for value in values)

    # Expect tt_low to repeat tt
    assert table["corner"]["tt_low"]["bias"] == table["corner"]["tt"]["bias"]
    assert table["corner"]["tt_low"]["resistor"] == table["corner"]["tt"]["resistor"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sheet_resistance_at_tt_follows_model(kit):
    sheet = model_parameter(kit, SHEET[kit])
    found = committed(kit)["corner"]["tt"]["resistor"]["ohm_per_square"]
    print(f"{kit}: {found:.2f} ohm/sq at tt and 27 C, model sheet resistance {sheet:g} ohm/sq, "
          f"{100 * (found / sheet - 1):+.2f}%")
    assert abs(found / sheet - 1) < 0.02


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_capacitance_per_area_at_tt_follows_model(kit):
    area = 1e15 * model_parameter(kit, AREA[kit])
    table = committed(kit)
    found = table["corner"]["tt"]["capacitor"]["ff_per_um2"]
    print(f"{kit}: {found:.4f} fF/um2 at tt, model area coefficient {area:g} fF/um2, {100 * (found / area - 1):+.2f}%")
    assert abs(found / area - 1) < 0.02

    # Rebuild the reference square
    side = table["run"]["reference_side_um"]
    capacitor = table["corner"]["tt"]["capacitor"]
    rebuilt = capacitor["ff_per_um2"] * side ** 2 + capacitor["ff_per_um"] * 4 * side
    print(f"{kit}: {side:g} um square {capacitor['reference_ff']:.2f} fF, from the fit {rebuilt:.2f} fF")
    assert abs(rebuilt / capacitor["reference_ff"] - 1) < 0.001


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_passives_move_with_corner(kit):
    table = committed(kit)["corner"]
    for part, key in [("resistor", "ohm_per_square"), ("resistor", "reference_ohm"),
                      ("capacitor", "ff_per_um2"), ("capacitor", "reference_ff")]:
        values = {name: table[name][part][key] for name in ("ff_cold", "tt", "ss_hot")}
        print(f"{kit} {part} {key}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
        assert values["ff_cold"] < values["tt"] < values["ss_hot"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bias_vgs_direction(kit):
    # At low current density the fall of VT from -40 to 125 C outweighs the slow corner, so VGS is
    # lower at ss_hot than at ff_cold; at high density the loss of mobility at 125 C wins instead.
    # The difference therefore rises with current in every width, and changes sign on both kits.
    table = committed(kit)
    run, corner = table["run"], table["corner"]
    for row, width in enumerate(run["bias_widths_um"]):
        difference = [1e3 * (hot - cold) for hot, cold in zip(corner["ss_hot"]["bias"]["vgs_v"][row],
                                                              corner["ff_cold"]["bias"]["vgs_v"][row])]
        print(f"{kit} W {width:g} um L {run['bias_length_um']:g} um, VGS at ss_hot minus ff_cold at "
              + ", ".join(f"{current:g} uA {value:+.1f} mV" for current, value in zip(run["bias_currents_ua"],
                                                                                      difference)))
        assert all(later > earlier for earlier, later in zip(difference, difference[1:]))
    widest = len(run["bias_widths_um"]) - 1
    assert corner["ss_hot"]["bias"]["vgs_v"][widest][0] < corner["ff_cold"]["bias"]["vgs_v"][widest][0]
    assert corner["ss_hot"]["bias"]["vgs_v"][0][-1] > corner["tt"]["bias"]["vgs_v"][0][-1] \
        > corner["ff_cold"]["bias"]["vgs_v"][0][-1]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_small_run_reproduces_tt(kit, tmp_path):
    print(f"{kit}: one ngspice run of the diode deck at tt")
    _, found, _ = corners.measure(kit, tmp_path, corner_names=("tt",), parts=("bias",))
    stored = committed(kit)["corner"]["tt"]["bias"]["vgs_v"]
    for new_row, old_row in zip(found["tt"]["bias"]["vgs_v"], stored):
        print(f"{kit}: run " + ", ".join(f"{value:.5f}" for value in new_row) + " V, committed "
              + ", ".join(f"{value:.5f}" for value in old_row) + " V")
        for new, old in zip(new_row, old_row):
            assert abs(new / old - 1) < 0.001


def test_nokit_fails_with_plain_message():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    print("running: python3 -m cinch_tone.kits.corners --kit nokit")
    done = subprocess.run([sys.executable, "-m", "cinch_tone.kits.corners", "--kit", "nokit"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert done.stderr.strip() == "corners: error: unknown kit 'nokit'; the kits are sky130, sg13g2"
    with pytest.raises(corners.CornersError, match="unknown kit 'nokit'"):
        corners.load("nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(corners.CornersError, match="ngspice is not on PATH") as error:
        corners.measure("sg13g2", tmp_path, corner_names=("tt",), parts=("bias",))
    print(error.value)


def test_failed_run_stops(tmp_path, monkeypatch):
    monkeypatch.setitem(corners.KITS, "sg13g2", dict(corners.KITS["sg13g2"], capacitor="cap_absent"))
    with pytest.raises(corners.CornersError, match="ngspice exited with status") as error:
        corners.measure("sg13g2", tmp_path, corner_names=("tt",), parts=("capacitor",))
    print(error.value)


def garble(text, old, new):
    assert old in text, f"{old!r} is not in the committed table"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("name, change, message", [
    ("not TOML", lambda text: text + "\n[corner.tt\n", "not valid TOML"),
    ("corner left out", lambda text: garble(text, "[corner.ss_hot]", "[corner.ss_warm]").replace(
        "[corner.ss_hot.", "[corner.ss_warm."), "no corner ss_hot"),
    ("negative resistance", lambda text: garble(text, "ohm_per_square = ", "ohm_per_square = -"),
     "not a finite positive number"),
    ("capacitance not a number", lambda text: garble(text, "ff_per_um2 = ", "ff_per_um2 = nan #"),
     "not a finite positive number"),
    ("short VGS row", lambda text: re.sub(r"vgs_v = \[\[[^]]*\]", "vgs_v = [[0.5]", text, count=1), "no vgs_v"),
    ("no run table", lambda text: garble(text, "[run]", "[started]"), "no \\[run\\] table"),
])
def test_reader_refuses_garbled_table(tmp_path, name, change, message):
    path = tmp_path / "sky130_corners.toml"
    path.write_text(change((KITS / "sky130_corners.toml").read_text()))
    with pytest.raises(corners.CornersError, match=message) as error:
        corners.read_corners(path)
    print(f"{name}: {error.value}")


def test_reader_refuses_missing_table(tmp_path):
    with pytest.raises(corners.CornersError, match="not found") as error:
        corners.load("sg13g2", tmp_path)
    print(error.value)


def test_command_without_ngspice_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = corners.main(["--kit", "sky130", "--work", str(tmp_path / "work"), "--kits-dir", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"status {status}: {error.strip()}")
    assert status == 1
    assert error.strip() == "corners: error: ngspice is not on PATH; the corners cannot be simulated"
    assert not (tmp_path / "sky130_corners.toml").exists()
