# Yield model tests
import math
import pathlib
import tomllib

import numpy as np
import pytest
from scipy import stats
from scipy.optimize import brentq

from cinch_tone.kits import pelgrom
from cinch_tone.model import spectrum
from cinch_tone.sizing import yield_model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = spectrum.PERIOD
BASE = [8, 13, 13, 8]
UNIT_CURRENT = 2.5e-6
FILTER = tomllib.loads((CASES / "predict_8_13_13_8.toml").read_text())["filter"]


def case_ladder():
    values = {name: FILTER[key] * scale for name, key, scale, _, _ in spectrum.LADDER_INPUTS if key in FILTER}
    return spectrum.Ladder(**values)


def binomial_tail(p, first, last, samples):
    return sum(math.comb(samples, k) * p ** k * (1 - p) ** (samples - k) for k in range(first, last + 1))


def test_interval_at_36_of_40():
    low, high = yield_model.clopper_pearson(36, 40)
    print(f"36 of 40: interval {low:.5f} to {high:.5f}")

    # Compare with beta quantiles
    assert low == pytest.approx(stats.beta.ppf(0.025, 36, 5), abs=5e-4)
    assert high == pytest.approx(stats.beta.ppf(0.975, 37, 4), abs=5e-4)

    # Compare with the binomial tails
    tail_low = brentq(lambda p: binomial_tail(p, 36, 40, 40) - 0.025, 1e-9, 1 - 1e-9, xtol=1e-12)
    tail_high = brentq(lambda p: binomial_tail(p, 0, 36, 40) - 0.025, 1e-9, 1 - 1e-9, xtol=1e-12)
    print(f"36 of 40: binomial tails give {tail_low:.5f} to {tail_high:.5f}")
    assert round(low, 3) == round(tail_low, 3) == 0.763
    assert round(high, 3) == round(tail_high, 3) == 0.972


def test_interval_ends_at_none_and_all():
    # Compare with the closed form 0.025 ** (1 / 40)
    none_low, none_high = yield_model.clopper_pearson(0, 40)
    all_low, all_high = yield_model.clopper_pearson(40, 40)
    print(f"0 of 40: {none_low:.5f} to {none_high:.5f}; 40 of 40: {all_low:.5f} to {all_high:.5f}")
    assert none_low == 0.0
    assert all_high == 1.0
    assert none_high == pytest.approx(1 - 0.025 ** (1 / 40), abs=1e-9)
    assert all_low == pytest.approx(0.025 ** (1 / 40), abs=1e-9)
    assert round(none_high, 3) == 0.088
    assert round(all_low, 3) == 0.912


@pytest.mark.parametrize("passed, samples", [(0, 1), (1, 1), (3, 7), (199, 200), (990, 1000)])
def test_interval_holds_the_share(passed, samples):
    low, high = yield_model.clopper_pearson(passed, samples)
    print(f"{passed} of {samples}: {low:.4f} to {high:.4f}")
    assert 0.0 <= low <= passed / samples <= high <= 1.0


@pytest.mark.parametrize("passed, samples", [(41, 40), (-1, 40), (0, 0), (3.0, 40)])
def test_interval_refuses_bad_counts(passed, samples):
    with pytest.raises(yield_model.YieldError) as error:
        yield_model.clopper_pearson(passed, samples)
    print(error.value)


def run(seed, samples=60):
    return yield_model.monte_carlo(BASE, UNIT_CURRENT, case_ladder(), unit_sigma=1.5, edge_sigma_ps=200.0,
                                   load_sigma=0.5, samples=samples, seed=seed, thd_max_db=-45.4,
                                   sfdr_min_dbc=45.0)


def test_same_seed_repeats_and_another_seed_moves():
    first = run(seed=7)
    second = run(seed=7)
    other = run(seed=8)
    shares = {name: result.shares()["both"] for name, result in [("seed 7", first), ("seed 7 again", second),
                                                                 ("seed 8", other)]}
    for name, share in shares.items():
        print(f"{name}: {share.passed} of {share.samples} pass, {share.low:.3f} to {share.high:.3f}")
    for name in ("thd_db", "sfdr_dbc", "harmonics_dbc", "dc_mv", "amplitude_vpp"):
        np.testing.assert_array_equal(getattr(first, name), getattr(second, name))
    assert shares["seed 7"] == shares["seed 7 again"]
    assert not np.any(first.thd_db == other.thd_db)
    assert not np.any(first.dc_mv == other.dc_mv)
    assert first.sfdr_mean_spread() != other.sfdr_mean_spread()


def test_zero_sigmas_give_the_nominal_prediction():
    ladder = case_ladder()
    result = yield_model.monte_carlo(BASE, UNIT_CURRENT, ladder, 0.0, 0.0, 0.0, samples=20, seed=3)
    nominal = spectrum.predict(BASE, UNIT_CURRENT, ladder)
    print(f"nominal THD {nominal.thd_db:.3f} dB, SFDR {nominal.sfdr_dbc:.3f} dBc; "
          f"samples THD {result.thd_db.min():.3f} to {result.thd_db.max():.3f} dB")
    assert np.all(result.thd_db == nominal.thd_db)
    assert np.all(result.sfdr_dbc == nominal.sfdr_dbc)
    assert np.all(result.dc_mv == nominal.dc_mv)
    assert np.all(result.amplitude_vpp == nominal.amplitude_vpp)
    for harmonic in range(1, 26):
        assert np.all(result.hd(harmonic) == nominal.hd(harmonic))
    mean, spread = result.sfdr_mean_spread()
    assert mean == pytest.approx(nominal.sfdr_dbc, rel=1e-12)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_group_weight_spread_follows_unit_count():
    # Compare with sigma_unit / sqrt(n), whose estimate has a relative error of 1 / sqrt(2 (N - 1))
    samples, unit_sigma = 20000, 1.5
    errors = yield_model.draw_errors(BASE, samples, 11, unit_sigma, 0.0, 0.0)
    standard_error = 1 / math.sqrt(2 * (samples - 1))
    for group, count in enumerate(BASE):
        expected = unit_sigma / math.sqrt(count)
        found = float(np.std(errors.mv_pct[:, group], ddof=1))
        mean = float(np.mean(errors.mv_pct[:, group]))
        print(f"group {group + 1} of {count} units: MV spread {found:.4f}% against {expected:.4f}%, "
              f"mean {mean:+.4f}%")
        assert abs(found / expected - 1) < 3 * standard_error
        assert abs(mean) < 3 * expected / math.sqrt(samples)


def test_edge_errors_split_into_phase_and_duty_cycle():
    # Compare with sigma / sqrt(2) for SPE and sigma x sqrt(2) for DCV, both over the period
    samples, edge_sigma_ps = 20000, 500.0
    errors = yield_model.draw_errors(BASE, samples, 12, 0.0, edge_sigma_ps, 0.0)
    fraction = 100 * edge_sigma_ps * 1e-12 / PERIOD
    standard_error = 1 / math.sqrt(2 * (samples - 1))
    spe = float(np.std(errors.spe_pct, ddof=1))
    dcv = float(np.std(errors.dcv_pct, ddof=1))
    correlation = float(np.corrcoef(errors.spe_pct.ravel(), errors.dcv_pct.ravel())[0, 1])
    print(f"SPE spread {spe:.5f}% against {fraction / math.sqrt(2):.5f}%, DCV spread {dcv:.5f}% against "
          f"{fraction * math.sqrt(2):.5f}%, correlation {correlation:+.4f}")
    assert abs(spe / (fraction / math.sqrt(2)) - 1) < 3 * standard_error
    assert abs(dcv / (fraction * math.sqrt(2)) - 1) < 3 * standard_error
    assert abs(correlation) < 3 / math.sqrt(errors.spe_pct.size)

    # Place one late falling edge
    spe_one, dcv_one = yield_model.edge_percent(0.0, 1e-9)
    rising, falling = spectrum.edges([dcv_one], [spe_one])
    print(f"falling edge 1 ns late: SPE {spe_one:.3f}%, DCV {dcv_one:.3f}%, edges at {rising[0] * 1e9:.3f} "
          f"and {falling[0] * 1e9:.3f} ns")
    assert rising[0] == pytest.approx(PERIOD / 10, abs=1e-18)
    assert falling[0] == pytest.approx(PERIOD / 10 + PERIOD / 2 + 1e-9, abs=1e-18)


def test_unit_sigma_from_kit():
    # Work SKY130 NMOS W 2 L 4 at gm/I 9.43 through the pair and single-device steps
    kit = yield_model.read_kit("sky130")
    area = math.sqrt(2.0 * 4.0)
    sigma_vt = 5.8810 / area / math.sqrt(2)
    sigma_beta = 0.0231 / area / math.sqrt(2)
    expected = math.sqrt((9.43 * sigma_vt / 10) ** 2 + sigma_beta ** 2)
    found = yield_model.unit_sigma_pct(kit, 2.0, 4.0, 9.43)
    print(f"SKY130 unit: sigma VT {sigma_vt:.4f} mV, sigma beta {sigma_beta:.5f}%, sigma(dI/I) {found:.4f}% "
          f"against {expected:.4f}%")
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(1.3865, abs=1e-4)


def test_load_sigma_from_kit():
    kit = yield_model.read_kit("sg13g2")
    found = yield_model.load_sigma_pct(kit, 2.0, 20.0)
    print(f"SG13G2 load W 2 L 20: sigma(dR/R) {found:.4f}% against 2.4466 / sqrt(40)")
    assert found == pytest.approx(2.4466 / math.sqrt(40), rel=1e-9)


def test_load_mismatch_adds_only_dc():
    # Work dR = 1% of 3200 ohm = 32 ohm and I_total = 42 x 2.5 uA = 105 uA: 32 x 105 uA / 2 = 1.68 mV
    ladder = case_ladder()
    groups = len(BASE)
    errors = yield_model.Errors(mv_pct=np.zeros((1, groups)), spe_pct=np.zeros((1, groups)),
                                dcv_pct=np.zeros((1, groups)), load_pct=[1.0])
    result = yield_model.evaluate(BASE, UNIT_CURRENT, ladder, errors)
    print(f"dR/R 1%: dc {result.dc_mv[0]:.6f} mV, SFDR {result.sfdr_dbc[0]:.4f} dBc against nominal "
          f"{result.nominal.sfdr_dbc:.4f} dBc")
    assert ladder.r1 == 3200.0
    assert result.dc_mv[0] == pytest.approx(1.68, abs=1e-9)
    assert result.sfdr_dbc[0] == result.nominal.sfdr_dbc
    assert result.thd_db[0] == result.nominal.thd_db

    # Check every drawn sample
    drawn = yield_model.monte_carlo(BASE, UNIT_CURRENT, ladder, 0.0, 0.0, 0.5, samples=30, seed=5)
    expected = 1e3 * drawn.errors.load_pct / 100 * 3200.0 * 105e-6 / 2
    print(f"30 samples of sigma(dR/R) 0.5%: dc spread {np.std(drawn.dc_mv, ddof=1):.4f} mV")
    np.testing.assert_allclose(drawn.dc_mv, expected, rtol=0, atol=1e-12)
    assert np.all(drawn.sfdr_dbc == drawn.nominal.sfdr_dbc)


def constructed_sample():
    errors = yield_model.Errors(mv_pct=[[0.5, -0.3, 0.2, -0.4]], spe_pct=[[0.1, 0.0, -0.15, 0.05]],
                                dcv_pct=[[0.2, -0.1, 0.05, 0.0]], load_pct=[0.3])
    return yield_model.evaluate(BASE, UNIT_CURRENT, case_ladder(), errors)


@pytest.mark.parametrize("offset, passed", [(-0.01, 1), (0.01, 0)])
def test_thd_limit_edge(offset, passed):
    sample = constructed_sample()
    thd = float(sample.thd_db[0])
    limit = thd - offset
    shares = sample.shares(thd_max_db=limit, sfdr_min_dbc=0.0)
    print(f"THD {thd:.4f} dB against limit {limit:.4f} dB: {shares['thd'].passed} of 1 pass")
    assert shares["thd"].passed == passed
    assert shares["both"].passed == passed
    assert shares["sfdr"].passed == 1


@pytest.mark.parametrize("offset, passed", [(0.01, 1), (-0.01, 0)])
def test_sfdr_limit_edge(offset, passed):
    sample = constructed_sample()
    sfdr = float(sample.sfdr_dbc[0])
    limit = sfdr - offset
    shares = sample.shares(thd_max_db=0.0, sfdr_min_dbc=limit)
    print(f"SFDR {sfdr:.4f} dBc against limit {limit:.4f} dBc: {shares['sfdr'].passed} of 1 pass")
    assert shares["sfdr"].passed == passed
    assert shares["both"].passed == passed
    assert shares["thd"].passed == 1


def write_inputs(path, kit="sky130", allocation="[8, 13, 13, 8]"):
    lines = [f'kit = "{kit}"', "", "[adder]", f"allocation = {allocation}", "unit_current_ua = 2.5",
             "unit_w_um = 2.0", "unit_l_um = 4.0", "unit_gm_over_i_per_v = 9.43", "", "[flop]",
             "edge_sigma_ps = 3.0", "", "[filter]", "r1_w_um = 2.2", "r1_l_um = 21.6"]
    lines += [f"{key} = {value!r}" for key, value in FILTER.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_prints_yields(tmp_path, capsys):
    path = write_inputs(tmp_path / "inputs.toml")
    status = yield_model.main([str(path), "--samples", "40", "--seed", "2", "--thd-max-db", "-45",
                               "--sfdr-min-dbc", "45"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "THD <= -45 dB" in output and "SFDR >= 45 dBc" in output
    assert "40/40 samples" in output
    assert "sigma(dI/I) 1.386%" in output
    assert "yield: done" in output


def test_missing_file_fails(tmp_path, capsys):
    status = yield_model.main([str(tmp_path / "absent.toml"), "--samples", "5"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status != 0
    assert "not found" in error


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\n[adder\nallocation = [8, 13', "not valid TOML"),
    (None, "not an integer"),
])
def test_garbled_file_fails(tmp_path, capsys, text, message):
    path = tmp_path / "garbled.toml"
    if text is None:
        write_inputs(path, allocation='["eight", 13, 13, 8]')
    else:
        path.write_text(text)
    status = yield_model.main([str(path), "--samples", "5"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status != 0
    assert message in error


def test_committed_garbled_case_fails(capsys):
    status = yield_model.main([str(CASES / "predict_garbled.toml"), "--samples", "5"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status != 0
    assert "not valid TOML" in error


def test_unknown_kit_fails(tmp_path, capsys):
    path = write_inputs(tmp_path / "nokit.toml", kit="nokit")
    status = yield_model.main([str(path), "--samples", "5"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status != 0
    assert "unknown kit 'nokit'" in error
    with pytest.raises(yield_model.YieldError):
        yield_model.read_kit("nokit", pelgrom.KITS_DIRECTORY)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_design_file_gives_the_sized_yield(kit):
    # Read the design file as cinch-tone yield does
    path = CASES.parent.parent / "design" / f"{kit}.toml"
    inputs = yield_model.read_inputs(path)
    expected = tomllib.loads(path.read_text())["prediction"]
    result = yield_model.monte_carlo(inputs["allocation"], inputs["unit_current"], inputs["ladder"],
                                     inputs["unit_sigma"], inputs["edge_sigma_ps"], inputs["load_sigma"])
    both = result.shares()["both"]
    print(f"{kit}: yield {both.share:.4f} ({both.low:.4f} to {both.high:.4f}) from {path.name}, "
          f"size wrote {expected['yield_share']} {expected['yield_interval']}")
    assert round(both.share, 4) == expected["yield_share"]
    assert [round(both.low, 4), round(both.high, 4)] == expected["yield_interval"]
