# Pelgrom fit tests
import math
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from cinch_tone.kits import ngspice, pelgrom

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KITS = ROOT / "cinch_tone" / "kits"
GEOMETRIES = [(0.5, 0.5), (1.0, 0.5), (1.0, 1.0), (4.0, 1.0), (2.0, 2.0), (5.0, 5.0)]
SIGMA_HEADER = "device,quantity,w_um,l_um,pairs,sigma,seeds\n"


def synthetic(coefficient, spread):
    # Scatter sigmas alternately
    return [coefficient / math.sqrt(width * length) * (1 + spread * (-1) ** index)
            for index, (width, length) in enumerate(GEOMETRIES)]


@pytest.mark.parametrize("quantity, coefficient", [("A_VT mV um", 5.0), ("A_beta % um", 0.8)])
def test_fit_returns_known_coefficient(quantity, coefficient):
    fitted, residuals = pelgrom.fit_area(GEOMETRIES, synthetic(coefficient, 0.03))
    print(f"{quantity}: true {coefficient}, fitted {fitted:.4f}, residuals "
          + ", ".join(f"{100 * value:+.1f}%" for value in residuals))
    assert abs(fitted / coefficient - 1) < 0.02
    assert max(abs(value) for value in residuals) < 0.04


def test_fit_of_csv_returns_both_coefficients(tmp_path):
    rows = [pelgrom.CSV_FIELDS]
    for quantity, coefficient in [("vt_mv", 4.2), ("beta_pct", 0.6)]:
        for (width, length), sigma in zip(GEOMETRIES, synthetic(coefficient, 0.02)):
            rows.append(["nmos", quantity, width, length, 1000, sigma, "1-4"])
    path = tmp_path / "sigmas.csv"
    path.write_text("".join(",".join(map(str, row)) + "\n" for row in rows))
    fits = pelgrom.fit_sigmas(pelgrom.read_sigmas(path))
    print({key: round(fit["coefficient"], 4) for key, fit in fits.items()})
    assert abs(fits[("nmos", "vt_mv")]["coefficient"] / 4.2 - 1) < 0.02
    assert abs(fits[("nmos", "beta_pct")]["coefficient"] / 0.6 - 1) < 0.02


def test_fit_refuses_two_geometries():
    with pytest.raises(pelgrom.PelgromError, match="at least three geometries") as error:
        pelgrom.fit_area(GEOMETRIES[:2], synthetic(5.0, 0)[:2])
    print(error.value)


def test_fit_refuses_negative_sigma():
    sigmas = synthetic(5.0, 0)
    sigmas[2] = -sigmas[2]
    with pytest.raises(pelgrom.PelgromError, match="not a positive number") as error:
        pelgrom.fit_area(GEOMETRIES, sigmas)
    print(error.value)


def test_csv_refuses_negative_sigma(tmp_path):
    path = tmp_path / "negative.csv"
    path.write_text(SIGMA_HEADER + "nmos,vt_mv,1,1,1000,-2.5,1-4\n")
    with pytest.raises(pelgrom.PelgromError, match="negative") as error:
        pelgrom.read_sigmas(path)
    print(error.value)


def test_csv_refuses_missing_file(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="not found") as error:
        pelgrom.read_sigmas(tmp_path / "absent.csv")
    print(error.value)


@pytest.mark.parametrize("name, text, message", [
    ("wrong header", "device,sigma\nnmos,2.5\n", "header"),
    ("word for a number", SIGMA_HEADER + "nmos,vt_mv,1,1,1000,large,1-4\n", "is not a number"),
    ("short row", SIGMA_HEADER + "nmos,vt_mv,1,1\n", "expected 7 fields"),
    ("long row", SIGMA_HEADER + "nmos,vt_mv,1,1,1000,2.5,1-4,extra\n", "expected 7 fields"),
    ("unknown quantity", SIGMA_HEADER + "nmos,speed,1,1,1000,2.5,1-4\n", "is not one of"),
    ("header only", SIGMA_HEADER, "holds no rows"),
    ("not a number", SIGMA_HEADER + "nmos,vt_mv,1,1,1000,nan,1-4\n", "not finite"),
])
def test_csv_refuses_garbled_file(tmp_path, name, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(pelgrom.PelgromError, match=message) as error:
        pelgrom.read_sigmas(path)
    print(f"{name}: {error.value}")


def test_csv_refuses_binary_file(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"\xff\xfe\x00garbage\x00")
    with pytest.raises(pelgrom.PelgromError) as error:
        pelgrom.read_sigmas(path)
    print(error.value)


def test_nokit_fails_with_plain_message():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    print("running: python3 -m cinch_tone.cli pelgrom --kit nokit")
    done = subprocess.run([sys.executable, "-m", "cinch_tone.cli", "pelgrom", "--kit", "nokit"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert done.stderr.strip() == "pelgrom: error: unknown kit 'nokit'; the kits are sky130, sg13g2"


def test_interval_of_sample_sigma():
    low, high = pelgrom.sigma_interval(1.0, 1000)
    print(f"95% interval of the true sigma for a sample sigma of 1 from 1000 pairs: {low:.4f} to {high:.4f}")
    assert 0.957 < low < 0.959
    assert 1.045 < high < 1.047


def test_raw_parser_refuses_unparsed_line(tmp_path):
    path = tmp_path / "out.raw"
    path.write_text("Title: test\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(v-sweep)\tvoltage\n"
                    "\t1\ti(vd0)\tcurrent\n\t2\ti(vd1)\tcurrent\nValues:\n 0\t0.0\n\t1.0e-6\n\tgarbled\n")
    with pytest.raises(ngspice.SimulationError, match="not understood") as error:
        ngspice.read_raw(path, 2, True)
    print(error.value)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pelgrom.PelgromError, match="ngspice is not on PATH") as error:
        pelgrom.quick_sigmas("sg13g2", "nmos", 1.0, 1.0, 4, 1, tmp_path)
    print(error.value)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_coefficients_follow_committed_sigmas(kit):
    text = (KITS / f"{kit}.toml").read_text()
    coefficients = tomllib.loads(text)
    print(f"{kit}: {text.splitlines()[0]}")
    assert text.splitlines()[0] == f"# Written by cinch-tone pelgrom --kit {kit} --pairs 1000 --seed 1"
    fits = pelgrom.fit_sigmas(pelgrom.read_sigmas(CASES / f"pelgrom_{kit}.csv"))
    for section, quantity, key in [("nmos", "vt_mv", "a_vt_mv_um"), ("nmos", "beta_pct", "a_beta_pct_um"),
                                   ("pmos", "vt_mv", "a_vt_mv_um"), ("pmos", "beta_pct", "a_beta_pct_um"),
                                   ("resistor", "r_pct", "a_r_pct_um")]:
        fit = fits[(coefficients[section]["device"], quantity)]
        print(f"{kit} {section} {key}: file {coefficients[section][key]}, refit {fit['coefficient']:.4f}, "
              f"{len(fit['geometries'])} geometries of {fit['pairs']} pairs")
        assert abs(coefficients[section][key] - fit["coefficient"]) < 1e-4
        assert len(fit["geometries"]) >= 5
        assert pelgrom.CHECK_GEOMETRY not in fit["geometries"]


# Keep the known misses of the area law listed, so a change that mends one shows up
def known_miss(kit, polarity, reason):
    return pytest.param(kit, polarity, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("kit, polarity", [
    known_miss("sky130", "nmos", "listed miss: the kit's NMOS VT mismatch has 1/W, 1/L and 1/(WL) terms that "
               "no area law follows, and the prediction lies 6.7% above the direct Monte Carlo"),
    ("sky130", "pmos"),
    ("sg13g2", "nmos"),
    known_miss("sg13g2", "pmos", "listed miss: the kit's fixed width and length errors do not scale with area, "
               "and the prediction lies 6% below the direct Monte Carlo"),
])
def test_unit_source_sigma_matches_direct_monte_carlo(kit, polarity):
    coefficients = tomllib.loads((KITS / f"{kit}.toml").read_text())[polarity]
    rows = [row for row in pelgrom.read_check(CASES / f"pelgrom_check_{kit}.csv")
            if row["device"] == coefficients["device"]]
    assert len(rows) == 1
    row = rows[0]
    predicted = pelgrom.predicted_current_sigma(coefficients["a_vt_mv_um"], coefficients["a_beta_pct_um"],
                                                row["gm_over_i_per_v"], row["w_um"], row["l_um"])
    low, high = pelgrom.sigma_interval(row["sigma_di_pct"], int(row["pairs"]))
    print(f"{kit} {row['device']} W {row['w_um']:g} L {row['l_um']:g} at {row['current_ua']:.2f} uA, "
          f"gm/I {row['gm_over_i_per_v']:.2f} 1/V: direct Monte Carlo sigma(dI/I) {row['sigma_di_pct']:.3f}% "
          f"from {int(row['pairs'])} pairs (95% interval {low:.3f} to {high:.3f}%), predicted {predicted:.3f}%")
    assert pelgrom.CHECK_GEOMETRY == (row["w_um"], row["l_um"])
    assert abs(row["current_ua"] - 2.5) < 0.05
    assert low <= predicted <= high


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_small_monte_carlo_runs(kit, tmp_path):
    print(f"{kit}: 8 pairs of NMOS W 1 um L 1 um, seed 3, twice")
    first = pelgrom.quick_sigmas(kit, "nmos", 1.0, 1.0, 8, 3, tmp_path / "first")
    second = pelgrom.quick_sigmas(kit, "nmos", 1.0, 1.0, 8, 3, tmp_path / "second")
    print(f"{kit}: first {first}, second {second}")
    for value in (first["vt_mv"], first["beta_pct"]):
        assert math.isfinite(value) and value > 0
    assert 1 < first["vt_mv"] < 30
    assert first == second
