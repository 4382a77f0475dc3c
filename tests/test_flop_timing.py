# Flop edge spread tests
import math
import pathlib
import tomllib

import numpy as np
import pytest

from cinch_tone.characterise import flop_timing
from cinch_tone.kits import pelgrom
from cinch_tone.sizing import mismatch

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.62


def ramp(time_points, start, level, rising):
    # Make a 100 ps edge to a level
    shape = np.clip((time_points - start) / 100e-12, 0, 1)
    return level * (shape if rising else 1 - shape)


def synthetic(delays):
    # Build Q waveforms with known clock-to-Q delays
    time_points = np.linspace(0, flop_timing.STOP_NS * 1e-9, 6501)
    first = (flop_timing.CLOCK_DELAY_NS + flop_timing.CLOCK_EDGE_NS / 2) * 1e-9
    second = first + flop_timing.CLOCK_PERIOD_NS * 1e-9
    vectors = {}
    for index, (rise, fall) in enumerate(delays):
        up = ramp(time_points, first + rise * 1e-12 - 50e-12, VDD, True)
        down = ramp(time_points, second + fall * 1e-12 - 50e-12, VDD, False)
        vectors[f"v(q{index})"] = np.where(time_points < second, up, down)
    return time_points, vectors


def spread(rise, fall):
    return flop_timing.EdgeSpread("sky130", VDD, len(rise), 1, np.array(rise), np.array(fall), 0.0, "")


def test_delays_of_known_edges():
    time_points, vectors = synthetic([(290.0, 250.0), (301.5, 262.25)])
    rise, fall = flop_timing.clock_delays(time_points, vectors, list(vectors), VDD)
    print(f"rise {rise} ps, fall {fall} ps")
    assert rise == pytest.approx([290.0, 301.5], abs=0.01)
    assert fall == pytest.approx([250.0, 262.25], abs=0.01)


def test_flop_that_never_rises_fails():
    time_points, vectors = synthetic([(290.0, 250.0)])
    vectors["v(q0)"] = np.zeros_like(time_points)
    with pytest.raises(flop_timing.TimingError, match="does not rise") as error:
        flop_timing.clock_delays(time_points, vectors, ["v(q0)"], VDD)
    print(error.value)


@pytest.mark.parametrize("rise, fall, chosen", [
    ([0, 4, 8, 12], [0, 2, 4, 6], "rise"),
    ([0, 2, 4, 6], [0, 4, 8, 12], "fall"),
    ([0, 4, 0, 4], [4, 0, 4, 0], "difference"),
])
def test_edge_sigma_takes_the_widest_figure(rise, fall, chosen):
    found = spread(rise, fall)
    figures = {"rise": found.rise_sigma_ps, "fall": found.fall_sigma_ps,
               "difference": found.difference_sigma_ps / math.sqrt(2)}
    print(figures, found.edge_sigma_ps)
    assert found.edge_sigma_ps == pytest.approx(figures[chosen])
    assert found.edge_sigma_ps == max(figures.values())


def test_deck_holds_every_sample_and_the_seed():
    kit = flop_timing.kit_setup("sky130")
    deck = flop_timing.spread_deck(kit, flop_timing.read_design("sky130"), VDD, 40, 7)
    assert deck.startswith("* cinch-tone flop edge spread sky130")
    assert sum(line.startswith("xff") for line in deck.splitlines()) == 40
    assert "setseed 7" in deck and "sky130.lib.spice tt_mm" in deck


def test_sg13g2_deck_uses_its_own_devices():
    kit = flop_timing.kit_setup("sg13g2")
    deck = flop_timing.spread_deck(kit, flop_timing.read_design("sg13g2"), 1.08, 2, 1)
    assert "cornerMOSlv.lib mos_tt_mismatch" in deck
    assert "sg13_lv_nmos w=0.15u l=0.13u" in deck and "sg13_lv_pmos w=0.3u l=0.13u" in deck
    assert "sky130" not in deck


def test_missing_design_fails(tmp_path):
    with pytest.raises(flop_timing.TimingError, match="not found") as error:
        flop_timing.edge_spread("sky130", VDD, design_path=tmp_path / "sky130.toml")
    print(error.value)


def test_design_without_flop_fails(tmp_path):
    path = tmp_path / "sky130.toml"
    text = (ROOT / "design" / "sky130.toml").read_text()
    path.write_text(text.replace("[flop]", "[flop_removed]"))
    with pytest.raises(flop_timing.TimingError, match=r"no \[flop\] table") as error:
        flop_timing.edge_spread("sky130", VDD, design_path=path)
    print(error.value)


@pytest.mark.parametrize("arguments, message", [
    ({"kit_name": "nokit"}, "unknown kit"),
    ({"kit_name": "sky130", "vdd": -1.0}, "not a positive voltage"),
    ({"kit_name": "sky130", "samples": 1}, "cannot give a sigma"),
    ({"kit_name": "sg13g2", "design": {"kit": "sky130"}}, "not sg13g2"),
])
def test_bad_arguments_fail(arguments, message):
    with pytest.raises(flop_timing.TimingError, match=message) as error:
        flop_timing.edge_spread(**arguments)
    print(error.value)


@pytest.mark.parametrize("text, message", [
    ("", "no variable or point count in the header"),
    ("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(q0)\tvoltage\nValues:\n"
     " 0\t0\n\t0\n", "values, expected 4"),
])
def test_garbled_raw_file_fails(tmp_path, text, message):
    path = tmp_path / "out.raw"
    path.write_text(text)
    with pytest.raises(flop_timing.TimingError, match=message):
        flop_timing.read_vectors(path, ["v(q0)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(flop_timing.TimingError, match="was not written"):
        flop_timing.read_vectors(tmp_path / "out.raw", ["v(q0)"])


def test_flop_facts_match_the_design_files():
    for kit in ("sky130", "sg13g2"):
        flop = flop_timing.read_design(kit)["flop"]
        facts = mismatch.FLOPS[kit]
        assert facts["nmos_min"] == (flop["nmos_w_um"], flop["nmos_l_um"])
        assert facts["pmos_min"] == (flop["pmos_w_um"], flop["pmos_l_um"])


@pytest.mark.built
def test_estimate_against_the_monte_carlo(tmp_path):
    # Run 40 SKY130 flops at the low supply
    recorded = tomllib.loads(pelgrom.flop_file("sky130").read_text())["delay"]
    estimate = flop_timing.read_design("sky130")["flop"]["edge_estimate_ps"]
    found = flop_timing.edge_spread("sky130", VDD, work=tmp_path)
    sigma = found.edge_sigma_ps
    low, high = pelgrom.sigma_interval(sigma, found.samples)
    print(f"SKY130 {VDD} V: rise {found.rise_sigma_ps:.2f} ps, fall {found.fall_sigma_ps:.2f} ps, rise-fall "
          f"{found.difference_sigma_ps:.2f} ps, edge {sigma:.2f} ps (95% {low:.2f} to {high:.2f}), estimate "
          f"{estimate:.2f} ps, run {found.seconds:.0f} s")

    # Reproduce the recorded run
    for key, value in (("rise_sigma_ps", found.rise_sigma_ps), ("fall_sigma_ps", found.fall_sigma_ps),
                       ("difference_sigma_ps", found.difference_sigma_ps)):
        assert value == pytest.approx(recorded[key], rel=0.02), key

    # Place the estimate below the simulated interval
    assert estimate < low


def edge(width, rising, delay, crossing):
    return flop_timing.DriverEdge(width, int(width * 2.5), rising, delay, crossing, 0.0, 0.88, 30.0)


@pytest.mark.parametrize("share, failures", [(0.81, 0), (0.79, 1)])
def test_crossing_just_either_side_of_the_limit(share, failures):
    edges = [edge(2.0, True, 70.0, 1.6), edge(3.2, False, 95.0, share * 1.8)]
    found = flop_timing.driver_failures(edges, 1.8)
    print(found)
    assert len(found) == failures


@pytest.mark.parametrize("order", [1, -1])
def test_group_difference_in_either_order(order):
    edges = [edge(2.0, True, 70.0, 1.5), edge(3.2, True, 77.5, 1.5), edge(2.0, False, 88.0, 1.6),
             edge(3.2, False, 95.0, 1.6)][::order]
    found = flop_timing.group_delay_difference(edges)
    assert found == pytest.approx({"rising": 7.5, "falling": 7.0})


def test_driver_figures_need_two_widths():
    with pytest.raises(flop_timing.TimingError, match="two pair widths"):
        flop_timing.group_delay_difference([edge(2.0, True, 70.0, 1.5), edge(2.0, False, 88.0, 1.6)])
    with pytest.raises(flop_timing.TimingError, match="no driver edges"):
        flop_timing.driver_failures([], 1.8)


@pytest.mark.built
@pytest.mark.parametrize("kit_name, vdd", [("sky130", 1.8), ("sky130", 1.62), ("sg13g2", 1.2), ("sg13g2", 1.08)])
def test_driver_crosses_high(tmp_path, kit_name, vdd):
    edges = flop_timing.driver_timing(kit_name, vdd, tmp_path)
    flop_timing.driver_report({vdd: edges})
    difference = flop_timing.group_delay_difference(edges)
    print(f"{vdd} V: the widest pair later than the narrowest by {difference['rising']:.1f} ps (rising IN), "
          f"{difference['falling']:.1f} ps (falling IN)")
    assert flop_timing.driver_failures(edges, vdd) == []
    assert all(edge.tail_dip_mv < 100 for edge in edges)
