# Sizing step tests
import csv
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

from cinch_tone import cli
from cinch_tone import kit as kits
from cinch_tone.kits import corners
from cinch_tone.model import spectrum
from cinch_tone.sizing import device_law, size as sizing, targets, unit_source
from cinch_tone.sizing.bias import Bias, pick_bias
from cinch_tone.sizing.ladder import Capacitor, Filter, Resistor, hd9_dbc, judge_ladder, low_rc_corner
from cinch_tone.sizing.switch import PREFERRED_SWITCH, pick_switch
from ladder_deck import segment_lines, spice_value

ROOT = pathlib.Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]


def committed(kit):
    return tomllib.loads((ROOT / "design" / f"{kit}.toml").read_text())


def committed_ladders(kit):
    # Rebuild ladders from drawn parts
    design = committed(kit)
    parts = design["filter"]
    table = corners.load(kit)["corner"]
    empty = Capacitor(0.0, 0)
    for key in ("c1s_pf", "c2s_pf", "c2d_pf"):
        assert parts[key] == 0, f"{key} is drawn, so this test must learn its geometry"
    output_filter = Filter(
        r1=Resistor(parts["r1_w_um"], parts["r1_segment_l_um"], parts["r1_segments"]),
        r2=Resistor(parts["r2_w_um"], parts["r2_segment_l_um"], parts["r2_segments"]),
        c1d=Capacitor(parts["c1d_side_um"], parts["c1d_count"]), c1s=empty, c2d=empty, c2s=empty)
    ladders = {name: output_filter.ladder(table[name]) for name in corners.CORNER_NAMES}
    assert ladders["tt"].r1 == pytest.approx(parts["r1_ohm"], rel=1e-5)
    assert ladders["tt"].c1d * 1e12 == pytest.approx(parts["c1d_pf"], rel=1e-5)
    return design, ladders


def test_corner_amplitudes_against_ngspice(tmp_path):
    design, ladders = committed_ladders("sky130")
    allocation = design["adder"]["allocation"]
    rising, falling = spectrum.edges(np.zeros(len(allocation)), np.zeros(len(allocation)))

    # Write one ideal deck
    lines = ["* sky130 output ladder at each corner, ideal R and C", "vdd vdd 0 dc 1.8"]
    control = [".control", "set num_threads=1", "ac lin 3 1meg 3meg"]
    for index, name in enumerate(corners.CORNER_NAMES):
        ladder = ladders[name]
        groups = design["prediction"][name]["group_mv_pct"]
        fundamental = abs(spectrum.current_coefficients(allocation, 1.0, rising, falling, mv=groups)[1])
        drive = fundamental * design["prediction"][name]["unit_current_ua"] * 1e-6
        a, b, p, n = f"ap{index}", f"an{index}", f"op{index}", f"on{index}"
        elements = [(f"i{index} {b} {a} dc 0 ac {spice_value(drive)}", None),
                    (f"c1d{index} {a} {b}", ladder.c1d),
                    (f"c1xp{index} {a} 0", ladder.c1_extracted), (f"c1xn{index} {b} 0", ladder.c1_extracted),
                    (f"clp{index} {p} 0", ladder.cl), (f"cln{index} {n} 0", ladder.cl),
                    (f"c2xp{index} {p} 0", ladder.c2_extracted), (f"c2xn{index} {n} 0", ladder.c2_extracted)]
        lines += [text if value is None else f"{text} {spice_value(value)}" for text, value in elements]
        for side, internal, output in (("p", a, p), ("n", b, n)):
            lines += segment_lines(f"r1{side}{index}_", internal, "vdd", ladder.r1, ladder.r1_body, ladder.r1_segments)
            lines += segment_lines(f"r2{side}{index}_", internal, output, ladder.r2, ladder.r2_body, ladder.r2_segments)
        control += [f"let swing{index} = mag(v({p}) - v({n}))", f"meas ac peak{index} find swing{index} at=2e6",
                    f'echo "LADDER_PEAK {name} $&peak{index}"']
    run = tmp_path / "ngspice_ac"
    run.mkdir()
    (run / "ladder.cir").write_text("\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n")

    # Run ngspice on one thread
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH, so the ladder cannot be compared"
    print(f"running {ngspice} -b ladder.cir in {run}")
    done = subprocess.run([ngspice, "-b", "ladder.cir"], cwd=run, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=120)
    print(done.stdout[-2000:])
    assert done.returncode == 0, f"ngspice failed: {done.stderr[-2000:]}"

    # Compare each corner's amplitude
    found = dict(re.findall(r"^LADDER_PEAK\s+(\S+)\s+(\S+)\s*$", done.stdout, flags=re.MULTILINE))
    assert sorted(found) == sorted(corners.CORNER_NAMES), f"ngspice printed peaks for {sorted(found)}"
    for name in corners.CORNER_NAMES:
        simulated = 2 * float(found[name])
        predicted = design["prediction"][name]["amplitude_vpp"]
        difference = 20 * math.log10(simulated / predicted)
        print(f"{name}: ngspice {simulated:.4f} Vpp, cinch-tone size {predicted:.4f} Vpp, {difference:+.3f} dB")
        assert abs(difference) <= 0.2


@pytest.mark.parametrize("kit", KITS)
def test_committed_design_is_what_size_writes(kit, tmp_path, capsys):
    output = tmp_path / f"{kit}.toml"
    status = sizing.main(["--kit", kit, "--output", str(output), "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.out[-3000:])
    assert status == 0, printed.err
    assert output.read_text() == (ROOT / "design" / f"{kit}.toml").read_text(), \
        f"run cinch-tone size --kit {kit}, then write the schematic and rebuild"
    assert output.read_text().splitlines()[0] == f"# Written by cinch-tone size --kit {kit}"


def test_area_too_small_names_the_binding_constraint(tmp_path, capsys):
    output = tmp_path / "small.toml"
    status = sizing.main(["--kit", "sky130", "--area-mm2", "0.005", "--output", str(output),
                          "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.out[-1500:])
    print(printed.err)
    assert status == 1
    assert "the binding constraint is area" in printed.err
    assert "Traceback" not in printed.err
    assert not output.exists()


def test_unknown_kit_fails(tmp_path, capsys):
    status = cli.main(["size", "--kit", "nokit", "--output", str(tmp_path / "nokit.toml"),
                       "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "unknown kit 'nokit'" in printed.err
    assert not (tmp_path / "nokit.toml").exists()


def ladder_with_hd9(ladder, allocation, target):
    # Stretch R2 to the target
    def excess(log_scale):
        return hd9_dbc(dataclasses.replace(ladder, r2=ladder.r2 * math.exp(log_scale)), allocation) - target

    return dataclasses.replace(ladder, r2=ladder.r2 * math.exp(brentq(excess, -3.0, 3.0, xtol=1e-14)))


@pytest.mark.parametrize("hd9, refused", [(-46.99, True), (-47.01, False)])
def test_hd9_just_past_the_target(hd9, refused):
    design, ladders = committed_ladders("sky130")
    allocation = design["adder"]["allocation"]
    tuned = {"tt": ladders["tt"], "ff_cold": ladder_with_hd9(ladders["ff_cold"], allocation, hd9)}
    value = spectrum.predict(allocation, 1e-6, tuned["ff_cold"]).hd(9)
    failures = judge_ladder(tuned, allocation, targets.Targets())
    print(f"HD9 {value:.4f} dBc at ff_cold: {[failure.text for failure in failures] or 'accepted'}")
    assert value == pytest.approx(hd9, abs=1e-6)
    assert low_rc_corner(tuned) == "ff_cold"
    assert [failure.target for failure in failures] == (["hd9"] if refused else [])


@pytest.mark.parametrize("ratio, refused", [(0.1001, True), (0.0999, False)])
def test_section_ratio_just_past_the_target(ratio, refused):
    _, ladders = committed_ladders("sky130")
    ladder = ladders["tt"]
    tuned = dataclasses.replace(ladder, c1d=(ladder.c2 / ratio - ladder.c1s - ladder.c1_extracted) / 2)
    failures = judge_ladder({"tt": tuned}, [5, 8, 8, 5], dataclasses.replace(targets.Targets(), hd9_dbc=0.0))
    print(f"C2/C1 {tuned.c2 / tuned.c1:.5f}: {[failure.text for failure in failures] or 'accepted'}")
    assert [failure.target for failure in failures] == (["section_ratio"] if refused else [])


@pytest.mark.parametrize("kit", KITS)
def test_device_law_meets_the_pelgrom_check(kit):
    _, _, laws = device_law.load_inputs(kit)
    with (ROOT / "tests" / "cases" / f"pelgrom_check_{kit}.csv").open() as handle:
        row = next(entry for entry in csv.DictReader(handle) if entry["device"] == kits.FACTS[kit]["nmos"])
    current = float(row["current_ua"]) * 1e-6
    gm_over_i = float(laws["tt"].gm_over_i(float(row["w_um"]), float(row["l_um"]), current))
    vgs = float(laws["tt"].vgs(float(row["w_um"]), float(row["l_um"]), current))
    print(f"{kit}: W {row['w_um']} um L {row['l_um']} um at {current * 1e6:.3f} uA: law gm/I {gm_over_i:.3f} 1/V, "
          f"VGS {vgs:.4f} V; Pelgrom check gm/I {float(row['gm_over_i_per_v']):.3f} 1/V, VGS {float(row['vgs_v']):.4f} V")
    assert gm_over_i == pytest.approx(float(row["gm_over_i_per_v"]), rel=0.03)
    assert vgs == pytest.approx(float(row["vgs_v"]), abs=0.01)


def unit(width, length, sigma, area):
    return unit_source.Unit(width=width, length=length, gm_over_i=8.0, sigma_pct=sigma, area=area)


def test_unit_pick_takes_the_smaller_area_in_either_order():
    small, large = unit(1.0, 4.7, 1.32, 1505.8), unit(1.0, 3.6, 1.10, 1520.0)
    for order in ([small, large], [large, small]):
        picked = unit_source.pick_unit(order)
        print(f"{[entry.area for entry in order]} -> {picked.area}")
        assert picked is small


def bias(margin_db, headroom_v, current_ua=5.0):
    return Bias(width=8.0, units=4, resistor=None, currents={"tt": current_ua * 1e-6}, vgs={},
                       unit_currents={}, amplitudes={}, amplitude_margin_db=margin_db, headroom_v=headroom_v,
                       loop={"tt": 0.3}, switch=PREFERRED_SWITCH)


@pytest.mark.parametrize("better, worse", [
    (bias(3.0, 0.2), bias(2.0, 0.2)),
    (bias(2.0, 0.06), bias(4.0, 0.04)),
    (bias(2.0, 0.04), bias(4.0, 0.03)),
    (bias(2.0, 0.2, 4.0), bias(2.0, 0.2, 6.0)),
])
def test_bias_pick_in_either_order(better, worse):
    for order in ([better, worse], [worse, better]):
        picked = pick_bias(order)
        print(f"margins {[entry.amplitude_margin_db for entry in order]} dB, headroom "
              f"{[entry.headroom_v for entry in order]} V -> {picked.amplitude_margin_db} dB, {picked.headroom_v} V")
        assert picked is better


def headroom(margin):
    return {"tt": {"switch_margin": margin, "unit_margin": 0.4}}


@pytest.mark.parametrize("preferred, other, expected", [
    (0.03, 0.08, (3.0, 0.5)),
    (0.06, 0.30, PREFERRED_SWITCH),
])
def test_switch_pick_in_either_order(preferred, other, expected):
    entries = [(PREFERRED_SWITCH, headroom(preferred)), ((3.0, 0.5), headroom(other))]
    for order in (entries, entries[::-1]):
        picked = pick_switch(dict(order))
        print(f"{[(switch, values['tt']['switch_margin']) for switch, values in order]} -> {picked}")
        assert picked == expected


def test_what_if_allocation_is_what_size_writes(tmp_path, capsys):
    # Re-derive every size for 8/13/13/8
    case = ROOT / "tests" / "cases" / "sky130_8_13_13_8.toml"
    output = tmp_path / "what_if.toml"
    status = sizing.main(["--kit", "sky130", "--allocation", "8/13/13/8", "--output", str(output),
                          "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.out[-1500:])
    assert status == 0, printed.err
    assert "what-if: sizing 8/13/13/8" in printed.out
    assert output.read_text() == case.read_text(), \
        "run cinch-tone size --kit sky130 --allocation 8/13/13/8 --output tests/cases/sky130_8_13_13_8.toml"
    written = tomllib.loads(output.read_text())
    committed_design = committed("sky130")
    for table, key in [("adder", "unit_current_ua"), ("adder", "unit_l_um"), ("bias", "device_w_um"),
                       ("filter", "r1_ohm")]:
        print(f"[{table}] {key}: 5/8/8/5 {committed_design[table][key]}, 8/13/13/8 {written[table][key]}")
    assert written["adder"]["unit_current_ua"] < committed_design["adder"]["unit_current_ua"]


def test_what_if_that_misses_lists_every_target(tmp_path, capsys):
    output = tmp_path / "what_if.toml"
    status = sizing.main(["--kit", "sky130", "--allocation", "1/1/1/1", "--output", str(output),
                          "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert printed.err.startswith("size: error: 1/1/1/1 misses the design targets: mismatch: HD3")
    assert "yield: " in printed.err
    assert not output.exists()


# Keep a unit in every sized key
UNITLESS_KEYS = {"allocation", "dummy_ring", "mirror_ratio", "reference_units", "crossover",
                 "r_bias_segments", "r1_segments", "r2_segments", "c1d_count", "shifter_fingers", "sink_units",
                 "amplifier_cap_squares"}
UNIT_ENDINGS = ("_um", "_ua", "_pf", "_ff", "_ohm", "_v", "_ps", "_pct", "_per_v")


@pytest.mark.parametrize("kit", KITS)
def test_design_keys_carry_units(kit):
    design = committed(kit)
    for table in ("adder", "bias", "filter", "flop"):
        for key in design[table]:
            print(f"{kit} [{table}] {key}")
            assert key in UNITLESS_KEYS or key.endswith(UNIT_ENDINGS), f"[{table}] {key} names no unit"
